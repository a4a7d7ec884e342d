Design review
=============

The plan (LACON architecture) was reviewed once before any design work, and the plan was fixed for every row of that review. No limit of the specification was eased. Each reviewer hunted one kind of failure across the whole design: ordinary operation, limits and mode changes, and budgets. The cases were worked by hand and in short ngspice runs on a schematic op-amp sized inside the plan's own ranges.

A second review of the plan worked its cases by reading the plan and simulated nothing. Its fixes are not yet written into the plan. They stand as rules in the reasons of the open rows named below, to be built with the parts that they govern. That review gave no severity, so the severities of its rows are ours.

A row is serious when it would lose a binding row of the specification or a fault catch, and minor when it misreads a stretch figure or fails a check by chance. Where the cover of a row is not built yet, the row is listed in ``signoff/pending`` under the key given, so CI keeps printing it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At sf, -40 C, 1.1 V a load at gm/ID 10 needs VSG3 of 0.84 V. With vcm at 0.7 V and the tail at 0.2 V, M1 and M2 are left 0.05 to 0.09 V against a VDSAT of 0.04 to 0.06 V and fall into triode, so the DC gain is 47 to 55 dB. The scouting conditions held sf, -40 C only at 1.2 V.
     - serious
     - The hand pass holds VDD - VSG3 - (vcm - VGS1) at 4 UT + 50 mV or more at sf, -40 C, 1.1 V, and the tail headroom at fs, -40 C, 1.1 V. The load runs at gm/ID of 12 or more with about 80 um2 a device. M3, M4 and M6 move as one coordinate, because VSG6 sets ``out1``. sf and fs at -40 C, 1.1 V join the scouting conditions.
     - Not built yet (listed in ``signoff/pending`` as ``unbuilt:sizing:hand_pass`` for the VDS1 unit test, and as ``unbuilt:sizing:corner_run`` for the 30-condition ``ac`` run).
   * - R2
     - At fs, 125 C, 1.1 V gm6 falls to 49 uS while the gate of M6 puts 0.7 to 0.9 pF on ``out1``, so the second pole drops to about 2.3 MHz. An Rz of 22.7 kOhm chosen at sf, -40 C is then near 1/gm6. The phase margin is 50 deg at fs and 51.5 deg at ff, 125 C, 1.1 V, and 48.5 deg with Rz 15% and Cc 11% low.
     - serious
     - C1 is part of the hand pass. Cc, Rz and I6/I4 are chosen at fs and ff, 125 C, 1.1 V with res and cap low, and the second pole must stand at 1.5 times the UGBW without the zero. M6 may take a shorter L than M4 at the same inversion level to keep C1 down.
     - Not built yet (listed in ``signoff/pending`` as ``unbuilt:sizing:corner_run``, ``unbuilt:sizing:crossings`` for the run at fs, 125 C, 1.1 V with res and cap low, and ``unbuilt:sizing:hand_pass`` for the second pole against simulation).
   * - R3
     - In an ABBA pair a dummy that abuts the end drain of M1, with gate, source and bulk on ``vss``, extracts as an nfet on that drain. The layout has one device more than the schematic and LVS fails. Mirrors and arrays have the same hazard.
     - serious
     - A dummy either has all four terminals on one rail net, or it shares the end diffusion and is written into the schematic with its real connections. Both forms, and a shared-diffusion dummy left out of the schematic, were tried through ``signoff`` LVS on a small painted cell.
     - ``signoff`` LVS on both pair test cells (``lacon_pair_cc``, ``lacon_pair_ic``) of the primitives configuration, whose dummies share the tail diffusion and are in the schematic. ``tests/test_pair.py`` checks that every dummy is either on one rail or in the schematic with the nets that its layout gives it. Mirror and array are not built yet (listed in ``signoff/pending`` as ``unbuilt:primitive:mirror`` and ``unbuilt:primitive:unit_array``).
   * - R4
     - The tt discrete files carry 35 lines after their last bin that reuse bin numbers and have no parameters (nfet W 2.04, L 6.0, for example). They are absent from the other corners. A tail drawn at W 2.04, L 6.0 would have passed the binning check.
     - serious
     - A point counts only when it has a parameter block in all five corner files, and the count must equal each file's header. This gives 57 points with L of 0.35 um or more.
     - ``tests/test_bins.py``: the 57 characterised points (17 nfet, 40 pfet), W 2.04, L 6.0 refused, W 1, L 4 accepted, a finger 10 nm off its bin refused, ``m``, ``mult`` or ``nf`` other than 1 refused, and a kit with a wrong or missing count or a repeated bin refused.
   * - R5
     - With the Rz strip open the node between Rz and Cc has no DC path. ngspice stops on a singular matrix after gmin and source stepping fail, and a void run is no catch, so only the LVS half of the fault would be delivered.
     - serious
     - The op-amp's configuration sets ``rshunt=1e12`` in its spice options. In a schematic check the opened design gave a phase margin of -27 deg and the clean gain moved by 0.0003 dB. The clean figures are compared with and without it.
     - Not built yet (listed in ``signoff/pending`` as ``unbuilt:fault:rz_open_phase_margin`` and ``unbuilt:fault:rz_open_lvs``, and as ``unbuilt:miller_ota:config`` for the option and the comparison).
   * - R6
     - A gate pitch below the 0.21 um poly spacing, with L of 2 to 4 um, makes neighbouring gates overlap. Magic allows touching poly, so DRC reports nothing, and the merged gate is a different device that only LVS sees.
     - serious
     - The planted patch sets the gap between two neighbouring gates of the pair 5 nm below the rule that governs it (licon.11 between a gate and a diffusion contact, poly.2 between bare gates).
     - The ``[[fault]]`` entry ``pair_gate_gap`` of the primitives configuration with ``fails = "drc"`` (Magic reports licon.11). ``tests/test_pair.py`` derives the planted gap from licon.11 and licon.1 and checks that it is 5 nm below the rule. ``tests/test_faults.py`` checks that every planted patch applies cleanly and says that it is a deliberate test bug.
   * - R7
     - ngspice reports VDS and VDSAT of a PMOS as positive, so turning their signs gives -0.35 V for a saturated M6. Every dummy reads VDS = 0 against a VDSAT of about 35 mV, so the figure is about -35 mV at every condition.
     - minor
     - The margin is \|VDS\| - \|VDSAT\| over devices whose drain and source are on different nets. Skipped dummies are counted and printed.
     - Not built yet (listed in ``signoff/pending`` as ``unbuilt:bench:saturation_post``).
   * - R8
     - The first CI budget gave 36 minutes on 8 cores, most of it parallel simulation. That is about 126 minutes on 2 cores against the 60-minute limit, and the gm/ID sweeps (one process a point) were left out.
     - serious on 2 cores
     - The budget is runs times the measured 3.2 CPU-seconds a run, about 35 CPU-minutes. The gm/ID tables and the search are not run in CI, and the sweeps are batched as one deck per corner and temperature.
     - Not built yet. One whole CI run restricted to 2 cores is timed and kept in ``doc/`` once the op-amp's configuration exists (listed in ``signoff/pending`` as ``unbuilt:miller_ota:config``).
   * - R9
     - The sigma of 40 samples has a relative error of 11%, so an exact hand value fails a 20% comparison for about one set of fixed seeds in thirteen, and about one in seven with a 7% bias in the hand value.
     - minor
     - The Pelgrom estimate is compared with the 40-sample sigma within a factor of 1.4, which still catches a factor of 2.
     - ``tests/test_pelgrom.py``: a factor of 1.39 passes and 1.41 fails in both directions, a factor of 2 fails either way, and a missing or garbled report fails. ``python3 -m lacon check pelgrom`` compares the estimate with the 40-sample sigma of the pair benches (``benches/pair_cc.sp``, ``benches/pair_ic.sp``) in the report of the primitives sign-off. ``make`` and CI run this comparison after the primitives sign-off.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The discrete search minimises area without seeing the offset sigma or the planned margins. Halving W and L of the pair and the load keeps the inversion level but doubles the sigma to 3.0 mV against the 2.5 mV limit, and the scouting runs have no mismatch samples. A candidate is feasible at the bare limits rather than with the planned 30% margin, so a design at 55.1 deg of phase margin can win.
     - serious
     - Every candidate's cost carries the Pelgrom sigma from the device areas and gm3/gm1. A candidate is feasible only when it meets each row with the planned margin.
     - Not built yet (listed in ``signoff/pending`` as ``unbuilt:sizing:discrete_search``, with the rule in its reason).
   * - S2
     - Nothing ties the bias current in the sign-off decks to the current that the search chose. With 2 uA in the decks and 1.5 uA recorded by the search, sign-off measures a UGBW of 1.2 MHz for a design that gives about 0.9 MHz at its recorded current.
     - serious
     - The reference current is stored in the design record (``design.toml``), and every deck's value and the datasheet's are generated from it. The port table states it.
     - Not built yet (listed in ``signoff/pending`` as ``unbuilt:miller_ota:bias_current``).
