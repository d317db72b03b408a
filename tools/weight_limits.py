#!/usr/bin/env python3
"""Weight errors against h3_cancel and THD, from the ideal charge equations.

Prints the median improvement of the third harmonic of the weighted input (dBc, 2 percent
on w4 in every set, 2,001 fixed-seed draws of the kit's unit mismatch) with a systematic
error in one set, and the THD contribution of a weight error common to all sets or in one
set alone, through the integer biquad of spice/biquad.sp.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.units import WEIGHTS as UNITS  # noqa: E402
from tools.biquad_design import STEPS, clock, netlist_caps  # noqa: E402
from tools.ratio_spread import h3_dbc, weighted_input  # noqa: E402

UNIT_SIGMA = 0.01 / 3  # 1 percent over the square root of 9 um^2
DRAWS = 2001


def cancelled(sets):
    """Input of the three sets (C, A, B) at steps q, q+2 and q-2."""
    c, a, b = (weighted_input(weights) for weights in sets)
    return c, c + np.roll(a, -2) + np.roll(b, 2)


def improvement_median(error, rng):
    """Median h3 improvement (dB) with a systematic error (weight, fraction) in set A."""
    results = []
    for _ in range(DRAWS):
        sets = []
        for _set in range(3):
            # differential weight: mean of the P and N sides, each a sum of units
            weights = {w: rng.normal(1, UNIT_SIGMA, (2, n)).sum() / 2 for w, n in UNITS.items()}
            weights[4] *= 1.02
            sets.append(weights)
        if error:
            weight, fraction = error
            sets[1][weight] *= 1 + fraction
        alone, together = cancelled(sets)
        results.append(h3_dbc(alone) - h3_dbc(together))
    return float(np.median(results))


def output(caps, units, clocks=STEPS * 80):
    v1 = vo = 0.0
    samples = []
    for n in range(clocks):
        v1, vo = clock(caps, v1, vo, units[n % STEPS] * 0.25)
        samples.append(vo)
    return np.array(samples[-2 * STEPS:])


def contribution_dbc(caps, nominal, changed):
    """Harmonics 2 to 8 of the change in the output, against the nominal fundamental."""
    base = np.fft.rfft(output(caps, nominal))
    delta = np.fft.rfft(output(caps, changed) - output(caps, nominal))
    harmonics = np.sqrt(sum(abs(delta[2 * h]) ** 2 for h in range(2, 9)))
    return 20 * np.log10(harmonics / abs(base[2]))


def main():
    rng = np.random.default_rng(2026)
    print("h3 improvement, median of 2,001 draws, 2% on w4 in every set")
    print(f"  mismatch alone: {improvement_median(None, rng):.1f} dB")
    for weight, percent in ((4, 0.5), (4, 0.2), (4, 0.15), (4, 0.1), (2, 0.15), (1, 0.15), (3, 0.5)):
        median = improvement_median((weight, percent / 100), rng)
        print(f"  w{weight} {percent}% high in set A: {median:.1f} dB")

    caps = netlist_caps(Path(__file__).resolve().parents[1] / "spice" / "biquad.sp")
    ideal = [dict(UNITS)] * 3
    _, nominal = cancelled(ideal)
    print("THD contribution of a weight error, ideal charge equations")
    for weight in UNITS:
        for percent in (0.5, 1.2):
            common = {w: n * (1 + percent / 100 * (w == weight)) for w, n in UNITS.items()}
            _, every = cancelled([common] * 3)
            _, one = cancelled([dict(UNITS), common, dict(UNITS)])
            print(f"  w{weight} {percent}%: all sets {contribution_dbc(caps, nominal, every):.1f} dBc, "
                  f"one set {contribution_dbc(caps, nominal, one):.1f} dBc")


if __name__ == "__main__":
    main()
