# LACON

LACON is a Python library of analog layout primitives for the SKY130 PDK. Each primitive writes Magic Tcl that paints its own devices, and an xschem symbol and an ngspice testbench are kept beside it. Every transistor is drawn at a finger size that the kit characterised, one instance per finger, so a sizing between bins can't reach the layout.

The first release proves the library on a two-stage Miller op-amp at 1.2 V, sized by code and laid out from the primitives alone. The primitives are the differential pair (interdigitated, or common-centroid as ABBA BAAB), the ratioed current mirror, the unit-device array, the guard ring, the MIM compensation capacitor and the xhigh_po resistor strip. Each has a test cell in `signoff/primitives.toml` with its own benches, and a datasheet in `doc/`.

The op-amp's sizing starts from gm/ID tables of every characterised point, runs a hand pass and a discrete search, and writes the design record `designs/miller_ota/design.toml`. Its floorplan (`lacon/blocks/miller_ota.py`) places one primitive a device group in three bands, with Rz and Cc to the right, and wires them with straight metal2 and metal3 only, so that a new record gives a new layout with no hand step. `signoff/miller_ota.toml` holds the extracted layout to every locked row over the 30 conditions and 40 mismatch samples, with six planted faults. Its datasheet is `doc/miller_ota.rst`. Everything that is not built or not met stands as a row in `signoff/pending`.

Each primitive's own notes are in its datasheet: `doc/diffpair.rst`, `doc/mirror.rst`, `doc/unit_array.rst`, `doc/guard_ring.rst`, `doc/capacitor.rst` and `doc/resistor.rst`. The mirror's benches hold each output at its voltage in the op-amp, which `python3 benches/write_oppoint.py` writes into `designs/miller_ota/oppoint.toml` and which must be run again after the design record changes.

## Tools

The tools below must be on the machine. None of them is part of this repository.

- Magic, netgen, xschem and ngspice on `PATH`
- the sky130A PDK under `$PDK_ROOT`
- `signoff`, the sign-off command, on `PATH`

xschem needs a `$HOME/.xschem` folder, which `lacon build` creates when it is missing.

## Building and testing

```
make
make test
```

The first `make` makes a virtual environment in `.venv` with `python3 -m venv`, installs the project there with its test and plot extras, builds every layout, xschem view and netlist from source into `build/`, runs `signoff run` on each configuration in `signoff/` (every `*.toml` except the locked `*.limits.toml` files), sets the sampled offset of the benched pairs beside their Pelgrom estimate, and runs `lacon check bins --least-l 0.35` on the built netlists. `make test` runs the unit tests in the same environment and prints the listed misses (tests marked as expected failures). It builds first when `build/` is missing, because some tests read built files. Note that the tests read the kit, and some of them call Magic, xschem and ngspice. The environment serves a Python that refuses system-wide installs (PEP 668) as well as one that allows them. Set `BASE_PYTHON` to make it from another Python.

Inside the environment (`. .venv/bin/activate`) the commands below run as `python3 -m lacon ...`. `make views` copies the built xschem views and op-amp decks over the committed ones in `xschem/` and `benches/`, which the sign-off compares. `make datasheet` writes `doc/miller_ota.rst`, its Bode plot and its layout picture from the last sign-off run of the op-amp, and runs the schematic beside it with `signoff sim --schematic`. `make sizing` builds the gm/ID tables, runs the hand pass and measures its record at every condition, and `make search-record` runs the search against its random baseline and writes its section of `doc/search_record.rst` (one section for each start record and scouting set). Neither is part of CI.

We build the gm/ID tables with our own ngspice sweep rather than pygmid, because every table must belong to exactly one characterised point, at the kit's own corner sections, with a body-bias axis.

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and no release is cut while that list holds a row.

CI runs `.ci/run`, which calls the two commands above on a fresh clone and prints `signoff/pending` at the end.

## Commands

| Command | Does |
|---|---|
| `python3 -m lacon build [CELL...]` | writes the Magic layout, GDS, xschem views and LVS netlist of each test cell and of the op-amp (`miller_ota`) into `build/` (all cells by default) |
| `python3 -m lacon check bins [--least-l UM] NETLIST...` | fails on any MOS device whose (W, L) is not a characterised point of its model (a device cell that the netlist defines, as Magic writes them, is followed to the devices inside), on a characterised point whose L is below `--least-l` (our designs take 0.35 um), on an xhigh_po resistor off the kit's widths, on a MIM unit outside the kit's range, on `m`, `mult` or `nf` other than 1, on an unknown model or `.option scale`, on an include it cannot follow, and on a netlist it cannot read |
| `python3 -m lacon check rings GDS` | fails unless every differential pair in the layout (found by its devices, whatever its cell is named) lies inside a closed tap ring that is contacted and strapped on metal1 and ties the pair's body, and on a missing or unreadable file |
| `python3 -m lacon tables` | writes the gm/ID tables of every characterised point at every corner and temperature into `build/tables/` (about a minute on 4 workers) |
| `python3 -m lacon hand` | runs the hand pass on the tables and writes `designs/miller_ota/hand.toml`, the start of the search |
| `python3 -m lacon search --budget N --seed S [--random] [--out PATH]` | moves the design over the characterised grid from the hand pass's record, measuring each candidate with the `ac` bench at the scouting conditions, and verifies its choice at the 30 conditions and over 40 mismatch samples (`--record` runs it against the random baseline over 10 seeds) |
| `python3 -m lacon netlist DESIGN` | writes the op-amp's subcircuit from a design record, one instance a finger |
| `python3 -m lacon measure DESIGN --at CORNER,TEMP,VDD[,RES_CAP]` | runs `benches/ac.sp` on the record's netlist with the kit's models and prints its figures |
| `python3 -m lacon corners DESIGN [--passives]` | runs the same bench at every condition of the locked rows (with `--passives` also with res and cap low and high), prints the worst of each row and the hand figures beside the simulated ones |
| `python3 -m lacon parasitics [NETLIST] [--design RECORD]` | reads the total capacitance of each signal net (out1, x1, tail, out, mid, ib) from the op-amp's extracted netlist (`build/extracted/miller_ota.spice` from `signoff extract signoff/miller_ota.toml miller_ota`) and writes it, rounded up to 0.01 fF, into the record's `[parasitics]` table, which the direct netlist of `measure`, `corners` and the search adds to ground and the schematic never holds; fails on a missing net or a capacitor line it cannot read |
| `python3 -m lacon crossings` | runs the `ac` bench on the extracted op-amp through `signoff sim` at the 62 crossings of `doc/crossings.toml` (every transistor corner, temperature and supply with res and cap low and high, ss at -40 C and ff at 125 C at 1.1 V), four runs at a time, reruns the hot runs with Rz's body at the kit's temperature coefficient, and writes the worst of each row and where it falls into `doc/crossings.rst`; not part of CI |
| `python3 -m lacon area` | draws every primitive of the op-amp beside a plain row of the same devices (one row, no dummies, the same ring) into `build/area/`, and writes `doc/area_report.rst` with their pictures, the op-amp's box against the sum of its primitives and the area row, each area against the sign-off's `area_um2` from `build/signoff/`, and the search's area estimate against the drawn box |
| `python3 -m lacon check pelgrom REPORT` | compares the offset sigma of every offset row in a sign-off `report.json` of the primitives with its Pelgrom estimate, within a factor of 1.4, and fails on a row it does not know or a report whose verdict is not PASS or OPEN |
| `python3 -m lacon check ring-resistance [--cell PATTERN] [--port SIDE] GDS...` | measures the resistance from the farthest point of a guard ring's strap (metal1, mcon, li1) to a port at the middle of one metal1 side, on Magic's resistance extraction of the ring cell (by default the one cell named `*_ring`), and fails when it lies outside a factor of 1.25 of the hand figure from the kit's sheet and contact resistances, or when the layout, the loop or the extraction is missing, garbled or disconnected (datasheet `doc/guard_ring.rst`) |

The `lacon` entry point runs the same commands. We use `python3 -m lacon` in the Makefile and CI because `signoff` plants its faults in copies of the project, where the installed entry point would still run the original.

## Package

The library is split into subpackages that stand on floors. A module imports only from its own subpackage or from a lower floor, and `tests/test_floors.py` holds every module to that.

| Floor | Subpackage | Contains |
|---|---|---|
| 0 | `lacon/kit/` | the kit's paths, its characterised points with their mismatch coefficients, the passives' widths and ranges, and the kit's scale |
| 1 | `lacon/draw/` | layout rules, the Magic writer, rows of fingers, the xschem writer and circuits |
| 2 | `lacon/primitives/` | one module a primitive: the differential pair, the current mirror, the unit-device array, the guard ring, the capacitor and the resistor strip |
| 3 | `lacon/sizing/` | gm/ID tables, the hand pass, the design record, the op-amp's netlist, measurement, corners, the search and its cache |
| 3 | `lacon/checks/` | the bins, rings and Pelgrom checks, and the guard ring's resistance |
| 4 | `lacon/blocks/` | the test cells of the primitives, the op-amp's floorplan and routing, and the build |

Sizing and checks share a floor, so neither imports the other. The argument types of the commands are kept in `lacon/arguments.py` on floor 0, because every command module uses them. `lacon/cli.py` and `lacon/__main__.py` stand above every floor and name each command's module in a table.
