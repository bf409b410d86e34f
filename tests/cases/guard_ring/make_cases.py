# ---------------------------------------------------------------------------
# make_cases.py: test layouts for the guard ring rule
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

# ---------------------------------------------------------------------------
# Layers and sizes (nm, SKY130 GDS numbers)
# ---------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20),
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "li1":   (67, 20),
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
}

RING_WIDTH     = 340
GRID           = 5
CUT            = 170
CUT_PITCH      = 340
CUT_INSET      = 80
IMPLANT_GROW   = 125
NWELL_GROW     = 180

# hole of the ring, relative to the device origin
HOLE = db.Box(-600, -600, 1600, 1050)


def box_ring(hole, width):
    return db.Region(hole.enlarged(width, width)) - db.Region(hole)


# ---------------------------------------------------------------------------
# Devices and rings
# ---------------------------------------------------------------------------

def device(shapes, x, y, implant):
    """Transistor of W 0.42 L 0.15 with both diffusions contacted."""
    diff = db.Box(x, y, x + 1000, y + 420)
    shapes["diff"].insert(diff)
    shapes["poly"].insert(db.Box(x + 425, y - 130, x + 575, y + 550))
    shapes[implant].insert(diff.enlarged(IMPLANT_GROW, IMPLANT_GROW))

    for cx in (x + 100, x + 730):
        cut = db.Box(cx, y + 125, cx + CUT, y + 125 + CUT)
        shapes["licon"].insert(cut)
        shapes["li1"].insert(cut.enlarged(40, 80))


def ring_cuts(hole):
    """Licon squares along the four sides of a ring, CUT_INSET off its hole."""
    cuts = db.Region()
    edge = hole.enlarged(CUT_INSET + CUT, CUT_INSET + CUT)

    for x in range(hole.left + 85, hole.right - 85 - CUT + 1, CUT_PITCH):
        cuts.insert(db.Box(x, edge.bottom, x + CUT, edge.bottom + CUT))
        cuts.insert(db.Box(x, edge.top - CUT, x + CUT, edge.top))
    for y in range(hole.bottom + 85, hole.top - 85 - CUT + 1, CUT_PITCH):
        cuts.insert(db.Box(edge.left, y, edge.left + CUT, y + CUT))
        cuts.insert(db.Box(edge.right - CUT, y, edge.right, y + CUT))
    return cuts


def ring(shapes, hole, implant, width=RING_WIDTH, gap=0, licon=True):
    tap = box_ring(hole, width)

    # Cut the gap through the bottom side and drop the cuts next to it
    cuts = ring_cuts(hole)
    if gap:
        x = hole.center().x
        slit = db.Region(db.Box(x, hole.bottom - width, x + gap, hole.bottom))
        tap -= slit
        cuts = cuts.not_interacting(slit.sized(CUT_PITCH))

    shapes["tap"].insert(tap)
    shapes["li1"].insert(tap)
    shapes[implant].insert(box_ring(hole.enlarged(-IMPLANT_GROW, -IMPLANT_GROW),
                                    width + 2 * IMPLANT_GROW))
    if licon:
        shapes["licon"].insert(cuts)


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def p_ring_ok(shapes):
    device(shapes, 0, 0, "nsdm")
    ring(shapes, HOLE, "psdm")


def n_ring_ok(shapes):
    device(shapes, 0, 0, "psdm")
    ring(shapes, HOLE, "nsdm")
    shapes["nwell"].insert(HOLE.enlarged(RING_WIDTH + NWELL_GROW, RING_WIDTH + NWELL_GROW))


def p_ring_gap(shapes):
    device(shapes, 0, 0, "nsdm")
    ring(shapes, HOLE, "psdm", gap=GRID)


def p_ring_narrow(shapes):
    device(shapes, 0, 0, "nsdm")
    ring(shapes, HOLE, "psdm", width=RING_WIDTH - GRID)


def n_ring_narrow(shapes):
    device(shapes, 0, 0, "psdm")
    ring(shapes, HOLE, "nsdm", width=RING_WIDTH - GRID)
    shapes["nwell"].insert(HOLE.enlarged(RING_WIDTH + NWELL_GROW, RING_WIDTH + NWELL_GROW))


def p_ring_no_licon(shapes):
    device(shapes, 0, 0, "nsdm")
    ring(shapes, HOLE, "psdm", licon=False)


def wrong_ring(shapes):
    """NMOS inside an N+ ring drawn on an nwell ring."""
    device(shapes, 0, 0, "nsdm")
    ring(shapes, HOLE, "nsdm")
    shapes["nwell"].insert(box_ring(HOLE.enlarged(-NWELL_GROW, -NWELL_GROW),
                                    RING_WIDTH + 2 * NWELL_GROW))


def two_devices(shapes):
    device(shapes, 0, 0, "nsdm")
    device(shapes, HOLE.right + RING_WIDTH + 1000, 0, "nsdm")
    ring(shapes, HOLE, "psdm")


def no_gate(shapes):
    ring(shapes, HOLE, "psdm")


CASES = [p_ring_ok, n_ring_ok, p_ring_gap, p_ring_narrow, n_ring_narrow,
         p_ring_no_licon, wrong_ring, two_devices, no_gate]


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

def write_case(build, draw):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(draw.__name__)
    shapes = {name: top.shapes(layout.layer(*number)) for name, number in LAYERS.items()}
    draw(shapes)
    layout.write(str(build / f"{draw.__name__}.gds"))


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py BUILD_DIR")
    build = Path(sys.argv[1])
    build.mkdir(parents=True, exist_ok=True)

    for draw in CASES:
        write_case(build, draw)

    # A text file under a GDS name, for the unreadable input case
    (build / "garbled.gds").write_text("not a GDSII stream\n")


if __name__ == "__main__":
    main()
