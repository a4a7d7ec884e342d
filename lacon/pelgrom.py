"""Pelgrom estimate of a pair's offset sigma, set beside the sampled sigma of a sign-off run."""
import argparse
import json
import math
import sys

from lacon.pair import DiffPair

# VT mismatch of one device, sigma times sqrt(W L), from the kit's mismatch models
AVT_MV_UM = {"nfet_01v8_lvt": 5.46, "pfet_01v8_lvt": 10.9}

# The sigma of 40 samples scatters by about 11 %, and a factor of 2 must still be caught.
FACTOR = 1.4

# offset rows of the primitives configuration and the pairs that they sample
ROWS = {"offset_sigma_cc": DiffPair(placement="cc"), "offset_sigma_ic": DiffPair(placement="ic")}


def pair_sigma_mv(model, w, l, fingers):
    """Offset sigma of a pair with the given fingers a side: two devices of W L fingers each."""
    if model not in AVT_MV_UM:
        raise KeyError(f"no VT mismatch figure for {model}")
    area = w * l * fingers
    if area <= 0:
        raise ValueError("device area must be positive")
    return AVT_MV_UM[model] * math.sqrt(2 / area)


def agrees(sampled, estimate, factor=FACTOR):
    if not (sampled > 0 and estimate > 0):
        raise ValueError(f"sigma must be positive (sampled {sampled}, estimate {estimate})")
    ratio = sampled / estimate
    return 1 / factor <= ratio <= factor


def compare(report):
    """Rows of (row, sampled, estimate, ok) for every offset row; a row missing from the report fails."""
    figures = report.get("figures")
    if not isinstance(figures, dict):
        raise ValueError("report has no figures")
    rows = []
    for row, pair in ROWS.items():
        key = f"spec.{row}"
        if key not in figures:
            raise ValueError(f"report has no figure {key}")
        sampled = float(figures[key])
        estimate = pair_sigma_mv(pair.model, pair.w, pair.l, pair.fingers)
        rows.append((row, sampled, estimate, agrees(sampled, estimate)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lacon check pelgrom")
    parser.add_argument("report", help="report.json of a sign-off run of the primitives")
    args = parser.parse_args(argv)
    try:
        with open(args.report) as handle:
            rows = compare(json.load(handle))
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"lacon check pelgrom: {error}", file=sys.stderr)
        return 1

    failed = False
    for row, sampled, estimate, ok in rows:
        verdict = "ok" if ok else f"FAIL, outside a factor of {FACTOR}"
        print(f"{row}: sampled {sampled:.3f} mV, Pelgrom {estimate:.3f} mV, ratio {sampled / estimate:.2f}, {verdict}")
        failed |= not ok
    return 1 if failed else 0
