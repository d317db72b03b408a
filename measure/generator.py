"""THD figures of the generator bench, from the samples of OUTP-OUTN."""

import argparse
import os
import sys
from pathlib import Path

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

    path = options.samples
    if path is None:
        run_folder = os.environ.get("SIGNOFF_DIR")
        if not run_folder:
            print("measure.generator: no sample file given and SIGNOFF_DIR is not set",
                  file=sys.stderr)
            return 2
        path = Path(run_folder) / "samples.txt"

    # Every figure is checked before the first one is printed.
    try:
        lines = figures(path, options.count, options.period)
    except MeasurementError as error:
        print(f"measure.generator: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
