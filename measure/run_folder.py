"""Input file and report of a post script that signoff runs in its run folder."""

import os
import sys
from pathlib import Path


def input_path(given, name):
    """The file given, else NAME in $SIGNOFF_DIR, else None."""
    if given is not None:
        return Path(given)
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) / name if folder else None


def report(program, compute, errors):
    """Print the figures of compute(), or only the error; return the exit status.

    Every figure is computed before the first one is printed, so a failed
    measurement never leaves part of a report behind.
    """
    try:
        lines = compute()
    except errors as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
