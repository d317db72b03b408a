#!/usr/bin/env python3
"""Plot the generator's output samples and their spectrum to a small PNG."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.fit import fit_window  # noqa: E402
from measure.samples import read_samples  # noqa: E402
from measure.spectrum import HARMONICS  # noqa: E402
from tools.biquad_design import design_pole, netlist_caps  # noqa: E402

PERIOD = 18


def main(samples_path, png_path, title):
    samples = np.array(read_samples(samples_path))
    fit = fit_window(samples, design_pole(netlist_caps()), PERIOD)
    spectrum = fit.spectrum
    clocks = np.arange(len(samples))

    # periodic part from the fitted fundamental alone, for the eye
    figure, (wave, bars) = plt.subplots(1, 2, figsize=(8, 3), dpi=100)
    fine = np.linspace(0, len(samples) - 1, 400)
    phase = np.radians(spectrum.fund_phase_deg)
    wave.plot(fine, spectrum.peak * np.sin(2 * np.pi * fine / PERIOD + phase),
              color="0.7", linewidth=1, label="fitted fundamental")
    wave.plot(clocks, samples, "o", markersize=3, label="OUTP - OUTN")
    wave.set_xlabel("clock in the window")
    wave.set_ylabel("V")
    wave.legend(fontsize=7, loc="upper right")
    wave.set_title(f"{spectrum.fund_vpp:.4f} Vpp, start mode {fit.mode_dbc:.0f} dBc", fontsize=9)

    harmonics = np.array(list(HARMONICS))
    fitted = [spectrum.harmonic_dbc[h] for h in HARMONICS]
    plain = [fit.plain.harmonic_dbc[h] for h in HARMONICS]
    bars.bar(harmonics - 0.2, [level + 120 for level in fitted], width=0.4, bottom=-120,
             color="tab:red", label=f"fitted, THD {spectrum.thd_dbc:.1f} dBc")
    bars.bar(harmonics + 0.2, [level + 120 for level in plain], width=0.4, bottom=-120,
             color="0.6", label=f"plain DFT, THD {fit.plain.thd_dbc:.1f} dBc")
    bars.axhline(-60, color="k", linewidth=0.8, linestyle="--")
    bars.set_ylim(-120, 0)
    bars.set_xlabel("harmonic")
    bars.set_ylabel("dBc")
    bars.legend(fontsize=7, loc="upper right")

    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    main(*sys.argv[1:])
