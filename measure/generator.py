"""THD figures of the generator bench, from the samples of OUTP-OUTN."""

import argparse
import sys

from .run_folder import input_path, report
from .samples import read_samples
from .spectrum import HARMONICS, MeasurementError, analyse


def figures(path, count, period):
    samples = read_samples(path)
    if len(samples) != count:
        raise MeasurementError(f"{path} holds {len(samples)} samples, expected {count}")
    spectrum = analyse(samples, period)
    lines = [f"thd_dbc = {spectrum.thd_dbc:.3f}", f"fund_vpp = {spectrum.fund_vpp:.6f}"]
    lines += [f"h{h}_dbc = {spectrum.harmonic_dbc[h]:.3f}" for h in HARMONICS]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.generator", description=__doc__)
    parser.add_argument("samples", nargs="?",
                        help="sample file (default: $SIGNOFF_DIR/samples.txt)")
    parser.add_argument("--count", type=int, default=36, help="samples expected (default 36)")
    parser.add_argument("--period", type=int, default=18, help="samples a tone period (default 18)")
    options = parser.parse_args(argv)

    path = input_path(options.samples, "samples.txt")
    if path is None:
        print("measure.generator: no sample file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    return report("measure.generator", lambda: figures(path, options.count, options.period),
                  MeasurementError)


if __name__ == "__main__":
    sys.exit(main())
