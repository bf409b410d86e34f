SKY130 latch: input noise and transient noise sources
=====================================================

1 Design
--------

The bit of the latch is decided by device noise at the moment that CLK falls. ``vitalnoise noise
sky130`` gives sigma_n of vn_latch and vn_bias with 20 fF on each output, without vn_trim, at every
corner of the locked limits. vn_trim on the outputs lowers sigma_n in the assembled source, which is not
given here. The command also sizes the transient sources that stand in for device noise in the benches,
since ngspice devices are silent in .tran. The figures of this document come from ``bin/vitalnoise noise
sky130`` and ``tclsh tests/all.tcl -file sources.test``, both run on 2026-12-22 on the committed cells.

2 sigma_n from .noise
---------------------

lib/vitalnoise/noise.tcl runs .noise on vn_bias and vn_latch at the reset point (CLK high, the outputs
shorted by MN6), from the differential input to V(OUTP, OUTM), from 1 Hz to 10 GHz. MN6's
contribution is taken out of the sum, because the switch is off while the bit is decided (review R4).
The input-referred density without MN6 is integrated with the single-pole window
1 / (1 + (2 pi f tau)^2) of the regeneration from 2.5 kHz (bit_rate / decisions of the raw_bias row)
up, with tau from the sizer. The kT/C that MN6 leaves on the outputs at release is added as its own
term, 2 kT / C across the outputs referred to the input by g / gm_pair, with the sizer's extracted
output capacitance.

Table 1 gives sigma_n and its parts at every corner, with the prediction of the sizer (eq. (12) of
the paper from the device tables, doc/sky130/sizing.rst) after the slash.

.. list-table:: Table 1. sigma_n at the latch input, .noise / sizer: vn_latch and vn_bias with 20 fF
   on each output, without vn_trim
   :header-rows: 1

   * - Corner
     - sigma_n (mV)
     - thermal (mV)
     - 1/f (mV)
     - kT/C (mV)
     - white (nV/rtHz)
   * - tt
     - 0.668 / 0.667
     - 0.524 / 0.530
     - 0.191 / 0.171
     - 0.367 / 0.367
     - 55.1 / 54.4
   * - tt_lv
     - 0.670 / 0.669
     - 0.526 / 0.532
     - 0.191 / 0.172
     - 0.368 / 0.368
     - 55.1 / 54.4
   * - ss_lv_cold
     - 0.564 / 0.559
     - 0.436 / 0.437
     - 0.183 / 0.163
     - 0.309 / 0.309
     - 42.7 / 41.6
   * - ss_lv_hot
     - 0.732 / 0.729
     - 0.581 / 0.585
     - 0.199 / 0.175
     - 0.398 / 0.398
     - 65.7 / 64.7
   * - sf_lv_cold
     - 0.565 / 0.562
     - 0.436 / 0.439
     - 0.180 / 0.163
     - 0.311 / 0.311
     - 42.1 / 41.3
   * - ff_hv_hot
     - 0.727 / 0.731
     - 0.576 / 0.586
     - 0.194 / 0.176
     - 0.400 / 0.400
     - 64.3 / 63.9

The two paths agree within 1 % on sigma_n and within 12 % on the 1/f part. The SKY130 flicker
density falls as about f^-0.87, and the sizer takes that exponent from a .noise run of each device
alone at its bias (1 Hz and 10 kHz). tests/noise.test holds sigma_n
at tt to the sizer within 25 %, shows that a 12 um MN6 does not raise it against the drawn 6 um, and
that leaving MN6 in the sum raises the density.

3 Sources
---------

The noise is injected as one differential source at the latch input, the place where .noise refers
it, because its value comes straight from Table 1. A placement at the devices, a trrandom current
source across each of MP8, MP9, MN4 and MN5, costs about the same: with white noise only and a 1 ns
step, 40 decisions at tt took 0.346 s a decision with the input source and 0.304 s with the four
device sources (``tclsh doc/sky130/placement.tcl``, run on 2026-12-22). The step of the sources, not
their count, sets the cost. The source is the sum of three parts:

- white noise, a trrandom gaussian held for 1 ns, of variance S / (2 x 1 ns) for a density S; the
  step lies well inside the regeneration bandwidth of about 100 MHz,
- the 1/f part, a bank of first-order sections one a decade from 2.5 kHz to 10 MHz, each driven by a
  trrandom source of its own, weighted 2 ln(10) / pi x K / f_k so that the sum follows K / f within
  1.5 dB (tests/sources.test sources-1.2),
- the kT/C of MN6, a trrandom value held for one period and changed in the middle of the reset phase.

trrandom repeats under ``.option seed`` and is the form of the gated benches. A windowed form,
written as a PWL from the project's seeded generator, holds the same parts only around each release
and costs a sixth as much (Sec. 6). The tool also writes a
trnoise form for interactive runs, which does not repeat between runs. ``vitalnoise noise sky130``
writes both forms of every corner into build/sky130/noise/. Table 2 gives their values.

.. list-table:: Table 2. Source values
   :header-rows: 1

   * - Corner
     - white (mV rms, 1 ns step)
     - kT/C (mV rms, a period)
     - 1/f sections
   * - tt
     - 1.232
     - 0.367
     - 4
   * - tt_lv
     - 1.232
     - 0.368
     - 4
   * - ss_lv_cold
     - 0.954
     - 0.309
     - 4
   * - ss_lv_hot
     - 1.470
     - 0.398
     - 4
   * - sf_lv_cold
     - 0.941
     - 0.311
     - 4
   * - ff_hv_hot
     - 1.439
     - 0.400
     - 4

4 Static check
--------------

With the reset held, the latch is a linear circuit. The output difference passes a noiseless
100 MHz filter, and the transient variance of the filter output over 1 us, with the sources sized from
the .noise density of that run, is compared with the .noise integral of the devices without MN6 at
the same node from 1 MHz up. Table 3 gives the ratios of tests/sources.test. The band is 1.43 either
way, the geometric middle between a match and a factor of 2 in power. Only the trrandom form is held
to it; the trnoise ratio changes from run to run and is printed as a score.

.. list-table:: Table 3. Transient variance over .noise integral
   :header-rows: 1

   * - Corner
     - trrandom
     - trnoise (one run)
   * - tt
     - 1.324
     - 1.104
   * - ss_lv_cold
     - 1.387
     - 1.161

The trrandom form reads high by about a third at both corners. The 1/f sections of 100 kHz and 1 MHz
and the white density read at 10 MHz, where the input-referred density is above its value at higher
frequencies, both add to the transient. The ratio is inside the band but close to its edge, and the
cause has not been separated further.

5 Second path: the slope of P1
------------------------------

At tt the committed cells decide 50 times at each of four input differences (-1.5, -0.5, 0.5 and 1.5
times the .noise sigma_n) with the trrandom sources on, seed 1. A maximum-likelihood fit of
P1 = Phi((v - Vos) / sigma_n) gives sigma_n of 0.821 mV and Vos of -0.09 mV, against 0.668 mV from
.noise (tests/sources.test sources-4.2, which holds the two within 25 %). Figure 1 shows the shares
and both curves. With 200 decisions the fitted sigma_n has a spread of roughly 15 %, so the 23 %
found is not out of line with the sources reading high in the static check.

.. figure:: noise_p1.png

   Figure 1. Share of ones against the input difference at tt, with the fit and the .noise curve
   (doc/plot_noise.py from build/tests/sources/slope/run/p1.tsv).

6 Cost of a noisy decision
--------------------------

A noisy decision with the trrandom sources costs 0.465 s on the extracted cells at tt (200 decisions in
93 s, one ngspice thread, model load included) and 0.393 s on the schematic. The sources force a time
step of 1 ns over the whole period, and the bench caps the step at 0.25 ns. Gating the trrandom source
with a pulse stopped ngspice with a time step too small at the gate's edge, and would not have freed
the step anyway, since trrandom places its breakpoints over the whole run.

The windowed form of lib/vitalnoise/sources.tcl is the lever that works. It writes the input source
as a PWL that is zero outside a window from 5 ns before release to 15 ns after it, drawn from the
project's seeded generator (it repeats like trrandom), with the white noise held for 1 ns, MN6's kT/C
held for the window and the 1/f part as one value a window from first-order recursions at the
decision rate. Outside the windows the bench lets the step grow to 5 ns. On the extracted cells at tt
it costs 0.072 s a decision (200 decisions, model load included), and the P1 fit gives sigma_n of
0.595 mV against 0.668 mV from .noise (tests/sources.test sources-4.3, run on 2026-12-22). A probe run
of 40 decisions with the same window gave the same decisions with a step cap of 0.25 ns and of 5 ns.

Merging the fingers of each device of the schematic into one instance with ngspice's multiplier m
(the bench's copy only; the cells carry no m=) gives the same decision time to five digits (12.9171 ns,
sources-3.5) and cuts the trrandom cost to 0.095 s a decision. The merge holds only without mismatch,
since the fingers of one device draw their mismatch apart, and it does not apply to the extracted
netlist. The target of 45 ms a decision on the extracted cells is not reached; signoff/pending lists it
with the best cost, 0.072 s.
