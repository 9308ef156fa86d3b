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


def chain_run(gap=0.0, ck_swing=1.0, ckb_swing=1.0, periods=16, edge=40e-12):
    """Four gate phases with a gap at Vth (half swing) between neighbours, and ck, ckb square waves."""
    time = np.arange(int(round(periods / FLO / STEP))) * STEP
    period = 1 / FLO
    run = {"time": time, "vsup": np.full_like(time, VDD), "vthn": np.full_like(time, VDD / 2)}
    for k in range(4):
        start = k * period / 4 + gap / 2
        width = period / 4 - gap
        local = np.mod(time - start + edge / 2, period)
        rise = np.clip(local / edge, 0, 1)
        fall = np.clip((width + edge - local) / edge, 0, 1)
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
