CI time
=======

We time ``.ci/run`` on a fresh clone with an empty HOME, a copy of the shared
folder beside it (so that the lock is compared), restricted to two cores with
``taskset -c 0,1``. The run below was made on 2026-12-25 from commit ``77fc4fc`` (the
discrete search and its chosen design). Little else was running on the
machine at the time (load average about 1).

.. list-table::
   :header-rows: 1

   * - Stage
     - Seconds
   * - install (pip, the project with its test and plot extras, already cached on this machine)
     - 5
   * - build (Magic layouts of the pair cells, xschem views, netlists, decks)
     - 2
   * - ``make test`` (715 tests, 1 listed miss)
     - 51
   * - ``signoff run signoff/miller_ota.toml``
     - 33
   * - ``signoff run signoff/primitives.toml``
     - 38
   * - ``lacon check pelgrom``
     - 0
   * - total
     - 129

The op-amp's sign-off runs 4 benches at 30 conditions and 40 mismatch samples
on the schematic, and one fault (Cc cut to a quarter). An ``ac`` run takes
about 0.25 CPU seconds here, far less than the 3.2 s of the plan's budget,
because the combined model library loads quickly. On a new machine the
install also downloads the Dask packages, which this run found cached. The
layout, its extraction and the op-amp's layout faults are not built yet, so
this time will grow. The 60-minute limit leaves room for them.
