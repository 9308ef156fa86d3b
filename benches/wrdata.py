"""Tables that ngspice's wrdata writes with wr_singlescale and wr_vecnames."""

import math
from pathlib import Path


class MeasurementError(Exception):
    pass


def read_table(path, columns, exact=False, strictly_rising=False):
    """Columns by name. With exact the header must be columns in order, else it must hold them."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: too few lines")

    names = lines[0].split()
    if exact and names != columns:
        raise MeasurementError(f"{path}: columns {' '.join(names)}, expected {' '.join(columns)}")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasurementError(f"{path}: missing columns {' '.join(missing)}")

    table = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: not finite")
        for name, value in zip(names, values):
            table[name].append(value)

    time = table["time"]
    if strictly_rising and any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasurementError(f"{path}: time does not rise")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasurementError(f"{path}: time runs backwards")
    return table
