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

The sizer chooses an M-2M current-division ladder of 8 bits with units of 8 um / 16 um, which spread
by 1.98 % at their currents of a few nA, and expects a largest gap of 1.67 LSB on average and 4.78 LSB
at the 95th percentile (Table S5). vn_trim is not designed or drawn yet, so its transfer, DNL and
mismatch are not measured, and signoff/pending lists the cell.
