Miller op-amp
=============

``miller_ota`` is a two-stage Miller op-amp on nfet_01v8_lvt and pfet_01v8_lvt
at a 1.2 V supply. An NMOS pair (M1, M2) drives a PMOS mirror load (M3, M4),
and a PMOS common-source stage (M6) with an NMOS sink (M7) forms the output.
The tail (M5) and the sink mirror the diode M8, which takes the reference
current at ``ib``. Rz (xhigh_po) and Cc (MIM units) run from ``out1`` to
``out``. The sizes come from ``designs/miller_ota/design.toml``, which the hand
pass wrote (see the sizing notes). The layout is not built yet, so every figure
below is of the schematic.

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

Each finger is one instance. The pair's two dummies share its tail and are in
the schematic.

.. list-table::
   :header-rows: 1

   * - Group
     - Model
     - W x L (um)
     - Fingers
   * - pair
     - nfet_01v8_lvt
     - 3 x 4
     - 4
   * - load
     - pfet_01v8_lvt
     - 5 x 4
     - 4
   * - tail
     - nfet_01v8_lvt
     - 3 x 4
     - 2
   * - bias
     - nfet_01v8_lvt
     - 3 x 4
     - 1
   * - cs
     - pfet_01v8_lvt
     - 5 x 2
     - 16
   * - sink
     - nfet_01v8_lvt
     - 3 x 4
     - 8

Cc is 9 MIM units of 10 um (1.85 pF nominal), and
Rz is 9.5 squares of the 1.41 um xhigh_po strip.

Specification
-------------

The table is the one that ``signoff run signoff/miller_ota.toml`` wrote on 2026-12-25
(verdict OPEN; every binding row stays open until the layout exists). It
covers five corners, -40, 27 and 125 C, 1.1 and 1.2 V, 2 pF and vcm 0.7 V, and
40 mismatch samples for the offset. A stretch row has no limit, and signoff
names its first condition as the worst; its range is the one to read.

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
     - 63.365 dB
     - fs cload=2e-12 temp=125 vcm=0.7 vdd=1.1
     - 63.365 to 76.776
     - met on the schematic
   * - Unity-gain bandwidth into 2 pF
     - at least 1 MHz
     - 1.3156 MHz
     - fs cload=2e-12 temp=125 vcm=0.7 vdd=1.1
     - 1.3156 to 1.966
     - met on the schematic
   * - Phase margin into 2 pF
     - at least 55 deg
     - 68.428 deg
     - fs cload=2e-12 temp=125 vcm=0.7 vdd=1.2
     - 68.428 to 80.191
     - met on the schematic
   * - Supply current, bias reference included
     - at most 20 uA
     - 11.122 uA
     - sf cload=2e-12 temp=125 vcm=0.7 vdd=1.2
     - 10.964 to 11.122
     - met on the schematic
   * - Input offset, sigma of 40 mismatch samples
     - at most 2.5 mV
     - 1.5452 mV
     - tt cload=2e-12 vcm=0.7, sigma of 40 samples
     - 1.5452 to 1.5452
     - met on the schematic
   * - Layout bounding box
     - at most 10000 um2
     - none
     - none
     - none
     - not measured
   * - Input noise density at 1 kHz
     - no limit
     - 70.655 nV/rtHz
     - tt cload=2e-12 temp=-40 vcm=0.7 vdd=1.1
     - 69.536 to 98.573
     - measured on the schematic (stretch)
   * - Common-mode rejection at DC
     - no limit
     - 75.596 dB
     - tt cload=2e-12 temp=-40 vcm=0.7 vdd=1.1
     - 65.954 to 90.952
     - measured on the schematic (stretch)
   * - Supply rejection at 1 kHz
     - no limit
     - 65.698 dB
     - tt cload=2e-12 temp=-40 vcm=0.7 vdd=1.1
     - 61.65 to 65.823
     - measured on the schematic (stretch)
   * - Least VDS - VDSAT over every transistor
     - at least 50 mV
     - 61.782 mV
     - fs cload=2e-12 temp=-40 vcm=0.7 vdd=1.1
     - 61.782 to 146.1
     - met on the schematic (stretch)

.. image:: miller_ota_bode.png

The Bode plot shows the same run's ``ac`` bench at tt, 27 C, 1.2 V and at the
condition of the least phase margin.

The shunt resistors
-------------------

The configuration puts 1 TOhm from every node to ground, so that a run with the
Rz strip open stays solvable. ``signoff sim`` at tt, 27 C, 1.2 V on 2026-12-25
gave these with and without it.

.. list-table::
   :header-rows: 1

   * - Figure
     - With rshunt
     - Without
   * - gain_db
     - 76.672
     - 76.672
   * - ugbw_mhz
     - 1.6585
     - 1.6585
   * - pm_deg
     - 73.104
     - 73.104
   * - idd_ua
     - 11.056
     - 11.056
   * - offset_mv
     - 0.020193
     - 0.020088
