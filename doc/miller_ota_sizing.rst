Miller op-amp sizing
====================

The op-amp is sized in code, before any layout. ``python3 -m lacon tables``
sweeps every characterised point of nfet_01v8_lvt and pfet_01v8_lvt (57
points) at the five process corners and -40, 27 and 125 C, and
``python3 -m lacon hand`` applies the design equations below to those tables.
It writes ``designs/miller_ota/hand.toml``, the start of the discrete search,
whose choice ``designs/miller_ota/design.toml`` is the one source of sizes and
of the reference current. ``make sizing`` runs both and then measures the
record with the ``ac`` bench at every condition of the locked rows. None of
this is run in CI.

We did not use pygmid. Its tables are made for continuous W and L, and ours
must hold exactly one table per characterised point, with the kit's own corner
sections and a body-bias axis. The sweep is one ngspice deck per corner and
temperature (15 decks). It took 51 s of wall time and 185 s of CPU on 4
workers when the tables were first built. The kit's ff models refuse four
pfet_01v8_lvt points (W 0.55 um at L 1, 2, 4 and 8) in a model parameter check
at every temperature, so those points have no ff table and the hand pass can't
choose them.

Design equations
----------------

Each equation is a function of ``lacon/sizing/hand.py`` with a unit test on each side
of its limit. The hand pass evaluates them at the plan's scouting conditions
(tt 27 C 1.2 V; sf, fs and ss at -40 C 1.1 V; fs and ff at 125 C 1.1 V, the
last two also with res and cap low).

- The UGBW is gm1 / (2 pi Cc). Cc takes the largest count of 10 um MIM units
  that still gives 1.3 MHz with the least gm1 of the scouting set and Cc 11%
  high.
- The second pole is gm6 Cc / (C1 CL + Cc (C1 + CL)), where C1 holds the gate
  of M6 and the drains on ``out1``. It must stand at 1.5 times the UGBW or
  more, without help from the zero, at fs and ff, 125 C, 1.1 V.
- Rz is the least count of half squares of the 1.41 um xhigh_po strip that
  stays above 1/gm6 at fs, 125 C, 1.1 V, with the resistor 15% low and its
  temperature coefficient applied (the body falls by about 25% from 25 to
  125 C). The zero of Rz and Cc must not fall below half the UGBW at sf,
  -40 C.
- The phase margin adds the zero, the mirror pole gm3 / (Cgs3 + Cgs4 + Cdb1 +
  Cdb3) with its zero at twice that frequency, and the pole of Rz with C1.
- The first-stage window: VDD - VSG3 - (vcm - VGS1) at least 4 UT + 50 mV at
  sf, -40 C, 1.1 V, with VGS1 taken with body effect at its own source
  voltage. The tail keeps vcm - VGS1 at least VDSAT5 + 50 mV at fs, -40 C,
  1.1 V. M4 keeps VSD4 = VSG6 at least VDSAT4 + 50 mV at fs and ff, 125 C.
- The DC gain is gm2 / (gds2 + gds4) times gm6 / (gds6 + gds7), with each gds
  read at the device's own VDS. A VDS above the tables' 0.6 V is read at
  0.6 V, which understates the gain.
- The offset sigma is sqrt(2) sqrt(sigma1^2 + (gm3/gm1)^2 sigma3^2), each
  device's sigma from its gate area and the larger of its bin's coefficient
  and the simulated models' coefficient.

The hand pass weighs every combination of a short list of characterised
options: pair and load points with their finger counts, the L of M6 at the
load's current per W/L, the bias point and the tail and sink ratios. It then
keeps the least area among the designs that meet every target of the plan. No
target had to give way. It weighed 13068 designs on the tables and ran no
simulation.

The design
----------

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Model
     - W x L (um)
     - Fingers
   * - ``pair``
     - M1, M2
     - nfet_01v8_lvt
     - 3 x 4
     - 4 a side, common centroid
   * - ``load``
     - M3, M4
     - pfet_01v8_lvt
     - 5 x 4
     - 4 a side
   * - ``tail``
     - M5
     - nfet_01v8_lvt
     - 3 x 4
     - 2
   * - ``bias``
     - M8
     - nfet_01v8_lvt
     - 3 x 4
     - 1
   * - ``cs``
     - M6
     - pfet_01v8_lvt
     - 5 x 2
     - 16
   * - ``sink``
     - M7
     - nfet_01v8_lvt
     - 3 x 4
     - 8
   * - ``cc``
     - Cc
     - cap_mim_m3_1
     - 10 x 10
     - 9 units, 1.85 pF
   * - ``rz``
     - Rz
     - res_xhigh_po_1p41
     - 1.41 x 13.4
     - 9.5 squares, 19 kOhm nominal

The reference current ``ib`` is 1 uA, so the tail carries 2 uA and the second
stage 8 uA. The gate area is 548 um2 and the MIM array 900 um2. The Pelgrom
estimate of the offset is 1.80 mV with the design coefficients (the load's bin
carries 13.89 mV um) and 1.57 mV with the coefficients of the simulated
models.

Hand against simulation
-----------------------

``python3 -m lacon corners designs/miller_ota/design.toml --passives`` (one
run of ``make sizing`` on the committed record) gave these at tt, 27 C,
1.2 V. ``tests/test_sizing.py`` holds gm1 and the UGBW within 20% and the
phase margin within 5 deg.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand
     - Simulated
   * - gm1 (M2, every finger)
     - 21.4 uS
     - 20.7 uS
   * - UGBW
     - 1.83 MHz
     - 1.66 MHz
   * - Phase margin
     - 75.3 deg
     - 73.1 deg
   * - DC gain
     - 76.6 dB
     - 76.7 dB

Over the conditions
-------------------

The same run measured the record on its schematic at the 30 conditions of the
locked rows (five corners, -40, 27 and 125 C, 1.1 and 1.2 V, 2 pF, vcm
0.7 V), and again at each of them with res and cap both low and both high. The
worst of each row:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst of 30
     - Where
     - Worst of 90
     - Where
   * - DC gain
     - at least 60 dB
     - 63.4 dB
     - fs, 125 C, 1.1 V
     - 63.4 dB
     - fs, 125 C, 1.1 V
   * - UGBW
     - at least 1 MHz
     - 1.32 MHz
     - fs, 125 C, 1.1 V
     - 1.19 MHz
     - fs, 125 C, 1.1 V, res and cap high
   * - Phase margin
     - at least 55 deg
     - 68.4 deg
     - fs, 125 C, 1.2 V
     - 62.3 deg
     - fs, 125 C, 1.2 V, res and cap low
   * - Supply current
     - at most 20 uA
     - 11.1 uA
     - sf, 125 C, 1.2 V
     - 11.1 uA
     - sf, 125 C, 1.2 V
   * - Saturation margin (stretch)
     - at least 50 mV
     - 61.8 mV
     - fs, -40 C, 1.1 V
     - 61.8 mV
     - fs, -40 C, 1.1 V

The DC gain is thinnest at fs, 125 C, where VSG6 falls to about 0.2 V and M4
sits 20 mV above its planned headroom. The crossings of the passives with the
transistor corners are all inside the rows on the schematic. The offset sigma
over 40 mismatch samples is the sign-off's to measure, and is given in the
op-amp datasheet.

The committed design
--------------------

The first search (``python3 -m lacon search --budget 400 --seed 3 --out
designs/miller_ota/design.toml``) moved the hand design over the grid and chose a
smaller one: the load at pfet_01v8_lvt W 5, L 4 with 3 fingers a side, tail, bias
and sink at nfet_01v8_lvt W 1, L 2 (2, 1 and 7 fingers), M6 at W 5, L 1.5 (8
fingers), Cc of 7 units (1.44 pF) and the same Rz and ``ib``. It held every row
at the 30 conditions, with 63.1 deg of phase margin at worst (fs, 125 C, 1.2 V)
and 57.0 deg with res and cap low. That design was laid out from the primitives
and signed off after extraction.

The crossings after extraction (``doc/crossings.rst``) then put its least phase
margin at 55.16 deg (fs, 125 C, 1.2 V, res and cap low). ngspice drops the body
temperature coefficient of the kit's res_xhigh_po model, so Rz is simulated about
22% high at 125 C. With the kit's coefficient the phase margin at that crossing
was 52.65 deg, under the 55 deg row.

The search's own runs therefore scale the body of Rz to the kit's value at each
temperature and res corner, carry the record's ``[parasitics]``, and scout res
and cap low at fs and ff, 125 C, at both 1.1 and 1.2 V, which makes 10 scouting
conditions. The sign-off can't scale the body and still simulates it at its
25 C value. ``python3 -m lacon search --budget 300 --seed 1 --start
designs/miller_ota/design.toml`` then widened the load and M6 to W 7 (L 4 with 3
fingers a side, and L 1.5 with 8 fingers) and took Cc to 8 units of 10 um
(1.65 pF). The pair (W 3, L 4, 4 a side), the tail, bias and sink, Rz
(9.5 squares of 1.41 um) and ``ib`` (1 uA) are unchanged. The new layout was
built and extracted, ``python3 -m lacon parasitics`` wrote its larger wiring into
the record, and the same search from that record chose the same design after 118
simulations. Its verification on the direct netlist, with Rz at the kit's
coefficient, gave:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - DC gain
     - at least 60 dB
     - 62.395 dB
     - fs, 125 C, 1.1 V
   * - UGBW
     - at least 1 MHz
     - 1.401 MHz
     - fs, 125 C, 1.1 V
   * - Phase margin
     - at least 55 deg
     - 63.206 deg
     - fs, 125 C, 1.2 V
   * - Supply current
     - at most 20 uA
     - 10.101 uA
     - sf, 125 C, 1.2 V
   * - Offset sigma, 40 samples
     - at most 2.5 mV
     - 1.502 mV
     - tt, 27 C, 1.2 V

Its scouting runs gave 57.98 deg of phase margin at worst with res and cap low
(ff, 125 C, 1.2 V). Its estimated cell is 3295 um2 (gate area 368 um2, MIM
800 um2), against 4591 um2 for the hand design by the same floorplan estimate,
and its Pelgrom estimate of the offset is 1.80 mV. The search's cost does not
hold the saturation margin, which ends 0.15 mV under the 50 mV stretch row on the
extracted layout (fs, -40 C, 1.1 V). On the new extracted layout the crossings
give 57.88 deg at worst with the kit's Rz (ff, 125 C, 1.2 V, res and cap low). The
sign-off of the extracted layout is given in the op-amp datasheet.

The search record holds two records of the search against its random baseline,
each over seeds 1 to 10 at a budget of 400: the first from the hand pass with 8
scouting conditions, and the second from this record with its parasitics and the
10 scouting conditions. In the second, every seed kept this design (3295 um2)
after 112 to 124 simulations, and the random baseline found no feasible
candidate in any seed.
