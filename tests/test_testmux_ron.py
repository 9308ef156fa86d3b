import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "testmux_ron.py"

spec = importlib.util.spec_from_file_location("testmux_ron", SCRIPT)
testmux_ron = importlib.util.module_from_spec(spec)
spec.loader.exec_module(testmux_ron)

PERIOD = 100e-9
VDD = 1.8
I_FORCE = 200e-6
I_METER = 10e-9
V_BASEBAND = 0.1


def state_values(state, r_pads, r_direct, i_force=I_FORCE, leak=4e-6):
    phase, side = state % 4, state // 4
    baseband = (phase + 2 * side) % 4
    i_switch = i_force - leak
    values = {"v(vdd)": VDD, "v(tm)": VDD, "i(vforce)": i_force, "i(vmeter)": I_METER,
              "i(vreturn)": i_switch + I_METER, "v(sb)": V_BASEBAND, "v(sa)": V_BASEBAND + i_force * r_pads}
    for k in range(4):
        values[f"v(hold{k})"] = VDD if k == phase else 0.0
        values[f"v(bsel{k})"] = VDD if k == baseband else 0.0
        values[f"v(xdut.bb{k})"] = V_BASEBAND if k == baseband else 0.0
    for s in range(2):
        values[f"v(rsel{s})"] = VDD if s == side else 0.0
    values["v(rfp)"] = V_BASEBAND + i_switch * r_direct if side == 0 else 0.0
    values["v(rfn)"] = V_BASEBAND + i_switch * r_direct if side == 1 else 0.0
    return values


def write_table(path, r_pads, r_direct, strobes=8, swap_sense=False, stuck=None, **kwargs):
    """Eight flat states, each ended by a strobe, sampled sparsely as a simulator would."""
    names = testmux_ron.COLUMNS
    rows = []
    for state in range(strobes + 1):
        held = state % 8 if stuck is None else stuck
        values = state_values(held, r_pads[held], r_direct[held], **kwargs)
        if swap_sense:
            values["v(sa)"], values["v(sb)"] = values["v(sb)"], values["v(sa)"]
        for offset in (1e-9, 49e-9, 51e-9, 99e-9):
            time = state * PERIOD + offset
            if state == strobes and offset > 5e-9:
                break
            strobe = VDD if state > 0 and offset < PERIOD / 2 else 0.0
            row = dict(values, time=time)
            row["v(strobe)"] = strobe
            rows.append(row)
    with open(path, "w") as file:
        file.write(" ".join(names) + "\n")
        for row in rows:
            file.write(" ".join(f"{row[name]:.10e}" for name in names) + "\n")
    return path


def run_script(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def figures(output):
    pairs = (line.split(" = ") for line in output.splitlines())
    return {name: float(value) for name, value in pairs}


# known answer
def test_known_case_reads_two_percent():
    result = run_script(CASES / "testmux_known.dat")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["ron_error_pct"] == pytest.approx(2.0, abs=1e-3)
    assert values["ron_pads_xp_bb0"] == pytest.approx(51.0, abs=1e-3)
    assert values["ron_direct_xp_bb0"] == pytest.approx(50.0, abs=1e-3)
    assert values["ron_pads_xn_bb1"] == pytest.approx(51.0, abs=1e-3)
    assert len([name for name in values if name.startswith("ron_direct_")]) == 8


def test_known_case_matches_its_generator(tmp_path):
    written = write_table(tmp_path / "known.dat", [51.0] * 8, [50.0] * 8)
    assert written.read_text() == (CASES / "testmux_known.dat").read_text()


def test_names_follow_sequence(tmp_path):
    r_pads = [40.0 + k for k in range(8)]
    results = testmux_ron.measure(testmux_ron.read_table(write_table(tmp_path / "t.dat", r_pads, r_pads)))
    assert [name for name, *_ in results] == ["xp_bb0", "xp_bb1", "xp_bb2", "xp_bb3",
                                              "xn_bb2", "xn_bb3", "xn_bb0", "xn_bb1"]
    assert [round(r, 6) for _, r, _, _ in results] == r_pads


def test_force_current_read_from_data(tmp_path):
    path = write_table(tmp_path / "t.dat", [51.0] * 8, [50.0] * 8, i_force=100e-6, leak=2e-6)
    results = testmux_ron.measure(testmux_ron.read_table(path))
    assert results[0][1] == pytest.approx(51.0, rel=1e-6)
    assert results[0][2] == pytest.approx(50.0, rel=1e-6)


def test_swapped_sense_pads_read_far_off(tmp_path):
    path = write_table(tmp_path / "t.dat", [50.0] * 8, [50.0] * 8, swap_sense=True)
    results = testmux_ron.measure(testmux_ron.read_table(path))
    assert max(error for *_, error in results) == pytest.approx(200.0, abs=1e-3)


# worst switch
@pytest.mark.parametrize("worst", [0, 7])
def test_worst_switch_in_either_order(tmp_path, worst):
    r_pads = [50.5] * 8
    r_pads[worst] = 52.5
    r_pads[7 - worst] = 51.0
    result = run_script(write_table(tmp_path / "t.dat", r_pads, [50.0] * 8))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["ron_error_pct"] == pytest.approx(5.0, abs=1e-3)


def test_low_reading_counts_as_error(tmp_path):
    r_pads = [50.0] * 8
    r_pads[3] = 47.0
    results = testmux_ron.measure(testmux_ron.read_table(write_table(tmp_path / "t.dat", r_pads, [50.0] * 8)))
    assert max(error for *_, error in results) == pytest.approx(6.0, abs=1e-3)


# inputs that must fail
def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path / "absent.dat")
    assert result.returncode != 0
    assert "ron_error_pct" not in result.stdout


@pytest.mark.parametrize("case", ["testmux_garbled.dat", "testmux_short_row.dat", "testmux_no_columns.dat"])
def test_garbled_case_fails(case):
    result = run_script(CASES / case)
    assert result.returncode != 0
    assert "ron_error_pct" not in result.stdout


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.raises(testmux_ron.MeasurementError):
        testmux_ron.read_table(path)


def test_too_few_strobes_fail(tmp_path):
    path = write_table(tmp_path / "t.dat", [50.0] * 8, [50.0] * 8, strobes=7)
    with pytest.raises(testmux_ron.MeasurementError, match="7 strobes"):
        testmux_ron.measure(testmux_ron.read_table(path))


def test_stuck_sequencer_fails(tmp_path):
    path = write_table(tmp_path / "t.dat", [50.0] * 8, [50.0] * 8, stuck=0)
    with pytest.raises(testmux_ron.MeasurementError, match="state 1"):
        testmux_ron.measure(testmux_ron.read_table(path))


def test_no_switch_current_fails(tmp_path):
    path = write_table(tmp_path / "t.dat", [50.0] * 8, [50.0] * 8, leak=I_FORCE)
    with pytest.raises(testmux_ron.MeasurementError, match="switch"):
        testmux_ron.measure(testmux_ron.read_table(path))
