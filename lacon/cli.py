import sys


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    usage = "usage: lacon check bins NETLIST... | lacon check rings GDS | lacon check pelgrom REPORT | lacon build [CELL...]"
    if argv[:2] == ["check", "bins"]:
        from lacon import bins
        return bins.main(argv[2:])
    if argv[:2] == ["check", "rings"]:
        from lacon import rings
        return rings.main(argv[2:])
    if argv[:2] == ["check", "pelgrom"]:
        from lacon import pelgrom
        return pelgrom.main(argv[2:])
    if argv[:1] == ["build"]:
        from lacon import build
        return build.main(argv[1:])
    print(usage, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
