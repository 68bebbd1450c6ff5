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
locked specification beside it, an empty HOME and CI=true. Both ran the 175 tests, built both
netlists and layouts, and ran `signoff run` whole on the three CI corners (tt, ss_wcs and
ff_bcs), with DRC, LVS and extraction of fc_ota and cap_array and the ota and cap benches at
each corner. Both ended in SIGNOFF OPEN with exit 0.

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

The first run includes a pip build of the editable package in a new clone. The two runs
differ mostly in that step and in DRC and bench time under other load on the machine.

2 Split
=======

The first part uses a small share of the budget. The split below is the first-cut split of
the plan, with this part's measured share beside it.

.. list-table::
   :header-rows: 1

   * - part
     - planned CPU-minutes
     - measured here
   * - install, unit and proof tests
     - 5
     - under 0.5
   * - sizing, netlists, layout and views
     - 5
     - under 0.1
   * - signoff DRC, LVS and RC extraction
     - 10
     - under 0.5 for two cells
   * - benches at three corners, 40 mismatch samples
     - 35
     - under 1, OTA and array benches only
   * - faults
     - 25
     - none built yet
