"""Ratio and matching figures of the weight array from the weight_ratio bench's pairs.txt."""

import argparse
import sys
from pathlib import Path

from tools.units import WEIGHTS

from .run_folder import input_path, report

UNITS = WEIGHTS
SETS = "cab"
SIDES = "pn"


class RatioError(Exception):
    pass


def read_pairs(path):
    """Charge per volt (fF) of each pair and side, less the run with no pair selected."""
    rows = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RatioError(f"{path}: {error.strerror}") from error
    if not lines or lines[0].split() != ["pair", "cp_ff", "cn_ff"]:
        raise RatioError(f"{path}: no header 'pair cp_ff cn_ff'")
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            name, p, n = fields
            rows[name] = (float(p), float(n))
        except ValueError as error:
            raise RatioError(f"{path}:{number}: cannot read '{line}'") from error
    expected = ["none"] + [f"{s}{w}" for s in SETS for w in UNITS]
    missing = [name for name in expected if name not in rows]
    if missing:
        raise RatioError(f"{path}: no line for {' '.join(missing)}")
    base_p, base_n = rows["none"]
    charge = {}
    for s in SETS:
        for w in UNITS:
            p, n = rows[f"{s}{w}"]
            charge[s, w, "p"] = p - base_p
            charge[s, w, "n"] = n - base_n
    for key, value in charge.items():
        if not value > 0:
            raise RatioError(f"{path}: pair {key[0]}{key[1]} side {key[2]} moves {value} fF")
    return charge


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    return max(values, key=abs)


def figures(charge):
    total_units = sum(UNITS.values())
    ratio = {}
    for s in SETS:
        for side in SIDES:
            total = sum(charge[s, w, side] for w in UNITS)
            for w, units in UNITS.items():
                ratio[s, w, side] = 100.0 * (charge[s, w, side] / total * total_units / units - 1)

    lines = []
    for side in SIDES:
        for w in UNITS:
            lines.append(f"ratio_w{w}_{side}_pct = {worst(ratio[s, w, side] for s in SETS):.4f}")
    lines.append(f"ratio_max_pct = {max(abs(v) for v in ratio.values()):.4f}")

    spreads = []
    for side in SIDES:
        for w in UNITS:
            values = [charge[s, w, side] for s in SETS]
            spread = 100.0 * (max(values) - min(values)) / (sum(values) / 3)
            spreads.append(spread)
            lines.append(f"set_diff_w{w}_{side}_pct = {spread:.4f}")
    lines.append(f"set_diff_max_pct = {max(spreads):.4f}")

    # signed, for the spread over mismatch samples
    for other in "ab":
        for side in SIDES:
            for w in UNITS:
                delta = 100.0 * (charge[other, w, side] / charge["c", w, side] - 1)
                lines.append(f"delta_{other}_w{w}_{side}_pct = {delta:.4f}")

    unit = sum(charge.values()) / (2 * 3 * total_units)
    lines.append(f"unit_ff = {unit:.4f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.weight_ratio", description=__doc__)
    parser.add_argument("pairs", nargs="?", help="pair file (default: $SIGNOFF_DIR/pairs.txt)")
    options = parser.parse_args(argv)

    path = input_path(options.pairs, "pairs.txt")
    if path is None:
        print("measure.weight_ratio: no pair file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    return report("measure.weight_ratio", lambda: figures(read_pairs(path)), RatioError)


if __name__ == "__main__":
    sys.exit(main())
