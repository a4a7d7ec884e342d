Differential pair
=================

The pair is one row of single fingers on a continuous diffusion. Side A has its
gates on ``inp`` and its drains on ``outp``, side B has ``inn`` and ``outn``,
and both share the source ``tail``. Every finger is an ``nfet_01v8_lvt`` or a
``pfet_01v8_lvt`` at a characterised point of the kit. Two placements are
drawn, with D for a dummy:

- interdigitated (``ic``), D AABB AABB D: units of two fingers that share a
  drain, any even count a side,
- common-centroid (``cc``), D ABBA DD BAAB D for 4 fingers a side and
  D ABBAABBA DD BAABBAAB D for 8: ABBA repeated in the left half and the same
  with A and B swapped in the right half, which needs a multiple of 4 fingers
  a side.

In the common-centroid row each side's centroid is the row's centre, and the
row starts on A and ends on B, so that the edge and the diffusion length fall on
both sides alike. Like the interdigitated row, it is the mirror image of
itself with A and B swapped. Each half ends on a drain, because ABBA of single fingers puts the
tail between A and B and a drain between the two Bs. The two halves end on
different drains, so two dummies on a bulk diffusion stand between them. We
keep one row rather than ABBA over BAAB, because one row needs one set of buses
and every finger then sees the same riser. Every tail contact of the
common-centroid row serves one A finger and one B finger, so a voltage drop
along the tail wiring reaches both sides alike.

A dummy shares the diffusion at its inner side and is listed in the schematic
with those connections, so LVS sees it as a device. Its gate, source and bulk
are on the bulk net, and its drain is on ``tail`` in the interdigitated row and
on the end drain (``outp`` on the left, ``outn`` on the right) in the
common-centroid row. The common-centroid row thus has four dummies, and each
output has two dummy drains on it.

Layout
------

Every gate has its own poly contact beyond the diffusion, and a metal1 riser
takes it to its metal2 bus: the A gates up, the B gates down. Every drain and
tail contact column rises to its bus in the same way. The buses run the full
width of the row, in this order outward from the diffusion:

- above: ``inp``, ``outp``, ``outn``, since both drains go up to the load,
- below: ``inn``, ``tail``, since the tail mirror sits below the pair.

Each bus reaches the left and the right edge of the cell, so the inputs can come
from the left and the tail is fed from both ends. The gap between gates is the
contacted gap of licon.11 (0.28 um), or more where the metal1 risers need it
(met1.2 between a gate riser and a column riser, 0.30 um at L 0.5 um). A dummy
gate is tied on li1 to its bulk diffusion. The bulk columns at the row ends
reach the left and right edges on metal1 at mid height, and the bulk column
between the halves drops on metal1 to the bottom edge.

``DiffPair.layout()`` draws this bare row, named for example
``lacon_diffpair_cc_w5_l2_f4``. ``DiffPair.ringed()`` returns the cell that a
block places, ``lacon_pair_cc_w5_l2_f4``: the row inside its own guard ring
``lacon_ring_cc_w5_l2_f4``, a p+ ring on ``vss`` for NMOS and an n+ ring in an
n-well on ``vdd`` for PMOS.
Every metal2 edge is carried across the ring to its outer edge at the left and
the right, and the bulk edges join the ring.

Ports
-----

The table is for NMOS. A PMOS pair has ``vdd`` in place of ``vss``.

========  =========================  ==================================
Port      Function                   Layer at the ringed cell's edge
========  =========================  ==================================
inp       gate of side A             metal2, left and right
inn       gate of side B             metal2, left and right
outp      drain of side A            metal2, left and right
outn      drain of side B            metal2, left and right
tail      shared source              metal2, left and right
vss       bulk, dummies, guard ring  metal1, the ring itself
========  =========================  ==================================

Test cells
----------

Each test cell places a ringed pair and labels it as a block would wire it:
``inp``, ``inn`` and ``outp`` at the left edge, ``outn`` at the right edge,
and ``vss`` on the ring. The tail's two ends are joined by a metal2 loop under
the ring, labelled at its middle, so that both ends of the tail bus see the
same resistance to the bench's current source.

=======================  ================  ===============  ================
Cell                     Device            Size             Placement
=======================  ================  ===============  ================
``lacon_pair_cc``        nfet_01v8_lvt     W 5, L 2, 4 a    common-centroid
                                           side
``lacon_pair_ic``        nfet_01v8_lvt     W 5, L 2, 4 a    interdigitated
                                           side
``lacon_pair_cc_small``  nfet_01v8_lvt     W 1, L 0.5, 8 a  common-centroid
                                           side
``lacon_pair_pmos``      pfet_01v8_lvt     W 3, L 1, 4 a    interdigitated
                                           side
=======================  ================  ===============  ================

The first two carry the offset and gm benches, and ``lacon_pair_pmos`` the
PMOS offset bench. ``lacon_pair_cc_small`` checks the drawing at a short gate,
a narrow finger and the wider gap that the risers need. The pictures below are
drawn from the GDS of each cell by ``klayout -zz -r doc/draw_cells.py``.

.. figure:: lacon_pair_cc.png

   ``lacon_pair_cc``

.. figure:: lacon_pair_ic.png

   ``lacon_pair_ic``

.. figure:: lacon_pair_cc_small.png

   ``lacon_pair_cc_small``

.. figure:: lacon_pair_pmos.png

   ``lacon_pair_pmos``

Area
----

The ringed cell is what a block places, so the gate share is taken against it.
The gate area counts the active fingers of both sides and no dummy. The test
cell's bounding box also holds the tail loop.

=======================  ===============  =========  ==========  ===============
Cell                     Ringed cell      Area       Gate area   Test cell box
=======================  ===============  =========  ==========  ===============
``lacon_pair_cc``        29.67 x 10.48    310.9 um2  80 um2,     367.53 um2
                         um                          25.7 %
``lacon_pair_ic``        25.11 x 10.48    263.2 um2  80 um2,     314.61 um2
                         um                          30.4 %
``lacon_pair_cc_small``  18.29 x 6.48 um  118.5 um2  8 um2,      154.31 um2
                                                     6.7 %
``lacon_pair_pmos``      15.51 x 8.95 um  138.8 um2  24 um2,     174.22 um2
                                                     17.3 %
=======================  ===============  =========  ==========  ===============

The op-amp's pair (W 3, L 4, 4 a side, common-centroid) makes a ringed cell of
53.67 x 8.48 um (455.1 um2) with 96 um2 of gate, or 21.1 %.

Bench
-----

``benches/pair_cc.sp`` and ``benches/pair_ic.sp`` bias the pair with an ideal
10 uA tail sink and hold both drains at VDD - 0.3 V through 0 V sense sources.
The inputs sit at 0.7 V common mode. A DC sweep of the differential input finds
the input voltage at which the two drain currents are equal (``offset_mv``,
and ``offset_uv`` for the nominal row) and the slope of their difference there
(``gm_us``, the gm of one side). The ideal sources belong to the bench only.
The sign-off runs the bench at every corner without mismatch and at tt over 40
mismatch samples, so ``offset_uv`` at the corners is the nominal (systematic)
offset.

Hand calculation of gm
----------------------

Each side carries 5 uA through W/L = 4 x 5 / 2 = 10. We take the EKV
interpolation with n = 1.3 and uCox = 250 uA/V2 at 27 C, mobility falling as
T^-1.5:

==============  ========  ==========  ====  =======  ============
Corner          Temp (C)  UT (mV)     IC    gm/ID    gm, hand
==============  ========  ==========  ====  =======  ============
tt, 1.2 V       27        25.9        1.15  17.7     88 uS
ss, 1.1 V       125       34.3        1.00  13.9     69 uS
ff, 1.2 V       -40       20.1        1.31  21.9     110 uS
==============  ========  ==========  ====  =======  ============

Here IC = ID / (2 n uCox UT^2 W/L) and gm/ID = 2 / (n UT (1 + sqrt(1 + 4 IC))).
The hand figures sit 5 to 18% below the extracted ones in the table of
figures, close enough to catch a factor of 2 in either direction. The rows
hold gm between 60 and 150 uS at every corner, which is the hand range widened
by about a third for the error of the hand model.

Offset
------

The simulated models give a VT mismatch of 5.456 mV um for one nfet_01v8_lvt
device, so the Pelgrom estimate for two sides of 4 x 5 x 2 = 40 um2 each is
5.456 x sqrt(2 / 40) = 1.22 mV. The sigma of 40 samples scatters by about 11%,
so ``python3 -m lacon check pelgrom`` accepts the sampled sigma within a factor
of 1.4 of the estimate, which still catches a factor of 2.

The kit's binned model files give each bin its own coefficient, and for
pfet_01v8_lvt they differ from the one that the simulated models draw (13.89
against 10.89 mV um for the W 3, L 1 bin of ``lacon_pair_pmos``). The check
compares with the simulated coefficient, because that is what draws the
samples, and prints the binned estimate beside it. The PMOS pair settles it:
its 40 samples give 3.61 mV against 4.45 mV from the simulated coefficient and
5.67 mV from the binned one, which would lie outside the factor of 1.4. The
sizing uses the larger of the two, so a design holds under either.

Systematic offset
-----------------

Without mismatch, only the wiring can set the pair off balance, and the row
``offset_nominal_cc`` holds what it can do in ``lacon_pair_cc``. We take the
two paths by which a wire's voltage drop reaches a side:

- Tail. A drop between the sources of A and B adds to the offset, times
  about n = 1.3 with the body effect. Every tail contact of the row serves one
  A and one B finger, and the two halves are mirror images, so the tail bus and
  its contacts put the same voltage on both sides and add nothing, whichever
  end the tail is fed from.
- Drains. The bench holds both drains, and a drop along a drain bus lowers VDS
  of that side's fingers. The change acts through the drain conductance, so it
  is divided by gm over the differential drain conductance gdd (the change of
  I(A) - I(B) for one volt on the drain of A). The largest drop is one side's
  5 uA along the whole bus, 27.65 um of metal2 at 0.36 um and 0.125 Ohm per
  square (9.6 Ohm), which is 48 uV.

gm/gdd was found on the extracted cell with the same bias by stepping the held
drain of A by 10 mV:

===============  ==========  ==========  ========  ==============
Corner           gdd         gm          gm/gdd    Hand figure
===============  ==========  ==========  ========  ==============
tt               0.835 uS    101.0 uS    121       0.40 uV
ss_hot_low       0.658 uS    83.9 uS     128       0.37 uV
ff_cold          1.029 uS    116.5 uS    113       0.42 uV
===============  ==========  ==========  ========  ==============

The wiring can thus cause at most 0.42 uV, and the row's limit is 0.5 uV either
way, at every corner. The simulated figure is -0.004 uV. The rows are mirror
images, and what remains is the longer risers of ``outn``, which cross one bus
more than those of ``outp``: 0.56 um of metal1 at 0.26 um is 0.27 Ohm a riser,
so the B drains sit about 0.5 uV lower, which gives -0.5 uV / 121 = -0.004 uV.
``tests/test_pair.py`` reruns the
sign-off's tt deck on the extracted cell with two known imbalances: 50 uV in
series with ``inp`` moves the figure by -50.0 uV, and 10 mV on the held drain
of A moves it by -82.6 uV against -10 mV / 121 = -82.6 uV from the hand figure.
Both would show a factor of 2 or a swapped sign.

Figures
-------

All figures below come from one run of ``signoff run signoff/primitives.toml``
on the extracted netlists (C and wire R), on 2026-12-25, from the tree that
this datasheet was committed with. In that run DRC, LVS and extraction were
clean on all four cells, every pair row was met, and the three planted faults
of the pair were caught (``pair_gate_gap`` by DRC at licon.11, ``ring_deleted`` by
``lacon check rings``, ``finger_off_bin`` by ``lacon check bins``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - lacon_pair_cc
     - lacon_pair_ic
     - Estimate
   * - Offset sigma, 40 samples, tt
     - at most 1.5 mV
     - 0.995 mV
     - 1.081 mV
     - 1.22 mV (Pelgrom)
   * - Nominal offset, tt
     - -0.5 to 0.5 uV (cc)
     - -0.0042 uV
     - -0.0056 uV
     - at most 0.40 uV (hand)
   * - Nominal offset, ss 125 C 1.1 V
     - -0.5 to 0.5 uV (cc)
     - -0.0040 uV
     -
     - at most 0.37 uV (hand)
   * - Nominal offset, ff -40 C 1.2 V
     - -0.5 to 0.5 uV (cc)
     - -0.0045 uV
     -
     - at most 0.42 uV (hand)
   * - gm, tt
     - 60 to 150 uS
     - 101.0 uS
     - 101.0 uS
     - 88 uS (hand)
   * - gm, ss 125 C 1.1 V
     - 60 to 150 uS
     - 83.9 uS
     - 83.9 uS
     - 69 uS (hand)
   * - gm, ff -40 C 1.2 V
     - 60 to 150 uS
     - 116.5 uS
     - 116.5 uS
     - 110 uS (hand)

The nominal offset of ``lacon_pair_ic`` has no row. It comes from
``signoff sim signoff/primitives.toml pair_ic --corner tt`` on the same
extraction. The interdigitated row is also its own mirror image with A and B
swapped, and the tail loop feeds both of its ends alike. In the same run the
PMOS pair gave an offset sigma of 3.61 mV over 40 samples (limit 6 mV).
LVS matched every cell with its dummies. The extracted netlists hold 12
transistors on ``lacon_pair_cc``, 10 on ``lacon_pair_ic`` and on
``lacon_pair_pmos``, and 20 on ``lacon_pair_cc_small``.

Crossings
---------

We ran the benches once outside CI at the crossings of the ranges, on the same
extraction, with ``signoff sim`` and ``--at`` over 40 samples:

======================  ===========  ===========  ================  =================
Condition               gm, cc       gm, ic       Offset sigma, cc  Nominal offset, cc
======================  ===========  ===========  ================  =================
ss, -40 C, 1.1 V        115.8 uS     115.8 uS     0.994 mV          -0.0045 uV
ff, 125 C, 1.1 V        84.6 uS      84.6 uS      1.00 mV           -0.0041 uV
======================  ===========  ===========  ================  =================

All stay inside the rows. The pair holds no passive device, so the res and cap
corners only scale the wiring.
