SKY130 latch and bias: sizing
=============================

1 Design
--------

``vitalnoise size sky130`` (``make size``) sizes vn_latch and vn_bias from the device tables of
doc/sky130/tables.rst and the locked limits. It starts from the noise source of "A True Random Number
Generator with Time Multiplexed Sources of Randomness" (Sec. 3.1, Tab. 1): a 5 um / 0.5 um PMOS pair
and 5 um / 0.5 um NMOS loads, a 1 uA reference, a 1:1 input-node branch and a 4:1 pair tail. The
sizer writes build/sky130/sizes.tcl, which the layout generators read, and the netlists
cells/sky130/vn_latch.spice and vn_bias.spice, which signoff's [[rebuilt]] holds equal to the ones just
built. ``vitalnoise check sky130`` then simulates the netlists at every corner against the sizer's
predictions (Sec. 5).

Every figure in this document and in the included tables comes from ``bin/vitalnoise size sky130``
run on 2026-12-22 with the tables of ``bin/vitalnoise tables sky130`` of the same day. The tables of
Sec. 6 are written by that run (doc/sky130/sizing_tables.rst, copied by ``make docs``).

2 Relations
-----------

The sizer evaluates the paper's relations with table values at the operating point of each device.
Table 1 lists them with the tests that hold each to a hand calculation (tests/size.test).

.. list-table:: Table 1. Relations of the sizer
   :header-rows: 1

   * - Figure
     - Relation
     - Test
   * - sigma_os
     - eq. (9) taken statistically: sqrt(2) times the root sum of the pair's threshold sigma, the
       loads' threshold sigma times gm_load / gm_pair, and both current-factor sigmas times
       ID / gm_pair. The sigmas come from the kit's Pelgrom coefficients (kits/sky130.tcl).
     - size-1.1, size-1.2
   * - input noise density
     - eq. (12) with the drain-current noise of the tables, 2 (STH_pair + STH_load) / gm_pair^2
       for the white part and the same with SFL at 1 Hz, equal to the paper's form for
       STH = 4 kT gamma gm
     - size-1.3, size-1.4
   * - regeneration
     - tau = C / (gm_load - g_out), and the decision time tau ln(v_res g / (gm_pair v_in) + 1) for
       the 10 uV of the decision_time row and the readout's 0.3 V
     - size-1.5, size-1.6
   * - sigma_n
     - the white density over the noise bandwidth 1 / (4 tau) of the regeneration, the 1/f density
       from bit_rate / decisions (2.5 kHz) up to that bandwidth with the exponent of each device
       (about 0.87, from .noise of the device alone at 1 Hz and 10 kHz), and the kT/C that MN6 leaves on
       the outputs at release (2 kT / C across them) referred to the input by g / gm_pair. MN6's
       channel noise is not counted, since the switch is off while the bit is decided (review R4).
     - size-1.7, size-1.8

The output capacitance is that of the devices at the reset point (both loads, the pair and MN6, from
the tables) plus the 20 fF that the decision bench puts on each output. Extraction of the drawn latch
slows the decision by a factor of 2.05 to 2.30 over the corners (doc/sky130/departures.rst, Sec. 4),
so the sizer multiplies the capacitance by 2.2 for the extracted figures.

The tables hold one reference width of 5 um. Narrow fingers have other thresholds and mobilities
in the SKY130 models, so the sizer measures each finger against the reference in one short ngspice
run a corner: a saturated device takes the threshold difference as a shift of its gate voltage
(the 1.25 um pair fingers sit 48 mV lower in threshold at tt), and a device in triode (MN3, MN6,
MN7) takes the current ratio at its own bias. Without these corrections the predicted tail node was
40 mV high and the MN7 drop 30 % low.

3 Sizing rules
--------------

The rules below are applied in this order. The limits of the locked file (decision_time,
trimmed_yield, raw_bias) are read through tomllib and none is retyped.

1. The pair and the loads keep the paper's 5 um / 0.5 um, drawn as four 1.25 um fingers in the
   cross-quads of the layout. Figure 1 shows the trade that the paper's Tab. 1 weighs.
2. MN3 is a triode device with its gate at VDD. Of the lengths 0.5, 1, 2 and 4 um at W = 1 um, the
   longest that keeps VIN at or below 20 mV at every corner is taken.
3. The mirror finger, the cascode finger and the length of the level-shift device MN7 are chosen
   together. Of the combinations that leave at least four thermal voltages of Vds - Vdsat on every
   saturated device at ss_lv_cold and sf_lv_cold, with 0.25 thermal voltages more for the error of
   the prediction, the one of least mirror and cascode area is taken, then the one of most margin.
4. MN6 is sized at ss_lv_cold with its body at VSS. Of the widths 1 um to 8 um at L = 0.15 um, the
   narrowest is taken for which twice its conductance at the reset level is at least 1.1 times the
   load gm after a threshold shift of 29 mV, the margin that the drawn 6 um switch was chosen to carry
   (review R1).
5. The trim (Sec. 4).

Table S4 in Sec. 6 lists the candidates with the figure that decided each.

4 Trim
------

The trim is sized by lib/vitalnoise/trim.tcl. sigma_n in this section is the sizer's sigma_n of vn_latch
and vn_bias with 20 fF on each output, without vn_trim (Table S3); the LSB over sigma_n and the miss
rates use it, and in the assembled source the LSB is a larger share of sigma_n than given. Its range is
4 sigma_os plus 50 uV of systematic offset (the limit of tests/offset.test) at every corner, converted
to current with the pair gm. The corner of most gm needs the largest current, and the full scale is set
there. That corner is sf_lv_cold (38.2 uS), by 1 % ahead of ss_lv_cold (37.8 uS), which the plan named
as range-critical. The LSB, the bit count, the loop's window W and dead band D are chosen together: for
each LSB of 0.3, 0.25, 0.2 and 0.15 sigma_n (the least sigma_n of any corner) and each W of 63 to 511, D
follows from the rule that a code within LSB/2 of balance is held and one 0.4 sigma_n away is left, with
the count's spread sqrt(W)/2 counted. A window-level model of rtl/trim_search.v then runs acquisition
and 40 tracking windows over 2000 offsets spread across the range with 20 mismatch samples of the DAC,
and the cheapest combination whose misses stay within 1 % is kept. The DAC is an M-2M current-division
ladder, solved as a network with sampled unit errors, and its unit is the smallest of a list of sizes
that keeps misses within 0.5 %. No worst-case DNL bound and no monotonicity rule is applied (review T2);
the largest gap and the DNL at the MSB transition are reported. Tables S5 and S6 give the result.
tests/trim.test holds the one-window error of the model to the closed-form binomial value, and
tests/rtl.test holds the model's miss share to the RTL's.

Each unit's mismatch follows its own gm/ID, read from the PMOS tables at its nominal current at the
coldest corner: about 21 at the few nA of the bottom units and 18 at the half uA of the MSB shunt (the
SKY130 pfet's subthreshold slope is far from 1 / (n Vt) with n = 1.3, which gives 38 at -40 C). With
the single weak-inversion value the model put the spread of the MSB step at 2.79 LSB, against 1.37 LSB
(tt) and 1.64 LSB (ss_lv_cold) from 16 mismatch samples of the drawn DAC (doc/sky130/trim.rst,
Sec. 3.3); with the per-unit values it predicts 1.37 LSB.

The unit is 16 um / 8 um. The rows of the vn_trim floorplan are 16 um tall, and shorter units fail
the ratio correction described next: at 16 um / 2 um and at 16 um / 4 um the correction drove the
shunt of bit 0 under the kit's least width of 0.42 um, because the split of short units departs
further from the ideal ladder and a narrow shunt no longer scales with its width. The mismatch model
alone would accept a smaller unit. At equal area 16 um / 8 um also leaves the ladder's top node at
1.27 V at ss_lv_cold against 1.34 V for 8 um / 16 um, so that the copy of the reference mirror above
it keeps some drain voltage at 1.5 V. The ladder takes about 3000 um2 of gate area.

The kit's models do not divide current as the ideal ladder does. With every unit alike, each bit
alone into OUTP gave ratios of bit k to bit k-1 from 1.72 at the bottom to 2.07 at the top at
ss_lv_cold, and an MSB step of about 7 LSB. The sizer therefore sets each shunt's width from the
measured bit currents (each bit alone into OUTP of the latch in reset, vn_bias feeding the DAC) at
ss_lv_cold, until every bit is within 0.1 LSB of its binary share, and the reference fingers so that
the full scale meets the range current at the range-critical corner with at most 0.5 % to spare.
Table S7 gives the passes. The split moves with temperature: the MSB step of a DAC corrected at one corner is about
6 LSB smaller at 85 C than at -40 C. A correction on the mean of tt_lv and ss_lv_cold left a gap of
2.1 LSB at the MSB at ss_lv_cold, while the correction at the coldest trimmed corner leaves the hot
corners with an overlap, which a sign-only search bears.

The trim acts more strongly in a deciding latch than its current over the pair gm at the reset point
says, and the excess grows with the code, because the pair's transfer compresses at tens of
millivolts. The sizer therefore sizes in two passes. The first takes the gains as one and writes a
netlist; at every corner the bits are measured into OUTP in reset and the balancing input is bisected
in the deciding latch (benches/trim_balance.sp, one forced prior, TS high) at the MSB alone and at
full scale. The gain of each is its balance over its current divided by the predicted pair gm, and the
top gain is that of the codes between them, where one code step is largest. The second pass sizes the
range with the full-scale gain and holds the top LSB to sigma_n, taking the least sigma_n of the
corners of the yield row (tt_lv and ss_lv_cold) referred to the range corner's mean LSB; W and D follow
from that LSB. Table S8 gives both passes' gains: 1.07 to 1.10 at full scale and 1.09 to 1.16 at the
top for the emitted netlist, so the top LSB comes to 0.22 to 0.25 sigma_n (Table S6). The range also
takes two sigmas of the reference copy's current spread, MR against MP1 (4.1 % to 5.7 % over the
corners from the kit's matching constant), since that spread moves every sample's full scale.

The sign switches are NMOS, sized so that the drop at full scale in reset is at most one thermal
voltage at every corner with the gate at VDD and the source at the predicted reset level; ss_lv_cold,
with 0.8 V of gate drive over 0.7 V of source-body bias, sets 7 um. A switch near saturation would act
as a follower and leave the bus a node of high impedance. The tables read at the predicted reset
level underestimate the drop at ss_lv_cold, where the simulated drop is 45.4 mV (review W5 of
doc/design_review.rst). The clamps between S and SX are a design
input of 8 um / 0.15 um: stronger clamps hold the rising bus lower, which lowered the full-scale memory
from 40 uV to 106 uV with 1 um / 0.5 um to 36 uV to 56 uV on the schematic, and clamps of 16 um gained
little more. Table S9 gives each corner's switch drop and clamp Vgs.

5 Check
-------

``vitalnoise check sky130`` simulates the committed netlists at every corner at the reset point and
compares currents, the tail node, the reset level, the gm of the pair and loads, MN6's conductance and
every saturation margin with the predictions of build/sky130/sizes.tcl. The tolerances are 10 % on
currents, 15 % on gm, 25 % on MN6's conductance and its ratio to the load gm (MN6 conducts near its
threshold at ss_lv_cold, where 4 mV of reset level moves it by about 15 %), 30 mV on voltages and 1.5
thermal voltages on margins. The simulated margins must also be at least four thermal voltages at
ss_lv_cold and sf_lv_cold, and the ratio at least 1.1 at every corner. Six cycles with an input
alternating between +2 mV and -2 mV (benches/reset.sp) must give alternating decisions at every
corner. The planted fault swapped_tables (tests/faults/swapped_tables.patch) makes the sizer read the
NMOS table for the pair and the PMOS table for the loads, and the check fails on it.

Two figures of the sizer are held to a second path in tests/size.test. At tt the predicted decision
time with the extracted output capacitance is 27.9 ns against 29.2 ns from benches/decision.sp on the
extracted cells (size-4.1), and the predicted sigma_os is 7.05 mV against 6.97 mV from 16 mismatch
samples of the pair and loads as drawn (size-4.2). Both must agree within 25 %.

6 Results
---------

.. include:: sizing_tables.rst

.. figure:: sizing_trade.png

   Figure 1. sigma_os and sigma_n at tt against the W/L of the pair for five lengths, the loads and
   currents held (build/sky130/sizing/trade.tsv, drawn by doc/plot_sizing.py). A wider pair lowers the
   offset and the thermal noise together, and a shorter one raises the 1/f part, as the paper's
   Tab. 1 states. The pair is taken at the tables' reference width, without finger corrections.

7 Departures from the paper
---------------------------

The departures below are those of doc/sky130/departures.rst, now re-derived by the sizer with the
numbers of Sec. 6.

- MN3 is in triode, not diode-connected: a diode puts VIN at 0.75 V at ss_lv_cold and leaves the tail
  no room, while the 1 um / 2 um triode device keeps VIN at 6.7 mV to 14.6 mV (Table S2). A 4 um
  length would give 27 mV at ss_lv_hot, over the 20 mV allowed (Table S4).
- The reference mirror is a wide-swing cascode with MN7 (0.42 um / 8 um, triode) between VBP and VBC.
  Stacked diodes need two Vsg, over 2.2 V at the cold corners. The least margin of the chosen
  combination is 4.3 thermal voltages, on MP3 at sf_lv_cold; a 4 um cascode finger or a 5 um mirror
  finger with a 3 um cascode finger stays under the 4.25 required (Table S4).
- The pair n-well is tied to TAIL, which removes the body effect on the pair's Vsg.
- MN6 is 6 um / 0.15 um. At ss_lv_cold after a threshold shift of 29 mV twice its conductance is 1.86
  times the load gm, while 5 um gives 1.09, under the 1.1 required (Table S4).
- The offset trim is an addition of the project, sized in Sec. 4.
