# LACON

LACON is a Python library of analog layout primitives for the SKY130 PDK. Each primitive writes Magic Tcl that paints its own devices, and an xschem symbol and an ngspice testbench are kept beside it. Every transistor is drawn at a finger size that the kit characterised, one instance per finger, so a sizing between bins can't reach the layout.

The first release is meant to prove the library on a two-stage Miller op-amp at 1.2 V, sized by code and laid out from the primitives alone. What exists today is the differential pair (interdigitated and common-centroid, with dummies), the guard ring, the pair test cells with their testbenches, the binning, ring and Pelgrom checks, and the op-amp's sizing: gm/ID tables of every characterised point, a hand pass, a discrete search that writes the design record `designs/miller_ota/design.toml`, the op-amp's schematic and its benches. `signoff/miller_ota.toml` holds the op-amp's schematic to every locked row over the 30 conditions and 40 mismatch samples, and its datasheet is `doc/miller_ota.rst`. The op-amp's layout is not built yet. Everything that is not built or not met stands as a row in `signoff/pending`.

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

Inside the environment (`. .venv/bin/activate`) the commands below run as `python3 -m lacon ...`. `make views` copies the built xschem views and op-amp decks over the committed ones in `xschem/` and `benches/`, which the sign-off compares. `make datasheet` writes `doc/miller_ota.rst` and its Bode plot from the last sign-off run of the op-amp. `make sizing` builds the gm/ID tables, runs the hand pass and measures its record at every condition, and `make search-record` runs the search against its random baseline and writes `doc/search_record.rst`. Neither is part of CI.

We build the gm/ID tables with our own ngspice sweep rather than pygmid, because every table must belong to exactly one characterised point, at the kit's own corner sections, with a body-bias axis.

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and no release is cut while that list holds a row.

CI runs `.ci/run`, which calls the two commands above on a fresh clone and prints `signoff/pending` at the end.

## Commands

| Command | Does |
|---|---|
| `python3 -m lacon build [CELL...]` | writes the Magic layout, GDS, xschem views and LVS netlist of each test cell into `build/` (all cells by default) |
| `python3 -m lacon check bins [--least-l UM] NETLIST...` | fails on any MOS device whose (W, L) is not a characterised point of its model (a device cell that the netlist defines, as Magic writes them, is followed to the devices inside), on a characterised point whose L is below `--least-l` (our designs take 0.35 um), on an xhigh_po resistor off the kit's widths, on a MIM unit outside the kit's range, on `m`, `mult` or `nf` other than 1, on an unknown model or `.option scale`, on an include it cannot follow, and on a netlist it cannot read |
| `python3 -m lacon check rings GDS` | fails unless every differential pair in the layout (found by its devices, whatever its cell is named) lies inside a closed tap ring that is contacted and strapped on metal1 and ties the pair's body, and on a missing or unreadable file |
| `python3 -m lacon tables` | writes the gm/ID tables of every characterised point at every corner and temperature into `build/tables/` (about a minute on 4 workers) |
| `python3 -m lacon hand` | runs the hand pass on the tables and writes `designs/miller_ota/hand.toml`, the start of the search |
| `python3 -m lacon search --budget N --seed S [--random] [--out PATH]` | moves the design over the characterised grid from the hand pass's record, measuring each candidate with the `ac` bench at the scouting conditions, and verifies its choice at the 30 conditions and over 40 mismatch samples (`--record` runs it against the random baseline over 10 seeds) |
| `python3 -m lacon netlist DESIGN` | writes the op-amp's subcircuit from a design record, one instance a finger |
| `python3 -m lacon measure DESIGN --at CORNER,TEMP,VDD[,RES_CAP]` | runs `benches/ac.sp` on the record's netlist with the kit's models and prints its figures |
| `python3 -m lacon corners DESIGN [--passives]` | runs the same bench at every condition of the locked rows (with `--passives` also with res and cap low and high), prints the worst of each row and the hand figures beside the simulated ones |
| `python3 -m lacon check pelgrom REPORT` | compares the offset sigma of every offset row in a sign-off `report.json` of the primitives with its Pelgrom estimate, within a factor of 1.4, and fails on a row it does not know or a report whose verdict is not PASS or OPEN |

The `lacon` entry point runs the same commands. We use `python3 -m lacon` in the Makefile and CI because `signoff` plants its faults in copies of the project, where the installed entry point would still run the original.

## Package

The library is split into subpackages that stand on floors. A module imports only from its own subpackage or from a lower floor, and `tests/test_floors.py` holds every module to that.

| Floor | Subpackage | Contains |
|---|---|---|
| 0 | `lacon/kit/` | the kit's paths, its characterised points with their mismatch coefficients, the passives' widths and ranges, and the kit's scale |
| 1 | `lacon/draw/` | layout rules, the Magic writer, rows of fingers, the xschem writer and circuits |
| 2 | `lacon/primitives/` | one module a primitive: the differential pair and the guard ring |
| 3 | `lacon/sizing/` | gm/ID tables, the hand pass, the design record, the op-amp's netlist, measurement, corners, the search and its cache |
| 3 | `lacon/checks/` | the bins, rings and Pelgrom checks |
| 4 | `lacon/blocks/` | the test cells of the primitives and their build |

Sizing and checks share a floor, so neither imports the other. The argument types of the commands are kept in `lacon/arguments.py` on floor 0, because every command module uses them. `lacon/cli.py` and `lacon/__main__.py` stand above every floor and name each command's module in a table.
