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

The sizer (doc/sky130/sizing.rst, Sec. 4 and Tables S5 and S6) sets 8 magnitude bits, W = 127 and
D = 13. It sizes them with the LSB that the deciding latch sees at the top of the range, 0.22 to 0.25
sigma_n over the corners, larger than the current over the pair gm at the reset point because the pair's
transfer compresses there. sigma_n here is that of vn_latch and vn_bias with 20 fF on each output,
without vn_trim (Table S3 of doc/sky130/sizing_tables.rst); the LSB over sigma_n and the miss rates of
this section use it, and in the assembled source the LSB is a larger share of sigma_n than given. The
Icarus tests of tests/rtl.test run the loop at these values with an LSB of 0.23 sigma_n
(tests/cases/rtl/loop.tcl). Table 2 gives their miss rates from a run of ``tclsh tests/all.tcl -file
rtl.test`` on 2026-12-23. A miss is a residual over 0.4 sigma_n. Directed tests hold the window's
thresholds (rtl-10.*): with W = 127 and D = 13 a window of 51 to 76 ones holds the code, and one count
past either edge steps it, toward TS low above the band and toward TS high below it, in both signs.

.. list-table:: Table 2. Miss rates of the loop with the behavioural comparator
   :header-rows: 1

   * - Case (test)
     - Draws
     - After acquisition
     - After 10 tracking windows
   * - binary DAC, offsets across the range (rtl-3.1)
     - 500
     - 1.60 %
     - 0 %
   * - MSB 1.5 LSB over binary (rtl-7.1)
     - 150
     - 1.33 %
     - 0 %
   * - offsets inside that gap (rtl-7.2)
     - 20
     - 25 %
     - 5 %

A ramp of the offset of half an LSB a window is followed (rtl-5.1). A ramp of 0.3 sigma_n a window,
1.3 LSB at this LSB, outruns the loop's slew of one LSB a window and leaves 1.58 sigma_n after 20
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
feeds the termination MT, which is dumped. Bit k goes through a PMOS switch to the bus S when T<k> is
high and to the dump bus SD when it is low; SD reaches VSS through the PMOS diode MQD. The NMOS sign
switches MQP and MQM, their gates at VDD when on, join S to OUTP when TS is high and to OUTM when it
is low. The bus SX holds eight switches that are always off and joins the other output through the
NMOS switches MXP and MXM, so that both outputs carry the same load whatever TS is. The NMOS diodes
MLS (gate and drain on S, source on SX) and MLX (the reverse) clamp the buses against each other.
Inverters inside the cell give the complements of T<k> and TS. The netlist has 76 devices and is
written by ``bin/vitalnoise size sky130``.

In reset the sign switch is in triode and holds S near the output at the reset level, 0.56 V to
0.72 V over the corners, well under the ladder's lowest node (0.92 V at ss_lv_hot, 1.13 V at
ss_lv_cold). SX sits at the other output, and the clamps are off. When the fed output rises in a
decision, the other output falls and takes SX down; MLS then holds S one Vgs over SX (0.5 V to 0.68 V
with the full scale and half the tail current, Table S9 of doc/sky130/sizing_tables.rst). At 1.5 V
the sign switch cuts off only in part, and at the higher supplies not at all: the latch's high-side
current then flows through MQP, MLS and MXM into the low output, which holds the high output near S.
The decided difference falls from 0.88 V to 0.49 V at ff_hv_hot and from 1.14 V to 0.70 V at
ss_lv_cold (code 0, review W6 of doc/design_review.rst), still over the 0.3 V at which the decision
bench resolves. When the fed output falls, S follows it down through the switch. Either way the fed
shunts keep at least 157 mV of saturation margin at full scale (ss_lv_cold), and the upper bit
switches work as cascodes for their shunts whenever S lies under their drains.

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

Without SX and the clamps, the bus S joined to one output alone offsets the latch by 774 uV
(TS high) and 1133 uV (TS low) at tt with the code at zero (tests/offset.test, offset-3.4, on the
schematic). With SX the drawn cell is held within 50 uV at code zero in either sign on the extracted
netlist (offset-3). Because the NMOS switch joins its bus to the output with a low resistance, the
capacitances of S and SX must match closely (see the layout below).

A node of the trim that follows an output through a decision and has not recovered at the next
release shifts the balance toward repeating the bit. At P1 near one half such a memory gives a
lag-1 autocorrelation of about 0.4 times the shift over sigma_n, so the shift between six priors
forced high and six forced low is held within 50 uV like the static offset. benches/trim_balance.sp
measures it: it forces the priors at the predicted balance +-5 mV, checks that each prior decided
the way it was forced, and bisects the balance of the seventh decision; the balance after low
priors is bisected within +-150 uV of that after high ones. The drawn cell of main 4f7e2cf, with
PMOS sign switches and keepers, moved by 721 uV at code 255 at ss_lv_cold after one prior (fourth
review, M1), because S and the fed drains followed the rising output to the tail node and the
ladder's nodes, about 1 pF at a few nA, took microseconds to recover. Clamps from S and SX to VSS,
the first changed plan, still left 76 uV to 222 uV at full scale (review V1), and took 8 % to 11 %
of the full scale at ss_lv_cold through the switch's drop.

In ``make test``, tests/offset.test (offset-4) runs full scale of both signs at ss_lv_cold, tt_lv and
ff_hv_hot and codes 16 and 128 at ss_lv_cold on the extracted latch, bias and trim. ``make memory``
(``bin/vitalnoise memory sky130``) runs every code of 0, 16, 128 and 255 in both signs at every
corner and writes Table 3b below.

At codes 0 to 128 the memory is within 10 uV. At full scale it still exceeds 50 uV at some
corners, and each such case is a row of signoff/pending with its figure. Probes of the nodes at
release show where it is held: the ladder nodes differ by up to about 0.2 mV between the two
histories, driven by the drains of the lower bits, which follow S between the two decided states.
With the fed output high S sits one clamp Vgs over the falling bus; with it low, S follows the output
down and the lower drains with it (D0 from 0.366 V to 0.621 V at ff_hv_hot, review W1). Biasing the
bit switches from a fixed gate level of 0.1 V or 0.2 V, so that they cascode their shunts in both
states, and lengthening them, took the cold corners' shunts toward the edge of saturation and made
the memory worse there (354 uV at sf_lv_cold); stronger clamps brought it from 40 uV to 106 uV
(1 um / 0.5 um) to 33 uV to 56 uV (8 um / 0.15 um and more) on the schematic. These were probe runs
on edited copies of the schematic with the same bench and were not kept. On an edited copy of the
extracted netlist, adding about 1.6 fF of coupling between S and the ladder drains cut the memory at
full scale at ss_lv_cold from 85 uV to 48 uV, while the same coupling on SX raised it to 120 uV; the
other corners were not run, and ff_hv_hot already lies on the other side (-37 uV).

.. include:: trim_memory.rst

The layout (layout/sky130/vn_trim.tcl) places the ladder units in two rows of 16 um height, each
row the other turned by 180 degrees about the array centre, so that the two units of every series
pair are point-symmetric and the MSB's units sit at the centre. A dummy gate of 2 um ends each row.
The PMOS sit in one n-well inside an N+ ring with a tap stripe along the channel between the rows.
The inverters' NMOS sit in a P+ ring outside the well, and the sign switches and clamps in a second
P+ ring beside it that shares its side. MQP and MXP are one diffusion (S, TS, OUTP, TSB, SX), and
MQM and MXM its image about the cell's horizontal axis; MLS and MLX are images of each other, turned
about the output column. The extracted wiring of OUTP and OUTM is 2.417 fF and 2.416 fF. S couples to
the ladder drains and nodes, which SX does not pass; SX is widened and lengthened on its own net to
the same total, 17.74 fF and 17.75 fF, which brings the offset at code zero to 15.3 uV and 0.7 uV (TS
high and low) at tt and 5.7 uV and 4.7 uV at ss_lv_cold. The cell is 114.215 um by 37.570 um
(4291 um2) and passes drc, lvs and pex in ``signoff run signoff/source_sky130.toml``.

The trim acts in the deciding latch, where the pair's transfer has left the reset point, more strongly
than its current over the pair gm in reset (fourth review, M2: 6 % to 14 % at code 255 on the cell of
main 4f7e2cf). The sizer (``bin/vitalnoise size sky130``, doc/sky130/sizing.rst, Sec. 4) therefore
bisects the balancing input with benches/trim_balance.sp at code 128 and at full scale at every corner
and sizes the range with the full-scale gain and the LSB, W and D with the gain at the top of the range:
1.07 to 1.10 at full scale and 1.09 to 1.16 at the top (Table S8), so that the top LSB comes to 0.22 to
0.25 sigma_n at the corners (Table S6), sigma_n being that of the latch and bias without vn_trim
(Sec. 2). ``bin/vitalnoise dac sky130`` holds this by a second path at code 128 at every corner
(Table 4a): the bisected balance lies within 0.01 % of the sizer's gain times the current over gm in the
run of 2026-12-23, inside a band of 3 %, which a gain taken as one would miss by 3 % to 7 %.

A noisy decision at tt with vn_trim costs 4.00 times the latch and bias alone on the extracted cells
(0.500 s against 0.125 s) and 2.16 times on the schematic (0.299 s against 0.139 s), from one run of
``tclsh doc/sky130/trim_cost.tcl extracted`` and ``schematic`` on 2026-12-23 (doc/ci_budget.rst,
Table 6). The target is 1.3 times; it is not met and is listed in signoff/pending
(vitalnoise:budget:trim_cost). The cell has 76 devices in its schematic and 82 extracted and takes
4291 um2, against 2.87 times and 4391 um2 for the cell of main 4f7e2cf.

The transfer, mismatch and loop figures of Sec. 3.2 to 3.4 are written by ``bin/vitalnoise dac
sky130`` (lib/vitalnoise/dac.tcl) into build/sky130/dac/trim_dac.rst and copied here by ``make
docs``. The command runs in ``make test`` and fails on a figure outside its limit that
signoff/pending does not list: the range at every corner against 4 sigma_os and the systematic
offset, the full scale at the range-critical corner within 5 % of the sizer's, the balance bisected
at the MSB within 3 % of the sizer's MSB gain times the static current at every corner, the spread
of the MSB step within 30 % of the sizer's prediction, the spread of the full scale within 35 % of
the sizer's for the reference copy, the loop's misses within 1 % and the RTL loop against the window
model of lib/vitalnoise/trim.tcl within the binomial tolerance. The loop runs
the product RTL (rtl/trim_loop.v, with rtl/comparator_model.v) on each sample's measured bit
currents, which is the case of a DAC with measured gaps.

.. include:: trim_dac.rst
