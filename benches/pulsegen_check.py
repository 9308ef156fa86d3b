#!/usr/bin/env python3
"""Switch-gate pulse widths, slivers and adjacent-gate timing from the pulsegen bench."""

import os
import sys

import numpy as np

COLUMNS = ['vsup', 'vthn', 'codesel', 'fghz', 'd0', 'd1', 'd2', 'idd', 'g0', 'g1', 'g2', 'g3',
           'ck', 'ckb', 'ckr', 'ckbr', 'ckdn', 'di', 'dib', 'dq', 'dqb']
CODES = range(8)


class MeasureError(Exception):
    pass


def load(path):
    with open(path) as f:
        names = f.readline().split()
        rows = [line.split() for line in f if line.strip()]
    if not names or names[0] != 'time':
        raise MeasureError('%s: no header line starting with time' % path)
    missing = [c for c in COLUMNS if c not in names]
    if missing:
        raise MeasureError('%s: missing columns %s' % (path, ' '.join(missing)))
    try:
        table = np.array(rows, dtype=float)
    except ValueError as err:
        raise MeasureError('%s: unreadable number (%s)' % (path, err))
    if table.ndim != 2 or table.shape[1] != len(names) or len(table) < 100:
        raise MeasureError('%s: too few rows or ragged lines' % path)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError('%s: non-finite values or time not increasing' % path)
    return {name: table[:, k] for k, name in enumerate(names)}


def crossings(t, v, level):
    """Rising and falling crossing times of level, linearly interpolated."""
    above = v > level
    k = np.nonzero(above[1:] != above[:-1])[0]
    tc = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    rising = above[k + 1]
    return tc[rising], tc[~rising]


def segments(data):
    """Time span of each code, decoded from the dly levels."""
    half = data['vsup'] / 2
    code = ((data['d0'] > half) * 1 + (data['d1'] > half) * 2 + (data['d2'] > half) * 4).astype(int)
    spans = {}
    for k in CODES:
        where = np.nonzero(code == k)[0]
        if len(where) == 0:
            raise MeasureError('code %d never driven' % k)
        spans[k] = (data['time'][where[0]], data['time'][where[-1]])
    return spans


def window(span, period):
    """Three whole LO periods ending one period before the code changes."""
    start, end = span
    if end - start < 5 * period:
        raise MeasureError('segment of %.3g s is shorter than five LO periods' % (end - start))
    return end - 4 * period, end - period


def pulses(rises, falls, w0, w1):
    out = []
    for r in rises[(rises >= w0) & (rises < w1)]:
        later = falls[falls > r]
        if len(later) == 0:
            raise MeasureError('pulse at %.4g s never ends' % r)
        out.append((r, later[0]))
    return out


def separations(wide, w0, w1, period):
    """Rise of each next phase minus fall of the phase before it, at the Vth crossings of full pulses."""
    seps = []
    for j in range(4):
        falls = np.array([f for r, f in wide[j]])
        rises = np.array([r for r, f in wide[(j + 1) % 4]])
        for f in falls[(falls >= w0) & (falls < w1)]:
            if len(rises) == 0:
                raise MeasureError('phase %d never rises' % ((j + 1) % 4))
            r = rises[np.argmin(np.abs(rises - f))]
            if abs(r - f) > period / 4:
                raise MeasureError('phase %d has no rise near the fall of phase %d at %.4g s'
                                   % ((j + 1) % 4, j, f))
            seps.append(r - f)
    if not seps:
        raise MeasureError('no adjacent edges in the window')
    return np.array(seps)


def edge_times(t, v, vdd, w0, w1):
    """Worst 10-90% rise and fall time in the window."""
    r10, f10 = crossings(t, v, 0.1 * vdd)
    r90, f90 = crossings(t, v, 0.9 * vdd)
    rise = [r - r10[r10 < r][-1] for r in r90[(r90 >= w0) & (r90 < w1)] if np.any(r10 < r)]
    fall = [f - f90[f90 < f][-1] for f in f10[(f10 >= w0) & (f10 < w1)] if np.any(f90 < f)]
    if not rise or not fall:
        raise MeasureError('no full edges in the window')
    return max(rise), max(fall)


def nearest(starts, events, w0, w1, limit):
    """Signed time from each start in the window to the nearest event."""
    out = []
    for s in starts[(starts >= w0) & (starts < w1)]:
        if len(events) == 0:
            raise MeasureError('no events to match')
        e = events[np.argmin(np.abs(events - s))]
        if abs(e - s) > limit:
            raise MeasureError('no event within %.3g s of %.4g s' % (limit, s))
        out.append(e - s)
    if not out:
        raise MeasureError('no start edges in the window')
    return np.array(out)


def following(starts, events, w0, w1, limit):
    """Delay from each start in the window to the first event after it."""
    out = []
    for s in starts[(starts >= w0) & (starts < w1)]:
        later = events[events > s]
        if len(later) == 0 or later[0] - s > limit:
            raise MeasureError('no event within %.3g s after %.4g s' % (limit, s))
        out.append(later[0] - s)
    if not out:
        raise MeasureError('no start edges in the window')
    return np.array(out)


def analyse(data):
    t = data['time']
    vdd = float(np.median(data['vsup']))
    vth = float(np.median(data['vthn']))
    period = 1e-9 / float(np.median(data['fghz']))
    chosen = int(round(float(np.median(data['codesel']))))
    if not 0.2 < vth < 0.9 * vdd or chosen not in CODES:
        raise MeasureError('Vth %.3g V or code %d out of range' % (vth, chosen))
    spans = segments(data)
    figures = {'vth_v': vth, 'chosen_code': chosen}

    edges = [crossings(t, data['g%d' % j], vth) for j in range(4)]
    for k in CODES:
        w0, w1 = window(spans[k], period)
        widths, slivers, missing, wide = [], 0, 0, []
        for j in range(4):
            # pulses from around the window, so that each fall in it has both neighbours
            found = pulses(*edges[j], w0 - period, w1 + period / 2)
            wide.append([(r, f) for r, f in found if f - r >= period / 8])
            inside = [f - r for r, f in wide[j] if w0 <= r < w1]
            slivers += sum(1 for r, f in found if f - r < period / 8 and w0 <= r < w1)
            missing += max(0, 3 - len(inside))
            if not inside:
                raise MeasureError('code %d: phase %d has no pulse' % (k, j))
            figures['code%d_g%d_width_ps' % (k, j)] = 1e12 * np.mean(inside)
            widths += inside
        figures['code%d_width_ps' % k] = 1e12 * np.mean(widths)
        figures['code%d_slivers' % k] = slivers
        figures['code%d_missing' % k] = missing
        seps = separations(wide, w0, w1, period)
        figures['code%d_overlap_ps' % k] = -1e12 * seps.min()
        figures['code%d_gap_ps' % k] = 1e12 * seps.max()
        ckr_fall = crossings(t, data['ckr'], vdd / 2)[1]
        ckdn_rise = crossings(t, data['ckdn'], vdd / 2)[0]
        figures['code%d_delay_ps' % k] = 1e12 * nearest(ckr_fall, ckdn_rise, w0, w1, period / 4).mean()

    w0, w1 = window(spans[chosen], period)
    for name in ['overlap_ps', 'gap_ps', 'width_ps']:
        figures[name] = figures['code%d_%s' % (chosen, name)]
    rises, falls = zip(*[edge_times(t, data['g%d' % j], vdd, w0, w1) for j in range(4)])
    figures['gate_rise_ps'] = 1e12 * max(rises)
    figures['gate_fall_ps'] = 1e12 * max(falls)

    ck_r, ck_f = crossings(t, data['ck'], vdd / 2)
    ckb_r, ckb_f = crossings(t, data['ckb'], vdd / 2)
    cross = np.concatenate([nearest(ck_r, ckb_f, w0, w1, period / 8), nearest(ck_f, ckb_r, w0, w1, period / 8)])
    figures['crossing_error_ps'] = 1e12 * cross[np.argmax(np.abs(cross))]
    high_ck = following(ck_r, ck_f, w0, w1, period / 2)
    high_ckb = following(ckb_r, ckb_f, w0, w1, period / 2)
    figures['ck_duty_pct'] = 100 * high_ck.mean() / (period / 2)
    figures['ckb_duty_pct'] = 100 * high_ckb.mean() / (period / 2)

    figures['replica_delay_ps'] = 1e12 * following(ck_r, crossings(t, data['ckr'], vdd / 2)[0], w0, w1, period / 2).mean()
    slave = np.sort(np.concatenate(crossings(t, data['di'], vdd / 2) + crossings(t, data['dib'], vdd / 2)))
    master = np.sort(np.concatenate(crossings(t, data['dq'], vdd / 2) + crossings(t, data['dqb'], vdd / 2)))
    delays = np.concatenate([following(crossings(t, data['ckr'], vdd / 2)[0], slave, w0, w1, period / 4),
                             following(crossings(t, data['ckbr'], vdd / 2)[0], master, w0, w1, period / 4)])
    figures['divider_delay_ps'] = 1e12 * delays.mean()
    inside = (t >= w0) & (t <= w1)
    figures['lochain_ma'] = 1e3 * np.trapezoid(data['idd'][inside], t[inside]) / (t[inside][-1] - t[inside][0])
    return figures


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get('SIGNOFF_DIR', '.'), 'pulsegen.txt')
    try:
        figures = analyse(load(path))
    except (OSError, MeasureError) as err:
        print('pulsegen_check: %s' % err, file=sys.stderr)
        return 1
    for name, value in figures.items():
        print('%s = %.6g' % (name, value))
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
