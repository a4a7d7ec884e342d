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
     - ``tests/test_hand.py`` holds the window on each side of 4 UT + 50 mV, with the 48 dB case refused. ``lacon corners`` on the hand record gave 71.2 dB at sf, -40 C, 1.1 V and 63.4 dB at worst over the 30 conditions (``doc/miller_ota_sizing.rst``).
   * - R2
     - At fs, 125 C, 1.1 V gm6 falls to 49 uS while the gate of M6 puts 0.7 to 0.9 pF on ``out1``, so the second pole drops to about 2.3 MHz. An Rz of 22.7 kOhm chosen at sf, -40 C is then near 1/gm6. The phase margin is 50 deg at fs and 51.5 deg at ff, 125 C, 1.1 V, and 48.5 deg with Rz 15% and Cc 11% low.
     - serious
     - C1 is part of the hand pass. Cc, Rz and I6/I4 are chosen at fs and ff, 125 C, 1.1 V with res and cap low, and the second pole must stand at 1.5 times the UGBW without the zero. M6 may take a shorter L than M4 at the same inversion level to keep C1 down.
     - The hand pass holds the second pole, Rz over 1/gm6 and the zero rule at those conditions (``tests/test_hand.py``). The hand record's phase margin was 68.4 deg at worst over the 30 conditions and 62.3 deg with res and cap low (fs, 125 C, 1.2 V). The hand phase margin at tt is held within 5 deg of the bench's by ``tests/test_sizing.py``; the second pole itself is not compared with a simulation.
   * - R3
     - In an ABBA pair a dummy that abuts the end drain of M1, with gate, source and bulk on ``vss``, extracts as an nfet on that drain. The layout has one device more than the schematic and LVS fails. Mirrors and arrays have the same hazard.
     - serious
     - A dummy either has all four terminals on one rail net, or it shares the end diffusion and is written into the schematic with its real connections. Both forms, and a shared-diffusion dummy left out of the schematic, were tried through ``signoff`` LVS on a small painted cell.
     - ``signoff`` LVS on every test cell of the primitives configuration and on the op-amp. The common-centroid pairs' dummies share the end drains, the interdigitated pair's share the tail, the mirrors' end and centre dummies share a drain, and each is in the schematic with those nets. The array's end dummies sit wholly on the rail and are dropped. ``tests/test_pair.py``, ``tests/test_mirror.py`` and ``tests/test_array.py`` check that every dummy is either on one rail or in the schematic with the nets that its layout gives it.
   * - R4
     - The tt discrete files carry 35 lines after their last bin that reuse bin numbers and have no parameters (nfet W 2.04, L 6.0, for example). They are absent from the other corners. A tail drawn at W 2.04, L 6.0 would have passed the binning check.
     - serious
     - A point counts only when it has a parameter block in all five corner files, and the count must equal each file's header. This gives 57 points with L of 0.35 um or more.
     - ``tests/test_bins.py``: the 57 characterised points (17 nfet, 40 pfet), W 2.04, L 6.0 refused, W 1, L 4 accepted, a finger 10 nm off its bin refused, ``m``, ``mult`` or ``nf`` other than 1 refused, and a kit with a wrong or missing count or a repeated bin refused.
   * - R5
     - With the Rz strip open the node between Rz and Cc has no DC path. ngspice stops on a singular matrix after gmin and source stepping fail, and a void run is no catch, so only the LVS half of the fault would be delivered.
     - serious
     - The op-amp's configuration sets ``rshunt=1e12`` in its spice options. In a schematic check the opened design gave a phase margin of -27 deg and the clean gain moved by 0.0003 dB. The clean figures are compared with and without it.
     - ``signoff/miller_ota.toml`` sets the option. With and without it, ``signoff sim`` on the schematic at tt, 27 C, 1.2 V gave the same UGBW and phase margin to five digits, gains 0.001 dB apart and offsets about 0.1 uV apart (``doc/miller_ota.rst``). The op-amp's ``[[fault]]`` entries ``rz_open_lvs`` and ``rz_open_phase_margin`` open the strip in the extracted layout and are caught by ``lvs`` and ``spec:phase_margin``.
   * - R6
     - A gate pitch below the 0.21 um poly spacing, with L of 2 to 4 um, makes neighbouring gates overlap. Magic allows touching poly, so DRC reports nothing, and the merged gate is a different device that only LVS sees.
     - serious
     - The planted patch sets the gap between two neighbouring gates of the pair 5 nm below the rule that governs it (licon.11 between a gate and a diffusion contact, poly.2 between bare gates).
     - The ``[[fault]]`` entry ``pair_gate_gap`` of the primitives configuration with ``fails = "drc"`` (Magic reports licon.11). ``tests/test_pair.py`` derives the planted gap from licon.11 and licon.1 and checks that it is 5 nm below the rule. ``tests/test_faults.py`` checks that every planted patch applies cleanly and says that it is a deliberate test bug.
   * - R7
     - ngspice reports VDS and VDSAT of a PMOS as positive, so turning their signs gives -0.35 V for a saturated M6. Every dummy reads VDS = 0 against a VDSAT of about 35 mV, so the figure is about -35 mV at every condition.
     - minor
     - The margin is \|VDS\| - \|VDSAT\| over devices whose drain and source are on different nets. Skipped dummies are counted and printed.
     - ``benches/sat_margin.py`` with ``tests/test_sat_margin.py``: a PMOS, a dummy skipped and counted, a device in triode, two devices in both orders, and a garbled or missing operating point, which fails. One device's margin is compared with its node voltages and ``@m[vdsat]`` in a test that runs ngspice on the record.
   * - R8
     - The first CI budget gave 36 minutes on 8 cores, most of it parallel simulation. That is about 126 minutes on 2 cores against the 60-minute limit, and the gm/ID sweeps (one process a point) were left out.
     - serious on 2 cores
     - The budget is runs times the measured 3.2 CPU-seconds a run, about 35 CPU-minutes. The gm/ID tables and the search are not run in CI, and the sweeps are batched as one deck per corner and temperature.
     - One whole ``.ci/run`` on a fresh clone restricted to 2 cores took 129 s with the op-amp's schematic sign-off (``doc/ci_time.rst``). The gm/ID tables and the search are not run in CI.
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
     - ``lacon/sizing/search.py`` costs every candidate against the plan's targets, with the Pelgrom sigma from the device areas, the design coefficients and the simulated gm3/gm1, and counts a candidate feasible only when it meets every target. ``tests/test_search.py`` holds a candidate at a limit but inside the margin infeasible. The chosen design held every row at the 30 conditions and over 40 samples (``doc/search_record.rst``).
   * - S2
     - Nothing ties the bias current in the sign-off decks to the current that the search chose. With 2 uA in the decks and 1.5 uA recorded by the search, sign-off measures a UGBW of 1.2 MHz for a design that gives about 0.9 MHz at its recorded current.
     - serious
     - The reference current is stored in the design record (``design.toml``), and every deck's value and the datasheet's are generated from it. The port table states it.
     - ``ib_ua`` is kept in ``designs/miller_ota/design.toml``. ``benches/write_decks.py`` writes it into all four decks, which ``[[rebuilt]]`` holds to the record, and ``doc/write_datasheet.py`` into the port table. ``tests/test_opamp_views.py`` changes it in a copy of the record and sees every deck change.

Sizing review
-------------

The plan's sizing part was reviewed again after probes of the first cells. The
cases were worked from the kit's single-device operating points, and the last
one on a first-cut schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The plan took one PMOS mismatch coefficient. The kit's binned model files give each bin its own (13.89, 9.79 or 10.89 mV um for pfet_01v8_lvt), so a load sized for 1.25 mV might give 1.6 mV.
     - serious
     - ``lacon.kit.points`` carries each point's binned coefficient and the simulated models' coefficient. The sizing uses the larger, and ``check pelgrom`` the simulated one, because that is what draws the sign-off's samples.
     - ``tests/test_bins.py`` reads two bins of different coefficient against the model file. The PMOS pair bench gave 3.61 mV over 40 samples against 4.45 mV (simulated coefficient) and 5.67 mV (binned), so the simulated models do not follow the bins.
   * - R11
     - Load devices sized for offset put the mirror pole near 3 MHz and cost about 11 deg at a 1.3 MHz UGBW.
     - serious
     - The hand phase margin holds the mirror pole and its zero at twice its frequency.
     - ``tests/test_hand.py`` (the doublet costs phase) and the hand phase margin within 5 deg of the bench at tt in ``tests/test_sizing.py``.
   * - R12
     - A fixed load gm/ID of 12 leaves M1 0.055 to 0.115 V at sf, -40 C, 1.1 V, below the 0.13 V that the plan needs.
     - serious
     - The window is checked on the tables for each pair and load option, with VGS1 taken with body effect. No gm/ID is fixed.
     - ``tests/test_hand.py`` on each side of the edge. The hand record keeps 11 mV above the edge at sf, -40 C, 1.1 V.
   * - R13
     - VSD4 equals VSG6, which falls to 0.11 to 0.24 V at fs, 125 C, so gds4 rises and the DC gain falls to 45 to 52 dB.
     - serious
     - VSG6 at least VDSAT4 + 50 mV at fs and ff, 125 C, and gds4 read at VSD4 = VSG6.
     - ``tests/test_hand.py`` on each side of the edge. The hand record gives 63.4 dB at fs, 125 C, 1.1 V on the bench.
   * - R14
     - By hand, 63 dB and the second-pole rule did not both hold at fs, 125 C.
     - serious
     - The DC gain target is 60.5 dB at fs and ff, 125 C, and conflicting targets give way in the plan's order, each one recorded.
     - ``lacon hand`` prints the targets that gave way (none for the hand record) and the 30-condition run in ``doc/miller_ota_sizing.rst``.
   * - R15
     - The area budget counted too little gate and no cell overhead.
     - minor
     - The hand pass estimates the cell from the measured fill of the drawn pair cells (about 20%) plus the MIM array.
     - The op-amp's area row on the extracted layout's bounding box: 3335.28 um2 against at most 10000 um2 in the sign-off run by ``make`` on 2026-12-25 (``doc/miller_ota.rst``). The estimate now builds the floorplan's box from the record, 3295 um2 for the committed design, and ``doc/area_report.rst`` sets it beside the drawn box.
   * - R16
     - The ring check passed a floating ring, pieces touching at a corner, a ring that does not tie the pair's body and an unringed pair under another cell name.
     - serious
     - A ring counts only when it is contacted and strapped, its pieces overlap by the minimum width, and it ties the pair's body. Pairs are found by their devices.
     - ``tests/test_rings.py``, a case for each class.

Layout review
-------------

The plan's layout part (primitives, floorplan, extraction, faults and CI) was
reviewed before the op-amp was laid out. The reviewer read the kit's Magic and
KLayout rules and the sign-off's help, and ran two small Magic jobs (a closed
and an opened xhigh_po strip through extraction, and full DRC on two MIM units
with separate and with continuous bottom plates). A second netlist and bench
of the chosen design, written apart from the project's, gave R22. Where the
cover of a row is not built yet, the row names the open issue that builds it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - A ring-only test cell holds no device, and the sign-off's LVS refuses a cell whose schematic holds none. A second port on the ring net either shorts two schematic nets or reads about 0 Ohm through a 1 mOhm tie. Magic's resistance extraction can also fail on a cell with no MOS, which the capacitor and resistor cells are.
     - serious
     - The ring's resistance from its farthest point to its port is our own measurement, on Magic's resistance extraction of a ring cell, against a hand figure from the sheet and contact resistances. The capacitor and resistor test cells take ``parasitics = "c"``.
     - ``lacon check ring-resistance`` on the rings of ``lacon_pair_cc`` and ``lacon_pair_pmos`` (13.09 and 9.58 Ohm against 13.36 and 9.82 Ohm by hand, ``doc/guard_ring.rst``), run by ``make``, with ``tests/test_ring_resistance.py``. ``lacon_cap_cc`` and ``lacon_res_rz`` pass DRC, LVS and extraction with ``parasitics = "c"`` in the primitives configuration.
   * - R18
     - Two 10 um MIM units 0.84 um apart (capm.2a), each on its own metal3 plate joined by a metal3 strap, give 8 capm.11 errors in Magic's full DRC. One continuous metal3 sheet under both is clean. The KLayout deck's capm.2b also wants 1.2 um between bottom plates unless metal3 fills the gap.
     - moderate
     - The capacitor draws one continuous metal3 bottom plate under the whole grid, and the area estimate is taken from that drawing.
     - ``lacon_cap_cc`` (8 units of 10 um on one metal3 plate) and ``lacon_cap_small`` pass Magic's full rules and the KLayout deck under the sign-off, and so does the op-amp with the capacitor beside its tracks. ``tests/test_capacitor.py`` holds the plate continuous under every unit.
   * - R19
     - The load's 3 : 3 and the bias mirror's 1 : 2 : 7 have no exact common centroid. M4's three positions would have to sum to 7.5 and M7's seven to 31.5, and shared drains push odd-count devices to the row ends.
     - moderate
     - The mirror prints each output's centroid error in finger pitches and holds it to half a pitch or less. A centre dummy may be added to reach that.
     - ``tests/test_mirror.py`` works the centroid errors of 1 : 1, 3 : 3 and 1 : 2 : 7 rows by hand. The bias row takes one centre dummy and gives 0, 0 and +0.143 pitch, the load row +0.167 and -0.167 (``doc/mirror.rst``).
   * - R20
     - The Cc-quarter patch rewrote ``units = 7`` to ``units = 2``, which is 2/7 and not a quarter, and it no longer applies once the search moves ``cc.units``. An unappliable patch is an error, not a catch.
     - moderate
     - The fault is planted in the capacitor primitive's code, which halves the unit side for a quarter of the plate area at any count.
     - ``tests/faults/cc_quarter.patch`` halves ``MimCapacitor.unit``, 0.26 of Cc at any count. The op-amp's ``[[fault]]`` entry fails ``spec:phase_margin`` on the extracted layout.
   * - R21
     - The kit's model takes weff = w - 0.056 um and leff = l - 0.0592 um, and Magic extracts a drawn 13.395 um body as 13.555 um. Rz of 9.5 squares at W 1.41 um then simulates at about 19.93 kOhm plus two 68 Ohm heads, 5.6% above squares times 2000 Ohm (29% at W 0.35 um). LVS does not compare resistor bodies, so a wrong length passes unseen.
     - moderate
     - The generator draws the body so that the extracted length equals the record's, and the hand figure uses the kit's weff, leff and head resistance.
     - The DC bench of ``lacon_res_rz`` against the hand figure at tt, res low and high, -40 and 125 C, within 0.5% (``doc/resistor.rst``), and ``tests/test_resistor.py`` on the drawn length (13.235 um drawn, 13.395 um extracted).
   * - R22
     - The first chosen design (load and M6 at W 5, Cc of 7 units) keeps 63.1 deg at fs, 125 C, 1.2 V with typical passives and 57.0 deg with res and cap low. About 1 deg lost to extraction leaves about 1 deg above 55 deg at that crossing, which the locked corners do not run.
     - moderate
     - The extracted capacitance of each signal net goes back into the design record, the search runs with res and cap low at fs and ff, 125 C at both supplies, and the crossings are run on the extracted netlist before the corners count as closed.
     - The crossings after extraction (``doc/crossings.rst``) first gave 55.16 deg at fs, 125 C, 1.2 V with res and cap low, and 52.65 deg there with the kit's temperature coefficient of Rz's body, which ngspice drops. The search now carries the record's ``[parasitics]``, scales Rz's body to the kit's value at each temperature and res corner, and scouts res and cap low at fs and ff, 125 C, 1.1 and 1.2 V. From the extracted record it chose the load and M6 at W 7 and Cc of 8 units, which held every row at the 30 conditions with 63.2 deg of phase margin at worst and gave 57.98 deg at worst with res and cap low (``doc/miller_ota_sizing.rst``). On its extracted layout the crossings give 60.51 deg at worst as simulated and 57.88 deg with the kit's Rz (ff, 125 C, 1.2 V, res and cap low), so ``unbuilt:sizing:crossings`` has left ``signoff/pending``.
