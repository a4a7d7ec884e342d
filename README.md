# LACON

LACON is a Python library of analog layout primitives for the SKY130 PDK. Each primitive writes Magic Tcl that paints its own devices, and an xschem symbol and an ngspice testbench are kept beside it. Every transistor is drawn at a finger size that the kit characterised, one instance per finger, so a sizing between bins can't reach the layout.

The first release is meant to prove the library on a two-stage Miller op-amp at 1.2 V, sized by code and laid out from the primitives alone. The op-amp is not built yet. What exists today is the differential pair (interdigitated and common-centroid, with dummies), the guard ring, the pair test cells with their testbenches, and the binning, ring and Pelgrom checks. Everything that is not built or not met stands as a row in `signoff/pending`.

## Tools

The tools below must be on the machine. None of them is part of this repository.

- Magic, netgen, xschem and ngspice on `PATH`
- the KLayout Python module (`klayout`, installed by pip with the project)
- the sky130A PDK under `$PDK_ROOT`
- `signoff`, the sign-off command, on `PATH`

xschem needs a `$HOME/.xschem` folder, which `lacon build` creates when it is missing.

## Building and testing

```
python3 -m pip install -e '.[test,plot]'
make
make test
```

`make` builds every layout, xschem view and netlist from source into `build/`, runs `signoff run` on each configuration in `signoff/` (every `*.toml` except the locked `*.limits.toml` files), and then sets the sampled offset of the two benched pairs beside their Pelgrom estimate. `make views` copies the built xschem views over the committed ones in `xschem/`, which the sign-off compares. `make test` runs the unit tests. Note that the tests read the kit, and some of them call Magic and xschem.

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and no release is cut while that list holds a row.

CI runs `.ci/run`, which installs the project, builds it, runs `make test` and then `signoff run` on every configuration, and prints `signoff/pending` at the end.

## Commands

| Command | Does |
|---|---|
| `python3 -m lacon build [CELL...]` | writes the Magic layout, GDS, xschem views and LVS netlist of each test cell into `build/` (all cells by default) |
| `python3 -m lacon check bins NETLIST...` | fails on any MOS device whose (W, L) is not a characterised point of its model, on an xhigh_po resistor off the kit's widths, on a MIM unit outside the kit's range, on `m`, `mult` or `nf` other than 1, on an unknown model or `.option scale`, on an include it cannot follow, and on a netlist it cannot read |
| `python3 -m lacon check rings GDS` | fails unless every differential pair in the layout (found by its devices, whatever its cell is named) lies inside a closed tap ring that is contacted and strapped on metal1 and ties the pair's body, and on a missing or unreadable file |
| `python3 -m lacon check pelgrom REPORT` | compares the offset sigma of every offset row in a sign-off `report.json` of the primitives with its Pelgrom estimate, within a factor of 1.4, and fails on a row it does not know or a report whose verdict is not PASS or OPEN |

The `lacon` entry point runs the same commands. We use `python3 -m lacon` in the Makefile and CI because `signoff` plants its faults in copies of the project, where the installed entry point would still run the original.
