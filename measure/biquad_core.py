"""Pole, capacitor and A-ratio figures of the biquad core from the biquad_core_caps bench's caps.txt."""

import argparse
import math
import sys
from pathlib import Path

from tools.biquad_design import STEPS, design_pole, pole_targets
from tools.units import BIQUAD, WEIGHTS

from .run_folder import input_path, report

PATHS = ("a", "b", "bf", "c", "d", "weights_0", "weights_1")
SIDES = "pn"


class CoreError(Exception):
    pass


def read_caps(path):
    """Charge per volt (fF) of every path and side, as the bench wrote it."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CoreError(f"{path}: {error.strerror}") from error
    if not lines or lines[0].split() != ["path", "p_ff", "n_ff"]:
        raise CoreError(f"{path}: no header 'path p_ff n_ff'")
    rows = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            name, p, n = fields
            values = (float(p), float(n))
        except ValueError as error:
            raise CoreError(f"{path}:{number}: cannot read '{line}'") from error
        if name in rows:
            raise CoreError(f"{path}:{number}: {name} given twice")
        if not all(math.isfinite(value) for value in values):
            raise CoreError(f"{path}:{number}: {name} is not a number")
        rows[name] = values
    missing = [name for name in PATHS if name not in rows]
    if missing:
        raise CoreError(f"{path}: no line for {' '.join(missing)}")
    return rows


def capacitors(rows):
    """A, B, C, D and F (fF) by side, F being what p1 adds to B, and the weights' unit by side."""
    caps = {}
    for index, side in enumerate(SIDES):
        caps["A", side] = rows["a"][index]
        caps["B", side] = rows["b"][index]
        caps["C", side] = rows["c"][index]
        caps["D", side] = rows["d"][index]
        caps["F", side] = rows["bf"][index] - rows["b"][index]
        caps["unit", side] = (rows["weights_1"][index] - rows["weights_0"][index]) / (3 * sum(WEIGHTS.values()))
    for (name, side), value in caps.items():
        if not value > 0:
            raise CoreError(f"{name} on side {side} reads {value} fF")
    return caps


def pole_figures(values):
    """w0 T and Q of the charge equations' pole pair."""
    radius, angle = design_pole(values)
    return polar_to_pole(radius, angle)


def polar_to_pole(radius, angle):
    sigma = -math.log(radius)
    w0t = math.hypot(sigma, angle)
    return w0t, w0t / (2 * sigma)


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    return max(values, key=abs)


def figures(caps):
    names = ("A", "B", "C", "D", "F")
    mean = {name: (caps[name, "p"] + caps[name, "n"]) / 2 for name in names}
    unit = (caps["unit", "p"] + caps["unit", "n"]) / 2
    w0t, q = pole_figures(mean)
    w0t_target, q_target = polar_to_pole(*pole_targets())

    lines = []
    for name in names:
        lines.append(f"{name.lower()}_ff = {mean[name]:.4f}")
    for name in names:
        lines.append(f"{name.lower()}_units = {mean[name] / unit:.4f}")
    differences = {name: 100.0 * (caps[name, "p"] / caps[name, "n"] - 1) for name in names}
    for name in names:
        lines.append(f"{name.lower()}_pn_pct = {differences[name]:.5f}")
    lines.append(f"pn_max_pct = {max(abs(value) for value in differences.values()):.5f}")
    lines.append(f"weight_unit_ff = {unit:.4f}")
    lines.append(f"f0_ratio = {w0t / (2 * math.pi):.6f}")
    lines.append(f"q = {q:.5f}")
    lines.append(f"f0_error_pct = {100.0 * (w0t / w0t_target - 1):.4f}")
    lines.append(f"q_error_pct = {100.0 * (q / q_target - 1):.4f}")
    ratio = [100.0 * (caps["A", side] / (BIQUAD["a"] * caps["unit", side]) - 1) for side in SIDES]
    lines.append(f"a_ratio_p_pct = {ratio[0]:.4f}")
    lines.append(f"a_ratio_n_pct = {ratio[1]:.4f}")
    lines.append(f"a_ratio_pct = {worst(ratio):.4f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.biquad_core", description=__doc__)
    parser.add_argument("caps", nargs="?", help="charge file (default: $SIGNOFF_DIR/caps.txt)")
    options = parser.parse_args(argv)

    path = input_path(options.caps, "caps.txt")
    if path is None:
        print("measure.biquad_core: no charge file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    return report("measure.biquad_core", lambda: figures(capacitors(read_caps(path))), CoreError)


if __name__ == "__main__":
    sys.exit(main())
