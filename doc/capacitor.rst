Compensation capacitor
======================

The op-amp's Cc is a grid of square MIM units (``sky130_fd_pr__cap_mim_m3_1``)
of one size, all on one continuous metal3 bottom plate. Separate plates joined by
a metal3 strap break capm.11 in Magic's full rules, so the plate is one sheet
under the whole grid, empty grid positions included. The top plates are joined
on metal4. The primitive is ``MimCapacitor`` in ``lacon/primitives/capacitor.py``
with three fields:

- ``unit_um``, the side of one unit, within the kit's range of 2 to 30 um (read
  from the kit's Magic device generator),
- ``units``, the count,
- ``columns``, the grid's width. With 0 the grid takes ``isqrt(units)`` rows, and
  the last row holds what is left over, so 7 units stand in rows of 4 and 3
  and 8 units in two rows of 4.

A cell is named after its unit, count and columns, for example
``lacon_mim_u10_n8_c4``. ``plain()`` draws the same units in one row on one
plate for the area report.

The schematic holds one kit device a unit, top plate first as the kit's ``c0``.
Magic's extraction agrees, since its device line names ``mimcap`` before the
metal3 terminal. In the op-amp the bottom plate goes to ``out``, which has a
strong source and 2 pF of load already, and the top plate goes to ``mid``
between Rz and Cc. The plate's capacitance to the substrate then stays off the
high-impedance node. Both the direct netlist (``lacon/sizing/netlist.py``) and
the xschem schematic take the units from ``MimCapacitor.circuit()`` as
``CC1`` to ``CC8``.

Ports
-----

======  =============  ========================  ==============================
Port    Net in op-amp  Layer at the cell's edge  Side
======  =============  ========================  ==============================
top     mid            metal4                    left, a spine across the rows
bottom  out            metal3                    right, a 2 um tab of the plate
======  =============  ========================  ==============================

Layout
------

.. image:: lacon_cap_cc.png

``lacon_cap_cc`` is the record's Cc: 8 units of 10 um in 2 rows of 4,
45.20 x 23.52 um (1063 um2) with the keep-out. The picture is drawn by
``klayout -zz -r doc/draw_cells.py`` from ``build/gds/lacon_cap_cc.gds``.

The rules that the generator uses are in ``lacon/draw/rules.py``:

=====================================  ========  ==============================
Rule                                   Value     Where it is used
=====================================  ========  ==============================
capm.2a, unit to unit                  0.84 um   grid pitch is the side + 0.84
capm.3, plate around a unit            0.14 um   plate edge
capm.4, unit around a via3 cut         0.14 um   ``mimcc`` 0.08 um inside
met4.3, metal4 around a via3 cut       0.065 um  metal4 0.005 um past ``mimcc``
capm.11, unrelated metal3 to a unit    1.34 um   keep-out to the boundary
=====================================  ========  ==============================

Each unit has one ``mimcc`` strip 0.99 um high across it at half height, under a
1 um metal4 strap that runs along the row. The row straps meet a 1 um metal4
spine at the left edge, which is the ``top`` port. Metal4 is kept to these
straps because Magic counts metal4 over metal3 as wiring capacitance between the
plates, even inside a unit where the top plate shields it. Over the full unit
area that came to 68.3 fF (4.7% of Cc) in a first drawing of 7 units with
metal4 over every contact. With the straps the 8 units carry 19.3 fF.

Keep-out
--------

The cell's boundary lies 1.34 um outside every unit on all four sides and is
written as the cell's fixed bounding box (``FIXED_BBOX``, GDS layer 235/4). The
plate stops 1.2 um inside the boundary, so any metal3 outside the cell is
1.34 um from a unit (capm.11) and 1.2 um from the plate (capm.2b in the KLayout
deck, and above met3.3d's 0.4 um). A via2 or via3 outside the boundary is
1.34 um from a unit, above capm.5 and capm.8 (0.14 um each). Only the two port
pieces enter the margin.

A block can therefore abut the cell with its own metal3, via2 and via3 right at
the boundary, except within 0.4 um of the metal3 tab on the right side. We
checked this once with Magic's full rules (``drc(full)``) and the kit's KLayout
deck on a scratch layout that put unrelated metal3 against the left and top
sides, metal3 on the right side 0.4 um above the tab, and a via2 and a via3
just below the bottom side. Both found no error.

Hand calculation
----------------

The kit's model (``models_capacitors.spice``) gives one unit
C = ca (W + dw) (L + dw), with ca and dw from ``parameters_cap_{nom,low,high}.spice``.
Written out for a square unit of side s, this is the area term, the fringe term
and a small corner term:

    C = ca s^2 + (ca dw / 2) 4 s + ca dw^2

so the kit's fringe value is ca dw / 2 per um of perimeter. ``unit_ff()`` and
``hand_ff()`` read ca and dw from the kit and compute this.

=======  ===============  =======  ================  ============  ===========
Corner   ca (fF/um2)      dw (um)  fringe (fF/um)    one unit      8 units
=======  ===============  =======  ================  ============  ===========
nominal  2.00             0.150    0.150             206.05 fF     1648.4 fF
low      1.78             0.055    0.049             179.96 fF     1439.7 fF
high     2.23             0.245    0.273             234.06 fF     1872.5 fF
=======  ===============  =======  ================  ============  ===========

The straps add what Magic extracts for metal4 over metal3 (84.03 aF/um2 and
70.52 aF/um a metal4 edge, from the kit's Magic tech file). Each of the two
row straps crosses 42.585 um of plate, 1 um wide, which gives 19.2 fF
(``wiring_ff()``). This does not depend on the corner, because extraction has
none.

Each row's limits run from 0.99 of the units alone up to 1.01 of the units and
the straps, rounded outward to whole fF. A unit drawn 0.5 um small (-10%), a
unit missing (-12.5%) or a factor of 2 falls outside.

The capacitance of each plate to the substrate is not part of Cc. By hand the
plate (42.8 x 21.12 um) has 11.2 fF of area and 5.2 fF of fringe to the
substrate (12.37 aF/um2 and 40.99 aF/um), 16.4 fF in all. The extracted netlist
has 16.5 fF on ``bottom`` and 3.9 fF on ``top``, the latter from the spine and
the straps.

Bench
-----

``benches/cap_cc.sp`` drives ``top`` with 1 V of AC on a DC level of VDD and
holds ``bottom`` at AC ground through a 0 V source. The current in that source
at 100 kHz, divided by 2 pi f, is ``cc_ff``. Only charge that crosses between
the plates passes the source, so each plate's capacitance to the substrate is
left out. The cell is extracted with ``parasitics = "c"``, because Magic's
resistance extraction can fail on a cell with no MOS. Its wiring has no
resistance, so the frequency does not matter.

Results
-------

=======================  ================  =============  =========  ===============
Corner                   Hand, units only  Hand + straps  Extracted  Row limits (fF)
=======================  ================  =============  =========  ===============
tt, ss_hot_low, ff_cold  1648.4 fF         1667.5 fF      1667.6 fF  1631 to 1685
passives_low             1439.7 fF         1458.9 fF      1459.0 fF  1425 to 1474
passives_high            1872.5 fF         1891.7 fF      1891.7 fF  1853 to 1911
=======================  ================  =============  =========  ===============

The MIM model has no process or temperature term, so ``cap_nom`` is measured at
the three process corners of the primitives and the low and high rows only at
the two passive corners (tt, 1.2 V, 27 C with res and cap low or high). The
extracted figures come from ``signoff run signoff/primitives.toml``, run by
``make`` on 2026-12-25, which also passed DRC (KLayout deck and Magic's full
rules), LVS (8 devices and 2 ports), extraction and the three rows for both
capacitor cells.

The second test cell, ``lacon_cap_small`` (3 units of 2 um, the kit's least side,
in rows of 2 and 1), checks the drawing at the smallest unit and a part-filled
row. It goes through DRC, LVS and extraction and has no bench. ``python3 -m lacon
check bins`` passes on the extracted netlist of ``lacon_cap_cc`` and on the
op-amp's netlist.

Planted fault
-------------

``tests/faults/cc_quarter.patch`` halves the unit side in
``MimCapacitor.unit``, which is a quarter of the plate area at any unit count.
With the fringe the op-amp's Cc falls to 424 fF, 0.26 of 1648 fF. The op-amp's
``[[fault]]`` entry in ``signoff/miller_ota.toml`` must then fail
``spec:phase_margin``. In ``signoff run signoff/miller_ota.toml``, run by
``make`` on 2026-12-25, it was caught at every one of the 30 conditions, with
phase margins from 22.99 to 29.36 deg against the 55 deg row (worst at ff,
125 C, 1.2 V).
