.. ----------------------------------------------------------------------
.. ci_budget.rst  measured cost of .ci/run
.. ----------------------------------------------------------------------

=========
CI budget
=========

1 Measured runs
===============

CI must end within 60 minutes on a machine with 2 cores, so .ci/run is held to about 80
CPU-minutes. Each run below is `/usr/bin/time -v bash .ci/run` in a fresh clone with the
locked specification beside it, an empty HOME and CI=true. Each ran the unit tests (175 to
638 of them), built both netlists and layouts, and ran `signoff run` whole on the three CI corners (tt, ss_wcs and
ff_bcs), with DRC, LVS and extraction of fc_ota and cap_array and the ota and cap benches at
each corner. Each ended in SIGNOFF OPEN with exit 0.

.. list-table::
   :header-rows: 1

   * - commit
     - cores
     - wall clock
     - user plus system CPU
     - peak memory
   * - 58fbb56
     - 8
     - 1 min 18 s
     - 2.5 CPU-minutes
     - 0.52 GB
   * - a52daf8
     - 2 (taskset)
     - 41 s
     - 0.9 CPU-minutes
     - 0.52 GB
   * - e1e235a
     - 2 (taskset)
     - 37 s
     - 0.9 CPU-minutes
     - 0.55 GB
   * - 1722287
     - 2 (taskset)
     - 32 s
     - 0.7 CPU-minutes
     - 0.55 GB
   * - f57a59a
     - 2 (taskset)
     - 2 min 36 s
     - 3.8 CPU-minutes
     - 1.37 GB
   * - 411ee17
     - 2 (taskset)
     - 4 min 7 s
     - 6.0 CPU-minutes
     - 0.98 GB
   * - 9df4f68
     - 2 (taskset)
     - 21 min 29 s
     - 36.3 CPU-minutes
     - 0.98 GB
   * - f8eb11e
     - 2 (taskset)
     - 21 min 48 s
     - 36.5 CPU-minutes
     - 0.98 GB

The first run includes a pip build of the editable package in a new clone. The runs differ
mostly in that step and in DRC and bench time under other load on the machine. From f57a59a
on, the ota bench holds the extracted cap_array beside three copies of the extracted OTA and
runs 341 tests, which brings the run to about 4 CPU-minutes. From 411ee17 on, `make test`
first sizes the stage. That builds the device tables of six corners (one ngspice run each,
about 40 s of CPU apiece) and runs the sizing chain with its two trim simulations. The run
did not time that step alone. With the installs and the drawing of the layouts it took
about 1.8 minutes, what the run spent outside the tests and signoff.

2 Split
=======

The first part uses a small share of the budget. The table gives the wall time of each step
as the first two runs printed it (pytest's own count and signoff's time for each check), in
the order 8 cores, then 2 cores, then the runs at f57a59a and 411ee17.

.. list-table::
   :header-rows: 1

   * - step
     - planned CPU-minutes
     - wall time in the runs, and at f57a59a
   * - sizing, tables included (from 411ee17)
     - not planned
     - not timed alone, about 1.8 min with installs and drawing at 411ee17
   * - unit tests (175, then 341, then 638)
     - 5 with install
     - 9.2 s, 4.1 s, 18.4 s, 34.5 s
   * - DRC of two cells
     - 10 with LVS and extraction
     - 6 s, 14 s, 28 s, 19 s
   * - LVS of two cells
     - (above)
     - 1 s, 1 s, 2 s, 3 s
   * - extraction, rc for fc_ota and c for cap_array
     - (above)
     - 2 s, 6 s, 12 s, 11 s
   * - ota and cap benches at three corners
     - 35 with mismatch
     - 49 s, 19 s, 97 s, 50 s
   * - faults
     - 25
     - none built yet

3 The stage schematic
=====================

From 9df4f68 on, CI also runs the stage schematic. `make test` holds 842 to 845 tests (844 from the commit after f8eb11e), among them
stage transients on the schematic and the comparator's simulation tests, and signoff adds the loop,
settle and supply benches at the three CI corners and the comparator bench at those corners
and over 40 mismatch samples at tt. The table gives the wall time of each step of the run at
9df4f68 and at f8eb11e as pytest and signoff printed them. Signoff's checks overlap, so
their times do not add up to the run.

.. list-table::
   :header-rows: 1

   * - step
     - wall time on 2 cores at 9df4f68
     - at f8eb11e
   * - installs, device tables and sizing
     - not timed alone (six table corners of 30 s to 39 s each, two at a time)
     - not timed alone
   * - tests (839, then 842 passed, and 3 listed misses)
     - 4 min 36 s, on one core
     - 5 min 14 s, on one core
   * - DRC, LVS and extraction of fc_ota and cap_array
     - 2 min 23 s
     - 2 min 54 s
   * - spec: ota, cap, loop, settle and supply benches and 43 comparator runs
     - 13 min 48 s
     - 13 min 48 s

The spec check is now most of the run. Run one a core, the comparator bench took about 25 s a
run and each stage bench about 50 s to 90 s a corner, so the comparator's 43 runs cost about
18 CPU-minutes and the three stage benches about 9. The whole run used 36 of the 80
CPU-minutes that the architecture allows, and its wall time of 21.5 minutes leaves 38.5
minutes of the hour. The run at f8eb11e took 36.5 CPU-minutes and 21.8 minutes.

4 The repair of the stage margins
=================================

The repair of the stage margins adds the swing, settled-start, start-bound and amplify-step
tests, the settle bench at ss_hot_low among the tests, and the tests of the study netlist and
the mismatch reader. Its warm-up count rises from 11 to 14 cycles, which lengthens every stage
transient by 0.6 us. The table gives the clean-clone run at commit a14495f, timed with the
shell's `time` in a fresh clone on 2 cores (taskset), with the locked specification beside it,
CI=true and an empty HOME. It ended in SIGNOFF OPEN with exit 0 and every failed item on
signoff/pending.

.. list-table::
   :header-rows: 1

   * - step
     - wall time on 2 cores at a14495f
   * - tests (955 passed and 2 listed misses)
     - 7 min 29 s, on one core
   * - DRC, LVS and extraction of fc_ota and cap_array
     - 1 min 42 s
   * - spec: ota, cap, loop, settle and supply benches and 43 comparator runs
     - 11 min 10 s
   * - whole run
     - 22 min 26 s, 34.9 CPU-minutes of user plus system time

A second clean-clone run at commit bdacc2f, whose changes after a14495f are a test's use of
the shared bench runner and a tidier follower sizing, took 20 min 19 s and 33.4 CPU-minutes,
with 955 tests passed and the same sign-off. The run at a14495f used 35 of the 80
CPU-minutes that the architecture allows and left 37.6 minutes of the hour. The tests grew by 2.2 minutes, mostly the settle bench at ss_hot_low and the
stage transients of the settled-start tests. make stage-extracted and make settle-mismatch
run outside CI.

A clean-clone run at commit 15f6516, with the follower tracking in phi2, the refresh
capacitors drawn for matching and 100 uA a side, took 21 min 7 s and 35.3 CPU-minutes, run
the same way. Its tests took 5 min 26 s, with 973 passed and 2 listed misses, and the spec
step 13 min 8 s. It ended in SIGNOFF OPEN with exit 0 and every failed item on
signoff/pending.

5 Every converter
=================

From the repair for every converter on, CI also sizes stage_fast and stage_slow and renders
their schematics and sign-off files, which [[rebuilt]] holds to the committed ones. The table
gives the clean-clone run at commit 3f4fa16, timed with the shell's `time` in a fresh clone on
2 cores (taskset), with the locked specification beside it, CI=true and an empty HOME. The
step times come from the file times of the run and from pytest's and signoff's own counts. It
ended in SIGNOFF OPEN with exit 0 and every failed item on signoff/pending.

.. list-table::
   :header-rows: 1

   * - step
     - wall time on 2 cores at 3f4fa16
   * - build/venv, device tables and stage1's sizing
     - 2 min 54 s
   * - tests (1152 passed and 2 listed misses)
     - 7 min 45 s, on one core
   * - sizing and rendering of stage_fast and stage_slow, layouts of stage1
     - 3 min 43 s
   * - DRC, extraction and LVS of fc_ota and cap_array
     - 91 s, 73 s and 2 s
   * - spec: ota, cap, loop, settle and supply benches and 43 comparator runs
     - 14 min 14 s
   * - whole run
     - 28 min 41 s, 44.4 CPU-minutes of user plus system time

The run used 44 of the 80 CPU-minutes that the architecture allows and left 31 minutes of
the hour. stage_slow takes 2.6 minutes to size, since the search of the Sizing core
datasheet, section 4.1, lengthens its cascodes and runs the iteration again.

A second clean-clone run at commit 25387cb, whose changes after 3f4fa16 are the per-converter
open items, datasheet text and rounded budgets in design.json, took 23 min 42 s and 36.4
CPU-minutes, run the same way. Its tests took 7 min 1 s with 1152 passed and 2 listed
misses, and the spec step 11 min 30 s. It ended in SIGNOFF OPEN with exit 0.
