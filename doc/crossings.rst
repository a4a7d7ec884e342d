Crossings after extraction
==========================

The op-amp's binding rows are signed off at five transistor corners with typical
passives. Here we run the ``ac`` bench on the extracted netlist (Magic, wire R and C)
where the passive corners cross the transistor corners, temperature and supply:

- every transistor corner with res and cap low and with res and cap high, at -40, 27
  and 125 C and at 1.1 and 1.2 V,
- slow and cold (ss, -40 C) and fast and hot (ff, 125 C), both at 1.1 V with typical passives.

That is 62 runs beside the 30 of the sign-off. They are configured in
``doc/crossings.toml``, which ``make`` does not run, and ``python3 -m lacon crossings`` runs
them (four at a time, one core and fixed seeds each) and writes this note. Every run
simulated the same extraction (netlist hash ``4379c09801308d02``).

Worst of each row
-----------------

===========================  ===============  =========  ==================================  ======
Row                          Limit            Worst      Where                               Status
===========================  ===============  =========  ==================================  ======
DC gain                      at least 60 dB   62.40 dB   fs, 125 C, 1.1 V, res and cap high  met
UGBW                         at least 1 MHz   1.260 MHz  fs, 125 C, 1.1 V, res and cap high  met
Phase margin                 at least 55 deg  60.51 deg  fs, 125 C, 1.2 V, res and cap low   met
Supply current               at most 20 uA    10.10 uA   sf, 125 C, 1.1 V, res and cap high  met
Saturation margin (stretch)  at least 50 mV   49.9 mV    fs, -40 C, 1.1 V, res and cap high  missed
===========================  ===============  =========  ==================================  ======

Every binding row is met at every crossing as simulated.
The passives do not move the operating point, so the DC gain, the supply current and
the saturation margin agree with res and cap low and high, and their worst may be
given at either. The saturation margin is a stretch row and gates nothing.

By corner
---------

The worst of each figure over the runs of one corner.

=======  ========  ============  =======  ========  ======  ======  ======
Process  Res, cap  Conditions    Gain dB  UGBW MHz  PM deg  Idd uA  Sat mV
=======  ========  ============  =======  ========  ======  ======  ======
tt       high      all 6         71.46    1.319     73.05   10.05   71.7
tt       low       all 6         71.46    1.619     61.41   10.05   71.7
ss       typical   -40 C, 1.1 V  71.58    1.974     75.78   9.85    51.8
ss       high      all 6         71.58    1.314     73.87   10.01   51.8
ss       low       all 6         71.58    1.616     62.32   10.01   51.8
ff       typical   125 C, 1.1 V  68.02    1.454     66.59   10.09   129.0
ff       high      all 6         68.02    1.317     72.25   10.09   91.5
ff       low       all 6         68.02    1.613     60.57   10.09   91.5
sf       high      all 6         66.73    1.349     74.40   10.10   76.2
sf       low       all 6         66.73    1.658     62.72   10.10   76.2
fs       high      all 6         62.40    1.260     71.86   10.01   49.9
fs       low       all 6         62.40    1.545     60.51   10.01   49.9
=======  ========  ============  =======  ========  ======  ======  ======

Wiring capacitance in the direct netlist
----------------------------------------

The design record carries the extracted capacitance of each signal net in
``[parasitics]``, and the direct netlist of ``lacon measure``, ``lacon corners`` and the
search adds it to ground. At the thinnest phase margin the three netlists give:

============================  =======================================
Netlist                       PM at fs, 125 C, 1.2 V, res and cap low
============================  =======================================
direct, without [parasitics]  62.00 deg
direct, with [parasitics]     60.67 deg
extracted                     60.51 deg
============================  =======================================

Caveat: Rz over temperature
---------------------------

ngspice turns the body of the kit's xhigh_po into a behavioural source and drops the
temperature coefficients of its ``resbody`` model, so Rz keeps its 25 C value at every
temperature. The kit's model has the body fall by 22% at 125 C with the nominal sheet
resistance and by 20.5% with res low. A lower Rz moves the compensation zero up, which
costs phase margin. We rerun the hot runs below with the body length of Rz scaled by
the kit's factor for their sheet resistance, the heads left as drawn.

==================================  ===========  =============  ====================  ==========
Condition                           Body factor  PM as run deg  PM with kit's Rz deg  Change deg
==================================  ===========  =============  ====================  ==========
ff, 125 C, 1.1 V, typical passives  0.780        66.59          63.12                 -3.47
ff, 125 C, 1.1 V, res and cap low   0.795        60.60          57.91                 -2.69
ff, 125 C, 1.2 V, res and cap low   0.795        60.57          57.88                 -2.69
fs, 125 C, 1.1 V, res and cap low   0.795        60.53          57.95                 -2.58
fs, 125 C, 1.2 V, res and cap low   0.795        60.51          57.93                 -2.58
==================================  ===========  =============  ====================  ==========

With the kit's Rz the least phase margin here is 57.88 deg (ff, 125 C, 1.2 V, res and cap low),
which still meets the row's 55 deg.
