import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "layout"))
spec = importlib.util.spec_from_file_location("mimarray", ROOT / "layout" / "mimarray.py")
mimarray = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mimarray)

KIT = {"met3": 0.05, "met4": 0.05, "met5": 0.03, "via3": 3.0, "via4": 0.4, "mimcc": 4.0}


def lone_units(cells, size=5):
    """A size x size grid holding only the given (row, column, net) units."""
    grid = [[None] * size for _ in range(size)]
    for row, column, net in cells:
        grid[row][column] = net
    return grid


def expected_path(grid, row, column, net):
    """Pin to unit by hand: trunk, bus run, bus via4, strap, unit vias."""
    columns = len(grid[0])
    places = mimarray.frame(columns, len(grid))
    bus_centre = places["bus_bottom"][net] + mimarray.BUS / 2
    trunk = KIT["met5"] * bus_centre / mimarray.STRAP
    bus = abs(column - columns // 2) * mimarray.PITCH / mimarray.BUS * 0.025
    via = KIT["via4"] / mimarray.via4_count(mimarray.STRAP, mimarray.BUS)
    unit_y = places["array_y"] + (row + 1.5) * mimarray.PITCH
    strap = KIT["met5"] * (unit_y - bus_centre) / mimarray.STRAP
    return trunk + bus + via + strap + mimarray.unit_resistance(net, KIT)


def test_kit_values_from_the_pdk():
    kit = mimarray.kit_resistances()
    assert kit["met4"] == pytest.approx(0.047)
    assert kit["met5"] == pytest.approx(0.029)
    assert kit["via4"] == pytest.approx(0.38)
    assert kit["mimcc"] == pytest.approx(4.5)


def test_garbled_tech_file_fails():
    with pytest.raises(ValueError):
        mimarray.kit_resistances(CASES / "magic_tech_garbled.tech")
    with pytest.raises(FileNotFoundError):
        mimarray.kit_resistances(CASES / "no_such.tech")


def test_lone_unit_path_by_hand():
    grid = lone_units([(4, 3, 1)])
    figures = mimarray.path_resistances(grid, KIT)[1]
    assert figures["worst"] == pytest.approx(expected_path(grid, 4, 3, 1), rel=1e-9)
    # one unit: every branch carries the whole current
    assert figures["effective"] == pytest.approx(figures["worst"], rel=1e-9)


@pytest.mark.parametrize("near, far", [((0, 2), (4, 0)), ((4, 0), (0, 2))])
def test_worst_is_the_farther_unit_in_either_order(near, far):
    grid = lone_units([(near[0], near[1], 2), (far[0], far[1], 2)])
    figures = mimarray.path_resistances(grid, KIT)[2]
    paths = [expected_path(grid, r, c, 2) for r, c in (near, far)]
    assert figures["worst"] == pytest.approx(max(paths), rel=1e-9)
    assert figures["effective"] < min(paths)
    assert figures["units"] == 2


@pytest.mark.parametrize("units", range(45, 61))
def test_every_count_is_centred_and_within_budget(units):
    kit = mimarray.kit_resistances()
    columns, rows = mimarray.choose_grid(units, kit)
    grid = mimarray.assign_units(columns, rows, units)
    for net, (x, y, count) in mimarray.centroids(grid).items():
        assert (x, y, count) == (0, 0, units)
    worst = max(v["worst"] for v in mimarray.path_resistances(grid, kit).values())
    assert worst <= mimarray.WORST_LIMIT


def test_every_full_row_interleaves_all_four():
    grid = mimarray.assign_units(21, 11, 55)
    for row in grid[1:-1]:
        assert set(row) - {None} == {0, 1, 2, 3}


def test_bad_grids_fail():
    with pytest.raises(ValueError):
        mimarray.assign_units(20, 11, 55)
    with pytest.raises(ValueError):
        mimarray.assign_units(13, 11, 55)


def test_over_budget_fails_before_drawing(tmp_path, monkeypatch):
    monkeypatch.setattr(mimarray, "WORST_LIMIT", 1.0)
    out = tmp_path / "mimarray.gds"
    assert mimarray.main(["mimarray.py", str(out)]) == 1
    assert not out.exists()
