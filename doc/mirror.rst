Ratioed current mirror
======================

The mirror is one row of identical unit fingers. One device is the
diode-connected reference, and each output is an integer count of the same
unit, so a ratio is a ratio of finger counts and never of sizes. Every finger
is an ``nfet_01v8_lvt`` or a ``pfet_01v8_lvt`` at a characterised point of the
kit, with its source on the rail (``vss`` for NMOS, ``vdd`` for PMOS). All gates
share one metal2 bus, and the reference's drains join the same bus, so the
diode is made inside the row. A dummy stands at each end of the row.

The op-amp has two mirrors, and both are built as test cells from the design
record ``designs/miller_ota/design.toml``:

- ``lacon_mirror_bias``: M8 : M5 : M7 = 1 : 2 : 7 (``[bias]``, ``[tail]`` and
  ``[sink]``), NMOS, W 1 um, L 2 um, in a p+ ring on ``vss``,
- ``lacon_mirror_load``: M3 : M4 = 3 : 3 (``[load]`` twice), PMOS, W 7 um,
  L 4 um, in an n-well inside its n+ ring on ``vdd``.

The cell builder reads the counts and the unit from the record. It refuses a
record whose bias, tail and sink groups differ in model, W or L, because
these three can only be mirrored as counts of one unit.

Finger arrangement
------------------

Sources are on the rail and can be shared by any two fingers. A drain between
two fingers is shared by both, so those two fingers must belong to one device.
The row is therefore built from drain-sharing pairs of one device, and from
single fingers whose drain faces a dummy. A device with an odd count needs
at least one single finger. The end dummies give two places for singles. A
centre dummy gives two more, and it can put a lone finger at the row's centre.

The generator tries every order of pairs and singles, first with no centre
dummy, then with one and then with two. It takes the first dummy count at
which every device's centroid lies within half a finger pitch of the row's
centre. Among those rows the least worst error wins, then the least total
error, then the fewest dummies that sit between two drains, and then the most
interdigitated order. A mirror that needs more than two centre dummies is
refused.

The centroid error is the mean of a device's finger places less the row's
centre, in finger pitches, with the end dummies counted as places. The three
cases below are also worked by hand in ``tests/test_mirror.py``. Places are
numbered from the left end dummy (0), and ``d`` is a dummy.

=========  ==========================================  ====================================
Ratio      Row                                         Centroid error (pitch)
=========  ==========================================  ====================================
1 : 1      d A B d                                     A -0.500, B +0.500
3 : 3      d M4 M3 M3 M4 M4 M3 d                       M3 +0.167, M4 -0.167
1 : 2 : 7  d M5 M7 M7 M7 d M8 M7 M7 M7 M7 M5 d         M8 0.000, M5 0.000, M7 +0.143
=========  ==========================================  ====================================

The exact centroid is out of reach for the record's counts. For 3 : 3 the centre
is 3.5, and three places of M4 would have to sum to 10.5. For 1 : 2 : 7 the lone
M8 finger needs a dummy against its drain. Without a centre dummy it would sit
at a row end, about 4.5 pitches off, so the bias row takes one centre dummy and
puts M8 on the centre. M7 then ends 1/7 of a pitch off. The pitch is 2.28 um
in the bias row and 4.28 um in the load row, which puts M7 0.33 um and M3 and
M4 0.71 um off the centre. The builder prints each device's places and error
when it builds a cell.

Dummies
-------

A dummy has its gate and body on the rail. The end dummy's outer diffusion is
also on the rail, and its inner diffusion is whatever the end finger puts
there. In both test cells the end fingers are singles, so every dummy shares a
drain and is a device that LVS sees. The generator writes such a dummy into the
schematic with exactly the connections that its layout gives it, and it leaves
out a dummy whose four terminals are all on the rail, which LVS drops as
shorted.

==================  =========  ===========================================
Cell                Dummy      Drain and source
==================  =========  ===========================================
lacon_mirror_bias   M8D_1      ``tail`` and ``vss`` (left end)
lacon_mirror_bias   M8D_2      ``ib`` and ``out`` (centre)
lacon_mirror_bias   M8D_3      ``tail`` and ``vss`` (right end)
lacon_mirror_load   M3D_1      ``out1`` and ``vdd`` (left end)
lacon_mirror_load   M3D_2      ``x1`` and ``vdd`` (right end)
==================  =========  ===========================================

The centre dummy lies between ``ib`` (0.58 V in the op-amp) and ``out``
(0.70 V) with its gate on ``vss``. Its gate sits at least 0.58 V below either
side, so it leaks nothing that the bench can see.

Devices keep the names of the op-amp's netlist, one instance a finger
(``M8_1``, ``M5_1`` and ``M5_2``, ``M7_1`` to ``M7_7``, ``M3_1`` to ``M3_3``,
``M4_1`` to ``M4_3``), and the dummies are named after the reference
(``M8D_1``), so that the op-amp's flat netlist can take them over.

Ports
-----

The primitive's ports are the reference net (the gate bus), one drain net for
each output and the rail. The test cells label them on metal in the top cell,
the signals where their buses leave the ring on the left and the rail on the
ring.

==================  ======  ================================  ============
Port                Cell    Function                          Layer
==================  ======  ================================  ============
``ib``              bias    reference drain and every gate    metal2
``tail``            bias    M5 drain, 2 units                 metal2
``out``             bias    M7 drain, 7 units                 metal2
``vss``             bias    sources, body, dummies, ring      metal1
``x1``              load    reference drain and every gate    metal2
``out1``            load    M4 drain, 3 units                 metal2
``vdd``             load    sources, body, dummies, ring      metal1
==================  ======  ================================  ============

Layout
------

The row is painted with ``draw_row`` at the least gate gap that the metal1
risers allow, and strapped with ``strap_row``. The signal buses run on metal2
across the whole cell on the side away from the rail, the reference's bus
nearest to the row: above the row for NMOS, below it for PMOS, so that the
load faces down towards the pair and the bias mirror faces up. Every gate has
its own poly contact. The sources and the dummy gates join a metal2 rail bus
that stays inside the row, so no rail metal2 reaches the cell's boundary. Each
source riser ends on the rail's side of the boundary, and a metal1 stub at each
row end reaches the side boundary at mid-height. ``enclose`` then joins all of
them to the guard ring and carries each signal bus across the ring on metal2,
on both sides.

.. image:: lacon_mirror_bias.png
   :alt: lacon_mirror_bias, 13 fingers in a p+ ring

.. image:: lacon_mirror_load.png
   :alt: lacon_mirror_load, 8 fingers in an n+ ring and n-well

The pictures are drawn from ``build/gds/`` by ``klayout -zz -r
doc/draw_cells.py``.

==================  ==================  ==========  ============  ================
Cell                Bounding box        Area        Devices       Wiring
==================  ==================  ==========  ============  ================
lacon_mirror_bias   32.20 x 6.17 um     198.67 um2  13, 4 ports   19.48 fF
lacon_mirror_load   36.95 x 11.83 um    437.12 um2  8, 3 ports    77.16 fF
==================  ==================  ==========  ============  ================

Benches
-------

Each bench holds every output at its voltage in the op-amp and feeds the
reference with its current in the op-amp, from ideal sources that belong to
the bench only. It prints each output's current against its ratio times the
reference as ``<net>_ratio`` and ``<net>_error_pct`` (the second is
100 (I_out / (n I_ref) - 1) for a ratio n), and the diode's voltage as
``diode_v``. A post script, ``benches/mirror_worst.py``, prints the error of
the output that lies farthest from its ratio as ``worst_error_pct``.

The voltages come from the op-amp's own operating point, which
``python3 benches/write_oppoint.py`` writes into
``designs/miller_ota/oppoint.toml``. It runs the circuit of ``benches/ac.sp``
on the record's netlist at tt, 27 C, 1.2 V, and keeps a hash of the record's
sizes. ``benches/write_mirror_decks.py`` writes ``benches/mirror_bias.sp`` and
``benches/mirror_load.sp`` from the record and that file, and ``lacon build``
runs it whenever it builds a mirror cell, so the sign-off compares the built
decks with the committed ones. The writer fails on a missing or garbled
operating point, on one whose node lies outside the supply, and on one that
was written for other sizes. After a change of the record, both scripts are run
again.

==========  ===========  ===========================================
Node        Voltage      Held in the bench as
==========  ===========  ===========================================
``ib``      578.9 mV     the bias diode itself, fed with 1 uA (``ib_ua``)
``tail``    207.3 mV     ``vhold_tail``, 0.2073 V to ``vss``
``out``     700.0 mV     ``vhold_out``, 0.7000 V to ``vss``
``x1``      683.9 mV     the load diode itself, fed with 0.9331 uA (3 x M3)
``out1``    681.0 mV     ``vhold_out1``, 0.5190 V below ``vdd``
==========  ===========  ===========================================

The PMOS output is held a fixed voltage below ``vdd``, so it keeps its source
to drain voltage at the 1.1 V corner.

Hand calculation of the ratio
-----------------------------

An output at a drain voltage other than the diode's carries its ratio times the
reference plus the integral of its gds over the difference, so its error is

  error = (gds / ID) (VDS_out - VDS_ref).

The gds of a finger falls with VDS above VDSAT, and it falls less steeply the
farther it lies above VDSAT. The integral therefore lies between the VDS
difference times gds/ID at the diode's end and the same times the mean of the
two ends. The gds/ID of one finger at each end comes from the same operating
point (M8 0.144 /V at 0.579 V, M5 0.369 /V at 0.207 V, M7 0.138 /V at 0.700 V,
M3 0.0618 /V at 0.516 V and M4 0.0616 /V at 0.519 V).

At the extreme corners the outputs stay at their tt voltages, while the diode's
voltage moves. The bench prints it: 559 mV (ss, 125 C, 1.1 V) and 589 mV (ff,
-40 C) against 579 mV at tt for the NMOS, and 427 mV and 557 mV against 516 mV
for the PMOS. We round the larger shift up to 50 mV for the NMOS diode and to
100 mV for the PMOS diode, and the row spans the hand range over that shift,
rounded outward.

==========  ===========  ==================  =================  ================
Output      VDS diff.    Hand, tt            Hand over corners  Row
==========  ===========  ==================  =================  ================
``tail``    -371.6 mV    -9.52 to -5.35 %    -10.81 to -4.63 %  -11 to -4.5 %
``out``     +121.1 mV    +1.67 to +1.74 %    +0.98 to +2.46 %   +1.0 to +2.5 %
``out1``    +2.8 mV      +0.018 %            -0.60 to +0.64 %   -0.65 to +0.65 %
==========  ===========  ==================  =================  ================

At tt the extracted cells give -6.67 %, +1.72 % and +0.018 %, each inside or
at its hand figure. Twice or half of either NMOS error (-13.3 % or -3.3 % for
the tail, +3.4 % or +0.86 % for the sink) falls outside its row, and so does an
output on the wrong bus or an error of the wrong sign.

Hand calculation of the sigma
-----------------------------

A VT mismatch of the diode moves the reference's gate by itself, and one of an
output moves that output's gate against it, so the error of an output of n
units against a reference of m units is

  sigma = (gm / ID) A sqrt(1 / (n W L) + 1 / (m W L)),

with the VT coefficient A and gm/ID of one finger at the diode's point (13.19 /V
for M8, 14.33 /V for M3, from the same operating point). The bias unit's bin
carries 5.456 mV um, which the simulated models also draw. The load unit's bin
(pfet W 7, L 4) carries 13.89 mV um in the kit's binned files, while the
simulated models draw 10.89 mV um. The rows take the simulated coefficient,
which is the one that draws the samples, and hold the sampled sigma within a
factor of 1.4 either way, which still catches a factor of 2.

==========  ===========================  ==========  ============  ==================
Output      Areas (um2)                  VT sigma    Hand sigma    Row
==========  ===========================  ==========  ============  ==================
``tail``    4 against 2                  4.73 mV     6.23 %        4.4 to 8.7 %
``out``     14 against 2                 4.12 mV     5.44 %        3.9 to 7.6 %
``out1``    84 against 84                1.68 mV     2.41 %        1.72 to 3.37 %
==========  ===========================  ==========  ============  ==================

With the binned coefficient the load's figure is 3.07 %. The single M8 finger
(2 um2) carries most of the bias mirror's sigma, 3.86 mV of the 4.73 mV for
the tail, so the op-amp's tail and sink currents scatter by about 6 % from
``ib`` between samples.

Results
-------

All figures below come from ``signoff run signoff/primitives.toml`` on the
extracted netlists (C and wire R), run by ``make`` on 2026-12-25. DRC (KLayout
deck and Magic's full rules), LVS and extraction pass on both cells in the same
run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - ss, 125 C, 1.1 V
     - ff, -40 C, 1.2 V
   * - ``tail`` error
     - -11 to -4.5 %
     - -6.67 %
     - -6.50 %
     - -7.46 %
   * - ``out`` error
     - +1.0 to +2.5 %
     - +1.72 %
     - +1.67 %
     - +1.87 %
   * - ``out1`` error
     - -0.65 to +0.65 %
     - +0.018 %
     - +0.55 %
     - -0.25 %
   * - ``tail`` sigma, 40 samples
     - 4.4 to 8.7 %
     - 6.78 %
     -
     -
   * - ``out`` sigma, 40 samples
     - 3.9 to 7.6 %
     - 5.93 %
     -
     -
   * - ``out1`` sigma, 40 samples
     - 1.72 to 3.37 %
     - 1.82 %
     -
     -

The sampled sigmas are 1.09 (``tail``), 1.09 (``out``) and 0.75 (``out1``)
times their hand figures. The load's lies near the lower edge of its row,
because the kit's PMOS current moves by less than gm/ID per volt of VT (0.85
for W 5, L 2 in the notes of ``lacon/kit/points.py``).

Crossings
---------

We ran both benches once outside CI at the crossings of the op-amp's ranges,
all at 1.1 V, in ngspice on the decks and extracted netlists of the sign-off run
above, with only the corner and the temperature changed:

==================  ==========  ==========  ==========  ==========  ==========
Condition           NMOS diode  ``tail``    ``out``     PMOS diode  ``out1``
==================  ==========  ==========  ==========  ==========  ==========
ss, -40 C           642 mV      -8.28 %     +0.97 %     719 mV      -1.40 %
ff, 125 C           505 mV      -5.71 %     +2.35 %     265 mV      +2.25 %
sf, -40 C           584 mV      -7.37 %     +1.96 %     772 mV      -1.83 %
fs, 125 C           564 mV      -6.47 %     +1.60 %     209 mV      +3.99 %
==================  ==========  ==========  ==========  ==========  ==========

These conditions move the diodes by up to 310 mV, far past the allowance of
the rows, while the bench still holds the outputs at their tt voltages. The
NMOS errors stay close to the rows (``out`` at ss, -40 C falls 0.03 % below its
lower edge). The load's errors reach 4.0 %, which measures the held voltage
and not the op-amp, where ``out1`` follows VSG6 and so tracks the diode.
