SKY130 device tables
====================

1 Tables
--------

The sizing tool takes the operating point and noise of nfet_01v8 and pfet_01v8 from tables of a
reference device, one finger of W = 5 um with drain and source areas for a 0.29 um diffusion. Each
corner of the locked limits (tt, tt_lv, ss_lv_cold, ss_lv_hot, sf_lv_cold, ff_hv_hot) has one table
of each device in build/tables/sky130/CORNER-DEVICE.tsv. ``bin/vitalnoise tables sky130`` writes them,
and ``make tables`` runs it for both kits.

Each corner is one ngspice process, and the corners run side by side. The models are loaded once, in
the sections and order that signoff loads them. The deck holds one instance for each length and body
bias of both devices, all on a shared gate node and a shared drain node, with the PMOS nodes mirrored
below ground by controlled sources. At each drain and gate voltage one .noise analysis at 1 Hz and
100 MHz gives the drain-current noise of every instance from its generators, and one DC sweep of the
gate at each drain voltage gives the operating points. The white density sth is the density at
100 MHz less the share of the flicker generator there, and sfl is the flicker generator at 1 Hz.

Table 1 gives the sweep. The rows are ordered with L slowest, then VSB and VDS, and VGS fastest, and
the PMOS voltages are given as magnitudes.

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
     - Unit
   * - L
     - 0.15, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 4.0, 8.0
     - um
   * - VGS
     - 0 to 2.0 in steps of 0.025 (81 values)
     - V
   * - VDS
     - 0.01, 0.025, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2, 1.5, 2.0
     - V
   * - VSB
     - 0, 0.3, 0.6, 0.9, 1.2
     - V

Table 2 lists the columns. All values are magnitudes. The capacitance cgg includes the overlap
capacitances, and cdd includes the drain junction and the gate-drain overlap.

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Content
   * - l, vgs, vds, vsb
     - um, V
     - length and bias
   * - id
     - A
     - drain current
   * - gm, gds, gmbs
     - S
     - transconductance, output conductance, body transconductance
   * - cgg
     - F
     - gate capacitance
   * - cgs, cgd
     - F
     - gate-source and gate-drain capacitance, each with its overlap
   * - cdd
     - F
     - drain capacitance
   * - vth, vdsat
     - V
     - threshold and saturation voltage of the model
   * - sth
     - A^2/Hz
     - white drain-current noise density
   * - sfl
     - A^2/Hz
     - flicker drain-current noise density at 1 Hz

2 Lookup
--------

lib/vitalnoise/lookup.tcl reads a table whole and checks its title, columns, fields and grid order
before any value is used. Between grid points the values are interpolated multilinearly: currents,
conductances and noise densities in their logarithm, the length in log L, and the other columns
linearly. A point outside the grid is an error. A point given by gm/ID takes the gate voltage on the
strong-inversion side of the peak of gm/ID, found from the highest gate voltage down, and a gm/ID
above that peak or below its value at the highest gate voltage is an error. Currents, conductances,
capacitances and noise densities scale in proportion to the width. ``bin/vitalnoise lookup sky130
CORNER DEVICE L GM_ID VDS VSB`` prints one point.

The gm/ID of pfet_01v8 has a second peak in moderate inversion at several lengths (Figure 1). The
lookup stops at the first peak that it meets. At VDS = 0.6 V and VSB = 0 it therefore refuses a gm/ID
above 15.4 at L = 0.15 um, 15.7 at 0.18 um and 17.3 to 17.6 at 1.5 um to 4 um, although the table
reaches 26 to 32 at lower gate voltages.

3 Second path
-------------

The tables are held to a plain simulation of one device (lib/vitalnoise/tables.tcl, second_path). A
device of W = 5 um and L = 0.5 um at gm/ID = 15, VDS = 0.6 V and VSB = 0 is looked up in the tt
table, then simulated alone at the looked-up VGS with .op, .ac and .noise. The simulated noise
densities are solved from the output spectrum at 1 Hz, 10 kHz and 100 MHz with S(f) = STH + SFL/f^ef,
not taken from the device's generators. Each figure must agree within 2 %. tests/tables.test runs
the check for both devices (tables-6.sky130.nmos and tables-6.sky130.pmos), and the pfet simulated at
the nfet's point fails it (tables-6.sky130.swapped).

Table 3 gives the looked-up values and the ratio of table to simulation.

.. list-table::
   :header-rows: 1

   * - Figure
     - nfet_01v8
     - Ratio
     - pfet_01v8
     - Ratio
   * - VGS
     - 0.7117 V
     -
     - 1.0200 V
     -
   * - ID
     - 14.55 uA
     - 0.9949
     - 2.613 uA
     - 0.9980
   * - gm
     - 218.2 uS
     - 0.9974
     - 39.20 uS
     - 0.9990
   * - gds
     - 2.072 uS
     - 0.9995
     - 0.345 uS
     - 1.0000
   * - cgg
     - 15.11 fF
     - 1.0018
     - 12.18 fF
     - 1.0012
   * - sth
     - 6.79e-24 A^2/Hz
     - 0.9920
     - 5.55e-25 A^2/Hz
     - 0.9957
   * - sfl
     - 4.56e-18 A^2/Hz
     - 0.9890
     - 6.81e-20 A^2/Hz
     - 0.9960

4 Mismatch pairs
----------------

The tables hold nominal devices. A second check shows that the mismatch models move the devices when
they are loaded as signoff loads them (lib/vitalnoise/tables.tcl, pair_spread). Two diode-connected
devices of 5 um / 0.5 um of each type carry 2 uA each, with MC_MM_SWITCH=1 and the tt section, and
the rms difference of their Vgs over the seeds is compared with sqrt(2) sigma_vth from the Pelgrom
coefficient of the kit. The nfet sigma includes the geometry factors of its delvto.

Table 4 gives the result of 64 seeds (100 to 163).

.. list-table::
   :header-rows: 1

   * - Device
     - rms Vgs difference (mV)
     - From the coefficient (mV)
   * - nfet_01v8
     - 3.94
     - 3.48
   * - pfet_01v8
     - 5.65
     - 5.24

tests/tables.test (tables-7.sky130) runs seeds 1 to 4 and asks for more than 1 mV on the nfet pair
and more than 0.5 mV on the pfet pair, and for a difference below 1 uV with the nominal models.

5 Figures
---------

Figures 1 to 3 are drawn by doc/plot_tables.py, which ``make docs`` runs for both kits. They were
made from the tt tables of ``bin/vitalnoise tables sky130``, run on 2026-12-22. Each figure shows the
nfet on the left and the pfet on the right at VDS = 0.6 V and VSB = 0, for L = 0.15, 0.5, 1 and 4 um.
Points below 10 pA/um are left out, because far below threshold the white density approaches a floor
near 1e-30 A^2/Hz that does not follow the drain current. Figures 2 and 3 follow the branch of gm/ID
that the lookup inverts, from the highest gate voltage down to the first peak.

Figure 1 shows gm/ID against the current density ID/W.

.. figure:: tables_gmid.png

   Figure 1. gm/ID against ID/W

Figure 2 shows the intrinsic gain gm/gds against gm/ID.

.. figure:: tables_gain.png

   Figure 2. gm/gds against gm/ID

Figure 3 shows the noise referred to the gate of the 5 um reference device, the white density sth/gm^2
(solid) and the flicker density at 1 Hz sfl/gm^2 (dashed), both in V^2/Hz. Both scale with 1/W.

.. figure:: tables_noise.png

   Figure 3. Input-referred noise densities against gm/ID
