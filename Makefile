# ---------------------------------------------------------------------------
# Makefile: vitalnoise tables, layouts, own tests and sign-off
# ---------------------------------------------------------------------------

PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD      := build/sky130
CELLS      := vn_latch vn_bias vn_trim
LAYOUT_LIB := layout/sky130/run.tcl layout/sky130/draw.tcl $(BUILD)/sizes.tcl
KITS       := sky130 sg13g2
TOOL       := bin/vitalnoise lib/vitalnoise/vitalnoise.tcl lib/vitalnoise/ngspice.tcl \
              lib/vitalnoise/tables.tcl
SIZER      := $(TOOL) lib/vitalnoise/lookup.tcl lib/vitalnoise/size.tcl lib/vitalnoise/trim.tcl
DOC_PYTHON ?= /usr/bin/python3

.PHONY: all tables size cells check dac memory layouts extracted test docs benchmark clean

all: tables size layouts check

# ---------------------------------------------------------------------------
# Device tables
# ---------------------------------------------------------------------------
# One stamp a kit; the tool runs the corners side by side.

tables: $(KITS:%=build/tables/%/.built)

build/tables/%/.built: kits/%.tcl signoff/source_%.limits.toml $(TOOL)
	bin/vitalnoise tables $*
	@touch $@

benchmark:
	bin/vitalnoise benchmark sky130

# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------
# The sizer writes build/sky130/sizes.tcl and the netlists; the committed
# ones in cells/sky130/ are held equal to them by signoff's [[rebuilt]], and
# make cells copies them over after a change of sizes.

size: $(BUILD)/sizes.tcl

$(BUILD)/sizes.tcl: build/tables/sky130/.built signoff/source_sky130.limits.toml $(SIZER)
	bin/vitalnoise size sky130

cells: $(BUILD)/sizes.tcl
	cp $(BUILD)/cells/vn_latch.spice $(BUILD)/cells/vn_bias.spice $(BUILD)/cells/vn_trim.spice \
	    cells/sky130/

check: $(BUILD)/sizes.tcl
	bin/vitalnoise check sky130

# Transfer, mismatch and loop misses of vn_trim. Always run: the command
# writes its results before it fails on a figure outside its limit.
dac: $(BUILD)/sizes.tcl
	bin/vitalnoise dac sky130

# Memory of the trim at every code of both signs and every corner, on the
# extracted cells. Outside make test: it takes about 48 bisection pairs.
memory: extracted
	bin/vitalnoise memory sky130

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

layouts: $(CELLS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: layout/sky130/%.tcl $(LAYOUT_LIB)
	@mkdir -p $(BUILD)/gds
	VN_CELL=$* VN_BUILD=$(BUILD) magic -dnull -noconsole -rcfile $(MAGICRC) \
	    layout/sky130/run.tcl </dev/null >$(BUILD)/$*.layout.log 2>&1 \
	    || { cat $(BUILD)/$*.layout.log; rm -f $@; exit 1; }
	@grep '^layout' $(BUILD)/$*.layout.log
	@test -s $@

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
# The own tests read the netlists that signoff extracts. Both the own tests
# and the sign-off run always run; either failing fails the target.

extracted: layouts
	signoff extract signoff/source_sky130.toml $(CELLS)

test: tables size layouts
	@status=0; \
	bin/vitalnoise check sky130 || status=1; \
	bin/vitalnoise dac sky130 || status=1; \
	signoff extract signoff/source_sky130.toml $(CELLS) || status=1; \
	tclsh tests/all.tcl || status=1; \
	signoff run signoff/source_sky130.toml || status=1; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

# ---------------------------------------------------------------------------
# Documents
# ---------------------------------------------------------------------------

docs: tables size dac
	for kit in $(KITS); do $(DOC_PYTHON) doc/plot_tables.py $$kit || exit 1; done
	$(DOC_PYTHON) doc/plot_sizing.py sky130
	cp $(BUILD)/sizing/tables.rst doc/sky130/sizing_tables.rst
	cp $(BUILD)/dac/trim_dac.rst doc/sky130/trim_dac.rst
	@test -f $(BUILD)/memory/memory.rst || { echo "make docs: $(BUILD)/memory/memory.rst is missing; make memory writes it"; exit 1; }
	cp $(BUILD)/memory/memory.rst doc/sky130/trim_memory.rst
	$(DOC_PYTHON) doc/plot_noise.py sky130 build/tests/sources/slope/run/p1.tsv

clean:
	rm -rf build
