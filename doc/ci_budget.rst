CI budget
=========

1 Measured cost
---------------

CI runs ``bash .ci/run``, which calls ``make test``: the layouts of both SKY130 cells, the extraction
of both cells by ``signoff extract``, the own tests (``tclsh tests/all.tcl``) and
``signoff run signoff/source_sky130.toml``. The sign-off run holds drc, lvs and pex of vn_latch and
vn_bias, the decision bench at six corners on the extracted cells, and the fault reset_open.

Table 1 gives the wall time of each measurement. Every figure comes from a clean clone of commit
b88207f with an empty HOME, on the 8-core machine of the project; the 2-core figures were taken on the
same machine with the run held to two cores by ``taskset -c 0,1``.

.. list-table:: Table 1. Measured wall time
   :header-rows: 1

   * - Step
     - 8 cores (s)
     - 2 cores (s)
   * - ``signoff run signoff/source_sky130.toml``
     - 5.6
     - 10.2
   * - ``bash .ci/run`` in all
     - 79
     - 76

The own tests take most of the CI time, and they run one after the other, so two cores are as fast as
eight. tests/offset.test runs five bisections of 16 transients each, about 5 s apiece, and
tests/reset.test and tests/decision.test run one transient per case. Every ngspice run uses one thread.

2 Planned cost
--------------

The benches that cost most are not built yet: trim (two corners by 40 mismatch samples) and bits
(2000 decisions at six corners), with the faults that repeat them. Their per-run targets are 8 s for
trim and 120 s for bits on the extracted SKY130 netlist. The cost of each is to be entered in Table 1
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
offsets and the bits bench meets its target. Both are listed in signoff/pending.
