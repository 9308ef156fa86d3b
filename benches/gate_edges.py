#!/usr/bin/env python3
"""10-90% edges of the four switch gates in lochain runs, over the last eight LO periods."""

import re
import sys
from pathlib import Path

import numpy as np

from tones import MeasureError, crossings, read_columns

MEASURED_PERIODS = 8


def edge_times(time, values, supply, rising):
    """Each 10-90% edge as the time from its last 10% (or 90%) crossing to its 90% (or 10%) crossing."""
    start_level, end_level = (0.1 * supply, 0.9 * supply) if rising else (0.9 * supply, 0.1 * supply)
    starts = crossings(time, values, start_level, rising)
    ends = crossings(time, values, end_level, rising)
    edges = []
    for end in ends:
        before = starts[starts < end]
        if len(before):
            edges.append(end - before[-1])
    return np.array(edges)


def gate_edges(columns, flo):
    """Mean 10-90% rise and fall of each gate in seconds, as {gate: (rise, fall)}."""
    time = columns["time"]
    start = time[-1] - MEASURED_PERIODS / flo
    if start <= 0 or time[0] > start:
        raise MeasureError(f"the run is shorter than {MEASURED_PERIODS} LO periods")
    inside = time >= start
    supply = float(np.mean(columns["vsup"][inside]))
    figures = {}
    for k in range(4):
        name = f"g{k}"
        rises = edge_times(time[inside], columns[name][inside], supply, True)
        falls = edge_times(time[inside], columns[name][inside], supply, False)
        if len(rises) < MEASURED_PERIODS - 1 or len(falls) < MEASURED_PERIODS - 1:
            raise MeasureError(f"{name}: {len(rises)} rises and {len(falls)} falls in {MEASURED_PERIODS} periods")
        figures[name] = (float(np.mean(rises)), float(np.mean(falls)))
    return figures


def main(folders):
    for folder in folders:
        folder = Path(folder)
        match = re.search(r"flo_([0-9.e+]+)", folder.name)
        if not match:
            raise MeasureError(f"{folder}: no flo in the folder's name")
        figures = gate_edges(read_columns(folder / "lochain.txt"), float(match.group(1)))
        rises = [1e12 * rise for rise, _ in figures.values()]
        falls = [1e12 * fall for _, fall in figures.values()]
        print(f"{folder.name}: rise {min(rises):.1f} to {max(rises):.1f} ps, "
              f"fall {min(falls):.1f} to {max(falls):.1f} ps")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"gate_edges.py: {error}", file=sys.stderr)
        sys.exit(1)
