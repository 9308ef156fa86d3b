import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import gate_edges  # noqa: E402
from tones import MeasureError  # noqa: E402

FLO = 698e6
STEP = 1e-12
VDD = 1.62


def gate_run(rise, fall, periods=16):
    """Four 25% gate pulses with straight edges, rail to rail, rise and fall from 0 to 100%."""
    time = np.arange(int(round(periods / FLO / STEP))) * STEP
    period = 1 / FLO
    run = {"time": time, "vsup": np.full_like(time, VDD)}
    for k in range(4):
        local = np.mod(time - k * period / 4, period)
        up = np.clip(local / rise, 0, 1)
        down = np.clip((period / 4 + fall - local) / fall, 0, 1)
        run[f"g{k}"] = VDD * np.minimum(up, down)
    return run


def test_straight_edges_read_four_fifths():
    figures = gate_edges.gate_edges(gate_run(50e-12, 40e-12), FLO)
    for rise, fall in figures.values():
        assert rise == pytest.approx(40e-12, abs=0.5e-12)
        assert fall == pytest.approx(32e-12, abs=0.5e-12)


def test_short_run_is_refused():
    with pytest.raises(MeasureError):
        gate_edges.gate_edges(gate_run(50e-12, 40e-12, periods=6), FLO)


def test_gate_that_never_rises_is_refused():
    run = gate_run(50e-12, 40e-12)
    run["g2"] = np.zeros_like(run["time"])
    with pytest.raises(MeasureError):
        gate_edges.gate_edges(run, FLO)
