#!/usr/bin/env python3
"""THD by corner for the datasheet, from one `signoff run` of signoff/cobwave.toml.

Reads the generator's THD from spec/values.csv (row thd, extracted weight array) and the
model's from the model bench's run folders, and writes doc/thd_corners.png.
"""
import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["typ", "slow", "fast", "hot_low"]


def generator_thd(values):
    thd = {}
    with open(values, newline="") as file:
        for row in csv.DictReader(file):
            if row["row"] == "thd" and row["where"] in CORNERS:
                thd[row["where"]] = float(row["value"])
    missing = [corner for corner in CORNERS if corner not in thd]
    if missing:
        sys.exit(f"{values}: no thd at {' '.join(missing)}")
    return thd


def model_thd(spec):
    thd = {}
    for corner in CORNERS:
        log = spec / "model" / corner / "command.log"
        match = re.search(r"^thd_dbc = (\S+)$", log.read_text(), re.MULTILINE) if log.exists() else None
        if not match:
            sys.exit(f"{log}: no thd_dbc")
        thd[corner] = float(match.group(1))
    return thd


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="build/signoff/cobwave", help="signoff's build folder of the run")
    parser.add_argument("--out", default="doc/thd_corners.png")
    parser.add_argument("--label", default="", help="the run's name, for the title")
    options = parser.parse_args(argv)

    spec = Path(options.run) / "spec"
    transistors = generator_thd(spec / "values.csv")
    model = model_thd(spec)

    figure, axis = plt.subplots(figsize=(5.5, 3.5), dpi=110)
    places = range(len(CORNERS))
    axis.bar([p - 0.2 for p in places], [-transistors[c] for c in CORNERS], 0.4,
             label="transistors, extracted array")
    axis.bar([p + 0.2 for p in places], [-model[c] for c in CORNERS], 0.4, label="model")
    axis.axhline(60, color="grey", linestyle="--", label="THD limit")
    axis.set_xticks(list(places), CORNERS)
    axis.set_ylim(50, 90)
    axis.set_ylabel("−THD (dB under the fundamental)")
    axis.set_title(f"THD at 10 MHz by corner{', ' + options.label if options.label else ''}")
    axis.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(options.out)
    for corner in CORNERS:
        print(f"{corner}: transistors {transistors[corner]:.2f} dBc, model {model[corner]:.2f} dBc")
    return 0


if __name__ == "__main__":
    sys.exit(main())
