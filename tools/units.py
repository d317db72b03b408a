"""Unit capacitor and unit counts, from spice/capacitor_units.txt."""
from pathlib import Path

TABLE = Path(__file__).resolve().parent.parent / "spice" / "capacitor_units.txt"


def read_table(path=TABLE):
    """Name to value of every row of the table; a garbled row raises ValueError."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] in values:
            raise ValueError(f"{path}:{number}: expected one new name and one value")
        try:
            values[fields[0]] = int(fields[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: {fields[1]} is not a whole number") from None
    return values


_TABLE = read_table()
UNIT_UM = _TABLE["unit_um"]
WEIGHTS = {weight: _TABLE[f"w{weight}"] for weight in (1, 2, 3, 4)}
BIQUAD = {name: _TABLE[name] for name in ("a", "b", "c", "d", "f")}
