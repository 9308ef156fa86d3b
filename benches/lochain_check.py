#!/usr/bin/env python3
"""Squarer swing and switch-gate handovers over the last half of the LO chain run."""

import os
import sys
from pathlib import Path

import numpy as np

from tones import MeasureError, gate_edges, gate_timing, read_columns

MEASURED_PERIODS = 8


def chain_figures(columns, flo):
    time = columns["time"]
    start = time[-1] - MEASURED_PERIODS / flo
    if start <= 0 or time[0] > start:
        raise MeasureError(f"the run is shorter than {MEASURED_PERIODS} LO periods")
    inside = time >= start
    samples = {name: values[inside] for name, values in columns.items()}

    supply = float(np.mean(samples["vsup"]))
    if supply <= 0:
        raise MeasureError("no supply")
    swing = min(np.ptp(samples["ck"]), np.ptp(samples["ckb"])) / supply

    timing = gate_timing(samples, flo)
    rises, falls = gate_edges(samples)
    return {
        "swing_pct": 100 * swing,
        "gap_min_ps": timing["gap_min_ps"],
        "gap_max_ps": timing["gap_max_ps"],
        "pulse_faults": timing["pulse_faults"],
        "rise_ps": max(rises) * 1e12,
        "fall_ps": max(falls) * 1e12,
        "edge_ps": max(rises + falls) * 1e12,
    }


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        flo = float(os.environ["SIGNOFF_FLO"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"SIGNOFF_DIR and SIGNOFF_FLO must be set ({error})") from None
    columns = read_columns(folder / "lochain.txt")
    for name in ("vsup", "vthn", "g0", "g1", "g2", "g3", "ck", "ckb"):
        if name not in columns:
            raise MeasureError(f"lochain.txt has no column {name}")
    for name, value in chain_figures(columns, flo).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"lochain_check.py: {error}", file=sys.stderr)
        sys.exit(1)
