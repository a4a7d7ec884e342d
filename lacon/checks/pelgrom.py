"""Pelgrom estimate of a pair's offset sigma, set beside the sampled sigma of a sign-off run."""
import argparse
import json
import math
import sys
from dataclasses import dataclass
from functools import cache

from lacon import arguments
from lacon.kit import points as kit
from lacon.kit.paths import KitError
from lacon.primitives.pair import DiffPair

# The sigma of 40 samples scatters by about 11 %, and a factor of 2 must still be caught.
FACTOR = 1.4

VERDICTS = ("PASS", "OPEN")
ROW_PREFIX = "offset_sigma"


@cache
def rows():
    """Offset-sigma rows that the check knows, with the cell and pair that each one samples.
    A row is compared when the report holds it."""
    return {
        "offset_sigma_cc": ("lacon_pair_cc", DiffPair(placement="cc")),
        "offset_sigma_ic": ("lacon_pair_ic", DiffPair(placement="ic")),
        "offset_sigma_pmos": ("lacon_pair_pmos", DiffPair(placement="ic", model="pfet_01v8_lvt",
                                                          w=3, l=1, fingers=4)),
    }


@dataclass
class Result:
    row: str
    cell: str | None
    sampled: float | None
    estimate: float | None           # from the simulation models' coefficient
    estimate_bin: float | None       # from the per-bin coefficient
    ok: bool
    reason: str = ""


def pair_sigma_mv(model, w, l, fingers, avt_mv_um=None):
    """Offset sigma of a pair with the given fingers a side: two devices of W L fingers each.

    The VT mismatch is that of the combined models unless `avt_mv_um` is given.
    """
    if model not in kit.MODELS:
        raise KeyError(f"no VT mismatch figure for {model}")
    area = w * l * fingers
    if area <= 0:
        raise ValueError("device area must be positive")
    avt = kit.avt_sim_mv_um(model) if avt_mv_um is None else avt_mv_um
    return avt * math.sqrt(2 / area)


def agrees(sampled, estimate, factor=FACTOR):
    if not (sampled > 0 and estimate > 0):
        raise ValueError(f"sigma must be positive (sampled {sampled}, estimate {estimate})")
    ratio = sampled / estimate
    return 1 / factor <= ratio <= factor


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


JSON_TYPES = {dict: "an object", list: "an array", str: "a string", bool: "a boolean",
              int: "a number", float: "a number", type(None): "null"}


def _require_object(report):
    if not isinstance(report, dict):
        raise ValueError(f"report is {JSON_TYPES.get(type(report), 'no JSON value')}, not an object")


def _check_verdict(report):
    _require_object(report)
    verdict = report.get("verdict")
    if verdict not in VERDICTS:
        raise ValueError(f"report verdict is {verdict!r}, and only a run whose verdict is "
                         f"{' or '.join(VERDICTS)} is compared")


def offset_rows(report):
    """Names of the offset-sigma rows in a report, from its figures and its spec items."""
    _require_object(report)
    figures = report.get("figures")
    if not isinstance(figures, dict):
        raise ValueError("report has no figures")
    checks = report.get("checks")
    spec = checks.get("spec") if isinstance(checks, dict) else None
    items = spec.get("items") if isinstance(spec, dict) else None
    if not isinstance(items, list):
        raise ValueError("report has no checks.spec.items")
    names = {key[len("spec."):] for key in figures if key.startswith(f"spec.{ROW_PREFIX}")}
    for item in items:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str):
            raise ValueError(f"report has an item without a name in checks.spec.items: {item!r}")
        if item["name"].startswith(ROW_PREFIX):
            names.add(item["name"])
    return sorted(names)


def compare(report):
    """A Result for every offset-sigma row of a report.

    A report that is no object, whose verdict is neither PASS nor OPEN, or that lacks
    figures or spec items raises ValueError.  A row that the check does not know, or
    whose figure is missing or is not a JSON number, is a failed Result.
    """
    _check_verdict(report)
    names = offset_rows(report)
    if not names:
        raise ValueError("report has no offset-sigma row")
    figures, results = report["figures"], []
    for row in names:
        if row not in rows():
            results.append(Result(row, None, None, None, None, False, "not compared: no pair is known for this row"))
            continue
        cell, pair = rows()[row]
        value = figures.get(f"spec.{row}")
        if not _is_number(value):
            reason = "no figure" if value is None else f"figure {value!r} is not a number"
            results.append(Result(row, cell, None, None, None, False, reason))
            continue
        # The samples are drawn by the combined models, so their coefficient gives the
        # estimate compared.  In 300-device runs the VT spread of the PMOS at W 3, L 1 and
        # W 5, L 2 came to 11.0 and 11.2 mV um, against 10.89 in the combined models and
        # 13.89 per bin (lacon.kit.points has the table), so the per-bin estimate is only printed.
        estimate = pair_sigma_mv(pair.model, pair.w, pair.l, pair.fingers)
        estimate_bin = pair_sigma_mv(pair.model, pair.w, pair.l, pair.fingers,
                                     kit.avt_bin_mv_um(pair.model, pair.w, pair.l))
        if value <= 0:
            results.append(Result(row, cell, value, estimate, estimate_bin, False, "sampled sigma is not positive"))
            continue
        ok = agrees(value, estimate)
        results.append(Result(row, cell, value, estimate, estimate_bin, ok,
                              "" if ok else f"outside a factor of {FACTOR}"))
    return results


def read_report(path):
    """The JSON value of a report file; ValueError names the file when it is empty or no JSON."""
    text = arguments.read_input(path, "report")
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: the report is not JSON ({error})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lacon check pelgrom")
    parser.add_argument("report", help="report.json of a sign-off run of the primitives")
    args = parser.parse_args(argv)
    try:
        results = compare(read_report(args.report))
    except (OSError, ValueError, KeyError, TypeError, KitError) as error:
        print(f"lacon check pelgrom: {error}", file=sys.stderr)
        return 1

    for row, (cell, _) in rows().items():
        if row not in {result.row for result in results}:
            print(f"{row} ({cell}): not in the report, so not compared")
    for result in results:
        name = f"{result.row} ({result.cell})" if result.cell else result.row
        if result.estimate is None or result.sampled is None:
            print(f"{name}: FAIL, {result.reason}")
            continue
        verdict = "ok" if result.ok else f"FAIL, {result.reason}"
        print(f"{name}: sampled {result.sampled:.3f} mV, Pelgrom {result.estimate:.3f} mV, "
              f"ratio {result.sampled / result.estimate:.2f}, {verdict} "
              f"(per-bin coefficient gives {result.estimate_bin:.3f} mV)")
    return 0 if all(result.ok for result in results) else 1
