#!/usr/bin/env python3
"""Datasheet plots from the model, with the parameters of one model bench run.

Writes doc/model_thd_clock.png (THD against clock, settled) and
doc/model_h3_cancel.png (H3 of the weighted input against a w4 error common to the
three sets, with and without cancellation, median over the bench's mismatch draws).
"""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.fit import fit_window
from measure.generator import read_window
from measure.model import DRAWS, Run, draw_weights, read_table, third_harmonic, write_params
from measure.weight_ratio import SETS, UNITS
from tools.biquad_design import STEPS, design_pole, netlist_caps

CLOCKS_MHZ = [5, 7.5, 10, 12.5, 15, 17.5, 20]
# Each point is two tone periods read after 600 clocks from reset, where the start has died
# away (below -100 dBc) at every clock, so no fit of the start can bias it.
SETTLED_CLOCKS = 600
W4_ERRORS = [0.0, 0.005, 0.01, 0.015, 0.02, 0.03, 0.04]


def read_params(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        name, value = line.split()
        values[name] = float(value)
    return values


def thd_against_clock(run, params_file, caps):
    tone = run.compile("tone.sv", "tone")
    thd = []
    for clock in CLOCKS_MHZ:
        name = f"clock_{clock:g}mhz"
        run.simulate(tone, name, [f"params={params_file}", f"fclk_mhz={clock:g}",
                                  f"first={SETTLED_CLOCKS - 2 * STEPS}", f"count={2 * STEPS}",
                                  f"out={name}.txt"])
        samples = read_window(run.folder / f"{name}.txt", 2 * STEPS)
        thd.append(fit_window(samples, design_pole(caps), STEPS).spectrum.thd_dbc)
    return thd


def h3_against_error(run, params_file, charge):
    weighted = run.compile("weighted_input.sv", "weighted_input")
    draws = run.folder / "draws"
    draws.mkdir(exist_ok=True)
    cancelled, plain = [], []
    for error in W4_ERRORS:
        for draw in range(DRAWS):
            write_params(draws / f"draw_{draw:03d}.txt", draw_weights(charge, draw, error))
        name = f"weighted_{1000 * error:g}"
        run.simulate(weighted, name, [f"params={params_file}", f"draws={DRAWS}", f"out={name}.txt"])
        table = read_table(run.folder / f"{name}.txt", 2 * STEPS)
        cancelled.append(np.median([third_harmonic(row[:STEPS])[0] for row in table]))
        plain.append(np.median([third_harmonic(row[STEPS:])[0] for row in table]))
    return cancelled, plain


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench_folders", nargs="+",
                        help="run folders of the model bench at one corner each (params_10mhz.txt); "
                             "the first also gives the H3 plot")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    options = parser.parse_args(argv)

    caps = netlist_caps(Path("spice/biquad.sp"))
    curves = {}
    for folder in map(Path, options.bench_folders):
        params_file = (folder / "params_10mhz.txt").resolve()
        work = Path("build/model_plots", folder.name).resolve()
        work.mkdir(parents=True, exist_ok=True)
        run = Run(work, folder / "header.spice", folder / "cells.spice")
        curves[folder.name] = thd_against_clock(run, params_file, caps)
        for clock, value in zip(CLOCKS_MHZ, curves[folder.name]):
            print(f"{folder.name}, clock {clock:g} MHz: THD {value:.2f} dBc")
        if len(curves) == 1:
            params = read_params(params_file)
            charge = {(s, w, side): params[f"weight_{s}{w}_{side}"]
                      for s in SETS for w in UNITS for side in "pn"}
            corner = folder.name
            cancelled, plain = h3_against_error(run, params_file, charge)
    for error, with_cancel, without in zip(W4_ERRORS, cancelled, plain):
        print(f"w4 error {100 * error:.1f} %: H3 {with_cancel:.2f} dBc cancelled, {without:.2f} dBc not")

    figure, axis = plt.subplots(figsize=(5.5, 3.5), dpi=110)
    for name, thd in curves.items():
        axis.plot(CLOCKS_MHZ, thd, "o-", label=name)
    axis.set_xlabel("clock (MHz)")
    axis.set_ylabel("THD (dBc)")
    axis.axhline(-60, color="grey", linestyle="--", label="THD limit")
    axis.set_ylim(-95, -55)
    axis.set_title(f"Model THD against clock, {SETTLED_CLOCKS} clocks from reset")
    axis.legend()
    axis.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(Path(options.out) / "model_thd_clock.png")

    figure, axis = plt.subplots(figsize=(5.5, 3.5), dpi=110)
    errors = [100 * e for e in W4_ERRORS]
    axis.plot(errors, plain, "s-", label="CANCEL low (set C alone)")
    axis.plot(errors, cancelled, "o-", label="CANCEL high (sets C, A, B)")
    axis.set_xlabel("w4 error common to the three sets (%)")
    axis.set_ylabel("H3 of the weighted input (dBc)")
    axis.set_title(f"Model, {corner}, median of {DRAWS} mismatch draws")
    axis.grid(True, alpha=0.4)
    axis.legend()
    figure.tight_layout()
    figure.savefig(Path(options.out) / "model_h3_cancel.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
