#!/usr/bin/env python3
"""What the generator bench's preset start leaves in its window, from the ideal charge equations.

The generator bench presets both integrators to the steady state of the ideal charge
equations. A circuit whose weights deliver g times the ideal charge settles to g times
that state, so the preset is off by (g - 1) of the state, and the difference dies out with
the biquad's own poles (radius r = exp(-w0 T / 2Q) a clock, 28.6 clocks at Q = 5). In the
36-sample window it is a decaying tone near the fundamental, whose spectrum leaks into
the harmonic bins.

For each gain g and each window start n (clocks after the first step) this prints the
leakage into H2 to H7 in dBc, which is the difference between the spectrum of the preset
start and the spectrum of the exact steady state, and the amplitude error.
"""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.biquad_design import (  # noqa: E402
    Q_TARGET, STEPS, W0T, clock, input_units, netlist_caps, preset)

SAMPLES = 36
GAINS = (1.005, 1.01, 1.022)
STARTS = (60, 80, 100, 150, 230)


def window(caps, v1, vo, start, gain):
    """Spectrum of the 36 samples of Vo that begin `start` clocks after the first step."""
    x = input_units()
    out = []
    for n in range(start + SAMPLES):
        v1, vo = clock(caps, v1, vo, gain * x[(n + 1) % STEPS])
        out.append(vo)
    return np.fft.rfft(out[-SAMPLES:]) / SAMPLES


def main(path="spice/biquad.sp"):
    caps = netlist_caps(path)
    v1, vo = preset(caps, idle_clocks=0)
    fund = SAMPLES // STEPS
    print(f"pole decay: {2 * Q_TARGET / W0T:.1f} clocks")
    for gain in GAINS:
        for start in STARTS:
            exact = window(caps, gain * v1, gain * vo, start, gain)
            ideal = window(caps, v1, vo, start, gain)
            leak = np.abs(ideal - exact) / abs(exact[fund])
            harmonics = " ".join(
                f"H{h} {20 * math.log10(max(leak[h * fund], 1e-30)):7.1f}" for h in range(2, 8))
            amplitude = 100 * (abs(ideal[fund]) / abs(exact[fund]) - 1)
            print(f"gain {gain:.3f}, window at {start:3d} clocks: {harmonics} dBc, "
                  f"amplitude {amplitude:+.3f} %")


if __name__ == "__main__":
    main(*sys.argv[1:])
