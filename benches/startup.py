#!/usr/bin/env python3
"""Start-up times after the supply ramp: Gm output common mode settled, squarer outputs at full swing."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wrdata import MeasurementError  # noqa: E402
import wrdata  # noqa: E402

COLUMNS = ["time", "supply", "outp", "outn", "ck", "ckb"]
SUPPLY_MARK = 0.9
SETTLE_BAND = 0.02
SWING_MARGIN = 0.1
AVERAGE_PERIODS = 8
FINAL_WINDOW = 100e-9


def read_table(path):
    return wrdata.read_table(path, COLUMNS, exact=True, strictly_rising=True)


def crossing_time(time, values, level):
    """First time the waveform reaches level from below."""
    for index in range(1, len(values)):
        if values[index - 1] < level <= values[index]:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    raise MeasurementError(f"the waveform never reaches {level:.4g}")


def clock_period(time, values, threshold):
    """Median spacing of rising crossings over the second half of the record."""
    start = time[0] + (time[-1] - time[0]) / 2
    edges = []
    for index in range(1, len(values)):
        if time[index] >= start and values[index - 1] < threshold <= values[index]:
            fraction = (threshold - values[index - 1]) / (values[index] - values[index - 1])
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    if len(edges) < 3:
        raise MeasurementError("too few clock edges to find the period")
    spacings = sorted(later - earlier for earlier, later in zip(edges, edges[1:]))
    return spacings[len(spacings) // 2]


def moving_average(time, values, window):
    """Average over the window ending at each sample; samples before a full window are None."""
    out = [None] * len(values)
    total = 0.0
    first = 0
    for index, value in enumerate(values):
        total += value
        while time[index] - time[first] > window:
            total -= values[first]
            first += 1
        if time[index] - time[0] >= window:
            out[index] = total / (index - first + 1)
    return out


def settle_time(time, values, band, final_window):
    """Time after which values stay within band (relative) of their mean over the final window."""
    end = time[-1]
    tail = [value for moment, value in zip(time, values) if value is not None and moment >= end - final_window]
    if not tail:
        raise MeasurementError("no samples in the final window")
    final = sum(tail) / len(tail)
    if final == 0:
        raise MeasurementError("final value is zero")
    last_out = None
    for moment, value in zip(time, values):
        if value is None or abs(value - final) > band * abs(final):
            last_out = moment
    if last_out is None:
        return time[0], final
    if last_out >= end - final_window:
        raise MeasurementError("not settled before the final window")
    return last_out, final


def full_swing_time(time, waves, period, high, low, start):
    """End of the first whole period from start after which every period of every wave reaches
    both high and low. Output that already swings at start still counts one period."""
    windows = []
    index = 0
    while index < len(time) and time[index] < start:
        index += 1
    while start + period <= time[-1]:
        stop = start + period
        begin = index
        while index < len(time) and time[index] < stop:
            index += 1
        if index == begin:
            raise MeasurementError("a clock period holds no samples")
        ok = all(max(wave[begin:index]) >= high and min(wave[begin:index]) <= low for wave in waves)
        windows.append((stop, ok))
        start = stop
    if not windows or not windows[-1][1]:
        raise MeasurementError("the outputs do not swing rail to rail at the end of the record")
    settled = windows[-1][0]
    for stop, ok in reversed(windows):
        if not ok:
            break
        settled = stop
    return settled


def measure(table, vdd):
    time = table["time"]
    supply_mark = crossing_time(time, table["supply"], SUPPLY_MARK * vdd)

    period = clock_period(time, table["ck"], vdd / 2)
    common = [(p + n) / 2 for p, n in zip(table["outp"], table["outn"])]
    averaged = moving_average(time, common, AVERAGE_PERIODS * period)
    gm_settled, gm_final = settle_time(time, averaged, SETTLE_BAND, FINAL_WINDOW)

    swing = full_swing_time(time, [table["ck"], table["ckb"]], period,
                            (1 - SWING_MARGIN) * vdd, SWING_MARGIN * vdd, supply_mark)
    if gm_settled < supply_mark:
        raise MeasurementError("the Gm common mode settled before the supply did")
    return {
        "gm_ns": (gm_settled - supply_mark) * 1e9,
        "squarer_ns": (swing - supply_mark) * 1e9,
        "gm_cm_v": gm_final,
        "squarer_period_ps": period * 1e12,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures = measure(read_table(folder / "startup.data"), vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
