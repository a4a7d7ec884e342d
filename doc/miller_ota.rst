Miller op-amp
=============

``miller_ota`` is a two-stage Miller op-amp on nfet_01v8_lvt and pfet_01v8_lvt
at a 1.2 V supply. An NMOS pair (M1, M2) drives a PMOS mirror load (M3, M4),
and a PMOS common-source stage (M6) with an NMOS sink (M7) forms the output.
The tail (M5) and the sink mirror the diode M8, which takes the reference
current at ``ib``. Rz (xhigh_po) and Cc (MIM units) run from ``out1`` to
``out``. The sizes come from ``designs/miller_ota/design.toml``, which the
discrete search wrote, starting from the hand pass's design (see the sizing
notes and the search record). The layout is not built yet, so every figure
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
     - 3
   * - tail
     - nfet_01v8_lvt
     - 1 x 2
     - 2
   * - bias
     - nfet_01v8_lvt
     - 1 x 2
     - 1
   * - cs
     - pfet_01v8_lvt
     - 5 x 1.5
     - 8
   * - sink
     - nfet_01v8_lvt
     - 1 x 2
     - 7

Cc is 7 MIM units of 10 um (1.44 pF nominal), and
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
     - 61.013 dB
     - fs cload=2e-12 temp=125 vcm=0.7 vdd=1.1
     - 61.013 to 73.795
     - met on the schematic
   * - Unity-gain bandwidth into 2 pF
     - at least 1 MHz
     - 1.5937 MHz
     - fs cload=2e-12 temp=125 vcm=0.7 vdd=1.1
     - 1.5937 to 2.3635
     - met on the schematic
   * - Phase margin into 2 pF
     - at least 55 deg
     - 63.08 deg
     - fs cload=2e-12 temp=125 vcm=0.7 vdd=1.2
     - 63.08 to 74.477
     - met on the schematic
   * - Supply current, bias reference included
     - at most 20 uA
     - 10.101 uA
     - sf cload=2e-12 temp=125 vcm=0.7 vdd=1.2
     - 9.8401 to 10.101
     - met on the schematic
   * - Input offset, sigma of 40 mismatch samples
     - at most 2.5 mV
     - 1.631 mV
     - tt cload=2e-12 vcm=0.7, sigma of 40 samples
     - 1.631 to 1.631
     - met on the schematic
   * - Layout bounding box
     - at most 10000 um2
     - none
     - none
     - none
     - not measured
   * - Input noise density at 1 kHz
     - no limit
     - 71.703 nV/rtHz
     - tt cload=2e-12 temp=-40 vcm=0.7 vdd=1.1
     - 70.396 to 99.755
     - measured on the schematic (stretch)
   * - Common-mode rejection at DC
     - no limit
     - 73.06 dB
     - tt cload=2e-12 temp=-40 vcm=0.7 vdd=1.1
     - 49.964 to 91.421
     - measured on the schematic (stretch)
   * - Supply rejection at 1 kHz
     - no limit
     - 66.687 dB
     - tt cload=2e-12 temp=-40 vcm=0.7 vdd=1.1
     - 46.778 to 67.465
     - measured on the schematic (stretch)
   * - Least VDS - VDSAT over every transistor
     - at least 50 mV
     - 50.049 mV
     - fs cload=2e-12 temp=-40 vcm=0.7 vdd=1.1
     - 50.049 to 130.67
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
     - 73.711
     - 73.711
   * - ugbw_mhz
     - 2.0009
     - 2.0009
   * - pm_deg
     - 67.488
     - 67.488
   * - idd_ua
     - 9.9864
     - 9.9863
   * - offset_mv
     - -4.8976e-05
     - -0.0012038
