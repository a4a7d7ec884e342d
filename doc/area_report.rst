.. written by `python3 -m lacon area` from designs/miller_ota/design.toml and the sign-off reports in build/signoff

Area against plain rows
=======================

The op-amp is drawn from six primitives: the input pair (common centroid), the load and bias mirrors interleaved about their centres, M6, Rz and Cc. Every transistor row has a dummy at each end, and every transistor group lies in a guard ring (the load mirror and M6 share one). We set each primitive beside a plain row of the same devices, drawn by the same code: one row, each device's fingers together, no dummies, in the same kind of ring. The difference is what matching costs in area.

Every figure is a drawn bounding box, as the floorplan sees it, in um and um2. Rz and Cc carry no ring in the op-amp. Rz's plain row is the strip itself, and Cc's is its units in one row on one plate.

Primitives
----------

.. list-table::
   :header-rows: 1
   :widths: 12 30 14 9 14 9 9

   * - Primitive
     - Devices
     - Drawn (um)
     - Area (um2)
     - Plain row (um)
     - Area (um2)
     - Plain / drawn
   * - Load mirror
     - M3 : M4, 3 : 3 fingers, pfet_01v8_lvt W 7 L 4
     - 36.95 x 11.83
     - 437.1
     - 28.39 x 11.83
     - 335.9
     - 0.77
   * - M6
     - 8 fingers, pfet_01v8_lvt W 7 L 1.5
     - 21.51 x 11.83
     - 254.5
     - 17.95 x 11.83
     - 212.3
     - 0.83
   * - Input pair
     - M1, M2, 4 fingers a side, nfet_01v8_lvt W 3 L 4
     - 53.67 x 8.48
     - 455.1
     - 36.55 x 8.48
     - 309.9
     - 0.68
   * - Bias mirror
     - M8 : M5 : M7, 1 : 2 : 7 fingers, nfet_01v8_lvt W 1 L 2
     - 31.95 x 5.92
     - 189.1
     - 25.11 x 5.92
     - 148.7
     - 0.79
   * - Rz
     - 1 xhigh_po segment, W 1.41, 9.5 squares
     - 1.41 x 17.55
     - 24.8
     - 1.41 x 17.55
     - 24.8
     - 1.00
   * - Cc
     - 8 MIM units of 10 um
     - 45.20 x 23.52
     - 1063.1
     - 88.56 x 12.68
     - 1122.9
     - 1.06

The load mirror and M6 share one n-well and one n+ ring in the op-amp. The table gives each of them ringed alone. Placed together they measure 57.24 x 11.85 um (678.3 um2), which is 13.3 um2 less than the two ringed apart, because the rows sit 1.2 um apart inside one ring. The sums below count the group once, as placed.

Op-amp
------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15

   * - Figure
     - Area (um2)
     - Of the op-amp
   * - Op-amp, drawn bounding box
     - 3321.2
     - 100%
   * - Primitives as placed
     - 2410.4
     - 73%
   * - Plain rows
     - 2154.5
     - 65%
   * - Area row (max)
     - 10000
     - 301%

The op-amp takes 33% of the area row. Its primitives fill 73% of its box, and the rest is the metal3 tracks at both sides, the gaps between the three bands, the bands' unequal widths and the space beside Rz and under Cc. Plain rows, with the load mirror and M6 in a ring each, would save 256 um2 of primitive area (11%), before the floorplan takes its share.

Sign-off
--------

The sign-off's ``CELL.area_um2`` is the bounding box of the cell's GDS, which also holds the layers that Magic generates. Two of them reach past the drawn outline: the p+ implant by 0.125 um around a p+ tap (psd.5a) and the resistor mark by 0.2 um around an xhigh_po strip (rpm.3). An n-well is drawn past its own implant. Our figure must therefore lie at or below the sign-off's, and the sign-off's at or below our box grown on every side by the larger of the two that the cell holds (the bound below). The primitives' test cells place the same ringed cell and label its ports inside the outline.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 8

   * - Cell
     - Ours (um2)
     - Sign-off (um2)
     - Difference
     - Bound
     - Within
   * - ``miller_ota`` (op-amp)
     - 3321.18
     - 3335.28
     - +14.11
     - 57.07
     - yes
   * - ``lacon_mirror_load`` (Load mirror)
     - 437.12
     - 437.12
     - +0.00
     - 12.26
     - yes
   * - ``lacon_array_m6`` (M6)
     - 254.46
     - 254.46
     - +0.00
     - 8.40
     - yes
   * - ``lacon_mirror_bias`` (Bias mirror)
     - 189.14
     - 198.67
     - +9.53
     - 9.53
     - yes
   * - ``lacon_cap_cc`` (Cc)
     - 1063.10
     - 1063.10
     - +0.00
     - 0.00
     - yes

Area estimate
-------------

The hand pass and the search rank their candidates by ``hand.area_estimate_um2``, which gives 3295 um2 for this record, 0.8% under the drawn box. The estimate builds the floorplan's box from the record: each band's width from its gate count and pitch, its height from the finger width, and Rz and Cc beside the bands.

``designs/miller_ota/hand.toml`` and the first section of ``doc/search_record.rst`` (from the hand pass) were written with the earlier estimate (gate area over a fill of 0.2, plus 1.3 times the MIM area), which gave 2390 um2 for this record, 28.0% under the drawn box. Neither was run again with the new estimate. The second section of the search record (from this record) was written with it.

Pictures
--------

Each picture shows the primitive as drawn (top or left) and its plain row (below or right), drawn by Magic into ``build/area/`` and rendered by KLayout.

.. figure:: area_load.png
   :alt: Load mirror, drawn and plain

   Load mirror: 36.95 x 11.83 um drawn, 28.39 x 11.83 um plain.

.. figure:: area_m6.png
   :alt: M6, drawn and plain

   M6: 21.51 x 11.83 um drawn, 17.95 x 11.83 um plain.

.. figure:: area_pair.png
   :alt: Input pair, drawn and plain

   Input pair: 53.67 x 8.48 um drawn, 36.55 x 8.48 um plain.

.. figure:: area_bias.png
   :alt: Bias mirror, drawn and plain

   Bias mirror: 31.95 x 5.92 um drawn, 25.11 x 5.92 um plain.

.. figure:: area_rz.png
   :alt: Rz, drawn and plain

   Rz: 1.41 x 17.55 um drawn, 1.41 x 17.55 um plain.

.. figure:: area_cc.png
   :alt: Cc, drawn and plain

   Cc: 45.20 x 23.52 um drawn, 88.56 x 12.68 um plain.
