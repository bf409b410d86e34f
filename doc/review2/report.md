# Second plan review: four cases

The cases came from a reading of the plan. Each was checked with the shortest run that shows it, on the
SKY130 netlists of cells/sky130/ at the state of this release. `run.sh` reruns cases 1 and 2 into
build/review2/out/ (about 6 minutes); case 3 is a reading of the pin lists and case 4 a recount.

| File | What |
|---|---|
| search_mc.py | case 1, Monte Carlo and exact calculation of the noisy sign-only search |
| gm_reset.sp, gm_reset.tcl | case 2, pair and load gm at the reset point over temperature and supply |
| trim_drift.py | case 2, tt_mm and ss_mm samples with a held balancing current |

## Case 1: trimmed yield measured without the search noise

**Ran.** `search_mc.py`. The model is in units of sigma_n. The search decides the sign at code 0,
then tries the 7 magnitude bits MSB first. A trial code t is judged against (t - 0.5) step, the half-step
cell opposing the trim. Each decision is a one with P1 = Phi(excess), and a window of W decisions keeps the
bit on a majority. The held code m leaves r = v - S m step. Offsets are v = (k + u) step with u uniform over
one step and the step's place k uniform over -100..99 (200,000 draws a point, numpy seed 20240611). The
"silent" row is W = 1 with noise off, as the trim bench runs. The exact column counts single wrong
decisions at the two thresholds next to the held code. Both are tried exactly once in a binary search:
trial m at m's lowest set bit, trial m + 1 at m's lowest clear bit.

**Quoted numbers.** Phi(0.2) = 0.5793. The majority of 15 is wrong with probability 0.2649 (claim 0.58 and
27 %). At 0.2 sigma_n past the threshold the right code leaves -0.1 sigma_n and the wrong one 0.5 sigma_n,
as claimed.

The share within 0.4 sigma_n against W is listed next (MC, with the exact miss in brackets).

| W | step 0.6 sigma_n | P(38 of 40) | step 0.5 sigma_n | P(38 of 40) |
|---|---|---|---|---|
| silent, W = 1 | 1.0000 | 1 | 1.0000 | 1 |
| 1 | 0.380 | 3e-14 | 0.392 | 1e-13 |
| 5 | 0.582 (0.439) | 2e-7 | 0.603 (0.385) | 6e-7 |
| 15 | 0.749 (0.265) | 0.001 | 0.781 (0.232) | 0.004 |
| 31 | 0.845 (0.159) | 0.041 | 0.878 (0.130) | 0.12 |
| 63 | 0.917 (0.084) | 0.34 | 0.945 (0.057) | 0.62 |
| 127 | 0.964 (0.037) | 0.82 | 0.982 (0.018) | 0.97 |
| 255 | 0.987 (0.013) | 0.99 | 0.997 (0.003) | 1.00 |

The smallest odd W with a miss under 1 % is 289 at a step of 0.6 sigma_n (2312 search decisions), 169 at
0.5 sigma_n (1352) and 117 at 0.4 sigma_n (936). At W = 15 the place of the step changes little (0.739 to
0.787 for a fixed k from 0 to 100). The worst residual at W = 15 was 1.7 sigma_n.

**Verdict: holds.** At W = 15 a quarter of the samples (25.1 %) miss 0.4 sigma_n and 38 of 40 passes with a
probability of 0.001, while the silent bench reports 40 of 40 by construction. The case understates the
mechanism, because both neighbouring thresholds can err, but its figure of a quarter is right. The bits
bench runs the noisy search once a corner, on one sample, and cannot stand in for the yield.

**For the design-review table.**
- Finding: the trim bench holds trimmed_yield with device noise silent and W = 1, while rtl/trim_search.v in
  the product decides on noisy bits and tries each threshold next to the held code once.
- Failing case: with a step of 0.6 sigma_n and W = 15, 25 % of offsets spread over a step end outside
  0.4 sigma_n (200,000 draws, fixed seed), and 38 of 40 then passes with a probability of 0.001 although the
  bench reports 40 of 40.
- Must be done: W must be set from the decision noise (at least 289 at a step of 0.6 sigma_n and 169 at
  0.5 sigma_n for a miss under 1 %), and a unit test of the search with decisions drawn at
  P1 = Phi(excess/sigma_n) must hold that miss at the trimmed_yield corners.

## Case 2: a held code across temperature and supply

vn_trim does not exist. An ideal current into OUTP stands in for it, held at its trim value. This models a
DAC current mirrored from IREF, which stays at its trim value while the pair gm moves. The cancelled offset
is then worth I/gm at the input and scales as 1/gm. The DAC's own drift and the drift of a later shared
reference are not included.

**Ran.** `gm_reset.tcl`, which runs gm_reset.sp (vn_bias and vn_latch with 1 uA drawn out of IREF and CLK
at VDD) at the tt, ss and ff process corners, with .op at -40 C to 85 C and 1.5 V, 1.8 V and 1.98 V. The pair gm is the sum over xmp8a..d. Then
`trim_drift.py 16 tt_mm 27` and `trim_drift.py 16 ss_mm -40` run 16 mismatch samples (`.option seed=1..16`,
reltol 1e-7). Each sample gets the balancing current into OUTP that zeroes V(OUTP) - V(OUTM) in reset at
the trim point. At each other point the script finds the input offset with no current, and the residual
input with the current held (secant on .op). In these models the SKY130 mismatch is a delvto shift only,
for pfet_01v8 and nfet_01v8 alike (continuous/models_fet.spice). The simulated offset is therefore all
threshold.

The pair gm at the reset point (four fingers, 1.5 V) is listed next.

| Corner | -40 C | 27 C | 85 C | -40 C / 27 C |
|---|---|---|---|---|
| tt | 37.24 uS | 30.53 uS | 26.79 uS | 1.220 |
| ss | 36.80 uS | 30.24 uS | 26.57 uS | 1.217 |
| ff | 37.65 uS | 30.81 uS | 27.00 uS | 1.222 |

From 1.5 V to 1.98 V at 27 C the tt gm moves by +0.03 % (30.531 uS to 30.540 uS), and the pair current
stays at 2.00 uA.

The residual of a held current, as a share of the offset at the trim point (rms over 16 samples), is listed
next. The offsets themselves were 8.0 mV rms at tt and 7.8 mV rms at ss.

| Trim point | Moved to | Residual | Move of the offset itself |
|---|---|---|---|
| tt, 27 C, 1.5 V | -40 C | 0.153 (0.04 to 0.22 by sample, one sample of 0.4 mV left out) | 0.040 rms |
| tt, 27 C, 1.5 V | 85 C | 0.138 | 0.008 rms |
| tt, 27 C, 1.5 V | 26 C or 28 C | 0.0024 | under 0.001 |
| tt, 27 C, 1.5 V | 32 C | 0.0120 | under 0.001 |
| tt, 27 C, 1.5 V | 27 C, 1.98 V | 0.0003 | under 0.001 |
| ss, -40 C, 1.5 V | -39 C or -41 C | 0.0028 | under 0.001 |
| ss, -40 C, 1.5 V | 27 C | 0.192 | 0.040 rms |
| ss, -40 C, 1.5 V | 85 C | 0.359 | 0.043 rms |
| ss, -40 C, 1.5 V | -40 C, 1.98 V | 0.0006 | under 0.001 |

**Numbers for the case.** The gm rises by 22 %, slightly more than the 15 % to 20 % claimed. For a pure pair
threshold offset of 8 mV the cancellation falls to 6.56 mV and leaves 1.44 mV. With the loads' share, whose
current term follows gm_N instead of gm_P, the in-circuit residual is 15.3 % rms, or 1.22 mV for 8 mV. The
implied P1 is 0.993 (1.22 mV) to 0.998 (1.44 mV) at sigma_n = 0.5 mV, and 0.89 to 0.93 at 1 mV. The offset
itself moves by 4 % rms, under a third of the residual, as the case supposes. The supply step from 1.5 V to
1.98 V leaves 0.0024 mV of an 8 mV offset at tt.

**Span for a fresh search.** The limit is 0.1 sigma_n = 0.05 mV at sigma_n = 0.5 mV, for an offset of
30 mV. Near the trim point the residual grows by 0.0024 of the offset a kelvin at tt (0.072 mV/K) and by
0.0028 at ss, -40 C (0.084 mV/K). A fresh search is therefore needed after about 0.6 K to 0.7 K (0.6 K at
ss_lv_cold). For an offset of 8 mV the span is about 2.5 K. The whole supply range of 1.5 V to 1.98 V adds
0.009 mV (tt) and 0.018 mV (ss) to a 30 mV offset, or 0.02 and 0.04 sigma_n. A supply change alone needs no
fresh search, provided that the DAC current is as insensitive to supply as the cascoded tail. The change of
sigma_n with temperature is not included.

**Verdict: holds.** A code held from 27 C to -40 C leaves 15 % of the offset (1.2 mV of 8 mV), and the
specified temperature range cannot be met with a held code. The supply part of the case does not hold,
because the supply moves gm by only 0.03 %.

**For the design-review table.**
- Finding: a held trim code does not follow temperature, because the trim current is fixed while the pair gm
  changes by 22 % between 27 C and -40 C.
- Failing case: an offset of 8 mV trimmed at 27 C leaves 1.2 mV rms at -40 C (16 tt_mm samples, held
  balancing current), which gives P1 = 0.89 at sigma_n = 1 mV. A 30 mV offset exceeds 0.1 sigma_n after
  0.6 K, while the supply range of 1.5 V to 1.98 V adds only 0.02 mV.
- Must be done: the plan must state that a code holds only near the temperature of its search, and the
  search must run again whenever the temperature has moved by about 0.5 K, or run in the background. The
  bits bench must gain a case that searches at 27 C and counts at -40 C.

## Case 3: no control pin for the half-step cell

**Checked.** Sec. 3.1 lists vn_trim with binary-weighted current cells and their steering switches, and
the pins VDD, VSS, VBP, VBC, T[n-1:0], TS, OUTP and OUTM. vn_source has VDD, VSS, IREF, CLK, SAMPLE,
T[n-1:0], TS, DOUT, OUTP and OUTM. Sec. 3.4 needs a half-step cell that opposes the trim during the search
and is turned off when the code is held. No cell lists such a cell, no pin switches it, and the sign and 7
magnitude bits fill T and TS. The cell can live without a new pin if it is a half-unit LSB of T with the
same sign. A trial t then drives 2t - 1 in half units, which equals t - 0.5 against the trim, and the held
code is 2m with the LSB off. This needs n = 8 for a sign and 7 magnitude bits, which the plan does not state.

**Verdict: holds.** As written, rtl/trim_search.v has no way to switch the cell in vn_source. The fix is
small (a pin, or an extra LSB of T).

**For the design-review table.**
- Finding: the half-step cell that the search needs has no pin on vn_trim or vn_source, and vn_trim lists
  only binary-weighted cells.
- Failing case: with only T[n-1:0] and TS, rtl/trim_search.v cannot switch the cell, and the search
  truncates to a whole step as in R2.
- Must be done: the cell must get a control pin on both cells, or become a half-unit LSB of T with the sign
  of TS, driven with 2t - 1 during the search and held at 2m. The RTL, the trim bench and the DAC
  step-error budget must include it.

## Case 4: the CI budget with two trim faults

**Recount.** pair_length and search_short both fail spec:trimmed_yield, and signoff simulates that row
alone for each, which repeats the 80 trim runs twice. The bits line is 11.5 s per 200 decisions scaled to
2000 and multiplied by 1.5 for extraction, 172.5 s a run on SKY130 and 250.5 s on SG13G2. The other rows
are kept from the plan, and reset_open, which took 2 s in the present sign-off run, is counted as nothing.

The recount in CPU minutes (SKY130, SG13G2) is listed next.

| Step | Plan | Recount |
|---|---|---|
| tables, size and tests, drc/lvs/pex, decision and supply | 13, 17 | 13, 17 |
| trim (2 x 40 x 8 s) | 11, 16 | 10.7, 15.5 |
| bits (6 corners) | 12, 18 | 17.2, 25.1 |
| faults (pair_length and search_short) | 13, 18 | 21.3, 30.9 |
| total | 49, 69 (118) | 62.2, 88.5 (151) |

With 151 CPU minutes a 2-core machine needs at least 75 minutes, however the faults are spread, against
the 60 minutes that CI allows. A bits run of 172.5 s also misses its own target of 120 s before any search
decision is counted, and the search adds 8 W decisions to each run (W = 289 from case 1 would add 2312).

**Verdict: holds.** The budget must be restated with both faults and the search decisions, and the run
cost cut until 2 cores finish with margin.
