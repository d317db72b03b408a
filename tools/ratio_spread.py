#!/usr/bin/env python3
"""Spread of the weight array's ratios over the mismatch samples of one weight_ratio run.

python3 tools/ratio_spread.py RUN_FOLDER [--samples 30]

RUN_FOLDER is the bench's folder of a signoff sim run (spec/weight_ratio), holding
typ_sample_N/pairs.txt. Beside the spread of each figure, every sample's differential
weights ((P + N) / 2 of each set) are put through the cancellation of the weighted input
with the largest weight 2 percent high in all three sets, as the h3_cancel row asks, and the
improvement of the third harmonic in dBc is reported.
"""
import argparse
import statistics
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.weight_ratio import SETS, UNITS, RatioError, figures, read_pairs  # noqa: E402

STEPS = 18
SHOWN = ["ratio_max_pct", "set_diff_max_pct", "set_diff_w4_p_pct", "set_diff_w4_n_pct",
         "delta_a_w4_p_pct", "delta_b_w4_n_pct", "delta_a_w2_p_pct", "delta_b_w1_n_pct"]


def weighted_input(weights):
    """Signed input of one set at each step, weights indexed 1 to 4."""
    out = []
    for step in range(STEPS):
        angle = step * 20
        folded = angle if angle <= 180 else angle - 180
        index = {0: 0, 20: 1, 40: 2, 60: 3, 80: 4, 100: 4, 120: 3, 140: 2, 160: 1, 180: 0}[folded]
        value = weights[index] if index else 0.0
        out.append(value if angle < 180 else -value)
    return np.array(out)


def h3_dbc(signal):
    spectrum = np.fft.rfft(signal)
    return 20 * np.log10(abs(spectrum[3]) / abs(spectrum[1]))


def h3_improvement(charge):
    inputs = {}
    for s in SETS:
        weights = {w: (charge[s, w, "p"] + charge[s, w, "n"]) / 2 for w in UNITS}
        weights[4] *= 1.02
        inputs[s] = weighted_input(weights)
    cancelled = inputs["c"] + np.roll(inputs["a"], -2) + np.roll(inputs["b"], 2)
    return h3_dbc(inputs["c"]) - h3_dbc(cancelled)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--samples", type=int, default=30)
    options = parser.parse_args(argv)

    rows = {name: [] for name in SHOWN}
    improvements = []
    try:
        for sample in range(1, options.samples + 1):
            charge = read_pairs(options.folder / f"typ_sample_{sample}" / "pairs.txt")
            values = dict(line.split(" = ") for line in figures(charge))
            for name in SHOWN:
                rows[name].append(float(values[name]))
            improvements.append(h3_improvement(charge))
    except RatioError as error:
        print(f"ratio_spread: {error}", file=sys.stderr)
        return 1

    print(f"{options.samples} samples at typ from {options.folder}")
    print(f"{'figure':<20} {'mean':>8} {'sigma':>8} {'least':>8} {'greatest':>8}")
    for name, values in rows.items():
        print(f"{name:<20} {statistics.mean(values):8.4f} {statistics.stdev(values):8.4f} "
              f"{min(values):8.4f} {max(values):8.4f}")
    print(f"h3 improvement, 2% on w4 in every set: median {statistics.median(improvements):.1f} dB, "
          f"least {min(improvements):.1f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
