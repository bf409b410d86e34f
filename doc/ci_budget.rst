CI budget
=========

1 Measured cost
---------------

CI runs ``bash .ci/run``, which calls ``make test``: the device tables of both kits, the sizing of
the SKY130 cells, their layouts, ``vitalnoise check sky130``, the extraction of both cells by
``signoff extract``, the own tests (``tclsh tests/all.tcl``) and
``signoff run signoff/source_sky130.toml``. The sign-off run holds drc, lvs and pex of vn_latch,
vn_bias and vn_trim, the decision bench at six corners on the extracted cells, and the faults
reset_open, search_short and swapped_tables. ``make test`` also runs ``vitalnoise dac sky130``
(Sec. 5).

Table 1 gives the wall time of each measurement, from a clean clone with an empty environment
(``env -i`` with PATH, PDK_ROOT and PYTHON_EXE only) on the 8-core machine of the project. The 2-core
figures were taken on the same machine with the run held to two cores by ``taskset -c 0,1``. The
first two rows are of commit b88207f, before the tool existed.

.. list-table:: Table 1. Measured wall time
   :header-rows: 1

   * - Step
     - 8 cores (s)
     - 2 cores (s)
   * - ``signoff run signoff/source_sky130.toml``, commit b88207f
     - 5.6
     - 10.2
   * - ``bash .ci/run`` in all, commit b88207f
     - 79
     - 76
   * - ``bash .ci/run`` in all, commit 78b7183 (8 cores) and 9d9ffa1 (2 cores)
     - 465
     - 652
   * - ``make test`` of that run
     - 465
     - 651
   * - the faults of the sign-off run
     - 71
     - 69
   * - ``bash .ci/run`` in all, commit bea4780 (8 cores) and 97a219f (2 cores), with vn_trim
     - 1069
     - 1570
   * - ``make test`` of that run
     - 1069
     - 1569
   * - the faults of the sign-off run of that run
     - 81
     - 80
   * - ``bash .ci/run`` in all, commit b6e981f (8 cores) and 6ad9a1c (2 cores), with the memory cases of offset-4
     - 1609
     - 2742
   * - ``make test`` of that run
     - 1608
     - 2741
   * - the faults of the sign-off run of that run
     - 203
     - 298
   * - ``bash .ci/run`` in all, commit e538dfe (8 cores, shared with a memory run on three of them)
     - 1980
     - not run
   * - ``make test`` of that run
     - 1979
     - not run
   * - the faults of the sign-off run of that run
     - 349
     - not run

The own tests take most of the CI time, and they run one after the other, so two cores are not much
slower than eight. The tables run six corners side by side and gain from more cores. Every ngspice
run uses one thread.

2 Planned cost
--------------

The benches that cost most are not built yet: trim (two corners by 40 mismatch samples) and bits
(2000 decisions at six corners), with the fault that repeats trim. Their per-run targets are 6 s a
sample for trim and 90 s a corner for bits on the extracted SKY130 netlist. The cost of each is to be entered in Table 1
when it is built, with the run that gave it, and a bench over its target is listed in signoff/pending.

Table 2 recounts the estimate of the plan (Sec. 8) in CPU minutes for SKY130 and SG13G2. Both
pair_length and search_short fail the trimmed_yield row, and each repeats the 80 trim runs. The bits
line uses the rate measured for the plan (11.5 s per 200 decisions on SKY130, 16.7 s on SG13G2) scaled
to 2000 decisions and multiplied by 1.5 for extraction.

.. list-table:: Table 2. Estimated cost of a full CI run, CPU minutes
   :header-rows: 1

   * - Step
     - Plan
     - Recount
   * - tables, size, check, layout, own tests, drc, lvs, pex, decision, supply
     - 13, 17
     - 13, 17
   * - trim (2 corners x 40 samples x 8 s)
     - 11, 16
     - 10.7, 15.5
   * - bits (6 corners)
     - 12, 18
     - 17.2, 25.1
   * - faults that repeat trim
     - 13, 18
     - 21.3, 30.9
   * - total
     - 49, 69
     - 62.2, 88.5

The recount of 151 CPU minutes needs at least 75 minutes on 2 cores, over the 60 minutes allowed, and
a bits run of 172.5 s misses its own target before the decisions of a noisy search are added (8 W a
run). The budget therefore closes only if search_short is caught by a stand-alone RTL test on fixed
offsets and the bits bench meets its target. The first is done (Sec. 3); the second is listed in
signoff/pending.

3 Device tables and RTL tests
-----------------------------

``make tables`` builds the tables of both kits before the tests, six corners a kit side by side. The
RTL tests run Icarus and Verilator from tests/rtl.test, and the fault search_short repeats its
acquisition tests only. Table 3 gives the wall time of each, measured on 2026-12-22 on the 8-core
machine, with the working tree on top of commit 7655811.

.. list-table:: Table 3. Wall time of the tables and the RTL tests, 8 cores
   :header-rows: 1

   * - Step
     - Wall time (s)
   * - ``bin/vitalnoise tables sky130``, six corners
     - 45
   * - ``bin/vitalnoise tables sg13g2``, six corners
     - 18
   * - ``tclsh tests/all.tcl -file tables.test``
     - 16
   * - ``tclsh tests/all.tcl -file rtl.test``
     - 17

Both table builds together took 242 s of user time and 129 s of system time, about 6.2 CPU minutes,
so on 2 cores they add about 3 minutes to a CI run.

The tool builds a corner's tables in one ngspice process with the models loaded once. ``make
benchmark`` (``bin/vitalnoise benchmark sky130``) builds all six SKY130 corners that way and then runs
the same sweep with ngspice started for every length, eleven processes a corner, without reading
their output. Table 4 gives both wall times from one run of the benchmark on 2026-12-22, on the same
tree and machine.

.. list-table:: Table 4. Table build of SKY130, six corners side by side, 8 cores
   :header-rows: 1

   * - Build
     - Wall time (s)
   * - one ngspice process a corner, models loaded once (tables written)
     - 45
   * - ngspice started for every length (runs only, nothing read)
     - 18
   * - ratio of the second to the first
     - 0.40

The naive build is the faster one here, against the expectation. Loading the SKY130 models costs
about 0.3 s a process (a deck with the models and no analysis ran in 0.32 s), so eleven loads add
little. A .noise point of the full deck, with 88 devices and about 900 generator vectors, costs about
30 ms, while the eleven decks of 8 devices do the same points in less than half the time in all; the
cost of an analysis grows faster than the device count. Splitting the deck by length inside one
process would keep both gains, and is left open, since the tables cost about 6.2 CPU minutes of a CI
run.

4 Noisy decisions and the sizer
-------------------------------

The cost of a noisy decision is the largest term of the budget. Table 5 gives the costs measured on
2026-12-22 on the 8-core machine, one ngspice thread a run, with the trrandom sources of
doc/sky130/noise.rst at tt and the model load included.

.. list-table:: Table 5. Cost of a noisy decision at tt
   :header-rows: 1

   * - Netlist
     - Decisions in the run
     - Cost a decision (s)
   * - extracted vn_latch and vn_bias
     - 200
     - 0.465
   * - schematic, fingered
     - 200
     - 0.393
   * - schematic, fingers merged with m
     - 40
     - 0.095
   * - extracted, windowed source (PWL, step up to 5 ns outside the windows)
     - 200
     - 0.072

The target is 45 ms a decision on the extracted netlist, which the bits bench needs for 90 s a
corner. It is not met, and signoff/pending lists it with the best cost reached. The figures of
Table 5 hold the latch and bias only; Sec. 5 gives what vn_trim adds.

``vitalnoise size sky130`` takes about 65 s and ``vitalnoise check sky130`` about 11 s. The own tests
of the sizer, the check, the trim sizing, the noise and the sources (tests/size.test, check.test,
trim.test, noise.test and sources.test) take about 4 minutes together, of which the static checks and
the P1 slope of tests/sources.test take 2.

5 Trim DAC
----------

vn_trim has 76 devices in its schematic and 82 in its extracted netlist, which keeps the dummies at
the row ends and draws each clamp as two fingers: 23 ladder units, the reference copy and its cascode
(4), 16 bit switches, 8 devices on the bus SX, 4 sign switches, the dump device, 2 clamps and 9
inverters (18). The bits and trim benches simulate all of them. Table 6 gives the cost of a noisy
decision with and without the cell, from ``tclsh doc/sky130/trim_cost.tcl extracted`` and
``schematic`` (200 decisions at tt with the windowed source, code 0 with TS low, one ngspice thread,
model load included, 8-core machine shared with other runs, 2026-12-23).

.. list-table:: Table 6. Cost of a noisy decision at tt with vn_trim
   :header-rows: 1

   * - Netlists
     - Latch and bias (s)
     - With vn_trim (s)
     - Ratio
   * - extracted
     - 0.1250
     - 0.5000
     - 4.00
   * - schematic
     - 0.1386
     - 0.2994
     - 2.16

The drawn cell of main 4f7e2cf, with PMOS sign switches and keepers, gave 2.87 on the extracted cells
(0.0743 s and 0.2133 s on an idle machine). The target of 1.3 is not met and is listed in
signoff/pending. With the NMOS sign switches the buses S and SX and the clamps between them swing with
the outputs in every decision, where the PMOS followers held S nearly still; the device count is the
other term. The inverters could move to the digital side if the pins carried both polarities, and
the eight SX devices could be one device of the same junction area.

``bin/vitalnoise dac sky130`` took 4 min 54 s on the 8-core machine with three jobs at a time (the
transfer at six corners 158 s, the 16 mismatch samples at two corners 24 s, the loop runs 112 s,
2026-12-23); it now runs up to six jobs at a time where the cores allow.
