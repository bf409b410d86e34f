Design review findings and their tests
======================================

1 Findings of the plan review
-----------------------------

The findings below come from the review of the plan that preceded the design work. Table 1 lists each
finding with its failing case, its severity, the fix and the test or run that covers it. The last
column says whether that test exists in this release. Severity high means that the block would miss a
binding row or that CI could not pass.

.. list-table:: Table 1. Findings of the plan review
   :header-rows: 1
   :widths: 5 22 22 7 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and whether it exists
   * - R1
     - The reset switch MN6 does not reset at ss_lv_cold.
     - At 1.5 V and -40 C the reset level is 0.68 V and a 1 um / 0.15 um switch conducts 3 uS to 6 uS
       against a load gm of 48 uS, so each bit repeats the last one.
     - high
     - MN6 is 6 um / 0.15 um, sized at ss_lv_cold with its body at VSS; twice its conductance is 3.32
       times the load gm there (doc/sky130/departures.rst, Sec. 3.4). The decision bench starts each
       measured cycle from the opposite decision.
     - tests/reset.test (exists): six cycles of +-2 mV follow the input at ss_lv_cold and sf_lv_cold
       on the schematic and at ss_lv_cold on the extracted cells, and a 1 um switch fails.
       doc/sky130/op_table.tcl (exists) gives the ratio at every corner. ``vitalnoise check sky130``
       (exists, run by make test) sizes MN6 by the rule and holds the simulated ratio to at least
       1.1 and the alternating input at every corner; tests/check.test runs the 1 um switch through
       it. ``make crossings`` at fs_lv_cold does not exist yet (signoff/pending).
   * - R2
     - A sign-only successive-approximation trim truncates, so the residual spans a whole step.
     - With a step of 0.8 sigma_n, 51.5 % of samples end within 0.4 sigma_n.
     - high
     - A half-step cell opposes the trim during the search and is turned off when the code is held.
     - The search is unit-tested (tests/rtl.test, with the sizer's LSB of 0.2 sigma_n); the
       trimmed_yield row waits for the trim bench (signoff/pending).
   * - R3
     - The CI budget was miscounted and did not close.
     - The trim row left out the cost of extraction, and the yield fault repeats 80 trim runs on a third
       of the cores.
     - high
     - Per-run targets for trim and bits, a budget per stage, and a bench over its target listed as
       pending.
     - doc/ci_budget.rst (exists) records the measured cost of each step of this release. The trim and
       bits benches do not exist yet.
   * - R4
     - sigma_n counted the channel noise of MN6, which is off while the bit is decided.
     - At tt_lv the input noise was 59 nV/rtHz without MN6 and 94 nV/rtHz to 168 nV/rtHz with it.
     - high
     - MN6 is left out of the noise sum, and its kT/C sampled at release is added as its own term.
     - tests/noise.test (exists): sigma_n from .noise at the reset point leaves MN6 out and adds its
       kT/C as its own term, a 12 um MN6 does not raise it, leaving MN6 in raises the density, and
       sigma_n at tt is held to eq. (12) from the device tables (the sizer) within 25 %.
       tests/size.test size-1.7 (exists) holds the sizer's terms to a hand value.
   * - R5
     - The balancing current of the trim bench was converted to the input with a factor of 2.
     - A source between OUTP and OUTM balances 1 mV at gm x 1 mV / 2.
     - medium
     - The bench injects into one output, as a trim cell does.
     - The test at tt (1 mV balanced by gm x 1 mV in one output) does not exist yet; the trim bench is
       pending.
   * - R6
     - The trim search of the product never met a real offset in a gated run.
     - A search that stops one bit early passed every row.
     - medium
     - The trim bench runs rtl/trim_search.v through d_cosim with noise silent.
     - The fault search_short does not exist yet (signoff/pending).
   * - R7
     - The pair_length fault falls inside the trim range on SG13G2.
     - Doubling L of one pair device shifts Vsg by 20 mV to 26 mV, inside a range of about +-50 mV.
     - medium
     - The length factor of the patch is chosen for each kit.
     - The fault pair_length does not exist yet on either kit (signoff/pending).
   * - R8
     - A 1.0 uA trim DAC cannot give the range.
     - At ss_lv_cold the pair gm of 37 uS turns 1.0 uA into 27 mV, under 4 sigma of the offset.
     - medium
     - The full scale is budgeted at up to 2.0 uA, and the total at 10 uA.
     - The sizing report (doc/sky130/sizing.rst, Table S5, exists) gives a full scale of 1.05 uA
       for a range of 4 sigma_os and the systematic offset at every corner. The supply_current row
       does not exist yet. The two drawn cells draw 6.0 uA at every corner (doc/sky130/op_table.tcl,
       exists).
   * - R9
     - The claim that nfet_01v8 pairs show no mismatch under tt_mm was false.
     - With fixed Vgs two nfet_01v8 differ by 9.5 % rms in current.
     - medium
     - The claim is dropped and the offsets are corrected.
     - tests/tables.test tables-7.sky130 and tables-7.sg13g2 (exist): a diode-connected nfet pair and
       pfet pair at 2 uA, with the models loaded as signoff loads them for a mismatch sample, differ
       by more than 1 mV and 0.5 mV rms over four seeds, and by nothing without mismatch.
   * - R10
     - A diode-connected MN3 leaves too little headroom, on SG13G2 too.
     - At ss_lv_cold on SG13G2 the tail node is at 0.81 V, leaving 0.19 V for the cascoded tail.
     - medium
     - MN3 is in triode on both kits unless the sizer shows room for the diode.
     - On SKY130, benches/op.sp with a diode MN3 gives VIN of 0.75 V and no tail current at ss_lv_cold,
       and the drawn triode MN3 gives 7.6 mV (doc/sky130/departures.rst, Sec. 3.1, exists). The
       sizer chooses MN3 by VIN and ``vitalnoise check sky130`` holds every saturation margin to at
       least four thermal voltages at ss_lv_cold and sf_lv_cold (exist). The SG13G2 cells do not
       exist yet.

2 Findings of the layout
------------------------

Table 2 lists what was found while drawing this release.

.. list-table:: Table 2. Findings of the layout
   :header-rows: 1
   :widths: 5 22 22 7 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and whether it exists
   * - L1
     - A clock track beside the load gates of one output gives the latch a systematic offset.
     - With CLK routed above MN6, next to the lower load row, CLK coupled 84 aF to OUTM and 93 aF to
       OUTP, and the extracted latch needed 142 uV at its input to balance at tt.
     - medium
     - CLK runs below MN6, away from the loads; the offset is 11 uV at tt and 9 uV at ss_lv_cold.
     - tests/offset.test (exists) bisects the input of the extracted latch at tt and ss_lv_cold and
       fails above 50 uV; its check is tested at 45 uV and 55 uV.
   * - L2
     - Stubs of the two rows of a cross-quad that share a channel collide.
     - Turning a row by 180 degrees puts its stubs on the same x as those of the other row. With one
       pair of drain tracks shared by both rows, the stubs that cross to the far track overlapped and
       shorted OUTP to OUTM.
     - high
     - Each row has its own two drain tracks, four in the channel, joined by the output spines.
     - LVS of both cells in the sign-off run (exists).

3 Findings of the second plan review
------------------------------------

Four cases came from a second reading of the plan. Each was checked with the shortest run that shows
it (doc/review2/report.md, rerun by doc/review2/run.sh), and all four hold for the plan. None of the
parts concerned was built then, and what is still missing is carried in signoff/pending with the part.

.. list-table:: Table 3. Findings of the second plan review
   :header-rows: 1
   :widths: 5 22 22 7 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and whether it exists
   * - S1
     - The trim bench runs the search with noise silent and W = 1, while the product searches on noisy
       decisions with no rule for W.
     - With a step of 0.6 sigma_n and W = 15, 25 % of offsets spread over a step end outside
       0.4 sigma_n (200,000 draws of a sign-only search with the half-step cell), so 38 of 40 passes
       with a probability of 0.001 while the bench reports 40 of 40.
     - high
     - W is set from the decision noise and the search error is counted in the 0.4 sigma_n budget; a
       miss under 1 % needs W of at least 289 at a step of 0.6 sigma_n and 169 at 0.5 sigma_n. The
       yield is also gated on a fixed-seed run of the search with noisy decisions.
     - doc/review2/search_mc.py (exists). tests/rtl.test rtl-3.1 runs rtl/trim_search.v against the
       behavioural comparator of rtl/comparator_model.v over offsets across the range, and rtl-4.*
       hold its one-decision error rate to the closed-form binomial value (exist). The trim bench
       does not exist yet (signoff/pending).
   * - S2
     - A held trim code does not follow temperature.
     - The trim current stays fixed while the pair gm rises by 22 % from 27 C to -40 C (30.5 uS to
       37.2 uS at tt). An offset of 8 mV trimmed at 27 C leaves 1.2 mV rms at -40 C (16 tt_mm
       samples), and a 30 mV offset leaves 0.1 sigma_n of 0.5 mV after 0.6 K. The supply range of
       1.5 V to 1.98 V moves gm by 0.03 % and needs no new search.
     - high
     - rtl/trim_search.v gets a restart input, and the datasheet states that a code holds only near
       the temperature of its search. A trim current that follows the pair gm over temperature would
       widen that span.
     - doc/review2/gm_reset.tcl and trim_drift.py (exist). tests/rtl.test rtl-5.* (tracking of a
       ramp, TRACK low) and rtl-6.* (RESTART, LOAD) exist; rtl-5.5, a ramp of 0.3 sigma_n a window,
       misses and is listed in signoff/pending. A bench that trims at one end of the span and
       measures the bias at the other does not exist yet (signoff/pending).
   * - S3
     - The half-step cell that the search needs has no control pin.
     - vn_trim and vn_source have only T[n-1:0] and TS, so the search cannot switch the cell and the
       residual spans a whole step, up to 0.6 sigma_n against the 0.4 limit.
     - medium
     - The plan drops the half-step cell. The LSB is the rounding unit and is sized together with the
       loop's W and D.
     - tests/rtl.test rtl-1.* (exist): acquisition with noise silent on fixed offsets ends within one
       LSB.
   * - S4
     - The CI budget counts one yield fault, but pair_length and search_short both repeat trim.
     - With both faults and the bits bench at its measured rate (172.5 s a run on the extracted SKY130
       netlist), one CI run costs 151 CPU minutes, at least 75 minutes on 2 cores against 60.
     - high
     - search_short is caught by a stand-alone RTL test on fixed offsets instead of a second trim run,
       and the budget is recounted with the search decisions of the bits bench.
     - doc/ci_budget.rst (exists) gives the recount. The [[fault]] search_short of
       signoff/source_sky130.toml runs tests/rtl.test rtl-1.* (exists).

4 Findings of the third plan review
-----------------------------------

The revised plan was read once more, with the drawn SKY130 cells, and two faults were shown. Table 4
lists them with the tests that cover each.

.. list-table:: Table 4. Findings of the third plan review
   :header-rows: 1
   :widths: 5 22 22 7 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and whether it exists
   * - T1
     - The bits bench could not meet its target, so CI could not end in 60 minutes.
     - A noisy decision of the drawn, fingered latch and bias cost 0.44 s on the schematic; a
       transistor-level acquisition at W = 127 adds 1270 decisions, and one corner would cost about
       1000 s against 90 s.
     - high
     - The bits bench loads the predicted code and runs 2000 tracking decisions, and the noise
       sources are designed for cost.
     - doc/sky130/noise.rst, Sec. 6 and doc/ci_budget.rst (exist): 0.465 s a noisy decision on the
       extracted cells at tt with trrandom, 0.072 s with the windowed source (tests/sources.test
       sources-4.3), 0.095 s with merged fingers on the schematic (sources-3.5 shows the merge
       exact). The 45 ms target is not met and the bits bench does not exist yet (signoff/pending).
   * - T2
     - The DNL rule ruled out the binary-weighted trim and brought no yield.
     - pfet units of 0.42 um / 10 um spread 5.7 % at 4.4 nA, so a 9-bit binary DAC has 3.9 LSB of step
       error at 3 sigma, against 0.5 LSB allowed; the loop with that DAC misses 0.70 % after
       acquisition and none after 40 tracking windows.
     - medium
     - No DNL or monotonicity rule; the unit is sized so that the loop, run with sampled bit currents,
       keeps misses under 1 %, and the largest gap is reported.
     - The trim sizing of lib/vitalnoise/trim.tcl runs the loop model with sampled M-2M ladders
       (doc/sky130/sizing.rst, Sec. 4 and Table S5, exist); tests/trim.test and tests/rtl.test
       rtl-7.* (a DAC with a gap) exist. ``bin/vitalnoise dac sky130`` runs the product loop on
       the measured bit currents of 16 mismatch samples of vn_trim (doc/sky130/trim.rst, Sec. 3.4);
       the trim bench, which does this for every yield sample, is pending.


5 Findings of the fourth review
-------------------------------

After the trim had landed, the drawn cells were worked once more by a reviewer who had no part in them,
beside a random draw of small faults. Table 5 lists the findings that the trim DAC without memory
answers; the others (the source's area, the CI budget, the decision bench's stimulus and listed misses
that hide their size) belong to later work and stand in signoff/pending.

.. list-table:: Table 5. Findings of the fourth review answered by the trim DAC without memory
   :header-rows: 1
   :widths: 5 22 22 7 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and whether it exists
   * - M1
     - The trim DAC gave the latch a memory of its past decisions.
     - At ss_lv_cold with TS high the balancing input moved 75.1 uV after one forced prior at code
       16 and 721 uV at code 255; the fed shunts left saturation when the output rose to the tail
       node.
     - high
     - NMOS sign switches hold the bus S near the reset level, and diodes between S and SX clamp the
       rising bus one Vgs over the falling one; the keepers are gone (doc/sky130/trim.rst,
       Sec. 3.1). The memory at codes 0 to 128 is a few microvolts; at full scale it is still over
       50 uV at some corners (Table 6, W1).
     - tests/offset.test offset-4 (exists): full scale of both signs at ss_lv_cold, tt_lv and
       ff_hv_hot and codes 16 and 128 at ss_lv_cold after six priors forced at the balance
       +-5 mV, on the extracted cells. ``make memory`` (exists) runs every code of 0, 16, 128
       and 255, both signs, at every corner. Misses are rows of signoff/pending with their figures.
   * - M2
     - The trim acts more strongly on a deciding latch than I/gm at the reset point says.
     - Code 255 bisected at 30.42 mV against 27.94 mV at ss_lv_cold; the working LSB was 0.23 to
       0.25 sigma_n where 0.2 was sized.
     - medium
     - The sizer bisects the balancing input at the MSB and at full scale at every corner and sizes
       the range with the full-scale gain and the LSB, W and D with the gain of the codes above the
       MSB, where a code step is largest (doc/sky130/sizing.rst, Sec. 4).
     - ``bin/vitalnoise dac sky130`` (exists) bisects the MSB at every corner and holds it within
       3 % of the sizer's MSB gain times the static current; tests/dac.test dac-10.* hold the band
       at its edges, and dac-10.3 shows that a gain taken as one fails.
   * - F3
     - No test held the trim loop's window thresholds at their edges.
     - A fault that moved the upper edge of the dead band up by one count (W 127, D 12) passed every
       test.
     - low
     - Directed tests of each edge and one count past it, on both sides and in both signs.
     - tests/rtl.test rtl-10.* with tests/rtl/tb_threshold.v (exist), and the [[fault]]
       dead_band_edge of signoff/source_sky130.toml, whose patch moves the upper edge by one count.

6 Findings of the reviews of the trim DAC without memory
--------------------------------------------------------

Before the new vn_trim was drawn, a reviewer who had no part in it got the specification and the
changed DAC plan with its netlists and worked concrete cases with short ngspice runs on the
schematic. That plan clamped S and SX to VSS. Its findings (V1 to V4) changed the clamps, the sizing
of the sign switches and the memory bench, and the revised plan went to a second reviewer (W1 to W6),
whose review ran while the generator was being changed. Table 6 lists both with what was done.

.. list-table:: Table 6. Findings of the reviews of the trim DAC without memory
   :header-rows: 1
   :widths: 5 22 22 7 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and whether it exists
   * - V1
     - With clamps to VSS the balancing input still depended on earlier decisions at full scale.
     - Code 255, six priors: 221.7 uV at ss_lv_hot, 190.4 uV at ff_hv_hot, 122.1 uV at tt; the fed
       drains followed S and the ladder nodes held the change of the shunts' currents for
       microseconds.
     - high
     - The clamps became diodes between S and SX, 8 um / 0.15 um, which bound the rising bus one Vgs
       over the falling one; on the schematic the full-scale memory fell to 36 uV to 59 uV.
     - tests/offset.test offset-4 and ``make memory`` (exist). W1 stands for what remains.
   * - V2
     - The ladder and drain nodes did not settle within the reset phase.
     - Code 255 at ss_lv_hot: N2 486 uV from its settled value at release after high priors,
       a time constant near 0.9 us.
     - high
     - As V1.
     - As V1; W2 stands for what remains.
   * - V3
     - The memory bench of the plan forced its priors at +-5 mV from zero, which does not force
       opposite decisions at code 255.
     - At tt all six priors decided high with the prior at -5 mV; the plan's 6.8 uV at ss_lv_hot
       was 292 uV with opposite priors.
     - medium
     - benches/trim_balance.sp forces the priors at the bisection window's centre +-5 mV and fails
       when a prior decides otherwise; the centre comes from the sizer's gain.
     - tests/offset.test offset-5.* (exist) hold the shift's limit, its sign, a garbled balance
       and a balance outside its window; the bench's check of the priors runs in every bisection.
   * - V4
     - The ladder kept from the drawn cell steps back at 127 to 128 at the hot corners.
     - Static DNL at 127 to 128: -3.26 LSB (tt), -6.55 LSB (ss_lv_hot), -5.33 LSB (ff_hv_hot).
     - medium
     - Not changed: the shunts are corrected at ss_lv_cold, and the hot corners overlap. W3 stands
       for it.
     - ``bin/vitalnoise dac sky130`` Table 4 gives the worst DNL of every corner.
   * - W1
     - The memory at full scale exceeds 50 uV at some corners and grows with the number of priors.
     - Schematic, code 255: 58.6 uV at sf_lv_cold and 57.6 uV at ff_hv_hot after six priors, 65.4 uV
       at ff_hv_hot after twelve. When the fed output is low, S follows it down, and the drains of
       the lower bits follow S (D0 from 0.366 V to 0.621 V at ff_hv_hot).
     - high
     - Open. Bit switches biased as cascodes from a fixed gate level of 0.1 V and 0.2 V, and longer
       bit switches, were run and made the cold corners worse (354 uV at sf_lv_cold); stronger
       clamps gave the figures above.
     - offset-4 and ``make memory`` list each miss in signoff/pending with its figure.
   * - W2
     - The ladder and drain nodes do not settle within the reset phase.
     - Code 255, six priors: N3 0.104 mV from its settled value at release at ff_hv_hot, time
       constant 0.93 us.
     - high
     - Open, the same cause as W1.
     - signoff/pending vitalnoise:review:trim:W2.
   * - W3
     - The bit weights are not binary at the hot corners, and the balance steps backwards at 127 to
       128 and 63 to 64.
     - Balance of the first decision at 127 to 128: -7.9 LSB at ss_lv_hot, -12.1 LSB at ff_hv_hot;
       with every shunt drain held at one voltage, bit 7 less bits 0 to 6 is +2.6 LSB at sf_lv_cold
       and -5.9 LSB at ss_lv_hot, so widths set at one corner cannot hold it.
     - medium
     - Open. A sign-only search bears an overlap; a tracking step across it moves the trim
       backwards by a few LSB.
     - signoff/pending vitalnoise:review:trim:W3.
   * - W4
     - After a code change the first decision has not settled.
     - 128 to 127 at ss_lv_hot after low priors: 49.8 uV off the steady balance.
     - medium
     - Open, the same cause as W1.
     - signoff/pending vitalnoise:review:trim:W4.
   * - W5
     - The sign switch's drop at full scale in reset is larger than the sizer's rule allows.
     - ss_lv_cold, code 255: 45.4 mV between S and OUTP against 19.9 mV from the tables (one
       thermal voltage is 20.1 mV); the output sits 33 mV over the predicted reset level there.
     - low
     - Open. The clamps stay off (92 mV across them, 8 aA), and the memory at ss_lv_cold did not
       change between 8 um and 12 um switches (40.3 uV and 38.8 uV on the schematic).
     - signoff/pending vitalnoise:review:trim:W5.
   * - W6
     - The sign switch does not cut off at 1.5 V when its output is high, so the latch's high-side
       current flows through the switches and a clamp into the low output.
     - The decided difference falls from 0.88 V to 0.49 V at ff_hv_hot and from 1.14 V to 0.70 V at
       ss_lv_cold; 3.4 uA flows through MQP at ss_lv_cold.
     - low
     - The description in doc/sky130/trim.rst was corrected; 0.49 V stays over the decision bench's
       0.3 V. The readout (plan Sec. 3.1) must resolve it.
     - The decision bench's resolving level; the readout's issue holds its switching level.

The reviews also ran, and found to close: the headroom of MR, MC and the shunts at ss_lv_cold and
sf_lv_cold at full scale (least margins 87 mV, 23 mV and 157 mV at ss_lv_cold; MC's least is 13 mV at
ss_lv_hot), the leakage at 85 C (at most 0.003 LSB into an output at code 0; bit 0 is 0.91 LSB at
ss_lv_hot with and without junction areas, its shortfall being W3), the range (30.77 mV against 28.05 mV
at sf_lv_cold), the decision time with the trim attached, on the schematic (at most 24.5 ns at
ff_hv_hot), the supply current at tt (7.17 uA with the trim), TS changes (within 0.9 uV) and the memory
at codes 0, 16 and 128 at every corner (at most 13.2 uV after twelve priors).
