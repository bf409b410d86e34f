#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim_drift.py: residual of a held balancing current off its trim point
# ---------------------------------------------------------------------------
# Usage: trim_drift.py SAMPLES MM_CORNER TRIM_TEMP
# A current into OUTP stands in for the trim DAC, since vn_trim is not built.
# It balances each mismatch sample at the trim temperature and 1.5 V, is
# held, and the input that balances the latch in reset again is the residual.

import os
import re
import subprocess
import sys

ROOT    = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
WORK    = os.path.join(ROOT, "build", "review2", "drift")
PDK     = os.environ.get("PDK_ROOT", "/opt/pdk")
SAMPLES = int(sys.argv[1]) if len(sys.argv) > 1 else 12
CORNER  = sys.argv[2] if len(sys.argv) > 2 else "tt_mm"
TRIM_T  = float(sys.argv[3]) if len(sys.argv) > 3 else 27
CONDS   = [(TRIM_T, 1.5), (TRIM_T - 1, 1.5), (TRIM_T + 1, 1.5), (TRIM_T + 5, 1.5),
           (TRIM_T, 1.98), (-40, 1.5), (27, 1.5), (85, 1.5)]

GM = " + ".join(f"@m.xl.xmp8{f}.msky130_fd_pr__pfet_01v8[gm]" for f in "abcd")

HEADER = f"""* trim_drift: held balancing current against temperature and supply

.option seed=SEED
.option reltol=1e-7 vntol=1e-10 abstol=1e-16 gmin=1e-15
.lib {PDK}/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include {ROOT}/cells/sky130/vn_latch.spice
.include {ROOT}/cells/sky130/vn_bias.spice

* supply, reference and reset
vdd   VDD  0 1.5
iref  IREF 0 1u
vclk  CLK  0 1.5

* dut, with a differential input and a balancing current into OUTP
xb VDD 0 IREF VIN TAIL VBP VBC vn_bias
xl 0 TAIL INP INM CLK OUTP OUTM TAIL vn_latch
vdiff DIFF 0 0
einp  INP VIN DIFF 0 0.5
einm  INM VIN DIFF 0 -0.5
itrim 0 OUTP 0

.control
set num_threads=1
"""


def secant(dev, start, probe):
    # zero of v(OUTP)-v(OUTM) against the dc value of dev; every op opens a
    # new plot, so values are carried in shell variables
    return f"""set x0 = {start}
alter {dev} dc = $x0
op
let dd = v(OUTP) - v(OUTM)
set d0 = "$&dd"
let xx = ($x0) + {probe}
set x1 = "$&xx"
repeat 5
  alter {dev} dc = $x1
  op
  let dd = v(OUTP) - v(OUTM)
  let xx = ($x1) - dd * (($x1) - ($x0)) / (dd - ($d0) + 1e-30)
  set x0 = $x1
  set d0 = "$&dd"
  set x1 = "$&xx"
end
"""


def deck(seed):
    text = [HEADER.replace("SEED", str(seed)).replace("CORNER", CORNER)]

    # trim point
    text.append(f"option temp = {TRIM_T}\n")
    text.append(secant("itrim", 0, "1n"))
    text.append("set ibal = $x1\nalter itrim dc = 0\n")
    text.append(secant("vdiff", 0, "1m"))
    text.append("set vos27 = $x1\nalter vdiff dc = 0\n")

    # held current at each condition
    for temp, vdd in CONDS:
        text.append(f"option temp = {temp}\nalter vdd dc = {vdd}\nalter vclk dc = {vdd}\n")
        text.append("alter itrim dc = 0\n")
        text.append(secant("vdiff", "$vos27", "1m"))
        text.append("set vos = $x1\n")
        text.append("alter itrim dc = $ibal\n")
        text.append(secant("vdiff", 0, "1m"))
        text.append("set res = $x1\nalter vdiff dc = 0\nalter itrim dc = 0\nop\n")
        text.append(f"let gmp = {GM}\n")
        text.append(f'echo "row {seed} {temp} {vdd} $ibal $vos $res $&gmp"\n')
    text.append("quit\n.endc\n.end\n")
    return "".join(text)


os.makedirs(WORK, exist_ok=True)
rows = []
for seed in range(1, SAMPLES + 1):
    path = os.path.join(WORK, f"drift_{CORNER}_{TRIM_T:g}_{seed}.sp")
    with open(path, "w") as f:
        f.write(deck(seed))
    out = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=WORK)
    with open(path.replace(".sp", ".log"), "w") as f:
        f.write(out.stdout + out.stderr)
    found = [re.match(r"^row (.*)", line) for line in out.stdout.splitlines()]
    found = [[float(x) for x in m.group(1).split()] for m in found if m]
    if out.returncode != 0 or len(found) != len(CONDS):
        sys.exit(f"trim_drift: ngspice failed on {path} ({len(found)} of {len(CONDS)} rows)")
    rows.extend(found)

# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------
print("seed temp vdd   ibal_nA  vos_mV   res_mV   gm_uS   vos0_mV   res/vos0   offset_move")
base = {int(r[0]): r for r in rows if r[1] == TRIM_T and r[2] == 1.5}
for r in rows:
    seed, temp, vdd, ibal, vos, res, gmp = r
    v27 = base[int(seed)][4]
    print(f"{int(seed):4d} {temp:4.0f} {vdd:4.2f} {ibal*1e9:8.2f} {vos*1e3:8.3f} {res*1e3:8.4f} {gmp*1e6:7.3f}"
          f" {v27*1e3:8.3f} {res/v27:9.4f} {(vos - v27)/v27:9.4f}")

# ---------------------------------------------------------------------------
# Summary over samples
# ---------------------------------------------------------------------------
print()
print(f"{CORNER}, trimmed at {TRIM_T:g} C and 1.5 V; rms over {SAMPLES} samples")
print("temp vdd   rms(res)/rms(vos0)  mean(res/vos0)  min     max     mean(offset_move)  gm/gm0")
for temp, vdd in CONDS:
    sel = [r for r in rows if r[1] == temp and r[2] == vdd]
    ratio = [r[5] / base[int(r[0])][4] for r in sel]
    move = [(r[4] - base[int(r[0])][4]) / base[int(r[0])][4] for r in sel]
    gmr = [r[6] / base[int(r[0])][6] for r in sel]
    rms_res = (sum(r[5] ** 2 for r in sel) / len(sel)) ** 0.5
    rms_vos = (sum(base[int(r[0])][4] ** 2 for r in sel) / len(sel)) ** 0.5
    print(f"{temp:4.0f} {vdd:4.2f}  {rms_res / rms_vos:8.4f}            {sum(ratio) / len(ratio):8.4f}       "
          f"{min(ratio):7.4f} {max(ratio):7.4f} {sum(move) / len(move):9.4f}          {sum(gmr) / len(gmr):.4f}")
