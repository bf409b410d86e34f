#!/usr/bin/python3
# ---------------------------------------------------------------------------
# plot_noise.py: generator of the P1 figure in doc/KIT
# ---------------------------------------------------------------------------

import math
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIT  = re.compile(r"^# fit: sigma_n (\S+) V, offset (\S+) V, \.noise sigma_n (\S+) V, (\d+) decisions")


def fail(message):
    sys.exit(f"plot_noise: {message}")


def main():
    if len(sys.argv) != 3:
        fail("usage: plot_noise.py KIT P1_TSV")
    kit, path = sys.argv[1], sys.argv[2]
    if not os.path.isfile(path):
        fail(f"{path} is missing; tests/sources.test writes it")
    with open(path) as f:
        lines = f.read().splitlines()
    if len(lines) < 5 or not lines[0].startswith("# p1.tsv: written by vitalnoise::sources::slope_run"):
        fail(f"{path} line 1: not a P1 file")
    match = FIT.match(lines[1])
    if not match or lines[2] != "offset_v\tshare":
        fail(f"{path} lines 2 and 3: no fit or no column names")
    sigma, vos, predicted, count = (float(match.group(i)) for i in range(1, 5))
    points = []
    for number, line in enumerate(lines[3:], start=4):
        try:
            x, p = (float(v) for v in line.split("\t"))
        except ValueError:
            fail(f"{path} line {number}: not two numbers")
        points.append((x, p))

    phi = lambda x: 0.5 * (1.0 + math.erf(x / math.sqrt(2.0)))
    span = 2.5 * predicted
    grid = [-span + 2 * span * k / 200 for k in range(201)]
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=90)
    ax.plot([1e3 * x for x, _ in points], [p for _, p in points], "o", label=f"{int(count)} decisions each")
    ax.plot([1e3 * x for x in grid], [phi((x - vos) / sigma) for x in grid],
            label=f"fit, sigma_n {1e3 * sigma:.3f} mV")
    ax.plot([1e3 * x for x in grid], [phi(x / predicted) for x in grid], "--",
            label=f".noise, sigma_n {1e3 * predicted:.3f} mV")
    ax.set_xlabel("input difference (mV)")
    ax.set_ylabel("P1")
    ax.grid(True, linewidth=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    out = os.path.join(ROOT, "doc", kit, "noise_p1.png")
    fig.savefig(out, metadata={"Software": "doc/plot_noise.py"})
    print(f"plot_noise: wrote {out}")


if __name__ == "__main__":
    main()
