#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh: reruns the calculations of the second plan review
# ---------------------------------------------------------------------------
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
out="$here/../../build/review2/out"
mkdir -p "$out"
python="${PYTHON_EXE:-/opt/eda/bin/python3}"

# case 1: noisy search
"$python" "$here/search_mc.py" > "$out/search_mc.out"

# case 2: held trim current over temperature and supply
tclsh "$here/gm_reset.tcl" > "$out/gm_reset.out"
"$python" "$here/trim_drift.py" 16 tt_mm 27  > "$out/drift_tt27.out"
"$python" "$here/trim_drift.py" 16 ss_mm -40 > "$out/drift_ss-40.out"
