import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, 'benches'))
import pulsegen_check  # noqa: E402

CASES = os.path.join(ROOT, 'tests', 'cases')
SCRIPT = os.path.join(ROOT, 'benches', 'pulsegen_check.py')

VDD = 1.8
VTH = 0.6
PERIOD = 2000.0
QUARTER = PERIOD / 4
START = 4 * PERIOD
SEGMENT = 6 * PERIOD
STEP = 4.0
GATE_RAMP = 40.0
CLOCK_RAMP = 20.0
REPLICA = 250.0
DIVIDER = 100.0


def tau(code):
    return 20.0 + 10.0 * min(code, 5)


def code_at(time):
    return 0 if time < START else min(7, int((time - START) // SEGMENT))


def wave(grid, events, ramp):
    """Piecewise-linear 0/VDD wave crossing frac*VDD at each event time."""
    points = [(grid[0], 0.0 if sorted(events)[0][1] else VDD)]
    for when, rising, frac in sorted(events):
        begin = when - ramp * (frac if rising else 1 - frac)
        low, high = (0.0, VDD) if rising else (VDD, 0.0)
        points += [(begin, low), (begin + ramp, high)]
    points.append((grid[-1], points[-1][1]))
    times, values = zip(*points)
    return np.interp(grid, times, values)


def toggles(times, level=0.5):
    return [(t, k % 2 == 0, level) for k, t in enumerate(times)]


def make_case(path, offsets, chosen=2, sliver=False):
    """Gate j of code k rises tau(k) + offsets[j] ps after gate j-1 falls."""
    grid = np.arange(0.0, START + 8 * SEGMENT + STEP / 2, STEP)
    periods = int(grid[-1] // PERIOD)
    gates = [[] for _ in range(4)]
    for n in range(1, periods):
        code = code_at(n * PERIOD)
        for j in range(4):
            rise = n * PERIOD + j * QUARTER + tau(code) + offsets[j]
            fall = n * PERIOD + (j + 1) * QUARTER
            gates[j] += [(rise, True, VTH / VDD), (fall, False, VTH / VDD)]
    if sliver:
        mid = START + 2 * SEGMENT + 4 * PERIOD + 1.6 * QUARTER
        gates[3] += [(mid, True, VTH / VDD), (mid + 30, False, VTH / VDD)]

    half = PERIOD / 2
    ck_up = [m * half for m in range(1, 2 * periods)]
    ck = toggles([t for u in ck_up for t in (u, u + 0.48 * half)])
    ckb = toggles([t for u in ck_up for t in (u + 0.48 * half - 4, u + half + 6)][:-1])
    shift = lambda events, d: [(t + d, r, f) for t, r, f in events]
    ckdn = [(t + REPLICA + tau(code_at(t)), not r, f) for t, r, f in ck]
    di = toggles(sorted([m * half + REPLICA + DIVIDER for m in range(2, 2 * periods)]))
    dq = toggles(sorted([m * half + 0.48 * half - 4 + REPLICA + DIVIDER for m in range(2, 2 * periods)]))

    columns = {
        'vsup': np.full(len(grid), VDD), 'vthn': np.full(len(grid), VTH),
        'codesel': np.full(len(grid), float(chosen)), 'fghz': np.full(len(grid), 1e3 / PERIOD),
        'd0': np.zeros(len(grid)), 'd1': np.zeros(len(grid)), 'd2': np.zeros(len(grid)),
        'idd': np.full(len(grid), 1e-3),
    }
    codes = np.array([code_at(t) for t in grid])
    for b in range(3):
        columns['d%d' % b] = VDD * ((codes >> b) & 1)
    for j in range(4):
        columns['g%d' % j] = wave(grid, gates[j], GATE_RAMP)
    columns['ck'] = wave(grid, ck, CLOCK_RAMP)
    columns['ckb'] = wave(grid, ckb, CLOCK_RAMP)
    columns['ckr'] = wave(grid, shift(ck, REPLICA), CLOCK_RAMP)
    columns['ckbr'] = wave(grid, shift(ckb, REPLICA), CLOCK_RAMP)
    columns['ckdn'] = wave(grid, ckdn, CLOCK_RAMP)
    columns['di'] = wave(grid, di, CLOCK_RAMP)
    columns['dib'] = VDD - columns['di']
    columns['dq'] = wave(grid, dq, CLOCK_RAMP)
    columns['dqb'] = VDD - columns['dq']
    names = ['time'] + pulsegen_check.COLUMNS
    table = np.column_stack([grid * 1e-12] + [columns[n] for n in pulsegen_check.COLUMNS])
    np.savetxt(path, table, header=' '.join(names), comments='', fmt='%.9e')
    return path


@pytest.fixture(scope='module')
def figures(tmp_path_factory):
    path = make_case(str(tmp_path_factory.mktemp('pg') / 'pulsegen.txt'), (5, -27, 0, 3))
    return pulsegen_check.analyse(pulsegen_check.load(path))


def test_widths_follow_the_code(figures):
    for k in range(8):
        assert figures['code%d_width_ps' % k] == pytest.approx(QUARTER - tau(k) + 19 / 4, abs=0.05)
        assert figures['code%d_g1_width_ps' % k] == pytest.approx(QUARTER - tau(k) + 27, abs=0.05)
        assert figures['code%d_slivers' % k] == 0
        assert figures['code%d_missing' % k] == 0


def test_overlap_positive_and_gap(figures):
    assert figures['code0_overlap_ps'] == pytest.approx(27 - 20, abs=0.05)
    assert figures['code0_gap_ps'] == pytest.approx(20 + 5, abs=0.05)
    assert figures['code5_overlap_ps'] == pytest.approx(27 - 70, abs=0.05)
    assert figures['chosen_code'] == 2
    assert figures['overlap_ps'] == pytest.approx(27 - 40, abs=0.05)
    assert figures['gap_ps'] == pytest.approx(40 + 5, abs=0.05)


def test_worst_found_in_either_order(tmp_path):
    figures = pulsegen_check.analyse(pulsegen_check.load(make_case(str(tmp_path / 'p.txt'), (-27, 5, 3, 0))))
    assert figures['code0_overlap_ps'] == pytest.approx(7, abs=0.05)
    assert figures['code0_gap_ps'] == pytest.approx(25, abs=0.05)


def test_edges_clocks_and_delays(figures):
    assert figures['gate_rise_ps'] == pytest.approx(0.8 * GATE_RAMP, abs=0.05)
    assert figures['gate_fall_ps'] == pytest.approx(0.8 * GATE_RAMP, abs=0.05)
    assert figures['vth_v'] == pytest.approx(VTH)
    for k in range(8):
        assert figures['code%d_delay_ps' % k] == pytest.approx(tau(k), abs=0.05)
    assert figures['replica_delay_ps'] == pytest.approx(REPLICA, abs=0.05)
    assert figures['divider_delay_ps'] == pytest.approx(DIVIDER, abs=0.05)
    assert figures['ck_duty_pct'] == pytest.approx(48.0, abs=0.01)
    assert figures['ckb_duty_pct'] == pytest.approx(53.0, abs=0.01)
    assert figures['crossing_error_ps'] == pytest.approx(6.0, abs=0.05)
    assert figures['lochain_ma'] == pytest.approx(1.0, rel=1e-6)


def test_sliver_is_counted(tmp_path):
    figures = pulsegen_check.analyse(pulsegen_check.load(make_case(str(tmp_path / 'p.txt'), (5, -27, 0, 3), sliver=True)))
    assert figures['code2_slivers'] == 1
    assert figures['code1_slivers'] == 0


def run(path):
    return subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)


def test_prints_figures(tmp_path):
    result = run(make_case(str(tmp_path / 'p.txt'), (5, -27, 0, 3)))
    assert result.returncode == 0
    assert 'overlap_ps = -13' in result.stdout


@pytest.mark.parametrize('name', ['pulsegen_garbled.txt', 'pulsegen_short.txt', 'pulsegen_nocolumn.txt'])
def test_bad_input_fails(name):
    result = run(os.path.join(CASES, name))
    assert result.returncode != 0
    assert ' = ' not in result.stdout


def test_missing_file_fails(tmp_path):
    assert run(str(tmp_path / 'absent.txt')).returncode != 0


def test_missing_code_fails(tmp_path):
    path = make_case(str(tmp_path / 'p.txt'), (5, -27, 0, 3))
    data = pulsegen_check.load(path)
    data['d2'][:] = 0.0
    with pytest.raises(pulsegen_check.MeasureError):
        pulsegen_check.analyse(data)


def test_dead_phase_fails(tmp_path):
    path = make_case(str(tmp_path / 'p.txt'), (5, -27, 0, 3))
    data = pulsegen_check.load(path)
    data['g2'][:] = 0.0
    with pytest.raises(pulsegen_check.MeasureError):
        pulsegen_check.analyse(data)
