Resistor strip
==============

The strip is the op-amp's Rz: straight ``res_xhigh_po`` segments of one kit
width (0.35, 0.69, 1.41, 2.85 or 5.73 um), each between two contact heads.
``lacon/primitives/resistor.py`` paints it with Magic's own layers
(``xpolyres`` for the body, ``xpc`` for the heads), and Magic writes the URPM,
PSDM, NPC and POLYRES layers of the GDS from them. No kit cell or device
generator is used.

Each head is 2.16 um long, the 2.0 um contact of licon.1c with 0.08 um of li
at both ends, and as wide as the strip. An mcon array and a metal1 plate cover
it. Several segments stand side by side at 0.48 um (poly.9) and are joined on
metal1, alternately at the top and the bottom, so that they run as a meander.
Port ``a`` is the bottom head of the first segment. Port ``b`` is the free head
of the last one, at the top for an odd count and at the bottom for an even one.
Both are on metal1 and reach the cell's boundary. The body terminal is the
substrate under the strip, so the cell has no drawn ``vss``.

The implants that Magic grows reach up to 0.46 um past the strip (URPM at its
1.27 um least width around a 0.35 um strip). Other poly, diffusion and taps
must keep 0.48 um (poly.9) from the strip's outline.

A strip is named after its width, squares and segments, for example
``lacon_res_w1p41_sq9p5_s1``.

Length
------

Magic measures the body from contact cut to contact cut, 0.08 um into each
head, so it reports every ``res_xhigh_po`` 0.16 um longer than the drawn body
(``l=l+0.16`` in the kit's Magic tech file, the same for all five widths). The
body is therefore drawn 0.16 um short. The segment length is squares times W
over the segment count, put on the 5 nm grid.

==========================  ===============  ===========  ==============
Cell                        Record (um)      Drawn (um)   Extracted (um)
==========================  ===============  ===========  ==============
lacon_res_rz (1 segment)    13.395           13.235       13.395
lacon_res_segments (3)      3.5 each         3.34 each    3.5 each
==========================  ===============  ===========  ==============

LVS does not compare resistor bodies, so a strip drawn 0.16 um long would pass
it. The bench rows below catch it, since it moves Rz by 1.2%.

Use in a netlist
----------------

``ResistorStrip(w, squares, segments).devices(a, b, body, prefix)`` returns the
kit devices from net ``a`` to net ``b``, one ``res_xhigh_po_<w>`` a segment
with ``L`` equal to the segment length and ``mult=1``. The inner nets take the
prefix in lower case, so ``prefix="RZ"`` gives ``XRZ1 out1 rz1 vss ...``. For
the op-amp's record this is the line that the op-amp's netlist writes today.
``plain()`` returns the same strip for the area report, because a strip is
already a plain row of its segments.

Test cells
----------

``lacon_res_rz`` is Rz as the design record sizes it (W 1.41 um, 9.5 squares,
one segment). ``lacon_res_segments`` (W 0.35 um, 30 squares, three segments)
checks the metal1 joins, the narrowest width and the length of a segment. Each
strip sits in a contacted p+ ring on ``vss``, which ties the substrate under
it and gives ``vss`` a label. The ring is 0.6 um from the strip's outline.
Both cells pass the kit's KLayout deck and Magic's full rules. A bare
``lacon_res_rz`` strip with no ring passes both decks as well, so the ring is
there for the body's connection and not for a latch-up rule.

==================  ==============  =====================
Cell                Cell (um2)      Strip outline (um)
==================  ==============  =====================
lacon_res_rz        72.96           1.41 x 17.555
lacon_res_segments  42.50           2.01 x 7.66
==================  ==============  =====================

The cell areas are the ``area_um2`` figures of the sign-off. The sign-off
gives 32.50 um2 for the bare ``lacon_res_rz`` strip, whose URPM reaches
0.2 um past the outline on every side.

Ports
-----

======  ===================================  ==================
Port    Function                             Layer in top cell
======  ===================================  ==================
a       first head                           metal1
b       last head                            metal1
vss     substrate (body), through the ring   metal1
======  ===================================  ==================

Bench
-----

``benches/res_rz.sp`` and ``benches/res_segments.sp`` force 10 uA into ``a``
from an ideal source, with ``b`` and ``vss`` at ground, and print
``r_kohm = v(a) / 10 uA``. The cells are extracted with ``parasitics = "c"``,
because Magic's resistance extraction can fail on a cell with no MOS.

Hand calculation
----------------

The kit's ``res_xhigh_po`` subcircuit gives

    R = segments x (Rs x leff / weff + 2 x 188.2 / (weff + 1.41) x h)

with leff = l - 0.0592 um and weff = w - 0.056 um, less 0.0672 x (0.69 - w)
below 0.69 um for current crowding. Rs is the sheet resistance and h the head
factor of the library section. ``ResistorStrip.hand_ohms`` reads every one of
these constants from the kit's model files.

===========  =========  =====  ==================
Section      Rs (ohm)   h      Selected by
===========  =========  =====  ==================
tt           2000       1.0    process tt
ll           1700       0.875  res and cap low
hh           2300       1.125  res and cap high
===========  =========  =====  ==================

For ``lacon_res_rz``, weff is 1.354 um and the body gives
2000 x 13.3358 / 1.354 = 19,698 ohm. Each head gives 188.2 / 2.764 = 68.1 ohm,
so R is 19,834 ohm at 25 C. That is 4.4% above the 19,000 ohm of 9.5 squares
at 2000 ohm, mostly from weff. For a 0.35 um strip weff is 0.271 um and the
difference is 29%.

The body's model carries tc1 = -1.47e-3 - 5e-7 Rs and tc2 = 2.7e-6 from 25 C,
and the head's carries tc1 = -4.3e-4 and tc2 = -1.3e-5. ngspice (version 45
here) applies only the head's. The body's value depends on its own voltage, so ngspice turns the
body into a behavioural source and drops the coefficients of its model. We
checked this on a plain resistor with the same model and a voltage term of
zero weight, which stays at its 25 C value at -40 and 125 C. The hand figure
of the rows follows what ngspice computes. The kit states a body 17% higher at
-40 C and 22% lower at 125 C than it simulates, as the last column shows.

Results
-------

Every row holds the extracted figure within 0.5% of its hand figure. The
agreement is 0.013% for the single strip (the voltage and substrate terms of
the model at 0.2 V). Leaving out the heads, the 0.16 um or weff, or a wrong
width, moves it by 0.7% or more.

=================  ==============  ======  =======  ===============  ========  ==============
Row                Corner          Temp    Hand     Limits           Measured  Kit's body tc
=================  ==============  ======  =======  ===============  ========  ==============
rz_tt              tt              27 C    19.834   19.735, 19.934   19.832    19.737
rz_res_low         passives_low    27 C    16.863   16.778, 16.947   16.861    16.785
rz_res_high        passives_high   27 C    22.806   22.692, 22.920   22.803    22.688
rz_cold            tt              -40 C   19.831   19.732, 19.930   19.828    23.218
rz_hot             tt              125 C   19.811   19.712, 19.910   19.808    15.477
res_segments_tt    tt              27 C    76.808   76.424, 77.192   76.784    76.433
=================  ==============  ======  =======  ===============  ========  ==============

All figures are in kOhm. The measured column is from
``signoff sim signoff/primitives.toml res_rz --corner tt --at temp=-40,125``,
the same with ``--corner passives_low`` and ``--corner passives_high``, and
``signoff sim signoff/primitives.toml res_segments --corner tt``, on
2026-12-25. On the same day a full ``signoff run`` of a working configuration
that held only these cells, benches, rows and fault passed DRC, LVS,
extraction, every row and the fault.

Checks
------

- Planted fault ``tests/faults/rz_open.patch`` draws every segment with a
  0.5 um gap across its body. LVS then fails with no ``res_xhigh_po`` between
  ``a`` and ``b`` in the layout.
- ``lacon check bins`` passes the extracted netlist of ``lacon_res_rz``. Magic
  extracts a strip drawn 10 nm wide (1.42 um) as the generic
  ``res_xhigh_po`` with ``w=1.42``, which LVS passes within its 1% on W. The
  bins check fails it as off the kit's widths. Both netlists are kept in
  ``tests/fixtures/``.

Pictures
--------

``doc/draw_cells.py`` draws both cells from ``build/gds/`` with the kit's
KLayout colours.

.. image:: lacon_res_rz.png

.. image:: lacon_res_segments.png
