SKY130 trim: loop and DAC
=========================

1 Design
--------

The trim cancels the latch offset to within the noise. A sign-magnitude current DAC (vn_trim) steers
binary-weighted currents into OUTP or OUTM, worth I / gm of the pair at the input, and the loop of
rtl/trim_search.v sets its code from the decided bits. The loop acquires the sign and then the
magnitude, MSB first, one window of W decisions a bit, and then tracks: after each window it steps the
code one LSB toward balance when the count of ones lies outside W/2 +- D, and holds it otherwise. LOAD
writes CODE_IN into the code, RESTART runs acquisition again and TRACK low freezes the code.

Table 1 lists the ports of rtl/trim_search.v.

.. list-table:: Table 1. Ports of trim_search
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - in
     - decision clock, one edge a decided bit; reset, active low
   * - bit_in
     - in
     - the decided bit
   * - restart, track, load
     - in
     - run acquisition again; track when high; write code_in
   * - code_in[NBITS:0]
     - in
     - stored trim, sign in the top bit
   * - t_out[NBITS-1:0], ts_out
     - out
     - magnitude and sign to vn_trim (TS = 1 feeds OUTP)
   * - acquiring, done
     - out
     - acquisition running; acquisition ended

2 Loop parameters
-----------------

The sizer (doc/sky130/sizing.rst, Sec. 4 and Table S5) sets 8 magnitude bits, W = 127 and D = 12, for
an LSB of 0.2 sigma_n at the range-critical corner. The Icarus tests of tests/rtl.test run the loop at
these values (tests/cases/rtl/loop.tcl). Table 2 gives their miss rates from a run of
``tclsh tests/all.tcl -file rtl.test`` on 2026-12-22. A miss is a residual over 0.4 sigma_n.

.. list-table:: Table 2. Miss rates of the loop with the behavioural comparator
   :header-rows: 1

   * - Case (test)
     - Draws
     - After acquisition
     - After 10 tracking windows
   * - binary DAC, offsets across the range (rtl-3.1)
     - 500
     - 1.00 %
     - 0 %
   * - MSB 1.5 LSB over binary (rtl-7.1)
     - 150
     - 0.67 %
     - 0 %
   * - offsets inside that gap (rtl-7.2)
     - 20
     - 15 %
     - 5 %

A ramp of the offset of half an LSB a window is followed (rtl-5.1). A ramp of 0.3 sigma_n a window,
1.5 LSB at this LSB, outruns the loop's slew of one LSB a window and leaves 2.16 sigma_n after 20
windows (rtl-5.5); signoff/pending lists it. A DAC with a gap of 1.5 LSB at the MSB leaves one of the
20 offsets placed inside the gap outside 0.4 sigma_n after 10 tracking windows (rtl-7.2); the sizer
counts such gaps in the miss rate of Table S5 with 40 tracking windows. The one-window error of the behavioural comparator agrees
with the closed-form binomial value (rtl-4.2: 0.3225 against 0.3262 at 0.05 sigma_n).

3 DAC
-----

3.1 Circuit
~~~~~~~~~~~

vn_trim is a PMOS M-2M current-division ladder of 8 bits with every gate at VSS. A copy of the
reference mirror (gate VBP) and its cascode (gate VBC) feeds the top node N7 with 256 LSB. Node k
feeds bit k through its shunt MSk and node k-1 through two units in parallel (MAka, MAkb); node 0
feeds the termination MT, which is dumped. Bit k goes to the bus S when T<k> is high and to the dump
bus SD when it is low, and S goes to OUTP when TS is high and to OUTM when it is low. SD reaches VSS
through MQD, a device like a sign switch that is always on, so that a shunt's drain sits near the same
voltage on either path. The bus SX holds switches that are always off and copies the capacitance of
S, and the output that S does not feed is joined to SX, so that both outputs carry the same load
whatever TS is. The keepers MKS and MKX, copies of the mirror at about 0.4 uA each, feed S and SX,
one into either output. Inverters inside the cell give the complements of T<k> and TS. The netlist
has 76 devices and is written by ``bin/vitalnoise size sky130``.

Table 3 lists the pins.

.. list-table:: Table 3. Pins of vn_trim
   :header-rows: 1

   * - Pin
     - Function
   * - VDD, VSS
     - supply and ground
   * - VBP, VBC
     - mirror and cascode gates from vn_bias
   * - T7 to T0
     - magnitude, MSB first; a high bit feeds its current to the output that TS selects
   * - TS
     - sign; high feeds OUTP (pushes the decision toward 1, a negative trim voltage in the loop's
       terms), low feeds OUTM
   * - OUTP, OUTM
     - latch outputs

The unit is 16 um / 8 um, sized for a spread near 2 % at a few nA (doc/sky130/sizing.rst, Sec. 4).
The kit's models split current unevenly in weak inversion, where a series pair conducts more than two
units. With every shunt one unit wide, bit 1 over bit 0 came out 1.72 at ss_lv_cold and the MSB step
about 7 LSB. The sizer therefore sets each shunt's width from the bit currents measured at ss_lv_cold
and the reference fingers' width from the full scale at sf_lv_cold (Table S7 of
doc/sky130/sizing_tables.rst gives the passes and the widths). The reference fingers come out wider
than MP1's 4 um partly because the copy sits at a lower drain voltage than MP1 at 1.5 V. The split
moves with temperature, so the hot corners are left with an MSB step below one LSB (an overlap),
which a sign-only search bears, and the cold corners with none of the gap that a correction at a
warmer corner leaves there.

Without SX the bus S alone, joined to one output, offset the latch by +0.226 mV (TS low) and
-0.231 mV (TS high) at tt with the code at zero, a step of 0.46 mV (about 3 LSB) where the sign
changes (a probe run of 2026-12-22 on the schematic before the keepers were added). With the
keepers, a cell without SX and its keeper offsets the latch beyond 5 mV (tests/offset.test,
offset-3.4, on the schematic). The cell with SX is held within 50 uV at code zero in either sign
on the extracted netlist (offset-3).

A bus follows its output down when the latch decides low, and the next release finds it still
recharging from that output. On the first extracted cell, without keepers and with switches of
2 um and 4 um, the balancing input of a decision moved by 2.2 mV at code zero and by 2.9 mV at
code 16 between a previous decision forced high and one forced low at tt (benches/trim_memory.sp,
tests/offset.test, offset-4), where the latch alone moves by nothing. At P1 near one half such a
memory gives a lag-1 autocorrelation of about 0.4 times the shift over sigma_n, so the shift is held
within 50 uV like the static offset. The keepers recharge the buses within the reset phase, and the
narrow switches (0.42 um and 1 um) keep the buses small. On a copy of that extracted netlist with
ideal 0.2 uA keepers and the narrow switches the shift was 46 uV at code zero and 98 uV at code 16;
with 0.4 uA at code 16 it was 21 uV (probe runs of 2026-12-22, not kept).

Table 3a gives the shift of the drawn cell with the 12 um keepers (tests/offset.test, offset-4, on
the extracted netlists, run on 2026-12-23).

.. list-table:: Table 3a. Memory of the previous decision, extracted latch, bias and trim
   :header-rows: 1

   * - Code
     - tt (uV)
     - ss_lv_cold (uV)
   * - 0, TS low
     - 0.0
     - 0.0
   * - 16, TS high
     - 19.5
     - 77.5

The case at code 16 and ss_lv_cold misses the 50 uV and is listed in signoff/pending. It is a
property of the circuit, not of the wiring: the schematic gives 75.1 uV, and the extracted cell with
every wiring capacitor removed 75.7 uV. A larger keeper current makes it worse at ss_lv_cold
(61.6 uV with keepers of 6.4 um, 101 uV with 20 um) while it makes tt better, so no keeper size
meets both corners. These four figures are probe runs of 2026-12-23 on edited copies of the
netlists with the same bench, which were not kept. When the selected output rises during a decision, the bus S and the drain of
each fed bit follow it up and the fed shunts leave saturation; the likely cause is the ladder's
large node capacitance settling after that, which is not separated yet. The lag-1 autocorrelation
that 77.5 uV gives at P1 near one half is about 0.055, over the 0.05 of the stretch row.

The layout (layout/sky130/vn_trim.tcl) places the ladder units in two rows of 16 um height, each
row the other turned by 180 degrees about the array centre, so that the two units of every series
pair are point-symmetric and the MSB's units sit at the centre. A dummy gate of 2 um ends each row.
The PMOS sit in one n-well inside an N+ ring with a tap stripe along the channel between the rows,
the inverters' NMOS inside a P+ ring. The sign switches of OUTP and OUTM, with their SX twins and
the keepers, are mirror images about the cell's horizontal axis, and the extracted wiring of OUTP
and OUTM is 1.36 fF each. The cell is 116.885 um by 37.570 um (4391 um2) and passes drc, lvs and
pex in ``signoff run signoff/source_sky130.toml``.

The transfer, mismatch and loop figures of Sec. 3.2 to 3.4 are written by ``bin/vitalnoise dac
sky130`` (lib/vitalnoise/dac.tcl) into build/sky130/dac/trim_dac.rst and copied here by ``make
docs``. The command runs in ``make test`` and fails on a figure outside its limit that
signoff/pending does not list: the range at every corner against 4 sigma_os and the systematic
offset, the full scale at the range-critical corner within 5 % of the sizer's, the spread of the
MSB step within 30 % of the sizer's prediction, the loop's misses within 1 % and the RTL loop
against the window model of lib/vitalnoise/trim.tcl within the binomial tolerance. The loop runs
the product RTL (rtl/trim_loop.v, with rtl/comparator_model.v) on each sample's measured bit
currents, which is the case of a DAC with measured gaps.

.. include:: trim_dac.rst
