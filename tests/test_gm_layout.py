import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "gm.py"

sys.path.insert(0, str(ROOT / "layout"))
import kit  # noqa: E402

spec = importlib.util.spec_from_file_location("gm_layout", SCRIPT)
gm = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gm)

db = pytest.importorskip("klayout.db")


def test_plate_of_the_drawn_coupling_capacitor():
    # 12.8 x 12.4 um of met3: 158.72 um2 at 12.37 aF/um2 and 50.4 um of edge at 40.99 aF/um
    assert gm.plate_size(12000) == pytest.approx((12.8, 12.4))
    assert gm.plate_fF(12000) == pytest.approx(158.72 * 12.37e-3 + 50.4 * 40.99e-3, rel=1e-9)


def test_plate_splits_into_area_and_edge(monkeypatch):
    monkeypatch.setattr(gm, "MET3_EDGE", 0.0)
    assert gm.plate_fF(2000) == pytest.approx(2.8 * 2.4 * 12.37e-3)
    monkeypatch.setattr(gm, "MET3_EDGE", 40.99e-3)
    monkeypatch.setattr(gm, "MET3_AREA", 0.0)
    assert gm.plate_fF(2000) == pytest.approx(2 * (2.8 + 2.4) * 40.99e-3)


def test_halves_mirror_and_ports_are_labelled(monkeypatch, tmp_path, capsys):
    path = tmp_path / "gm.gds"
    monkeypatch.setattr(sys, "argv", ["gm.py", str(path)])
    gm.main()
    assert "4.03 fF to substrate each" in capsys.readouterr().out
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    mirror = db.Trans(db.Trans.M90)
    for name in ("polyres", "rpm"):
        region = db.Region(top.shapes(layout.layer(*kit.LAYERS[name])))
        assert not region.is_empty()
        assert (region ^ region.transformed(mirror)).is_empty()
    # the coupling capacitors mirror exactly; the cross capacitors sit on their own gate tracks
    plates = [box for box in db.Region(top.shapes(layout.layer(*kit.LAYERS["capm"]))).each()
              if box.bbox().width() == gm.CC_SIDE]
    assert len(plates) == 4
    assert {p.bbox().transformed(mirror) for p in plates} == {p.bbox() for p in plates}
    labels = {shape.text_string for layer in ("met1_pin", "met2_pin", "met4_pin")
              for shape in top.shapes(layout.layer(*kit.LAYERS[layer])).each() if shape.is_text()}
    assert labels == {"xp", "xn", "outp", "outn", "vdd", "vss"}
