#!/usr/bin/python3
# ---------------------------------------------------------------------------
# plot_tables.py: generator of the tt table figures in doc/KIT
# ---------------------------------------------------------------------------

import math
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COLUMNS = "l vgs vds vsb id gm gds gmbs cgg cgs cgd cdd vth vdsat sth sfl".split()
TITLE   = re.compile(r"^# vitalnoise tables \(lib/vitalnoise/tables\.tcl\): kit (\S+), "
                     r"corner (\S+), device (\S+), W = (\S+) um, (\S+) C$")
NUMBER  = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

# table file name and model of each device
DEVICES = {
    "sky130": [("nfet_01v8", "sky130_fd_pr__nfet_01v8"), ("pfet_01v8", "sky130_fd_pr__pfet_01v8")],
    "sg13g2": [("sg13_lv_nmos", "sg13_lv_nmos"), ("sg13_lv_pmos", "sg13_lv_pmos")],
}

# bias of the curves; None stands for the shortest length of the table
CORNER  = "tt"
VDS     = 0.6
VSB     = 0.0
LENGTHS = (None, 0.5, 1.0, 4.0)
COLOURS = ("tab:red", "tab:orange", "tab:green", "tab:blue")

# Points below 10 pA/um are left out. Far below threshold the white density
# of the SKY130 tables carries a floor near 1e-30 A^2/Hz, whatever the current.
ID_W_FLOOR = 1e-11


def fail(message):
    sys.exit(f"plot_tables: {message}")


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def read_table(path, kit, model):
    if not os.path.isfile(path):
        fail(f"table {path} is missing; bin/vitalnoise tables {kit} builds it")
    with open(path) as f:
        lines = f.read().splitlines()

    match = TITLE.match(lines[0] if lines else "")
    if not match:
        fail(f"{path} line 1: not a vitalnoise table")
    if match.group(1, 2, 3) != (kit, CORNER, model):
        fail(f"{path} line 1: table of {' '.join(match.group(1, 2, 3))} "
             f"where {kit} {CORNER} {model} was expected")
    if len(lines) < 4 or not lines[1].startswith("# "):
        fail(f"{path}: no units line or no rows")
    header = lines[2].split("\t")
    for name in COLUMNS:
        if name not in header:
            fail(f"{path} line 3: no column '{name}'")
    if len(header) != len(COLUMNS):
        fail(f"{path} line 3: {len(header)} columns where {len(COLUMNS)} were expected")
    order = [header.index(name) for name in COLUMNS]

    rows = []
    for number, line in enumerate(lines[3:], start=4):
        fields = line.split("\t")
        if len(fields) != len(COLUMNS):
            fail(f"{path} line {number}: {len(fields)} fields where {len(COLUMNS)} were expected")
        row = {}
        for name, i in zip(COLUMNS, order):
            if not NUMBER.match(fields[i]):
                fail(f"{path} line {number}: {name} '{fields[i]}' is not a number")
            row[name] = float(fields[i])
        rows.append(row)

    size = math.prod(len({row[axis] for row in rows}) for axis in ("l", "vsb", "vds", "vgs"))
    if len(rows) != size:
        fail(f"{path}: {len(rows)} rows where the grid needs {size}")
    return float(match.group(4)), rows


def nearest(values, target):
    return min(values, key=lambda v: abs(v - target))


# The gate sweep of each length at the plotted bias
def curves(path, rows):
    grid = {axis: sorted({row[axis] for row in rows}) for axis in ("l", "vds", "vsb")}
    vds = nearest(grid["vds"], VDS)
    vsb = nearest(grid["vsb"], VSB)
    if abs(vsb - VSB) > 1e-9:
        fail(f"{path}: no rows at VSB = {VSB} V")
    result = []
    for wanted in LENGTHS:
        l = grid["l"][0] if wanted is None else nearest(grid["l"], wanted)
        if wanted is not None and abs(l / wanted - 1) > 0.01:
            fail(f"{path}: no length near {wanted} um")
        points = sorted((row for row in rows
                         if row["l"] == l and row["vds"] == vds and row["vsb"] == vsb),
                        key=lambda row: row["vgs"])
        if len(points) < 2:
            fail(f"{path}: no gate sweep at L = {l} um, VDS = {vds} V")
        result.append((l, points))
    return vds, result


# Points above the floor and, with branch set, only those from the top of
# the gate sweep down to the first peak of gm/ID: the branch that the
# lookup inverts. The lookup does not reach a higher peak further down.
def select(points, w, branch=False):
    if branch:
        gmid = [p["gm"] / p["id"] for p in points]
        first = len(gmid) - 1
        while first > 0 and gmid[first - 1] >= gmid[first]:
            first -= 1
        points = points[first:]
    return [p for p in points if p["id"] / w >= ID_W_FLOOR]


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def draw_gmid(ax, l, points, w, colour):
    points = select(points, w)
    ax.semilogx([p["id"] / w for p in points], [p["gm"] / p["id"] for p in points],
                color=colour, label=f"L = {l:g} um")


def draw_gain(ax, l, points, w, colour):
    points = select(points, w, branch=True)
    ax.semilogy([p["gm"] / p["id"] for p in points], [p["gm"] / p["gds"] for p in points],
                color=colour, label=f"L = {l:g} um")


def draw_noise(ax, l, points, w, colour):
    points = select(points, w, branch=True)
    gmid = [p["gm"] / p["id"] for p in points]
    ax.semilogy(gmid, [p["sth"] / p["gm"] ** 2 for p in points], color=colour,
                label=f"L = {l:g} um")
    ax.semilogy(gmid, [p["sfl"] / p["gm"] ** 2 for p in points], color=colour, linestyle="--")


FIGURES = [
    ("tables_gmid.png",  draw_gmid,  "ID/W (A/um)", "gm/ID (1/V)"),
    ("tables_gain.png",  draw_gain,  "gm/ID (1/V)", "gm/gds"),
    ("tables_noise.png", draw_noise, "gm/ID (1/V)", "input-referred density (V^2/Hz)"),
]


def plot(kit, tables, name, draw, xlabel, ylabel):
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for ax, (model, w, vds, sets) in zip(axes, tables):
        for (l, points), colour in zip(sets, COLOURS):
            draw(ax, l, points, w, colour)
        ax.set_title(f"{model}, W = {w:g} um, VDS = {vds:g} V, VSB = 0", fontsize=8)
        ax.set_xlabel(xlabel)
        ax.grid(True, which="major", linewidth=0.4, alpha=0.5)
    axes[0].set_ylabel(ylabel)

    # line styles of the noise figure
    handles, labels = axes[0].get_legend_handles_labels()
    if draw is draw_noise:
        for style, label in (("-", "sth/gm^2"), ("--", "sfl/gm^2 at 1 Hz")):
            handles.append(plt.Line2D([], [], color="grey", linestyle=style))
            labels.append(label)
        axes[0].legend(handles, labels, fontsize=7, ncol=2, loc="center left")
    else:
        axes[0].legend(handles, labels, fontsize=7)

    fig.tight_layout()
    path = os.path.join(ROOT, "doc", kit, name)
    fig.savefig(path, dpi=90, metadata={"Software": "doc/plot_tables.py"})
    plt.close(fig)
    return path


def main(argv):
    if len(argv) != 2:
        fail("usage: plot_tables.py KIT")
    kit = argv[1]
    if kit not in DEVICES:
        fail(f"unknown kit '{kit}': {' or '.join(DEVICES)}")

    tables = []
    for name, model in DEVICES[kit]:
        path = os.path.join(ROOT, "build", "tables", kit, f"{CORNER}-{name}.tsv")
        w, rows = read_table(path, kit, model)
        vds, sets = curves(path, rows)
        tables.append((model, w, vds, sets))

    plt.rcParams.update({"font.size": 8, "lines.linewidth": 1.2})
    os.makedirs(os.path.join(ROOT, "doc", kit), exist_ok=True)
    for name, draw, xlabel, ylabel in FIGURES:
        path = plot(kit, tables, name, draw, xlabel, ylabel)
        print(f"wrote {os.path.relpath(path, ROOT)}")


if __name__ == "__main__":
    main(sys.argv)
