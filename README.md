# vitalnoise

vitalnoise is a metastability entropy source for the SKY130 and SG13G2 open PDKs, with the Tcl tool that
sizes it. The source is a latched comparator whose two inputs are tied to one bias node, so that device
noise alone decides each bit. It follows the noise source of "A True Random Number Generator with Time
Multiplexed Sources of Randomness" (Sec. 3.1, Fig. 3), re-sized for yield at 1.5 V on SKY130 and 1.0 V
on SG13G2.

## 1 Status

The tool `bin/vitalnoise` builds device tables of both kits, sizes the SKY130 latch, bias and trim
DAC from them, checks the emitted netlists in ngspice at every corner, gives sigma_n from .noise with
the transient noise sources that stand in for device noise, and measures the trim DAC's transfer,
mismatch and loop misses. Three SKY130 cells are drawn and pass DRC, LVS and extraction in the
sign-off run. The trim loop is written in Verilog (rtl/) with Icarus tests.

| Cell | Devices | Pins |
|---|---|---|
| vn_latch | input pair MP8, MP9; cross-coupled loads MN4, MN5; reset switch MN6 | VSS, TAIL, INP, INM, CLK, OUTP, OUTM, NW |
| vn_bias | cascoded reference mirror 1:1:4 (MP1 to MP6), level shift MN7, MN8; input-node device MN3 | VDD, VSS, IREF, VIN, TAIL, VBP, VBC |
| vn_trim | sign-magnitude M-2M current DAC of 8 bits, its bit switches and inverters, NMOS sign switches and the clamps between its buses | VDD, VSS, VBP, VBC, T7 to T0, TS, OUTP, OUTM |

The sizing is given in doc/sky130/sizing.rst, the noise in doc/sky130/noise.rst, the trim DAC and
its loop in doc/sky130/trim.rst, the device tables in
doc/KIT/tables.rst, the findings of the design review and their tests in doc/design_review.rst, and
the cost of a CI run in doc/ci_budget.rst. Every open item is a row of signoff/pending.

## 2 Quick start

    make          # tables of both kits, sizing, layouts and the check of the netlists
    make test     # the check, the DAC figures, own tests, then signoff run on signoff/source_sky130.toml
    make dac      # transfer, gain, mismatch and loop misses of vn_trim into build/sky130/dac/
    make memory   # memory of vn_trim at every code of 0, 16, 128, 255 and corner, outside make test
    make docs     # figures and generated tables of doc/ (needs matplotlib for /usr/bin/python3)
    make cells    # copies the sizer's netlists over cells/sky130/ after a change of sizes

| Command | Does |
|---|---|
| `bin/vitalnoise tables KIT` | device tables of every corner into build/tables/KIT/ |
| `bin/vitalnoise size sky130` | sizes, netlists and sizing tables into build/sky130/ |
| `bin/vitalnoise check sky130` | the netlists of cells/sky130/ against the sizer's predictions |
| `bin/vitalnoise noise sky130` | sigma_n from .noise and the transient sources of every corner |
| `bin/vitalnoise dac sky130` | transfer of vn_trim and its gain in the deciding latch at every corner, 16 mismatch samples and the loop on their bit currents |
| `bin/vitalnoise memory sky130` | shift of the trim's balance between six priors forced high and low, on the extracted cells |
| `bin/vitalnoise lookup KIT CORNER DEVICE L GM_ID VDS VSB` | one table point by gm/ID |
| `bin/vitalnoise benchmark sky130` | the table build against one ngspice start a length |

## 3 Tools

The project needs these tools on PATH, with the PDKs under PDK_ROOT (default /opt/pdk):

| Tool | Used for |
|---|---|
| signoff | the sign-off: DRC, LVS, extraction and the specification benches over the locked corners |
| Magic 8.3 | layout generators (layout/sky130/) |
| ngspice 45 | benches and own tests |
| KLayout 0.30 | the guard-ring rule (rules/sky130/) |
| tclsh 8.6 with tcllib | the tool and the tests (json, math::special) |
| Icarus Verilog 13, Verilator 5 | RTL tests and lint (tests/rtl/) |
| Python 3.11 or later | reading the locked limits (tomllib); $PYTHON_EXE needs the klayout module |

Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in signoff/pending.

## 4 Layout

| Path | Holds |
|---|---|
| cells/sky130/ | schematic netlists, written by the sizer |
| layout/sky130/ | Magic Tcl generators |
| rules/sky130/ | the guard-ring rule |
| benches/ | ngspice decks |
| bin/, lib/vitalnoise/ | the tool |
| kits/ | kit descriptions |
| rtl/ | trim loop, clock generator and behavioural comparator in Verilog |
| signoff/ | configuration, locked limits (copies) and the pending list |
| tests/ | tcltest files; tests/cases/ for inputs written here, tests/faults/ for planted faults |
| doc/ | design documents |

Built files go to build/ and are not committed.
