"""Reader for the sample files that the benches write."""

import math
from pathlib import Path

from .spectrum import MeasurementError


def read_samples(path):
    """One value a line in volts; '#' lines and blank lines are skipped."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None

    values = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        try:
            value = float(line)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a sample: {line!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: not a finite sample: {line!r}")
        values.append(value)

    if not values:
        raise MeasurementError(f"{path} holds no samples")
    return values
