import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent



def run_deck(bench, cells, tmp_path):
    """Run a bench deck with stand-in cells after its title line; figures as printed."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    deck = tmp_path / bench
    deck.write_text("\n".join([lines[0], cells] + lines[1:]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", done.stdout, re.MULTILINE):
        figures[name] = float(value)
    return figures


def stand_in_testmux(cxp, cxn):
    return (".subckt testmux xp xn bb0 bb1 bb2 bb3 fa sa fb sb rsel0 rsel1 bsel0 bsel1 bsel2 bsel3 vss\n"
            f"cxp xp vss {cxp}f\ncxn xn sa {cxn}f\ncbb bb0 vss 100p\n.ends")


def stand_in_mimarray(values):
    caps = "\n".join(f"c{k} bb{k} vss {value}p" for k, value in enumerate(values))
    return f".subckt mimarray bb0 bb1 bb2 bb3 vss\n{caps}\n.ends"


@pytest.mark.parametrize("cxp, cxn", [(2.0, 3.0), (3.0, 2.0)])
def test_testmux_cap_takes_the_worse_side(cxp, cxn, tmp_path):
    figures = run_deck("testmux_cap.sp", stand_in_testmux(cxp, cxn), tmp_path)
    assert figures["cxp_ff"] == pytest.approx(cxp, rel=1e-3)
    assert figures["cxn_ff"] == pytest.approx(cxn, rel=1e-3)
    assert figures["cx_ff"] == pytest.approx(3.0, rel=1e-3)


@pytest.mark.parametrize("values", [(100, 101, 99, 100), (99, 100, 100, 101)])
def test_mimarray_spread(values, tmp_path):
    figures = run_deck("mimarray_match.sp", stand_in_mimarray(values), tmp_path)
    for k, value in enumerate(values):
        assert figures[f"c_bb{k}_pf"] == pytest.approx(value, rel=1e-3)
    assert figures["spread_pct"] == pytest.approx(2.0, rel=1e-3)


def test_missing_cell_gives_no_figure(tmp_path):
    figures = run_deck("mimarray_match.sp", "* no mimarray", tmp_path)
    assert "spread_pct" not in figures
    figures = run_deck("testmux_cap.sp", "* no testmux", tmp_path)
    assert "cx_ff" not in figures
