"""Tone gains and switch-gate timing from the filter and blocker transients."""

import math
import os
import sys
from pathlib import Path

import numpy as np

FILTER_SETTLE = 0.6e-6
FILTER_WINDOW = 1.0e-6
SAMPLE_WINDOW = 1 / 3.0e6
BLOCKER_SETTLE = 0.7e-6
ALONE_SETTLE = 0.6e-6
BLOCKER_WINDOW = 1 / 3.0e6
OFFSETS = (1.0e6, 2.0e6, 3.0e6)
REJECTION_OFFSET = 3.0e6
BLOCKER_OFFSET = 3.0e6
ONE_DB = 10 ** 0.1

# Output left on the window's empty bins within RESIDUAL_SPAN of the LO, the rms of a bin as a share
# of the centre tone's output. A start-up that has not died away, or a tone that is not a whole
# number of periods in the window, spreads over these bins and over the tones' own. The transistor
# runs leave a floor of up to 0.11% a bin in the 1 us window and 0.14% in one 3 MHz cycle.
RESIDUAL_SPAN = 9.0e6
RESIDUAL_BOUND = 0.005


class MeasureError(Exception):
    pass


def read_columns(path, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != scale:
        raise MeasureError(f"{path}: the first line names no columns")
    rows = [line.split() for line in lines[1:] if line.strip()]
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 16:
        raise MeasureError(f"{path}: {len(rows)} rows that do not match the columns {names}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not a number")
    return dict(zip(names, data.T))


def window(columns, start, length):
    """The samples of [start, start + length), checked to be evenly spaced."""
    time = columns["time"]
    step = time[1] - time[0]
    if step <= 0 or not np.allclose(np.diff(time), step, rtol=1e-3, atol=0):
        raise MeasureError("the samples are not evenly spaced")
    count = int(round(length / step))
    first = int(round(start / step))
    if first + count > len(time):
        raise MeasureError(f"the run ends at {time[-1]:.4g} s, before the window ends at {start + length:.4g} s")
    return {name: values[first:first + count] for name, values in columns.items()}


def phasors(time, values, frequencies):
    """Complex amplitude of each tone given, all fitted together by least squares."""
    columns = []
    for tone in frequencies:
        columns += [np.cos(2 * np.pi * tone * time), np.sin(2 * np.pi * tone * time)]
    fitted, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return fitted[0::2] - 1j * fitted[1::2]


def phasor(time, values, frequency, others=()):
    """Complex amplitude of one tone, fitted by least squares together with the other tones given.

    Over a window of whole periods of every tone this is the DFT. The blocker's window holds whole
    cycles of its offset but not of the LO, and the fit keeps the blocker's mirror out of the centre.
    """
    return phasors(time, values, (frequency,) + tuple(others))[0]


def gain(samples, frequency, others=()):
    emf = phasor(samples["time"], samples["vemf"], frequency, others)
    if abs(emf) < 1e-3 * np.sqrt(np.mean(samples["vemf"] ** 2)):
        raise MeasureError(f"no source tone at {frequency:.6g} Hz")
    return phasor(samples["time"], samples["vout"], frequency, others) / emf


def one_db_point(centre_power, side):
    """Offset where the power falls 1 dB below the centre, from (offset, power) pairs going outward.

    1/|H|^2 is interpolated linearly in offset squared, which is exact for one pole.
    """
    limit = centre_power / ONE_DB
    inner = (0.0, centre_power)
    for outer in sorted(side, key=lambda point: abs(point[0])):
        if outer[1] < limit:
            x0, y0 = inner[0] ** 2, 1.0 / inner[1]
            x1, y1 = outer[0] ** 2, 1.0 / outer[1]
            return math.sqrt(x0 + (1.0 / limit - y0) * (x1 - x0) / (y1 - y0))
        inner = outer
    raise MeasureError("the gain stays within 1 dB out to the last tone")


def crossings(time, values, level, rising):
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def gate_edges(samples):
    """Each switch gate's mean 10 to 90% rise and fall time, in seconds, as two lists of four."""
    time = samples["time"]
    supply = float(np.mean(samples["vsup"]))
    if supply <= 0:
        raise MeasureError("no supply")
    low, high = 0.1 * supply, 0.9 * supply
    rises, falls = [], []
    for k in range(4):
        gate = samples[f"g{k}"]
        rises.append(edge_time(crossings(time, gate, low, True), crossings(time, gate, high, True)))
        falls.append(edge_time(crossings(time, gate, high, False), crossings(time, gate, low, False)))
    return rises, falls


def edge_time(starts, ends):
    """Mean time from each end's latest start before it, over the edges that have both."""
    index = np.searchsorted(starts, ends) - 1
    kept = index >= 0
    if not np.any(kept):
        raise MeasureError("a switch gate never swings from 10 to 90% of the supply")
    return float(np.mean(ends[kept] - starts[index[kept]]))


def gate_timing(samples, flo):
    """Smallest and largest gap between adjacent switch gates at Vth, and the count of faulty pulses.

    The gap is negative where gate k+1 rises above Vth before gate k has fallen below it. A faulty
    pulse is a sliver under half the nominal width, or a missing one.
    """
    time = samples["time"]
    level = float(np.mean(samples["vthn"]))
    gates = [samples[f"g{k}"] for k in range(4)]
    rises = [crossings(time, gate, level, True) for gate in gates]
    falls = [crossings(time, gate, level, False) for gate in gates]
    faults = 0
    for rise, fall in zip(rises, falls):
        fall = fall[fall > rise[0]] if len(rise) else fall
        count = min(len(rise), len(fall))
        widths = fall[:count] - rise[:count]
        missing = np.round(np.diff(rise) * flo) - 1
        faults += int(np.sum(widths < 0.125 / flo)) + int(np.sum(missing[missing > 0]))
        if count < 2:
            raise MeasureError("a switch gate never pulses")
    handovers = []
    for k in range(4):
        later = rises[(k + 1) % 4]
        if not len(later):
            continue
        for fall in falls[k]:
            nearest = later[np.argmin(np.abs(later - fall))]
            if abs(nearest - fall) < 0.125 / flo:
                handovers.append(nearest - fall)
    if not handovers:
        raise MeasureError("no switch gate hands over to the next")
    handovers = np.array(handovers)
    return {"gap_min_ps": handovers.min() * 1e12, "gap_max_ps": handovers.max() * 1e12, "pulse_faults": faults, "vth_v": level}


def residual(samples, flo, offsets):
    """The rms output of an empty bin near the LO, as a share of the centre tone's output.

    The bins lie on the window's own grid and are fitted together, because a window of one 3 MHz
    cycle is not a whole number of LO periods. The run's tones and their mirrors are signal, and every
    other bin within RESIDUAL_SPAN should be empty. Past RESIDUAL_BOUND the tones cannot be trusted.
    """
    time = samples["time"]
    grid = 1 / (len(time) * (time[1] - time[0]))
    count = int(round(RESIDUAL_SPAN / grid))
    known = {int(round(offset / grid)) for offset in offsets} | {-int(round(offset / grid)) for offset in offsets}
    empty = [k for k in range(-count, count + 1) if k not in known]
    if not empty:
        raise MeasureError("the window leaves no empty bin near the LO")
    amplitudes = np.abs(phasors(time, samples["vout"], [flo + k * grid for k in range(-count, count + 1)]))
    share = math.sqrt(np.mean([amplitudes[k + count] ** 2 for k in empty])) / amplitudes[count]
    if share > RESIDUAL_BOUND:
        raise MeasureError(f"{100 * share:.2f}% of the centre output lies off the tones near the LO "
                           f"(bound {100 * RESIDUAL_BOUND:g}%): the run has not settled or a tone is off the window's grid")
    return share


def filter_figures(upper, lower, flo):
    """Figures of the two filter transients: tones above the LO, and tones below it.

    The centre tone is in antiphase between the runs, so the mean of its two gains as phasors drops
    the LO leak at flo. The centre's own image is not cancelled; image_pct prints the largest image of
    the 1 MHz tones as its bound.
    """
    upper = window(upper, FILTER_SETTLE, FILTER_WINDOW)
    lower = window(lower, FILTER_SETTLE, FILTER_WINDOW)
    centre_power = abs((gain(upper, flo) + gain(lower, flo)) / 2) ** 2
    above = [(offset, abs(gain(upper, flo + offset)) ** 2) for offset in OFFSETS]
    below = [(-offset, abs(gain(lower, flo - offset)) ** 2) for offset in OFFSETS]
    upper_point = one_db_point(centre_power, above)
    lower_point = -one_db_point(centre_power, below)
    rejection_upper = 10 * math.log10(centre_power / dict(above)[REJECTION_OFFSET])
    rejection_lower = 10 * math.log10(centre_power / dict(below)[-REJECTION_OFFSET])
    images = [image_ratio(upper, flo, OFFSETS[0]), image_ratio(lower, flo, -OFFSETS[0])]
    residuals = [residual(upper, flo, (0,) + OFFSETS), residual(lower, flo, (0,) + OFFSETS)]
    timing = [gate_timing(run, flo) for run in (upper, lower)]
    return {
        "gain_db": 10 * math.log10(centre_power),
        "width_mhz": (upper_point - lower_point) / 1e6,
        "lower_mhz": lower_point / 1e6,
        "upper_mhz": upper_point / 1e6,
        "rejection_db": min(rejection_upper, rejection_lower),
        "rejection_upper_db": rejection_upper,
        "rejection_lower_db": rejection_lower,
        "image_pct": 100 * max(images),
        "residual_pct": 100 * max(residuals),
        "idd_ma": 1e3 * (np.mean(upper["idd"]) + np.mean(lower["idd"])) / 2,
        "gap_min_ps": min(one["gap_min_ps"] for one in timing),
        "gap_max_ps": max(one["gap_max_ps"] for one in timing),
        "pulse_faults": max(one["pulse_faults"] for one in timing),
        "vth_v": timing[0]["vth_v"],
    }


def sample_figures(upper, lower, flo):
    """Rejection of a mismatch sample, whose runs hold the centre and one 3 MHz tone each.

    The window is one cycle of 3 MHz, so the centre, the tone and the tone's mirror are fitted
    together. The centre is in antiphase between the runs, as in filter_figures.
    """
    upper = window(upper, FILTER_SETTLE, SAMPLE_WINDOW)
    lower = window(lower, FILTER_SETTLE, SAMPLE_WINDOW)
    above, below = flo + REJECTION_OFFSET, flo - REJECTION_OFFSET
    centre = (gain(upper, flo, [above, below]) + gain(lower, flo, [below, above])) / 2
    rejection_upper = 20 * math.log10(abs(centre) / abs(gain(upper, above, [flo, below])))
    rejection_lower = 20 * math.log10(abs(centre) / abs(gain(lower, below, [flo, above])))
    residuals = [residual(upper, flo, (0, REJECTION_OFFSET)), residual(lower, flo, (0, REJECTION_OFFSET))]
    return {
        "gain_db": 20 * math.log10(abs(centre)),
        "rejection_db": min(rejection_upper, rejection_lower),
        "rejection_upper_db": rejection_upper,
        "rejection_lower_db": rejection_lower,
        "residual_pct": 100 * max(residuals),
    }


def image_ratio(samples, flo, offset):
    """Output at the mirror of the tone at flo + offset, as a share of the tone's own output."""
    tone = phasor(samples["time"], samples["vout"], flo + offset)
    return abs(phasor(samples["time"], samples["vout"], flo - offset)) / abs(tone)


def blocker_figures(alone, above, below, flo):
    """Centre gain drop with the blocker above and below, the worse side."""
    gains = [abs(gain(window(alone, ALONE_SETTLE, BLOCKER_WINDOW), flo))]
    gains += [abs(gain(window(run, BLOCKER_SETTLE, BLOCKER_WINDOW), flo, [flo + side * BLOCKER_OFFSET]))
              for run, side in ((above, 1), (below, -1))]
    drops = [20 * math.log10(gains[0] / blocked) for blocked in gains[1:]]
    return {
        "gain_drop_db": max(drops),
        "gain_drop_upper_db": drops[0],
        "gain_drop_lower_db": drops[1],
        "gain_alone_db": 20 * math.log10(gains[0]),
    }


def main(argv):
    if len(argv) != 2 or argv[1] not in ("filter", "blocker"):
        raise MeasureError("usage: tones.py filter|blocker")
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        flo = float(os.environ["SIGNOFF_FLO"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"SIGNOFF_DIR and SIGNOFF_FLO must be set ({error})") from None
    if argv[1] == "filter":
        runs = [read_columns(folder / f"filter_{side}") for side in (1, -1)]
        sample = bool(os.environ.get("SIGNOFF_SEED"))
        figures = (sample_figures if sample else filter_figures)(*runs, flo)
    else:
        runs = [read_columns(folder / f"blocker_{case}") for case in (0, 1, -1)]
        figures = blocker_figures(*runs, flo)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"tones.py: {error}", file=sys.stderr)
        sys.exit(1)
