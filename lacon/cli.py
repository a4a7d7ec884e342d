import importlib
import sys

USAGE = ("usage: lacon check bins [--least-l UM] NETLIST... | lacon check rings GDS | lacon check pelgrom REPORT\n"
         "       lacon build [CELL...] | lacon tables | lacon hand | lacon netlist DESIGN\n"
         "       lacon measure DESIGN --at CORNER,TEMP,VDD[,RES_CAP] | lacon corners DESIGN\n"
         "       lacon search --budget N --seed S [--random] | lacon parasitics [NETLIST] | lacon crossings\n"
         "       lacon check ring-resistance [--cell PATTERN] [--port SIDE] GDS... | lacon area")

# the module that runs each command
CHECKS = {
    "bins": "lacon.checks.bins",
    "rings": "lacon.checks.rings",
    "pelgrom": "lacon.checks.pelgrom",
    "ring-resistance": "lacon.checks.ring_resistance",
}
COMMANDS = {
    "build": "lacon.blocks.build",
    "tables": "lacon.sizing.tables",
    "hand": "lacon.sizing.hand",
    "netlist": "lacon.sizing.netlist",
    "measure": "lacon.sizing.measure",
    "corners": "lacon.sizing.corners",
    "search": "lacon.sizing.search",
    "parasitics": "lacon.sizing.parasitics",
    "crossings": "lacon.sizing.crossings",
    "area": "lacon.blocks.area",
}


# COMMAND
def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv[:1] == ["check"] and len(argv) > 1 and argv[1] in CHECKS:
        name, rest, module = f"check {argv[1]}", argv[2:], CHECKS[argv[1]]
    elif argv and argv[0] in COMMANDS:
        name, rest, module = argv[0], argv[1:], COMMANDS[argv[0]]
    else:
        print(USAGE, file=sys.stderr)
        return 2

    # A last resort only: every command names its own files in its own messages.
    from lacon.kit.paths import KitError
    try:
        return importlib.import_module(module).main(rest)
    except KitError as error:
        print(f"lacon {name}: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"lacon {name}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
