import importlib
import sys

USAGE = ("usage: lacon check bins NETLIST... | lacon check rings GDS | lacon check pelgrom REPORT\n"
         "       lacon build [CELL...] | lacon tables | lacon hand | lacon netlist DESIGN\n"
         "       lacon measure DESIGN --at CORNER,TEMP,VDD[,RES_CAP] | lacon corners DESIGN\n"
         "       lacon search --budget N --seed S [--random]")

# each names the module of lacon that runs it
CHECKS = ("bins", "rings", "pelgrom")
COMMANDS = ("build", "tables", "hand", "netlist", "measure", "corners", "search")


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv[:1] == ["check"] and len(argv) > 1 and argv[1] in CHECKS:
        return importlib.import_module(f"lacon.{argv[1]}").main(argv[2:])
    if argv and argv[0] in COMMANDS:
        return importlib.import_module(f"lacon.{argv[0]}").main(argv[1:])
    print(USAGE, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
