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
simulated the same extraction (netlist hash ``a921ac83c3eaa921``).

Worst of each row
-----------------

===========================  ===============  =========  ==================================  ======
Row                          Limit            Worst      Where                               Status
===========================  ===============  =========  ==================================  ======
DC gain                      at least 60 dB   61.12 dB   fs, 125 C, 1.1 V, res and cap high  met
UGBW                         at least 1 MHz   1.406 MHz  fs, 125 C, 1.1 V, res and cap high  met
Phase margin                 at least 55 deg  55.16 deg  fs, 125 C, 1.2 V, res and cap low   met
Supply current               at most 20 uA    10.10 uA   sf, 125 C, 1.1 V, res and cap high  met
Saturation margin (stretch)  at least 50 mV   49.8 mV    fs, -40 C, 1.1 V, res and cap high  missed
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
tt       high      all 6         70.65    1.481     68.43   10.05   71.6
tt       low       all 6         70.65    1.812     56.29   10.05   71.6
ss       typical   -40 C, 1.1 V  71.58    2.220     71.40   9.85    51.7
ss       high      all 6         71.58    1.478     69.45   10.01   51.7
ss       low       all 6         71.58    1.811     57.40   10.01   51.7
ff       typical   125 C, 1.1 V  66.89    1.626     61.59   10.09   128.9
ff       high      all 6         66.89    1.474     67.47   10.09   91.4
ff       low       all 6         66.89    1.800     55.33   10.09   91.4
sf       high      all 6         65.13    1.518     70.17   10.10   64.4
sf       low       all 6         65.13    1.860     58.02   10.10   64.4
fs       high      all 6         61.12    1.406     66.95   10.01   49.8
fs       low       all 6         61.12    1.718     55.16   10.01   49.8
=======  ========  ============  =======  ========  ======  ======  ======

Wiring capacitance in the direct netlist
----------------------------------------

The design record carries the extracted capacitance of each signal net in
``[parasitics]``, and the direct netlist of ``lacon measure``, ``lacon corners`` and the
search adds it to ground. At the thinnest phase margin the three netlists give:

============================  =======================================
Netlist                       PM at fs, 125 C, 1.2 V, res and cap low
============================  =======================================
direct, without [parasitics]  56.86 deg
direct, with [parasitics]     55.34 deg
extracted                     55.16 deg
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
ff, 125 C, 1.1 V, typical passives  0.780        61.59          58.20                 -3.39
ff, 125 C, 1.1 V, res and cap low   0.795        55.38          52.76                 -2.62
ff, 125 C, 1.2 V, res and cap low   0.795        55.33          52.71                 -2.62
fs, 125 C, 1.1 V, res and cap low   0.795        55.20          52.70                 -2.50
fs, 125 C, 1.2 V, res and cap low   0.795        55.16          52.65                 -2.50
==================================  ===========  =============  ====================  ==========

With the kit's Rz the least phase margin here is 52.65 deg (fs, 125 C, 1.2 V, res and cap low),
under the row's 55 deg. The phase margin is therefore not closed at the hot
crossings with res and cap low, and ``unbuilt:sizing:crossings`` stays in
``signoff/pending`` with these figures until the design gains that margin.
