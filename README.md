# vitalnoise

vitalnoise is a metastability entropy source for the SKY130 and SG13G2 open PDKs, with the Tcl tool that
sizes it. The source is a latched comparator whose two inputs are tied to one bias node, so that device
noise alone decides each bit. It follows the noise source of "A True Random Number Generator with Time
Multiplexed Sources of Randomness" (Sec. 3.1, Fig. 3), re-sized for yield at 1.5 V on SKY130 and 1.0 V
on SG13G2.

## 1 Status

Two SKY130 cells are drawn and pass DRC, LVS and extraction in the sign-off run.

| Cell | Devices | Pins |
|---|---|---|
| vn_latch | input pair MP8, MP9; cross-coupled loads MN4, MN5; reset switch MN6 | VSS, TAIL, INP, INM, CLK, OUTP, OUTM, NW |
| vn_bias | cascoded reference mirror 1:1:4 (MP1 to MP6), level shift MN7, MN8; input-node device MN3 | VDD, VSS, IREF, VIN, TAIL, VBP, VBC |

The departures from the paper are given in doc/sky130/departures.rst, the findings of the design review
and their tests in doc/design_review.rst, and the cost of a CI run in doc/ci_budget.rst. Every open item
is a row of signoff/pending.

## 2 Quick start

    make          # layouts of both cells into build/
    make test     # own tests, then signoff run on signoff/source_sky130.toml

## 3 Tools

The project needs these tools on PATH, with the PDKs under PDK_ROOT (default /opt/pdk):

| Tool | Used for |
|---|---|
| signoff | the sign-off: DRC, LVS, extraction and the specification benches over the locked corners |
| Magic 8.3 | layout generators (layout/sky130/) |
| ngspice 45 | benches and own tests |
| KLayout 0.30 | the guard-ring rule (rules/sky130/) |
| tclsh 8.6 with tcllib | tests and the tool |
| Python 3.11 or later | reading the locked limits (tomllib); $PYTHON_EXE needs the klayout module |

Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in signoff/pending.

## 4 Layout

| Path | Holds |
|---|---|
| cells/sky130/ | schematic netlists |
| layout/sky130/ | Magic Tcl generators |
| rules/sky130/ | the guard-ring rule |
| benches/ | ngspice decks |
| kits/, lib/vitalnoise/ | kit description and the ngspice runner used by the tests |
| signoff/ | configuration, locked limits (copies) and the pending list |
| tests/ | tcltest files; tests/cases/ for inputs written here, tests/faults/ for planted faults |
| doc/ | design documents |

Built files go to build/ and are not committed.
