Guard ring
==========

The guard ring (``lacon/primitives/ring.py``, ``GuardRing``) is a closed tap
loop around a placed group, 0.6 um clear of it. An NMOS group gets a p+ tap in
the substrate on ``vss``, and a PMOS group an n+ tap in an n-well on ``vdd``,
with the well 0.2 um past the tap. Every side carries the same stack, centred
on one line:

- tap, 0.41 um wide,
- a licon row along the tap, drawn by Magic as cuts at 0.34 um pitch,
- li1, 0.33 um wide,
- an mcon row at 0.36 um pitch,
- metal1, 0.29 um wide.

Each layer is one closed loop, so every point of the ring reaches the port
along two paths. A block places the ring through ``enclose()``, which wraps
the group and the ring in one cell, joins the group's bulk to the ring on
metal1 and carries every other port across the ring to the cell's edge.

.. figure:: guard_ring.png

   The ring cell of ``lacon_pair_cc`` (29.92 x 10.73 um), from
   ``build/gds/lacon_pair_cc.gds``, drawn by ``doc/draw_guard_ring.py``.

.. figure:: guard_ring_corner.png

   Its lower left corner, 3 x 3 um: tap, licon and mcon rows, li1 and metal1.

Ports
-----

=====  ==============  ===============================================
Port   Ring            Layer
=====  ==============  ===============================================
vss    p+ tap          metal1, any side (the ringed cell exposes all four)
vdd    n+ tap, n-well  metal1, any side (the ringed cell exposes all four)
=====  ==============  ===============================================

Measurement
-----------

The ring holds no device, and the sign-off's LVS refuses a cell without one, so
the ring's bench is our own: ``python3 -m lacon check ring-resistance``. It
measures the ring cell inside a built test cell (the one cell whose name
matches ``--cell``, by default ``*_ring`` as ``enclose()`` names it; the pair
names its ring ``lacon_ring_*``, which ``make`` passes), so no ring-only cell
is built or signed off.

The command copies the ring's li1, mcon and metal1 into a flat cell, puts a
port label across the metal1 at the middle of the bottom side, and runs
Magic's resistance extraction on it (``extract do resistance``, ``extract
all``, ``ext2sim``, ``extresist all``). Magic extracts the ring although the
cell holds no device, because the label is made a port (without ``port make``
it extracts no net at all). The network of the ``.res.ext`` file is solved
with the port grounded, nodes joined by 0 ohm are merged, and the node with
the largest resistance to the port is the farthest point. The command fails on a missing or unreadable layout, a
pattern that matches no cell or several, metal1 or li1 that is not one closed
loop, no mcon, a Magic error or time-out, an extraction that is missing, holds
a line it does not know or no resistor, a node that is not connected to the
port, a port that does not read where it was placed, and a figure outside the
limit.

The figure covers the strap, from an li1 node on an mcon cut to the port.
The tap and its licon row are left out, because Magic's extraction of the tap
adds a parallel path far below the tap's own resistance. On the ring of
``lacon_pair_cc`` the metal1 half-way round read 8.32 ohm with the strap alone
and 7.36 ohm with the tap kept, a parallel path of about 63 ohm, where the
0.41 um p+ tap at 197 ohm/sq gives about 19 kohm for each half of the loop
(a single Magic run of the same script with every layer of the cell kept,
2026-12-25). Note that Magic places a node only at a contact or a junction,
so the farthest point is always on an mcon cut. The spacing of the cuts along
the ring is held by ``lacon check rings``, not by this figure.

Hand figure
-----------

The farthest point lies half-way round, so the two halves of the metal1 loop
stand in parallel:

    R_loop = Rsh_m1 x (P / 2) / w / 2

with P the centre line of the metal1 loop and w its width (area over centre
line). The point itself is an li1 node on one mcon cut, with the li1 and the
neighbouring cuts forming an endless ladder on both sides. With a = Rsh_li1 x
pitch / w_li1 for the li1 between two cuts, b = R_mcon for one cut and
R_side = (a + sqrt(a^2 + 4ab)) / 2 for one side of the ladder,

    R_contact = b || R_side / 2

and the hand figure is R_loop + R_contact. The pitch is the li1 centre line
over the number of mcon cuts. The values are read at run time from the typical
variant of the kit's Magic tech file (``sky130A.tech``, extract section,
``resist`` and ``contact`` lines in milliohm), and the extraction gives each
mcon cut its own resistor of that value:

============  ===============
Value         Kit
============  ===============
metal1        0.125 ohm/sq
li1           12.8 ohm/sq
mcon          9.3 ohm a cut
============  ===============

The measured figure must lie within a factor of 1.25 of the hand figure
either way, which catches a factor of 2. The hand figure sits about 2% above
the measured one, mostly because the li1 loop runs in parallel with the metal1.

Results
-------

From ``python3 -m lacon check ring-resistance build/gds/lacon_pair_cc.gds
build/gds/lacon_pair_pmos.gds`` on 2026-12-25, with Magic 8.3.629:

===============  ==========  ===========  =====  ====  ========  ======  =========  ======  =====
Test cell        Ring        Outer (um)   P      Cuts  Measured  R_loop  R_contact  Hand    Ratio
===============  ==========  ===========  =====  ====  ========  ======  =========  ======  =====
lacon_pair_cc    p+ on vss   29.92x10.73  78.66  216   13.09     8.48    4.88       13.36   0.98
lacon_pair_pmos  n+ on vdd   15.51x8.95   45.68  124   9.58      4.92    4.90       9.82    0.98
===============  ==========  ===========  =====  ====  ========  ======  =========  ======  =====

Resistances are in ohm and P in um. On both rings the farthest point is the
middle of the top side, opposite the port. The loop term does not depend on
where the port sits on a uniform loop, and the unit tests measure a small ring
from the middle of its bottom side and of its left side within 2% of each
other.

The tap adds a term of its own at every point of the ring, which is not
measured. By the same ladder, with the tap's sheet (197 ohm/sq for p+, 120
ohm/sq for n+) between licon cuts of 585 ohm (p+) and 185 ohm (n+), it is
about 150 ohm for the p+ ring and 64 ohm for the n+ ring at any point, so
the ring's length does not show in it.
