"""THD figures of the generator bench, from the samples of OUTP-OUTN."""

import argparse
import sys

from tools.biquad_design import design_pole, netlist_caps

from .fit import fit_window
from .run_folder import input_path, report
from .samples import read_samples
from .spectrum import HARMONICS, MeasurementError, analyse, spur_dbc


def read_window(path, count):
    samples = read_samples(path)
    if len(samples) != count:
        raise MeasurementError(f"{path} holds {len(samples)} samples, expected {count}")
    return samples


def plain_figures(path, count, period):
    """The plain DFT alone, for a window long after any start."""
    samples = read_window(path, count)
    spectrum = analyse(samples, period)
    lines = [f"plain_thd_dbc = {spectrum.thd_dbc:.3f}", f"plain_fund_vpp = {spectrum.fund_vpp:.6f}"]
    if count >= 2 * period:
        lines.append(f"plain_spur_dbc = {spur_dbc(samples, period):.3f}")
    lines += [f"plain_h{h}_dbc = {spectrum.harmonic_dbc[h]:.3f}" for h in HARMONICS]
    return lines


def spectrum_lines(spectrum):
    """THD, fundamental and harmonics of a fitted spectrum, as printed figures."""
    lines = [f"thd_dbc = {spectrum.thd_dbc:.3f}", f"fund_vpp = {spectrum.fund_vpp:.6f}"]
    return lines + [f"h{h}_dbc = {spectrum.harmonic_dbc[h]:.3f}" for h in HARMONICS]


def floor_lines(fit):
    return [f"h{h}_floor_dbc = {fit.harmonic_floor_dbc[h]:.2f}" for h in HARMONICS]


def floor_notes(fit):
    """A line for every harmonic that its floor sets, with no ' = ' so that it is no figure."""
    return [f"note: h{h}_dbc is set by its floor (the fitted term reads "
            f"{fit.fitted.harmonic_dbc[h]:.1f} dBc)" for h in fit.at_floor]


def figures(path, count, period, netlist):
    samples = read_window(path, count)
    try:
        pole = design_pole(netlist_caps(netlist))
    except (OSError, ValueError) as error:
        raise MeasurementError(f"no design pole from {netlist}: {error}") from None
    fit = fit_window(samples, pole, period)
    lines = spectrum_lines(fit.spectrum) + [
        f"plain_thd_dbc = {fit.plain.thd_dbc:.3f}",
        f"plain_fund_vpp = {fit.plain.fund_vpp:.6f}",
        f"pole_radius = {fit.pole_radius:.6f}",
        f"pole_angle_rad = {fit.pole_angle:.6f}",
        f"pole_fitted = {int(fit.pole_fitted)}",
        f"mode_dbc = {fit.mode_dbc:.2f}",
        f"floor_dbc = {fit.floor_dbc:.2f}",
    ]
    return lines + floor_lines(fit) + floor_notes(fit)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.generator", description=__doc__)
    parser.add_argument("samples", nargs="?",
                        help="sample file (default: $SIGNOFF_DIR/samples.txt)")
    parser.add_argument("--count", type=int, default=36, help="samples expected (default 36)")
    parser.add_argument("--period", type=int, default=18, help="samples a tone period (default 18)")
    parser.add_argument("--netlist", default="spice/biquad_core.sp",
                        help="biquad core netlist that sets the design pole (default spice/biquad_core.sp)")
    parser.add_argument("--plain", action="store_true",
                        help="print only the plain DFT's figures, named plain_*, with no fit")
    options = parser.parse_args(argv)

    path = input_path(options.samples, "samples.txt")
    if path is None:
        print("measure.generator: no sample file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    if options.plain:
        return report("measure.generator",
                      lambda: plain_figures(path, options.count, options.period), MeasurementError)
    return report("measure.generator",
                  lambda: figures(path, options.count, options.period, options.netlist),
                  MeasurementError)


if __name__ == "__main__":
    sys.exit(main())
