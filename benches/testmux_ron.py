#!/usr/bin/env python3
"""Held-on switch resistance read through the test mux pads, against the same switch read at itself."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wrdata import MeasurementError  # noqa: E402
import wrdata  # noqa: E402

STATES = 8
WINDOW_START = 25e-9
WINDOW_STOP = 5e-9
SELECT_HIGH = 0.9
SELECT_LOW = 0.1

SELECTS = ["v(tm)"] + [f"v(hold{k})" for k in range(4)] + ["v(rsel0)", "v(rsel1)"] + [f"v(bsel{k})" for k in range(4)]
QUAD_NODES = ["v(rfp)", "v(rfn)"]
BASEBAND = [f"v(xdut.bb{k})" for k in range(4)]
COLUMNS = (["time", "v(strobe)", "v(vdd)", "v(sa)", "v(sb)", "i(vforce)", "i(vreturn)", "i(vmeter)"]
           + SELECTS + QUAD_NODES + BASEBAND)


def read_table(path):
    return wrdata.read_table(path, COLUMNS)


def rising_edges(time, values, threshold):
    edges = []
    for i in range(1, len(time)):
        if values[i - 1] < threshold <= values[i]:
            fraction = (threshold - values[i - 1]) / (values[i] - values[i - 1])
            edges.append(time[i - 1] + fraction * (time[i] - time[i - 1]))
    return edges


def interpolate(time, values, at):
    for i in range(1, len(time)):
        if time[i] >= at:
            span = time[i] - time[i - 1]
            if span == 0:
                return values[i]
            return values[i - 1] + (values[i] - values[i - 1]) * (at - time[i - 1]) / span
    return values[-1]


def window_mean(time, values, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"window {start:.3e} to {stop:.3e} s lies outside the run")

    # trapezoids over the samples inside the window, ends interpolated
    points = [(start, interpolate(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, interpolate(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def measure(table):
    time = table["time"]
    vdd = window_mean(time, table["v(vdd)"], time[0], time[-1])
    if vdd <= 0:
        raise MeasurementError("no supply")

    edges = rising_edges(time, table["v(strobe)"], vdd / 2)
    if len(edges) != STATES:
        raise MeasurementError(f"{len(edges)} strobes, expected {STATES}")

    results = []
    for state, edge in enumerate(edges):
        phase, side = state % 4, state // 4
        baseband = (phase + 2 * side) % 4
        start, stop = edge - WINDOW_START, edge - WINDOW_STOP

        def mean(name):
            return window_mean(time, table[name], start, stop)

        # the sequencer must hold this state
        expected = {"v(tm)": True}
        expected.update({f"v(hold{k})": k == phase for k in range(4)})
        expected.update({f"v(rsel{s})": s == side for s in range(2)})
        expected.update({f"v(bsel{k})": k == baseband for k in range(4)})
        for name, high in expected.items():
            level = mean(name) / vdd
            if (high and level < SELECT_HIGH) or (not high and level > SELECT_LOW):
                raise MeasurementError(f"state {state}: {name} at {level:.2f} of vdd")

        i_force = mean("i(vforce)")
        i_switch = mean("i(vreturn)") - mean("i(vmeter)")
        if i_force <= 0 or i_switch <= 0:
            raise MeasurementError(f"state {state}: force {i_force:.3e} A, switch {i_switch:.3e} A")

        r_pads = (mean("v(sa)") - mean("v(sb)")) / i_force
        r_direct = (mean(QUAD_NODES[side]) - mean(BASEBAND[baseband])) / i_switch
        if r_direct <= 0:
            raise MeasurementError(f"state {state}: switch resistance {r_direct:.3e} Ohm")

        name = f"{'xp' if side == 0 else 'xn'}_bb{baseband}"
        error = 100 * abs(r_pads - r_direct) / r_direct
        results.append((name, r_pads, r_direct, error))
    return results


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], "testmux.dat")
    else:
        print("testmux_ron: no data file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        results = measure(read_table(path))
    except MeasurementError as error:
        print(f"testmux_ron: {error}", file=sys.stderr)
        return 1

    for name, r_pads, r_direct, _ in results:
        print(f"ron_pads_{name} = {r_pads:.4f}")
        print(f"ron_direct_{name} = {r_direct:.4f}")
    print(f"ron_error_pct = {max(result[3] for result in results):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
