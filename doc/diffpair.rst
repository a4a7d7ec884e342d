Differential pair
=================

The pair has a shared source (``tail``) and one dummy at each end of the row.
Every finger is an ``nfet_01v8_lvt`` or a ``pfet_01v8_lvt`` at a characterised
point of the kit. Two placements are drawn:

- interdigitated, ``lacon_pair_ic``: ABAB in units of two fingers that share a drain,
- common-centroid, ``lacon_pair_cc``: ABBA, which needs a multiple of four fingers a side.

The dummies have gate and source on the bulk net and their drain on the end
diffusion, which is ``tail``. They are listed in the schematic with those
connections, so LVS sees them as devices. An NMOS row sits inside a contacted
p+ ring on ``vss``, and a PMOS row inside an n+ ring in an n-well on ``vdd``.
The port table below is for NMOS, and a PMOS pair has ``vdd`` in place of
``vss``.

A pair cell is named after its placement and size, for example
``lacon_diffpair_cc_w5_l2_f4`` for W 5 um, L 2 um and 4 fingers a side.

The offset test cells (``lacon_pair_cc``, ``lacon_pair_ic``) use W 5 um and
L 2 um, with 4 fingers a side. A third cell, ``lacon_pair_cc_small``
(W 1 um, L 0.5 um, 8 fingers a side, common-centroid), checks the drawing at
a short gate and a narrow finger. A fourth, ``lacon_pair_pmos``
(``pfet_01v8_lvt``, W 3 um, L 1 um, 4 fingers a side, interdigitated), sits in
an n+ ring in an n-well with its bulk and dummies on ``vdd``. These two go
through DRC, LVS and extraction but have no bench.

Ports
-----

========  =========================  ==================
Port      Function                   Layer in top cell
========  =========================  ==================
inp       gate of side A             metal2
inn       gate of side B             metal2
outp      drain of side A            metal2
outn      drain of side B            metal2
tail      shared source              metal2
vss       bulk, dummies, guard ring  metal1
========  =========================  ==================

Bench
-----

``benches/pair_cc.sp`` and ``benches/pair_ic.sp`` bias the pair with an ideal
10 uA tail sink and hold both drains at VDD - 0.3 V through 0 V sense sources.
The inputs sit at 0.7 V common mode. A DC sweep of the differential input finds
the input voltage at which the two drain currents are equal (``offset_mv``) and
the slope of their difference there (``gm_us``, the gm of one side). The ideal
sources belong to the bench only.

Hand calculation of gm
----------------------

Each side carries 5 uA through W/L = 4 x 5 / 2 = 10. We take the EKV
interpolation with n = 1.3 and uCox = 250 uA/V2 at 27 C, mobility falling as
T^-1.5:

==============  ========  ==========  ====  =======  ============  =============
Corner          Temp (C)  UT (mV)     IC    gm/ID    gm, hand      gm, extracted
==============  ========  ==========  ====  =======  ============  =============
tt, 1.2 V       27        25.9        1.15  17.7     88 uS         101.0 uS
ss, 1.1 V       125       34.3        1.00  13.9     69 uS         83.9 uS
ff, 1.2 V       -40       20.1        1.31  21.9     110 uS        116.4 uS
==============  ========  ==========  ====  =======  ============  =============

Here IC = ID / (2 n uCox UT^2 W/L) and gm/ID = 2 / (n UT (1 + sqrt(1 + 4 IC))).
The extracted figures are those of ``lacon_pair_cc``. The hand figures sit 5 to 18% below them, close enough to catch a
factor of 2 in either direction. The rows hold gm between 60 and 150 uS at every
corner, which is the hand range widened by about a third for the error of the
hand model.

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
samples, and prints the binned estimate beside it. The PMOS pair settles it.
Its 40 samples gave 3.61 mV against 4.45 mV from the simulated coefficient and
5.67 mV from the binned one (``signoff run signoff/primitives.toml`` during the
own-checks repair). The binned estimate would lie outside the factor of 1.4.
The sizing uses the larger of the two, so a design holds under either.

Figures
-------

All figures below come from ``signoff run signoff/primitives.toml`` on the
extracted netlists (C and wire R), run on 2026-12-25 from the tree that this
datasheet was committed with. The nominal offset comes from
``signoff sim signoff/primitives.toml pair_cc --corner tt`` on the same
extraction.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - lacon_pair_cc
     - lacon_pair_ic
     - Pelgrom
   * - Offset sigma, 40 samples, tt
     - at most 1.5 mV
     - 1.17 mV
     - 1.08 mV
     - 1.22 mV
   * - Nominal offset, tt
     - none
     - -19.6 uV
     - -8.5 uV
     -
   * - gm, tt
     - 60 to 150 uS
     - 101.0 uS
     - 101.0 uS
     -
   * - gm, ss 125 C 1.1 V
     - 60 to 150 uS
     - 83.9 uS
     - 83.9 uS
     -
   * - gm, ff -40 C 1.2 V
     - 60 to 150 uS
     - 116.4 uS
     - 116.5 uS
     -
   * - Bounding box
     - none
     - 27.36 x 12.17 um
     - 27.36 x 12.17 um
     -
   * - Area
     - none
     - 332.97 um2
     - 332.97 um2
     -

DRC, LVS (10 devices and 6 ports on the offset cells and on
``lacon_pair_pmos``, 18 devices on ``lacon_pair_cc_small``) and extraction
pass on all four cells in the same run. ``lacon_pair_cc_small`` measures
151.96 um2 (18.60 x 8.17 um), and ``lacon_pair_pmos`` 180.70 um2 (17.51 x 10.32 um). The nominal offset comes from wire resistance of the straps only.

Crossings
---------

We ran the bench once outside CI at the crossings of the ranges, on the same
extraction, with ``signoff sim`` and ``--at``:

======================  ===========  ===========  ======================
Condition               gm, cc       gm, ic       Offset sigma, cc
======================  ===========  ===========  ======================
ss, -40 C, 1.1 V        115.7 uS     115.8 uS     1.17 mV
ff, 125 C, 1.1 V        84.5 uS      84.4 uS      1.18 mV
======================  ===========  ===========  ======================

Both stay inside the rows. The pair holds no passive device, so the res and cap
corners only scale the wiring, and they were not run.
