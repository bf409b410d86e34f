SG13G2 device tables
====================

1 Tables
--------

The sizing tool takes the operating point and noise of sg13_lv_nmos and sg13_lv_pmos from tables of
a reference device, one finger of W = 5 um with the junctions that the kit's device gives a single
finger. Each corner of the locked limits (tt, tt_lv, ss_lv_cold, ss_lv_hot, sf_lv_cold, ff_hv_hot)
has one table of each device in build/tables/sg13g2/CORNER-DEVICE.tsv. ``bin/vitalnoise tables
sg13g2`` writes them, and ``make tables`` runs it for both kits.

Each corner is one ngspice process, and the corners run side by side. The compiled PSP models and
the model sections are loaded once, as signoff loads them. The deck holds one instance for each
length and body bias of both devices, all on a shared gate node and a shared drain node, with the
PMOS nodes mirrored below ground by controlled sources. At each drain and gate voltage one .noise
analysis at 1 Hz and 100 MHz gives the drain-current noise of every instance from its generators, and
one DC sweep of the gate at each drain voltage gives the operating points. The white density sth is
the density at 100 MHz less the share of the flicker generator there, and sfl is the flicker
generator at 1 Hz.

Table 1 gives the sweep. The rows are ordered with L slowest, then VSB and VDS, and VGS fastest, and
the PMOS voltages are given as magnitudes.

.. list-table::
   :header-rows: 1

   * - Axis
     - Values
     - Unit
   * - L
     - 0.13, 0.15, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 4.0, 8.0
     - um
   * - VGS
     - 0 to 1.35 in steps of 0.025 (55 values)
     - V
   * - VDS
     - 0.01, 0.025, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0, 1.35
     - V
   * - VSB
     - 0, 0.2, 0.4, 0.6, 0.8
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
capacitances and noise densities scale in proportion to the width. ``bin/vitalnoise lookup sg13g2
CORNER DEVICE L GM_ID VDS VSB`` prints one point.

3 Second path
-------------

The tables are held to a plain simulation of one device (lib/vitalnoise/tables.tcl, second_path). A
device of W = 5 um and L = 0.5 um at gm/ID = 15, VDS = 0.6 V and VSB = 0 is looked up in the tt
table, then simulated alone at the looked-up VGS with .op, .ac and .noise. The simulated noise
densities are solved from the output spectrum at 1 Hz, 10 kHz and 100 MHz with S(f) = STH + SFL/f^ef,
not taken from the device's generators. Each figure must agree within 2 %. tests/tables.test runs
the check for both devices (tables-6.sg13g2.nmos and tables-6.sg13g2.pmos), and the PMOS simulated
at the NMOS point fails it (tables-6.sg13g2.swapped).

Table 3 gives the looked-up values and the ratio of table to simulation.

.. list-table::
   :header-rows: 1

   * - Figure
     - sg13_lv_nmos
     - Ratio
     - sg13_lv_pmos
     - Ratio
   * - VGS
     - 0.3423 V
     -
     - 0.4483 V
     -
   * - ID
     - 16.23 uA
     - 0.9949
     - 4.611 uA
     - 0.9983
   * - gm
     - 243.4 uS
     - 0.9958
     - 69.16 uS
     - 0.9986
   * - gds
     - 9.198 uS
     - 0.9948
     - 0.586 uS
     - 0.9977
   * - cgg
     - 17.82 fF
     - 0.9985
     - 19.78 fF
     - 0.9991
   * - sth
     - 3.20e-24 A^2/Hz
     - 0.9946
     - 1.55e-24 A^2/Hz
     - 0.9984
   * - sfl
     - 4.43e-18 A^2/Hz
     - 0.9892
     - 1.06e-18 A^2/Hz
     - 0.9972

4 Mismatch pairs
----------------

The tables hold nominal devices. A second check shows that the mismatch models move the devices when
they are loaded as signoff loads them (lib/vitalnoise/tables.tcl, pair_spread). Two diode-connected
devices of 5 um / 0.5 um of each type carry 2 uA each, with the mos_tt_mismatch section, and the rms
difference of their Vgs over the seeds is compared with sqrt(2) sigma_vth from the Pelgrom
coefficient of the kit (delvto_mm).

Table 4 gives the result of 16 seeds (1 to 16).

.. list-table::
   :header-rows: 1

   * - Device
     - rms Vgs difference (mV)
     - From the coefficient (mV)
   * - sg13_lv_nmos
     - 4.08
     - 3.49
   * - sg13_lv_pmos
     - 1.64
     - 1.97

tests/tables.test (tables-7.sg13g2) runs seeds 1 to 4 and asks for more than 1 mV on the NMOS pair
and more than 0.5 mV on the PMOS pair, and for a difference below 1 uV with the nominal models.

5 Figures
---------

Figures 1 to 3 are drawn by doc/plot_tables.py, which ``make docs`` runs for both kits. They were
made from the tt tables of ``bin/vitalnoise tables sg13g2``, run on 2026-12-22. Each figure shows the
NMOS on the left and the PMOS on the right at VDS = 0.6 V and VSB = 0, for L = 0.13, 0.5, 1 and 4 um.
Points below 10 pA/um are left out, as in the SKY130 figures. Figures 2 and 3 follow the branch of
gm/ID that the lookup inverts, from the highest gate voltage down to the first peak.

Figure 1 shows gm/ID against the current density ID/W. At L = 0.5 um and longer the NMOS still
conducts about 0.3 nA/um at VGS = 0, so its curves start there, close to their peak.

.. figure:: tables_gmid.png

   Figure 1. gm/ID against ID/W

Figure 2 shows the intrinsic gain gm/gds against gm/ID.

.. figure:: tables_gain.png

   Figure 2. gm/gds against gm/ID

Figure 3 shows the noise referred to the gate of the 5 um reference device, the white density sth/gm^2
(solid) and the flicker density at 1 Hz sfl/gm^2 (dashed), both in V^2/Hz. Both scale with 1/W. The
white density of the 4 um PMOS stands well above the others. At 10 nA/um it is about 19 times 2qID,
against 1.9 times at L = 0.5 um, and it hardly changes with VDS above 0.1 V. The second path checks
only L = 0.5 um, so this density has not been held to a plain simulation.

.. figure:: tables_noise.png

   Figure 3. Input-referred noise densities against gm/ID
