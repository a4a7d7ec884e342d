Miller op-amp
=============

``miller_ota`` is a two-stage Miller op-amp on nfet_01v8_lvt and pfet_01v8_lvt
at a 1.2 V supply. An NMOS pair (M1, M2) drives a PMOS mirror load (M3, M4), and
a PMOS common-source stage (M6) with an NMOS sink (M7) forms the output. The
tail (M5) and the sink mirror the diode M8, which takes the reference current at
``ib``. Rz (xhigh_po) and Cc (MIM units) run from ``out1`` to ``out``. The sizes
come from ``designs/miller_ota/design.toml``, which the discrete search wrote
(see the sizing notes and the search record), and the layout is placed from the
primitives by ``lacon/blocks/miller_ota.py``.

Every figure below is of the extracted layout, with wire R and C, unless it is
marked as the schematic's. ``signoff run signoff/miller_ota.toml`` ended on
2026-12-25 in SIGNOFF PASS. DRC reported no violation, LVS reported that 50
devices and 6 ports match, extraction gave 243.5 fF of wiring, and 6 of 6
planted faults were caught.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``inp``
     - input
     - non-inverting input
   * - ``inn``
     - input
     - inverting input
   * - ``out``
     - output
     - output, 2 pF load
   * - ``ib``
     - input
     - reference current, 1 uA into the drain of M8
   * - ``vdd``
     - supply
     - 1.2 V nominal, 1.1 V least
   * - ``vss``
     - supply
     - ground and substrate

Devices
-------

Each finger is one instance, and the dummy fingers at the ends of each row are
in the schematic too.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Instance
     - Model
     - W x L (um)
     - Fingers
   * - pair
     - M1, M2
     - ``xpair``
     - nfet_01v8_lvt
     - 3 x 4
     - 4
   * - load
     - M3, M4
     - ``xpmos``
     - pfet_01v8_lvt
     - 7 x 4
     - 3
   * - tail
     - M5
     - ``xbias``
     - nfet_01v8_lvt
     - 1 x 2
     - 2
   * - bias
     - M8
     - ``xbias``
     - nfet_01v8_lvt
     - 1 x 2
     - 1
   * - cs
     - M6
     - ``xpmos``
     - pfet_01v8_lvt
     - 7 x 1.5
     - 8
   * - sink
     - M7
     - ``xbias``
     - nfet_01v8_lvt
     - 1 x 2
     - 7

Cc is 8 MIM units of 10 um (1.65 pF nominal), and Rz is 9.5 squares of the
1.41 um xhigh_po strip.

Layout
------

.. figure:: miller_ota_layout.png

   ``build/gds/miller_ota.gds``, the GDS that ``signoff run signoff/miller_ota.toml`` judged on
   2026-12-25, drawn by ``doc/write_datasheet.py`` (``make datasheet``) with ``doc/draw_miller_ota.py`` on 2026-12-25.
   Each primitive's instance is outlined and named with its cell.

The floorplan has three bands of ringed primitives. The bias mirror row is at
the bottom, the common-centroid pair in its p+ ring is in the middle, and the
load mirror and the M6 array share one n-well and n+ ring on top. Metal3 tracks
join the bands at the left (``x1``, ``tail``) and at the right (``tail``,
``out``, ``out1``), and Rz and Cc are placed to the right of them.

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Holds
     - W x H (um)
     - Area (um2)
   * - ``xbias``
     - ``miller_ota_bias_ringed``
     - M8, M5, M7 in one row
     - 32.20 x 6.17
     - 198.7
   * - ``xpair``
     - ``lacon_pair_cc_w3_l4_f4``
     - M1, M2, common centroid
     - 53.92 x 8.73
     - 470.7
   * - ``xpmos``
     - ``miller_ota_pmos_ringed``
     - M3, M4 and M6 in one n-well
     - 57.24 x 11.85
     - 678.3
   * - ``xrz``
     - ``miller_ota_rz``
     - Rz
     - 1.81 x 17.95
     - 32.5
   * - ``xcc``
     - ``lacon_mim_u10_n8_c4``
     - Cc
     - 45.20 x 23.52
     - 1063.1

The bounding box is 112.85 x 29.55 um, 3335.3 um2, which is 33 % of the
10,000 um2 row. Cc alone takes 32 % of it.

Specification
-------------

The table is the one that ``signoff run signoff/miller_ota.toml`` wrote on
2026-12-25. It covers the corners tt, ss, ff, sf, fs at -40, 27 and 125 C and
1.1 and 1.2 V, with 2 pF and vcm 0.7 V, which makes 30 conditions a row. The
offset is the sigma of 40 mismatch samples at tt, 27 C, 1.2 V. Where a stretch
row has no limit, the worst column gives the greatest noise and the least
rejection over the 30 conditions (signoff's own table names the first condition
there).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Range
     - Status
   * - DC open-loop gain
     - at least 60 dB
     - 62.396 dB
     - fs, 125 C, 1.1 V
     - 62.396 to 73.63
     - met
   * - Unity-gain bandwidth into 2 pF
     - at least 1 MHz
     - 1.3923 MHz
     - fs, 125 C, 1.1 V
     - 1.3923 to 2.0468
     - met
   * - Phase margin into 2 pF
     - at least 55 deg
     - 66.347 deg
     - fs, 125 C, 1.2 V
     - 66.347 to 76.425
     - met
   * - Supply current, bias reference included
     - at most 20 uA
     - 10.102 uA
     - sf, 125 C, 1.2 V
     - 9.8408 to 10.102
     - met
   * - Input offset, sigma of 40 mismatch samples
     - at most 2.5 mV
     - 1.2964 mV
     - tt, sigma of 40 samples
     - 1.2964
     - met
   * - Layout bounding box
     - at most 10000 um2
     - 3335.3 um2
     - the bounding box of miller_ota
     - 3335.3
     - met
   * - Input noise density at 1 kHz
     - no limit
     - 99.393 nV/rtHz
     - ss, 125 C, 1.2 V
     - 70.137 to 99.393
     - measured (stretch)
   * - Common-mode rejection at DC
     - no limit
     - 53.965 dB
     - sf, -40 C, 1.1 V
     - 53.965 to 87.537
     - measured (stretch)
   * - Supply rejection at 1 kHz
     - no limit
     - 50.203 dB
     - sf, -40 C, 1.1 V
     - 50.203 to 66.169
     - measured (stretch)
   * - Least VDS - VDSAT over every transistor
     - at least 50 mV
     - 49.855 mV
     - fs, -40 C, 1.1 V
     - 49.855 to 130.41
     - missed (stretch)

The stretch row *Least VDS - VDSAT over every transistor* is missed on the
extracted netlist, with 49.855 mV at fs, -40 C, 1.1 V against a bar of at least
50 mV. The schematic gives 50.154 mV at that condition. A stretch row does not
enter the verdict.

Schematic and extracted
-----------------------

The schematic figures come from
``signoff sim signoff/miller_ota.toml ac noise cmrr psrr --schematic --out build/datasheet/schematic``,
which ``doc/write_datasheet.py`` (``make datasheet``) ran on 2026-12-25 on the
same schematic netlist that the sign-off compared with the layout. Each row is
shown at the condition where the extracted run is worst. At every row the
schematic's own worst condition is the extracted one.

.. list-table::
   :header-rows: 1

   * - Row
     - Condition
     - Schematic
     - Extracted
     - Change
   * - DC open-loop gain
     - fs, 125 C, 1.1 V
     - 62.395 dB
     - 62.396 dB
     - +0.00131 dB
   * - Unity-gain bandwidth into 2 pF
     - fs, 125 C, 1.1 V
     - 1.4254 MHz
     - 1.3923 MHz
     - -0.0332 MHz
   * - Phase margin into 2 pF
     - fs, 125 C, 1.2 V
     - 67.827 deg
     - 66.347 deg
     - -1.48 deg
   * - Supply current, bias reference included
     - sf, 125 C, 1.2 V
     - 10.102 uA
     - 10.102 uA
     - +0.000362 uA
   * - Input offset, sigma of 40 mismatch samples
     - tt, sigma of 40 samples
     - 1.5021 mV
     - 1.2964 mV
     - -0.206 mV
   * - Input noise density at 1 kHz
     - ss, 125 C, 1.2 V
     - 99.373 nV/rtHz
     - 99.393 nV/rtHz
     - +0.0208 nV/rtHz
   * - Common-mode rejection at DC
     - sf, -40 C, 1.1 V
     - 54.121 dB
     - 53.965 dB
     - -0.156 dB
   * - Supply rejection at 1 kHz
     - sf, -40 C, 1.1 V
     - 50.333 dB
     - 50.203 dB
     - -0.131 dB
   * - Least VDS - VDSAT over every transistor
     - fs, -40 C, 1.1 V
     - 50.154 mV
     - 49.855 mV
     - -0.299 mV

The offset samples use the same seeds on both netlists, but the extracted
netlist numbers its devices differently, so each sample draws other mismatches
and the two sigmas come from different draws. A sigma from 40 samples has a
standard error of about 11 %, and the two differ by -14 %.

.. figure:: miller_ota_bode.png

   The ``ac`` bench of ``signoff run signoff/miller_ota.toml`` on 2026-12-25 at tt, 27 C, 1.2 V and
   at the least phase margin, with the schematic at that condition from
   ``signoff sim signoff/miller_ota.toml ac noise cmrr psrr --schematic --out build/datasheet/schematic`` on 2026-12-25.

The shunt resistors
-------------------

The configuration puts 1 TOhm from every node to ground, so that a run with the
Rz strip open stays solvable.
``signoff sim build/datasheet/no_rshunt.toml ac --schematic --corner tt --at temp=27 --at vdd=1.2 --samples 0 --out build/datasheet/no_rshunt``
on 2026-12-25 ran the schematic without it at tt, 27 C, 1.2 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - With rshunt
     - Without
   * - DC gain (dB)
     - 73.476
     - 73.477
   * - UGBW (MHz)
     - 1.7772
     - 1.7772
   * - Phase margin (deg)
     - 72.016
     - 72.016
   * - Supply current (uA)
     - 9.9864
     - 9.9863
   * - Offset without mismatch (mV)
     - -0.028568
     - -0.02867

What the sign-off does not judge
--------------------------------

- Slew rate, settling, output swing and the input common-mode range are not
  benched. Every bench holds vcm at 0.7 V and the load at 2 pF.
- Mismatch is sampled at tt, 27 C, 1.2 V only, with 40 samples.
- Stretch rows are measured and printed but do not enter the verdict.
- The ``ib`` reference is an ideal current source in every bench.

The run's report adds these notes.

- Density rules run only on cells with density = true.
- Antenna rules are not run.
- Resistors were typical in every run: no corner sets res.
- Capacitors were typical in every run: no corner sets cap.
