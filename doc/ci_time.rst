CI time
=======

We time ``.ci/run`` on a fresh clone with an empty HOME, a copy of the shared
folder beside it (so that the lock is compared), restricted to two cores with
``taskset -c 0,1``. The run below was made on 2026-12-25 from commit
``5bab839`` (the op-amp's layout signed off after extraction, with its six
layout and schematic faults). The search record ran on the other six cores of
the machine at the same time.

.. list-table::
   :header-rows: 1

   * - Stage
     - Seconds
   * - ``make venv`` (pip, the project with its test and plot extras, packages cached on this machine)
     - 18
   * - ``make`` (build of 13 primitive cells and the op-amp, both sign-off runs, the own checks)
     - 221
   * - ``make test`` (1281 tests, the set-up test in a scratch clone among them, no listed miss)
     - 133
   * - total
     - 372

Inside ``make`` the sign-off printed these times for its checks, in whole
seconds:

.. list-table::
   :header-rows: 1

   * - Configuration
     - LVS
     - Extraction
     - DRC
     - Spec
     - Faults
   * - ``signoff/miller_ota.toml``
     - 1
     - 2
     - 5
     - 82
     - 49
   * - ``signoff/primitives.toml``
     - 9
     - 10
     - 10
     - 58
     - 19

These add up to 245 s, more than the 221 s that ``.ci/run`` timed for the
whole of ``make``, so the sign-off's checks overlap in time and the table is
not a split of the stage. The op-amp's spec check runs 4 benches at 30
conditions and 40 mismatch samples on the extracted netlist. On a new machine
the install also downloads the packages that this run found cached. The
60-minute limit leaves room for more blocks.
