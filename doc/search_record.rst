Search record
=============

This file is written by ``python3 -m lacon search --record``. Each section is
one record: the discrete search and its random baseline over seeds 1 to 10,
from one start record with one set of scouting conditions. A new record
replaces the section of the same start and scouting set and leaves the others.

From designs/miller_ota/hand.toml, 8 scouting conditions
--------------------------------------------------------

The discrete search and its random baseline were run for seeds 1 to 10 by
``python3 -m lacon search --record --budget 400 --workers 4`` on 2026-12-25,
which took 11.1 minutes on 4 workers. Each run had a budget of 400 simulations
and a cache of its own in memory, so that no run of one seed was free for the
next.

The search starts from the hand pass's record and moves one coordinate a step.
The random baseline draws every coordinate evenly from its grid, each W and L
as a characterised point. Both use the same cost and ranking, and neither
simulates a candidate whose estimated area breaks the area target or can't
outrank the best feasible candidate by its area and nominal current.

For each run the table gives the simulations used until a candidate held every
row with its margin at the scouting conditions, the least estimated area of
such a candidate, the simulations used in all, and whether the chosen design
then held every row of the specification at the 30 conditions and over the
mismatch samples.

.. list-table::
   :header-rows: 1

   * - Seed
     - Search, to feasible
     - Search, best area (um2)
     - Search, used
     - Search, held
     - Random, to feasible
     - Random, best area (um2)
     - Random, used
     - Random, held
   * - 1
     - 8
     - 2472
     - 280
     - yes
     - not met within the budget
     - none feasible
     - 400
     - not run
   * - 2
     - 8
     - 2401
     - 272
     - yes
     - not met within the budget
     - none feasible
     - 400
     - not run
   * - 3
     - 8
     - 2390
     - 236
     - yes
     - not met within the budget
     - none feasible
     - 400
     - not run
   * - 4
     - 8
     - 2390
     - 236
     - yes
     - not met within the budget
     - none feasible
     - 400
     - not run
   * - 5
     - 8
     - 2715
     - 188
     - yes
     - not met within the budget
     - none feasible
     - 400
     - not run
   * - 6
     - 8
     - 2401
     - 300
     - yes
     - not met within the budget
     - none feasible
     - 400
     - not run
   * - 7
     - 8
     - 2472
     - 204
     - yes
     - not met within the budget
     - none feasible
     - 400
     - not run
   * - 8
     - 8
     - 2472
     - 208
     - yes
     - not met within the budget
     - none feasible
     - 400
     - not run
   * - 9
     - 8
     - 2390
     - 280
     - yes
     - not met within the budget
     - none feasible
     - 400
     - not run
   * - 10
     - 8
     - 2401
     - 284
     - yes
     - not met within the budget
     - none feasible
     - 400
     - not run

The median of the simulations needed to meet every row is 8 for the search and
not met within the budget for the random baseline, and their ratio is at least
50.0, because the random median is not met within the budget of 400. The goal
of a median of at most 50 for the search and at least 5 times fewer than the
baseline is met.

Because the hand pass's record already holds every row with its margin, the
search meets the rows at its first candidate, after one run at each scouting
condition. That figure measures the hand pass, not the search. The two methods
really differ in the best area that each reaches within the budget. The search
reached a feasible candidate in 10 of its 10 runs, with a median best area of
2401 um2. The random baseline reached a feasible candidate in 0 of its 10
runs.

From designs/miller_ota/design.toml, 10 scouting conditions
-----------------------------------------------------------

The discrete search and its random baseline were run for seeds 1 to 10 by
``python3 -m lacon search --record --budget 400 --workers 6 --start
designs/miller_ota/design.toml`` on 2026-12-25, which took 7.2 minutes on 6
workers. Each run had a budget of 400 simulations and a cache of its own in
memory, so that no run of one seed was free for the next.

The search starts from the start record and moves one coordinate a step. The
random baseline draws every coordinate evenly from its grid, each W and L as a
characterised point. Both use the same cost and ranking, and neither simulates
a candidate whose estimated area breaks the area target or can't outrank the
best feasible candidate by its area and nominal current.

For each run the table gives the simulations used until a candidate held every
row with its margin at the scouting conditions, the least estimated area of
such a candidate, the simulations used in all, and whether the chosen design
then held every row of the specification at the 30 conditions and over the
mismatch samples.

.. list-table::
   :header-rows: 1

   * - Seed
     - Search, to feasible
     - Search, best area (um2)
     - Search, used
     - Search, held
     - Random, to feasible
     - Random, best area (um2)
     - Random, used
     - Random, held
   * - 1
     - 10
     - 3295
     - 118
     - yes
     - not met within the budget
     - none feasible
     - 400
     - not run
   * - 2
     - 10
     - 3295
     - 118
     - yes
     - not met within the budget
     - none feasible
     - 400
     - not run
   * - 3
     - 10
     - 3295
     - 118
     - yes
     - not met within the budget
     - none feasible
     - 400
     - not run
   * - 4
     - 10
     - 3295
     - 112
     - yes
     - not met within the budget
     - none feasible
     - 400
     - not run
   * - 5
     - 10
     - 3295
     - 112
     - yes
     - not met within the budget
     - none feasible
     - 400
     - not run
   * - 6
     - 10
     - 3295
     - 118
     - yes
     - not met within the budget
     - none feasible
     - 400
     - not run
   * - 7
     - 10
     - 3295
     - 112
     - yes
     - not met within the budget
     - none feasible
     - 400
     - not run
   * - 8
     - 10
     - 3295
     - 118
     - yes
     - not met within the budget
     - none feasible
     - 400
     - not run
   * - 9
     - 10
     - 3295
     - 112
     - yes
     - not met within the budget
     - none feasible
     - 400
     - not run
   * - 10
     - 10
     - 3295
     - 124
     - yes
     - not met within the budget
     - none feasible
     - 400
     - not run

The median of the simulations needed to meet every row is 10 for the search
and not met within the budget for the random baseline, and their ratio is at
least 40.0, because the random median is not met within the budget of 400. The
goal of a median of at most 50 for the search and at least 5 times fewer than
the baseline is met.

Where the start record already holds every row with its margin, the search
meets the rows at its first candidate, after one run at each scouting
condition, and that figure measures the start record, not the search. The two
methods then differ in the best area that each reaches within the budget. The
search reached a feasible candidate in 10 of its 10 runs, with a median best
area of 3295 um2. The random baseline reached a feasible candidate in 0 of its
10 runs.
