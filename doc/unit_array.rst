Unit-device array
=================

The array is rows times columns of one unit finger, and each finger belongs to
one of the array's devices. A device is a count of units with a drain net and a
gate net of its own, and every source sits on the rail (``vdd`` for
``pfet_01v8_lvt``, ``vss`` for ``nfet_01v8_lvt``), which is also the body. The
unit is a characterised point of the kit, so a device of n units is n fingers
at that point. Each row has a dummy at both ends with its gate and its outer
diffusion on the rail. Drains run on metal2 buses above each row, and the gates
and the rail on buses below it, with a contact on every gate. The primitive is
``lacon/primitives/array.py``.

In the op-amp the array draws M6, the ``[cs]`` group of the design record
(8 units of ``pfet_01v8_lvt`` at W 7 um, L 1.5 um, drain ``out``, gate
``out1``). With one device the array is M6's row: four drain-sharing pairs
between five source diffusions on ``vdd``, and two end dummies with all four
terminals on ``vdd``, which LVS drops as shorted and the schematic leaves out.

Unit arrangement
----------------

A drain between two fingers is shared by both, so those fingers belong to one
device. The units of a row therefore come in drain-sharing pairs. A device with
an odd count puts one lone unit at a row end, where its drain is the diffusion
that it shares with the end dummy. That dummy extracts with its drain on the
device's drain, and the schematic lists it with exactly those connections. A
row of even length holds lone units at both of its ends or at neither, and such
rows are taken from the centre row outward until every odd count has an end. A
row of odd length has one lone unit, at the left end in even rows and the right
end in odd rows.

The slots (pairs and lone units) are matched with their mirror image through
the array's centre. A device with an odd number of slots takes the slot on the
centre where there is one, and otherwise shares the innermost mirror pair with
another such device. The remaining mirror pairs go out in row order, each to
the device that is furthest behind its share, so that every device spreads over
the array. Spare lone ends go as mirror pairs to the device with the largest
need. An assignment whose odd counts need more ends than the rows have is
refused, as are an off-bin unit, a count below one and counts that do not fill
the array.

The centroid error is a device's mean finger place less the array's centre, in
unit pitches along the row and in rows across. The cases below are worked by
hand in ``tests/test_array.py``. Places along a row are numbered from 0, and the
dummies are not counted.

==========  ============  =====================  ====================  ====================
Array       Units         Rows                   Error of A (pitch,     Error of B (pitch,
                                                 row)                  row)
==========  ============  =====================  ====================  ====================
1 x 8       8             AAAAAAAA               0, 0
2 x 4       8             AAAA / AAAA            0, 0
1 x 8       4 + 4         AABBBBAA               0, 0                  0, 0
2 x 4       4 + 4         AABB / BBAA            0, 0                  0, 0
1 x 8       2 + 6         BBAABBBB               -1.000, 0             +0.333, 0
2 x 4       2 + 6         AABB / BBBB            -1.000, -0.500        +0.333, +0.167
1 x 8       1 + 7         ABBBBBBB               -3.500, 0             +0.500, 0
2 x 4       1 + 7         ABBB / BBBB            -1.500, -0.500        +0.214, +0.071
==========  ============  =====================  ====================  ====================

The 2 + 6 cases miss by one pitch because A holds a single pair, whose centre
can only lie on an odd place. A lone unit is always at a row end, so a 1 + 7
split leaves the single unit 3.5 pitches off in one row. The pitch along the
row is 1.78 um (L 1.5 um plus the 0.28 um contacted gap), and the row pitch of
the two-row cell is 10.37 um.

Test cells
----------

Three cells are built from the ``[cs]`` group of the design record, so they
follow the record when the search changes it. Each sits in an n-well inside its
n+ ring on ``vdd``.

- ``lacon_array_m6`` is M6 as the op-amp uses it: one device, 1 x 8.
- ``lacon_array_unit`` is the bench cell: the same unit in 1 x 8, split into
  MU (1 unit, drain ``du``) and MR (7 units, drain ``dr``) on one gate ``g``.
- ``lacon_array_two_rows`` is the same split in 2 x 4. It draws lone units at
  both ends of both rows, four dummies in the schematic and the joiners that tie
  the second row's buses to the first's.

A bench needs one unit's current beside the sum, and M6 has a single drain. We
therefore split one unit off onto a drain of its own and keep every other part
of M6's drawing: the unit, the pitch, the count, the dummies and the ring. The
lone unit can only sit at a row end, and there it has a dummy beyond it, as M6's
end fingers do. The drains and sources of the row trade places against M6's, so
that both row ends are drains. ``lacon_array_m6`` stays the cell whose drawing
the op-amp will use.

.. image:: lacon_array_m6.png
   :alt: lacon_array_m6, M6 in one row inside its n+ ring

.. image:: lacon_array_unit.png
   :alt: lacon_array_unit, one unit and seven in one row

.. image:: lacon_array_two_rows.png
   :alt: lacon_array_two_rows, one unit and seven in two rows

The pictures are drawn by ``klayout -zz -r doc/draw_cells.py`` from the built
GDS.

Ports
-----

Every drain and gate bus reaches both sides of the bare array on metal2, and
the ring carries it across to its outer edge. The rail joins the ring through
metal1 stubs at mid-height from the outer columns (on the left only when there
are two rows, because the joiners stand on the right). The test cells label
each signal where its bus leaves the ring on the left, and ``vdd`` on the ring.

====================  ===============================  ==========
Port                  Function                         Layer
====================  ===============================  ==========
one drain a device    drain (``out`` for M6)           metal2
one gate a net        gate (``out1`` for M6)           metal2
``vdd`` or ``vss``    sources, body, dummies, ring     metal1
====================  ===============================  ==========

The ports of ``lacon_array_m6`` are ``out``, ``out1`` and ``vdd``, and those of
the other two cells ``du``, ``dr``, ``g`` and ``vdd``.

Devices
-------

======================  ===========================  ==================================
Cell                    Devices in the schematic     Dummies
======================  ===========================  ==================================
lacon_array_m6          M6_1 to M6_8                 2, on ``vdd`` only, dropped by LVS
lacon_array_unit        MU_1, MR_1 to MR_7           2, drains on ``du`` and ``dr``
lacon_array_two_rows    MU_1, MR_1 to MR_7           4, drains on ``du`` and ``dr``
======================  ===========================  ==================================

Every device is ``pfet_01v8_lvt`` at W 7 um, L 1.5 um, one instance a finger,
with its body on ``vdd``. A dummy in the schematic has its gate and source on
``vdd``.

Bench
-----

``benches/array.sp`` holds both drains of ``lacon_array_unit`` at 0.7 V (the
op-amp's output level, at its input common mode) through 0 V sense sources,
sweeps the source-gate voltage from 0.2 to 0.9 V in 1 mV steps, and reads the
unit's current where the sum of both drains equals M6's current in the op-amp.
In the op-amp the sink sets that current, so the bench holds the same sum. It
prints

- ``sum_ratio``, the sum over the unit count times the unit's current, and
- ``i_unit_ua``, the unit's current, whose sigma over the mean of 40 samples is
  the mismatch row.

``benches/write_array.py`` writes the deck from the design record, and a unit
test holds the committed deck to the writer's output. M6's current is the
reference times the sink's fingers over the bias's, 1 uA x 7 / 1 = 7 uA, so a
unit carries 7 / 8 = 0.875 uA.

Hand calculation
----------------

The sum is forced, so ``sum_ratio`` is 1 when the unit carries exactly an
eighth of it. A unit count off by one, in the cell or in the deck, moves it to
8/9 or 8/7, a unit of two fingers to 0.5, and swapped drains to 1/7. Nothing
else is expected to move it by more than 0.1%. The rail bus carries 7 uA
through about 7 ohms, which shifts a unit's gate drive by under 0.05 mV (0.07%
of its current). When hot, the off dummy beside the unit and the unit's drain,
which no second unit shares, leak a fraction of a nanoampere into ``du``. The
row holds 0.98 to 1.02 at tt and at both extreme corners.

For the sigma we take gm/ID of one M6 finger at the op-amp's operating point
at tt, 27 C, 1.2 V (``designs/miller_ota/oppoint.toml``): 14.67 /V at 0.890 uA,
VSG 0.519 V and VSD 0.500 V. One unit has W L = 10.5 um2, so its VT sigma is
A / sqrt(10.5 um2).

- With the bin's coefficient, 13.89 mV um, sigma VT is 4.29 mV.
- With the simulated models' coefficient, 10.89 mV um, sigma VT is 3.36 mV.

With the sum held fixed, a unit's current moves with its own VT less the mean of
all eight, so sigma(I)/I = gm/ID x sigma VT x sqrt(1 - 1/8). This gives 5.88%
from the bin's coefficient and 4.61% from the simulated one. The samples are
drawn with the simulated coefficient, so the row is centred on 4.61% and takes
the project's factor of 1.4 each way, 3.3% to 6.4%. A factor of 2 either way is
caught, and the bin's figure lies inside the window. The PMOS current moves by
somewhat less than gm/ID per volt of VT (0.85 at W 5, L 2 in the kit's notes in
``lacon/kit/points.py``), so we expect the sampled sigma to fall below 4.61%.

Figures
-------

All figures come from ``signoff run signoff/primitives.toml`` on the extracted
netlists (C and wire R), run by ``make`` on 2026-12-25. DRC, LVS and extraction
passed on all three cells in that run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Hand
     - tt, 27 C, 1.2 V
     - ss, 125 C, 1.1 V
     - ff, -40 C, 1.2 V
   * - ``unit_sum_ratio``
     - 0.98 to 1.02
     - 1.000
     - 0.99996
     - 0.99954
     - 0.99996
   * - ``unit_sigma``, 40 samples
     - 0.033 to 0.064
     - 0.0461
     - 0.0421
     -
     -

The sampled sigma is 0.91 of the hand figure from the simulated coefficient and
0.72 of the one from the bin's coefficient. At ss, 125 C the unit carries 0.05%
more than an eighth, which is the leakage of its dummy and its drain.

==========================  ===========================  =========  =======================
Cell                        Bounding box                 Area       LVS
==========================  ===========================  =========  =======================
lacon_array_m6              21.51 x 11.83 um             254.5 um2  8 devices, 3 ports
lacon_array_unit            21.51 x 12.39 um             266.5 um2  10 devices, 4 ports
lacon_array_two_rows        15.77 x 22.76 um             358.9 um2  12 devices, 4 ports
==========================  ===========================  =========  =======================

``UnitArray.plain()`` draws the same fingers in one row with no dummies and no
interleaving, in the same ring, for the area report. For M6 it measures
17.95 x 11.83 um (212.3 um2), so the two dummies cost 42 um2. It passed
Magic's and KLayout's DRC in a working run of ``signoff`` at the W 5 um unit of
the first record and has not been checked at W 7 um. It has no schematic or
bench.
