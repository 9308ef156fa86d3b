import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lochain_check  # noqa: E402
from tones import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FLO = 698e6
STEP = 1e-12
VDD = 1.8


def chain_run(gap=0.0, ck_swing=1.0, ckb_swing=1.0, periods=16, edge=40e-12, fall_edge=None, slow_gate=None):
    """Four gate phases with a gap at Vth (half swing) between neighbours, and ck, ckb square waves.

    Edges are linear ramps from 0 to VDD, so 10 to 90% takes 0.8 of a ramp. The gate slow_gate, if
    given, rises in twice the ramp.
    """
    time = np.arange(int(round(periods / FLO / STEP))) * STEP
    period = 1 / FLO
    fall_edge = edge if fall_edge is None else fall_edge
    run = {"time": time, "vsup": np.full_like(time, VDD), "vthn": np.full_like(time, VDD / 2)}
    for k in range(4):
        rise_edge = 2 * edge if k == slow_gate else edge
        start = k * period / 4 + gap / 2
        width = period / 4 - gap
        local = np.mod(time - start + rise_edge / 2, period)
        rise = np.clip(local / rise_edge, 0, 1)
        fall = np.clip((width + rise_edge / 2 + fall_edge / 2 - local) / fall_edge, 0, 1)
        run[f"g{k}"] = VDD * np.minimum(rise, fall)
    clock = np.mod(time * 2 * FLO, 1) < 0.5
    run["ck"] = VDD * ck_swing * clock
    run["ckb"] = VDD * ckb_swing * ~clock
    return run


def test_known_gap_and_full_swing():
    figures = lochain_check.chain_figures(chain_run(gap=5e-12), FLO)
    assert figures["gap_min_ps"] == pytest.approx(5.0, abs=0.2)
    assert figures["gap_max_ps"] == pytest.approx(5.0, abs=0.2)
    assert figures["swing_pct"] == pytest.approx(100.0, abs=0.1)
    assert figures["pulse_faults"] == 0


def test_overlap_is_negative():
    figures = lochain_check.chain_figures(chain_run(gap=-8e-12), FLO)
    assert figures["gap_min_ps"] == pytest.approx(-8.0, abs=0.2)


def test_lower_swing_is_kept_both_ways():
    first = lochain_check.chain_figures(chain_run(ck_swing=0.5, ckb_swing=0.9), FLO)
    second = lochain_check.chain_figures(chain_run(ck_swing=0.9, ckb_swing=0.5), FLO)
    assert first["swing_pct"] == pytest.approx(50.0, abs=0.1)
    assert second["swing_pct"] == pytest.approx(50.0, abs=0.1)


def test_edges_known_in_both_orders():
    slow_rise = lochain_check.chain_figures(chain_run(edge=50e-12, fall_edge=30e-12), FLO)
    slow_fall = lochain_check.chain_figures(chain_run(edge=30e-12, fall_edge=50e-12), FLO)
    assert slow_rise["rise_ps"] == pytest.approx(40.0, abs=0.5)
    assert slow_rise["fall_ps"] == pytest.approx(24.0, abs=0.5)
    assert slow_fall["rise_ps"] == pytest.approx(24.0, abs=0.5)
    assert slow_fall["fall_ps"] == pytest.approx(40.0, abs=0.5)
    assert slow_rise["edge_ps"] == pytest.approx(40.0, abs=0.5)
    assert slow_fall["edge_ps"] == pytest.approx(40.0, abs=0.5)


@pytest.mark.parametrize("gate", [0, 3])
def test_slowest_gate_is_kept(gate):
    figures = lochain_check.chain_figures(chain_run(edge=30e-12, slow_gate=gate), FLO)
    assert figures["rise_ps"] == pytest.approx(48.0, abs=0.5)
    assert figures["fall_ps"] == pytest.approx(24.0, abs=0.5)


def test_gate_short_of_full_swing_fails():
    run = chain_run()
    run["g1"] = 0.85 * run["g1"]
    with pytest.raises(MeasureError):
        lochain_check.chain_figures(run, FLO)


def test_short_run_fails():
    with pytest.raises(MeasureError):
        lochain_check.chain_figures(chain_run(periods=6), FLO)


def test_stuck_gate_fails():
    run = chain_run()
    run["g2"] = np.zeros_like(run["time"])
    with pytest.raises(MeasureError):
        lochain_check.chain_figures(run, FLO)


def write_table(path, run, names):
    columns = ["time"] + names
    rows = np.column_stack([run[name] for name in columns])
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")


def run_command(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_FLO=str(FLO))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "lochain_check.py")],
                          env=environment, capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    write_table(tmp_path / "lochain.txt", chain_run(gap=3e-12), ["vsup", "vthn", "g0", "g1", "g2", "g3", "ck", "ckb"])
    result = run_command(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.split("\n") if " = " in line)
    assert float(printed["gap_min_ps"]) == pytest.approx(3.0, abs=0.2)


def test_missing_column_fails(tmp_path):
    write_table(tmp_path / "lochain.txt", chain_run(), ["vsup", "vthn", "g0", "g1", "g2", "g3", "ck"])
    assert run_command(tmp_path).returncode != 0


@pytest.mark.parametrize("name", ["lochain_garbled.txt", None])
def test_garbled_or_missing_file_fails(tmp_path, name):
    if name:
        (tmp_path / "lochain.txt").write_text((CASES / name).read_text())
    assert run_command(tmp_path).returncode != 0
