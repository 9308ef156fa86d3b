import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import startup  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8
PERIOD = 1e-9
STEP = 50e-12
STOP = 600e-9
RAMP = 100e-9
TAU = 50e-9


def supply(t):
    return VDD * min(t / RAMP, 1.0)


def common_mode(t, tau=TAU):
    # common mode rising after the ramp, with an LO ripple that averages out over whole periods
    level = 0.9 * (1 - math.exp(-max(t - RAMP, 0.0) / tau))
    return level + 0.05 * math.sin(2 * math.pi * t / PERIOD)


def clock(t, full_from, phase):
    high = (t / PERIOD + phase) % 1.0 < 0.5
    if t < full_from:
        return 0.9 + (0.3 if high else -0.3)
    return supply(t) if high else 0.0


def write_case(path, ck_from=150e-9, ckb_from=150e-9, tau=TAU):
    rows = ["time supply outp outn ck ckb"]
    count = int(round(STOP / STEP))
    for k in range(count + 1):
        t = k * STEP
        cm = common_mode(t, tau)
        rows.append(f"{t:.6e} {supply(t):.6e} {cm + 0.01:.6e} {cm - 0.01:.6e} "
                    f"{clock(t, ck_from, 0.0):.6e} {clock(t, ckb_from, 0.5):.6e}")
    path.write_text("\n".join(rows) + "\n")
    return path


def test_known_start_up(tmp_path):
    figures = startup.measure(startup.read_table(write_case(tmp_path / "known.data")), VDD)
    # 2% of 0.9 V is reached tau ln(50) after the ramp ends; the 8-period average lags by 4 ns
    expected_gm = (RAMP + TAU * math.log(50) + 4e-9 - 0.9 * RAMP) * 1e9
    assert figures["gm_ns"] == pytest.approx(expected_gm, abs=2.0)
    # the first whole period of full swing ends one period after 150 ns, counted from 90 ns
    assert figures["squarer_ns"] == pytest.approx(61.0, abs=0.1)
    assert figures["squarer_period_ps"] == pytest.approx(1000.0, rel=1e-3)
    assert figures["gm_cm_v"] == pytest.approx(0.9, rel=1e-3)


def test_slower_bias_doubles(tmp_path):
    fast = startup.measure(startup.read_table(write_case(tmp_path / "fast.data", tau=40e-9)), VDD)
    slow = startup.measure(startup.read_table(write_case(tmp_path / "slow.data", tau=80e-9)), VDD)
    assert slow["gm_ns"] - 14 == pytest.approx(2 * (fast["gm_ns"] - 14), rel=0.05)


@pytest.mark.parametrize("late", ["ck", "ckb"])
def test_later_output_sets_squarer_time(tmp_path, late):
    kwargs = {"ck_from": 150e-9, "ckb_from": 150e-9}
    kwargs[f"{late}_from"] = 250e-9
    figures = startup.measure(startup.read_table(write_case(tmp_path / "late.data", **kwargs)), VDD)
    assert figures["squarer_ns"] == pytest.approx(161.0, abs=0.1)


def test_unsettled_common_mode_fails(tmp_path):
    table = startup.read_table(write_case(tmp_path / "slow.data", tau=400e-9))
    with pytest.raises(startup.MeasurementError, match="not settled"):
        startup.measure(table, VDD)


def test_outputs_that_never_swing_fail(tmp_path):
    table = startup.read_table(write_case(tmp_path / "stuck.data", ck_from=1.0))
    with pytest.raises(startup.MeasurementError, match="rail to rail"):
        startup.measure(table, VDD)


@pytest.mark.parametrize("name", ["startup_garbled.data", "startup_columns.data",
                                  "startup_short_row.data", "startup_missing.data"])
def test_bad_input_fails(name):
    with pytest.raises(startup.MeasurementError):
        startup.read_table(CASES / name)
