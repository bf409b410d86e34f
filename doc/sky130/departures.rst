SKY130 latch and bias: departures from the paper
================================================

1 Design
--------

The noise source of "A True Random Number Generator with Time Multiplexed Sources of Randomness"
(Sec. 3.1, Fig. 3) is a latched comparator. A PMOS pair MP8, MP9 drives the cross-coupled NMOS loads
MN4, MN5, and the reset switch MN6 shorts the two outputs while CLK is high. Both pair gates sit on the
node VIN, so that device noise alone decides the bit when CLK falls. A cascoded PMOS mirror copies the
1 uA reference drawn out of IREF into the VIN branch (1:1) and the pair tail (4:1). The cells vn_latch
and vn_bias hold these devices on SKY130 (nfet_01v8, pfet_01v8) with the pins of Table 1.

Table 1 lists the pins.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Function
   * - vn_latch
     - VSS, TAIL, NW
     - ground, pair sources, pair n-well (tied to TAIL by the user)
   * - vn_latch
     - INP, INM
     - pair gates; INP high drives OUTP high
   * - vn_latch
     - CLK
     - reset while high
   * - vn_latch
     - OUTP, OUTM
     - outputs
   * - vn_bias
     - VDD, VSS, IREF
     - supply, ground, 1 uA reference drawn out of the pin
   * - vn_bias
     - VIN, TAIL
     - input node and pair tail
   * - vn_bias
     - VBP, VBC
     - mirror and cascode gate voltages, for the trim cells

Table 2 gives the hand sizes of this release against the paper. Every width is split into the fingers
that the layout draws, and the netlists in cells/sky130/ list each finger as its own instance.

.. list-table::
   :header-rows: 1

   * - Device
     - Paper
     - SKY130
     - Fingers
   * - MP8, MP9 (pair)
     - 5 um / 0.5 um
     - 5 um / 0.5 um
     - 4 x 1.25 um
   * - MN4, MN5 (loads)
     - 5 um / 0.5 um
     - 5 um / 0.5 um
     - 4 x 1.25 um
   * - MN6 (reset)
     - not stated
     - 6 um / 0.15 um
     - 1
   * - MP1, MP2 (mirror)
     - not stated
     - 8 um / 1 um
     - 2 x 4 um
   * - MP3 (tail mirror)
     - 4 x MP1
     - 32 um / 1 um
     - 8 x 4 um
   * - MP4, MP5 (cascodes)
     - not stated
     - 20 um / 0.5 um
     - 4 x 5 um
   * - MP6 (tail cascode)
     - 4 x MP4
     - 80 um / 0.5 um
     - 16 x 5 um
   * - MN3 (input node)
     - diode
     - 1 um / 2 um, triode
     - 1
   * - MN7, MN8 (level shift)
     - none
     - 0.42 um / 8 um and 0.42 um / 0.5 um, triode
     - 1 each

2 Operating point
-----------------

The tables below are written by ``tclsh doc/sky130/op_table.tcl`` (benches/op.sp on the schematic
netlists at every corner of the locked limits). The saturation margin is Vds - Vdsat of the model,
divided by the thermal voltage kT/q of the corner.

.. include:: op_table.rst

Every saturated device keeps at least four thermal voltages of margin at every corner. The smallest
margins are MP3 at sf_lv_cold (4.3) and MP8 at ss_lv_hot (6.0). The supply current of the two cells is
6.0 uA at every corner.

3 Departures
------------

3.1 MN3 in triode
~~~~~~~~~~~~~~~~~

MN3 has its gate at VDD and works as a 1 um / 2 um triode resistor, so VIN sits at 7 mV to 13 mV
(Table A). With the same device diode-connected, VIN rises to 0.75 V at ss_lv_cold and 0.70 V at
sf_lv_cold, the tail node is pulled to VDD and the pair carries no current at 1.5 V. The pair needs
about 1.1 V of Vsg at 2 uA at the cold corners, so only a VIN close to ground leaves room for the
cascoded tail. These figures come from benches/op.sp with MN3's gate moved to VIN.

3.2 Wide-swing cascode
~~~~~~~~~~~~~~~~~~~~~~

Stacked diodes in the reference branch would need two Vsg, and one Vsg of MP1 alone is 1.135 V at
ss_lv_cold and 1.166 V at sf_lv_cold (Table A), so the stack cannot work at 1.5 V. The reference branch
is therefore a wide-swing cascode: MP1's gate (VBP) is taken from the drain of its cascode MP4, and
MP4's gate (VBC) lies below VBP by the drop of 1 uA across MN7, an nfet_01v8 of 0.42 um / 8 um in triode
with its gate at VDD. The drop is 104 mV at sf_lv_cold and 289 mV at ss_lv_hot. It grows with
temperature, where the thermal voltage and the headroom grow too. MN8 (0.42 um / 0.5 um, also in triode)
separates VBC from the IREF pin, so that the pins stay distinct nets. No extra branch and no start-up
circuit are needed.

The mirror devices are 8 um / 1 um and the cascodes 20 um / 0.5 um per unit, wide enough to keep Vdsat
near 0.1 V. At sf_lv_cold the tail node is at 1.147 V and 4.0 uA flows, with margins of 4.3 (MP3) and
7.8 (MP6) thermal voltages. The check of the plan gave a tail node of 1.19 V and 62 mV across MP6
there; the cells now leave 353 mV across MP3 and MP6 together, split between them by the level shift.

3.3 Pair n-well at TAIL
~~~~~~~~~~~~~~~~~~~~~~~

The pair sits in its own n-well, brought out as the pin NW and tied to TAIL. With the n-well at VDD the
tail node rises by 70 mV at ss_lv_cold (1.109 V to 1.179 V) and by 64 mV at sf_lv_cold, and the margin
of MP6 falls from 8.1 to 4.7 and from 7.8 to 4.6 thermal voltages (benches/op.sp with the pair's bulk
at VDD).

3.4 Reset switch MN6
~~~~~~~~~~~~~~~~~~~~

MN6 must clear the previous decision while CLK is high. At ss_lv_cold the reset level is 0.686 V and
MN6 conducts below its threshold, so it is sized there with its body at VSS. The rule is that twice its
conductance at the reset level is at least 1.1 times the gm of one load device. A single finger of
6 um / 0.15 um gives 78.6 uS against a load gm of 47.4 uS, a ratio of 3.32 (Table C). A 4 um switch
gave 1.59. The wider switch was chosen because MN6 conducts in weak inversion there, where a threshold
shift of 10 mV changes its conductance by about 1.5 times. The ratio of 3.32 still holds 1.1 after a
shift of 29 mV.

tests/reset.test runs six cycles with an input alternating between +2 mV and -2 mV
(benches/reset.sp). The drawn switch follows the input at ss_lv_cold and sf_lv_cold on the schematic,
and at ss_lv_cold on the extracted cells. The same latch with a 1 um / 0.15 um switch
(tests/cases/reset/) does not follow the input at ss_lv_cold, as the design review found.

4 Decision time
---------------

The decision bench (benches/decision.sp) holds vn_bias and vn_latch with 20 fF on each output in place
of the readout and without vn_trim, whose capacitance on OUTP and OUTM makes the assembled source decide
more slowly than Table 3 gives. The decision_time row is signed off on this bench. It runs four cycles:
a cycle with -10 mV sets the negative state, the next cycle is measured with +vin_diff/2 and -vin_diff/2
about VIN, a cycle with +10 mV sets the positive state, and the last cycle is measured with the input
reversed. The reset phase of each measured cycle therefore starts from the opposite decision. The time
runs from CLK falling through VDD/2 until abs(V(OUTP) - V(OUTM)) reaches 0.3 V, and the bench prints the
longer of the two cycles as t_decide_ns.

The resolving level of 0.3 V is taken as 0.2 V for the clocked readout to resolve, plus 0.1 V of
margin. It is a differential level and does not follow VDD, because the high output only rises to the
tail node (0.84 V at the reset point at ff_hv_hot, Table A). A decided latch shows 0.89 V (ff_hv_hot)
to 1.18 V (sf_lv_cold) between its outputs on the extracted cells (benches/reset.sp at each corner).

Table 3 gives the decision time with 10 uV on the schematic (``signoff sim signoff/source_sky130.toml
decision --schematic``) and on the extracted cells (``signoff run signoff/source_sky130.toml``, recorded
in doc/ci_budget.rst).

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic (ns)
     - Extracted (ns)
   * - tt
     - 12.9
     - 29.2
   * - tt_lv
     - 12.5
     - 27.0
   * - ss_lv_cold
     - 10.7
     - 24.6
   * - ss_lv_hot
     - 14.2
     - 31.3
   * - sf_lv_cold
     - 10.9
     - 23.7
   * - ff_hv_hot
     - 15.1
     - 31.0

The extracted time is about 2.2 times the schematic time, against a limit of 100 ns. At tt, the
drain junctions alone take it from 12.9 ns to 18.2 ns and the wiring to 27.6 ns (the extracted latch
with the schematic bias cell). The junctions on the outputs include those of MN6 and of the dummies
tied to the outputs, and the wiring includes 7.1 fF between OUTP and OUTM, which counts twice in the
differential mode.

tests/decision.test holds the bench at tt to a hand estimate, t = tau ln(v_res g / (gm_p v_in) + 1) with
tau = C / g, from the capacitance of one output (41.8 fF from the load, gate and overlap terms, listed
in tests/cases/decision/hand.tcl) and the load gm at the reset point. The estimate is 10.9 ns against
12.9 ns from the bench, inside the test's band of 25 %, and the test checks that the gm values of the
estimate still match the netlists.

5 Layout
--------

Both cells are drawn by Magic Tcl generators (layout/sky130/) and pass Magic's and KLayout's DRC and
LVS in the sign-off run. The pair and the loads are each a cross-quad of two rows, ABBA above and BAAB
below, with a dummy gate at each row end tied to the output of that end. The lower row is the upper
row turned by 180 degrees with the two devices exchanged, so each output has the wiring of the other
turned about the centre of the block. A closed N+ ring in the pair n-well and a closed P+ ring around
the loads and MN6 guard the matched groups, and rules/sky130/guard_ring.drc checks them.

The outputs run down the cell on two metal3 spines at -0.86 um (OUTM) and +0.86 um (OUTP), which pass
over the whole pair and end at MN6. MN6 is one finger on the axis of the cell, OUTM on the left and
OUTP on the right, with its clock track below it. In a first floorplan the clock track lay above MN6,
next to load gates of one output only, and the extracted latch had an offset of 142 uV at tt. With the
track below the switch the offset is 11 uV at tt and 9 uV at ss_lv_cold (tests/offset.test, a
bisection of the input with benches/offset.sp on the extracted cells). The test fails above 50 uV, a
tenth of the smallest sigma_n expected.
