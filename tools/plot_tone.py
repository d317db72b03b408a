#!/usr/bin/env python3
"""Plot the generator's output samples and their spectrum to a small PNG."""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure.samples import read_samples
from measure.spectrum import HARMONICS, analyse

PERIOD = 18


def main(samples_path, png_path, title="generator bench, typ, schematic"):
    samples = np.array(read_samples(samples_path))
    spectrum = analyse(samples, PERIOD)
    clocks = np.arange(len(samples))

    figure, (wave, bars) = plt.subplots(1, 2, figsize=(8, 3), dpi=100)
    fine = np.linspace(0, len(samples) - 1, 400)
    bins = np.fft.rfft(samples) / len(samples)
    tone = len(samples) // PERIOD
    fit = 2 * abs(bins[tone]) * np.cos(2 * np.pi * tone * fine / len(samples) + np.angle(bins[tone]))
    wave.plot(fine, fit, color="0.7", linewidth=1, label="fundamental")
    wave.plot(clocks, samples, "o", markersize=3, label="OUTP - OUTN")
    wave.set_xlabel("clock")
    wave.set_ylabel("V")
    wave.legend(fontsize=7, loc="upper right")
    wave.set_title(f"{spectrum.fund_vpp:.4f} Vpp", fontsize=9)

    levels = [spectrum.harmonic_dbc[h] for h in HARMONICS]
    bars.bar(HARMONICS, [level + 120 for level in levels], bottom=-120, color="tab:red")
    bars.axhline(-60, color="k", linewidth=0.8, linestyle="--")
    bars.set_ylim(-120, 0)
    bars.set_xlabel("harmonic")
    bars.set_ylabel("dBc")
    bars.set_title(f"THD {spectrum.thd_dbc:.1f} dBc", fontsize=9)

    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    main(*sys.argv[1:])
