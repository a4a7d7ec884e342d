#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

ERROR = re.compile(r"^\s*(\w+)_error_pct\s*=\s*(\S+)\s*$")


class WorstError(RuntimeError):
    pass


def errors(text):
    """Each output's ratio error in percent, from a mirror bench's log."""
    found = {}
    for line in text.splitlines():
        hit = ERROR.match(line)
        if not hit:
            continue
        output, value = hit.groups()
        if output == "worst":
            continue
        try:
            number = float(value)
        except ValueError:
            raise WorstError(f"{output}_error_pct is not a number: {value}") from None
        if not math.isfinite(number):
            raise WorstError(f"{output}_error_pct is {value}")
        if output in found:
            raise WorstError(f"{output}_error_pct is printed twice")
        found[output] = number
    if not found:
        raise WorstError("no *_error_pct figure in the log")
    return found


def worst(found):
    """The output farthest from its ratio, and its error with the sign kept."""
    output = max(found, key=lambda name: abs(found[name]))
    return output, found[output]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("mirror_worst: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        text = (Path(folder) / "run.log").read_text(errors="replace")
        output, value = worst(errors(text))
    except (OSError, WorstError) as error:
        print(f"mirror_worst: {error}", file=sys.stderr)
        return 1
    print(f"* worst output {output}")
    print(f"worst_error_pct = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
