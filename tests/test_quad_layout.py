import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "quad.py"

sys.path.insert(0, str(ROOT / "layout"))
spec = importlib.util.spec_from_file_location("quad_layout", SCRIPT)
quad = importlib.util.module_from_spec(spec)
spec.loader.exec_module(quad)


def run(monkeypatch, tmp_path, *args):
    monkeypatch.setattr(sys, "argv", ["quad.py", str(tmp_path / "quad.gds"), *args])
    quad.main()


def test_solve_series_and_parallel():
    # 1 A into a: 2 Ohm to b, then 3 Ohm and 6 Ohm in parallel to ground
    voltages = quad.solve({("a", "b"): 0.5, ("b", "g"): 1 / 3, ("g", "b"): 1 / 6}, {"a": 1.0}, "g")
    assert voltages["b"] == pytest.approx(2.0)
    assert voltages["a"] == pytest.approx(4.0)


def test_mcons_alone(monkeypatch):
    # with ideal metal and vias only the mcons of the two source columns are left, in parallel
    mcons = quad.fit(quad.ROW_MARGIN, quad.SWITCH_W - quad.ROW_MARGIN, 170, 190)
    monkeypatch.setitem(quad.SHEET, "met1", 1e-9)
    monkeypatch.setitem(quad.SHEET, "met2", 1e-9)
    monkeypatch.setitem(quad.CUT, "via1", 1e-9)
    for side in (0, 1):
        assert quad.path_resistance(mcons, 0, side) == pytest.approx(quad.CUT["mcon"] / (2 * len(mcons)), rel=1e-3)


def test_vias_dominate_between_bounds():
    # the 16 via1 cuts of the two source columns in parallel bound the via share from below
    mcons = quad.fit(quad.ROW_MARGIN, quad.SWITCH_W - quad.ROW_MARGIN, 170, 190)
    ohm = quad.path_resistance(mcons, 2, 0)
    floor = quad.CUT["mcon"] / (2 * len(mcons)) + quad.CUT["via1"] / 16
    assert floor < ohm < 2 * floor


@pytest.mark.parametrize("values", [(0.5, 2.5), (2.5, 0.5)])
def test_worst_path_fails(monkeypatch, tmp_path, capsys, values):
    paths = iter(values * 4)
    monkeypatch.setattr(quad, "path_resistance", lambda mcons, block, side: next(paths))
    with pytest.raises(SystemExit) as stop:
        run(monkeypatch, tmp_path)
    assert stop.value.code == 1
    assert "path worst: 2.500 Ohm" in capsys.readouterr().out
    assert not (tmp_path / "quad.gds").exists()


def test_passing_layout_prints_every_path(monkeypatch, tmp_path, capsys):
    run(monkeypatch, tmp_path)
    lines = capsys.readouterr().out.splitlines()
    assert len([line for line in lines if line.startswith("path p") or line.startswith("path n")]) == 8
    assert (tmp_path / "quad.gds").stat().st_size > 0


def test_unwritable_output_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sys, "argv", ["quad.py", str(tmp_path / "missing" / "quad.gds")])
    with pytest.raises(Exception):
        quad.main()
