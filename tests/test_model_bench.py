import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import agreement  # noqa: E402
import blocks  # noqa: E402
import tones  # noqa: E402

FLO = 698e6
STEP = 25e-12


def gates(intervals, flo=FLO, periods=16, edge=40e-12, vdd=1.8):
    """Trapezoid gates crossing half swing at the given [start, end] times in LO periods."""
    time = np.arange(0, periods / flo, 1e-12)
    period = 1 / flo
    columns = {"time": time, "vthn": np.zeros_like(time), "vsup": np.full_like(time, vdd)}
    for k, (start, end) in enumerate(intervals):
        local = np.mod(time - start * period + edge / 2, period)
        width = (end - start) * period
        rise = np.clip(local / edge, 0, 1)
        fall = np.clip((width + edge / 2 - local) / edge + 0.5, 0, 1)
        columns[f"g{k}"] = vdd * np.minimum(rise, fall)
    return columns


def test_gate_intervals_known_answer():
    wanted = [[0.0, 0.25], [0.26, 0.5], [0.49, 0.76], [0.75, 1.01]]
    found = blocks.gate_intervals(gates(wanted), FLO)
    assert np.allclose(found, wanted, atol=2e-3)


def test_gate_intervals_count_from_gate_zero():
    shifted = [[0.3, 0.55], [0.55, 0.8], [0.8, 1.05], [1.05, 1.3]]
    found = blocks.gate_intervals(gates(shifted), FLO)
    assert np.allclose(found, [[0.0, 0.25], [0.25, 0.5], [0.5, 0.75], [0.75, 1.0]], atol=2e-3)


def test_gate_edges_at_half_way_from_vth_to_vdd():
    columns = gates([[0.0, 0.25], [0.25, 0.5], [0.5, 0.75], [0.75, 1.0]], edge=100e-12)
    columns["vthn"] = np.full_like(columns["time"], 0.45)
    found = blocks.gate_intervals(columns, FLO)
    # level 1.125 V is 12.5 ps past half swing on each 100 ps edge: each gate is 25 ps shorter
    assert found[1][1] - found[1][0] == pytest.approx(0.25 - 25e-12 * FLO, abs=1e-3)


def test_gate_that_never_toggles_fails():
    columns = gates([[0.0, 0.25], [0.25, 0.5], [0.5, 0.75], [0.75, 1.0]])
    columns["g2"] = np.zeros_like(columns["time"])
    with pytest.raises(tones.MeasureError):
        blocks.gate_intervals(columns, FLO)


def test_polynomial_fit_known_answer_and_sign():
    amplitudes = np.array(blocks.GM_AMPLITUDES)
    for a1, a3 in ((-5.0, 11.0), (5.0, -11.0), (-5.0, -4.0)):
        gains = (a1 + 0.75 * a3 * amplitudes ** 2) * np.exp(1j * 0.3)
        first, third = blocks.fit_polynomial(amplitudes, gains)
        assert first == pytest.approx(abs(a1), rel=1e-9)
        assert third == pytest.approx(a3 * math.copysign(1, a1), rel=1e-9)


def test_polynomial_fit_needs_three_amplitudes():
    with pytest.raises(tones.MeasureError):
        blocks.fit_polynomial([0.1, 0.2], [1.0, 0.9])


def test_echoed_value_missing_repeated_or_garbled_fails():
    assert blocks.echoed("x\ncp_ff = 43.4\n", "cp_ff") == pytest.approx(43.4)
    for text in ("cp_ff = \n", "nothing\n", "cp_ff = 1\ncp_ff = 2\n", "cp_ff = nan\n"):
        with pytest.raises(tones.MeasureError):
            blocks.echoed(text, "cp_ff")


def test_corner_needs_its_environment(tmp_path):
    with pytest.raises(tones.MeasureError):
        blocks.Corner({"SIGNOFF_DIR": str(tmp_path)})
    header = tmp_path / "header.spice"
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header),
                   "SIGNOFF_FLO": "698e6", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    with pytest.raises(tones.MeasureError):
        blocks.Corner(environment)
    header.write_text("* header\n")
    assert blocks.Corner(environment).flo == 698e6


def tone_run(centre_phase, offset, tone_gain, leak=0.0, flo=FLO):
    stop = agreement.SETTLE + agreement.WINDOW + 2 * STEP
    time = np.arange(int(round(stop / STEP))) * STEP
    emf = 0.01 * np.cos(2 * np.pi * flo * time + centre_phase) + 0.01 * np.cos(2 * np.pi * (flo + offset) * time)
    out = 0.04 * np.cos(2 * np.pi * flo * time + centre_phase + 2.0)
    out += 0.04 * tone_gain * np.cos(2 * np.pi * (flo + offset) * time + 1.0)
    out += leak * np.cos(2 * np.pi * flo * time + 0.5)
    return {"time": time, "vout": out, "vemf": emf}


def test_transistor_rejection_known_answer_both_orders():
    for above, below in ((0.5, 0.4), (0.4, 0.5)):
        upper = tone_run(0.0, 3e6, above, leak=0.0006)
        lower = tone_run(math.pi, -3e6, below, leak=0.0006)
        rejection_upper, rejection_lower = agreement.transistor_rejection(upper, lower, FLO)
        assert rejection_upper == pytest.approx(-20 * math.log10(above), abs=0.002)
        assert rejection_lower == pytest.approx(-20 * math.log10(below), abs=0.002)


def test_transistor_rejection_at_the_lower_band_edge():
    upper = tone_run(0.0, 3e6, 0.5, flo=470e6)
    lower = tone_run(math.pi, -3e6, 0.5, flo=470e6)
    assert agreement.transistor_rejection(upper, lower, 470e6)[0] == pytest.approx(6.0206, abs=0.002)
    with pytest.raises(tones.MeasureError):
        agreement.transistor_rejection(upper, lower, 698e6)


def test_short_run_fails():
    run = tone_run(0.0, 3e6, 0.5)
    short = {name: values[: len(values) // 2] for name, values in run.items()}
    with pytest.raises(tones.MeasureError):
        agreement.transistor_rejection(short, run, FLO)


def test_error_is_the_distance_either_way():
    assert agreement.error_db(5.6, 6.2) == pytest.approx(0.6)
    assert agreement.error_db(6.2, 5.6) == pytest.approx(0.6)


def test_band_score_takes_the_binding_row():
    import band
    assert band.score(1.47, 6.0) == pytest.approx(5.0)
    assert band.score(1.54, 5.33) == pytest.approx(5.0)
    assert band.score(1.33, 6.0) == pytest.approx(-5.0)


def test_band_choice_in_both_orders():
    import band

    def results(narrow_by_code, wide_by_code):
        out = {name: {} for name in band.CORNERS}
        for flo in band.FREQUENCIES:
            for code in band.CODES:
                out["ss_cold"][f"{flo:.0f} {code}"] = {"width_mhz": narrow_by_code[code], "rejection_db": 7.0}
                out["ff_hot"][f"{flo:.0f} {code}"] = {"width_mhz": 1.9, "rejection_db": wide_by_code[code]}
                out["tt"][f"{flo:.0f} {code}"] = {"width_mhz": 1.6, "rejection_db": 6.2}
        return out

    # a longer code narrows the band and raises the rejection
    first = band.choose(results({2: 1.46, 3: 1.43, 4: 1.39}, {2: 5.10, 3: 5.30, 4: 5.45}))
    second = band.choose(results({2: 1.39, 3: 1.43, 4: 1.46}, {2: 5.45, 3: 5.30, 4: 5.10}))
    assert {row["code"] for row in first} == {3}
    assert {row["code"] for row in second} == {3}
    third = band.choose(results({2: 1.50, 3: 1.43, 4: 1.39}, {2: 5.40, 3: 5.30, 4: 5.45}))
    assert {row["code"] for row in third} == {2}


def test_curves_read_post_logs(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
    import curves
    (tmp_path / "post.log").write_text("gain_db = 12.4\nwidth_mhz = 1.59\nrejection_db = 6.22\n")
    values = curves.figures(tmp_path)
    assert values["width_mhz"] == pytest.approx(1.59) and values["rejection_db"] == pytest.approx(6.22)
    (tmp_path / "post.log").write_text("gain_db = 12.4\nwidth_mhz = wide\nrejection_db = 6.22\n")
    with pytest.raises(tones.MeasureError):
        curves.figures(tmp_path)
    (tmp_path / "post.log").write_text("gain_db = 12.4\n")
    with pytest.raises(tones.MeasureError):
        curves.figures(tmp_path)


def test_band_calibration_lands_on_the_measured_points():
    import band
    results = {corner: {} for corner in band.CORNERS}
    for corner in band.CORNERS:
        for flo in band.FREQUENCIES:
            for code in band.CODES:
                results[corner][f"{flo:.0f} {code}"] = {"width_mhz": 1.3 + 0.1 * (code - 3), "rejection_db": 5.0 - 0.1 * (code - 3)}
    measured = {3: {corner: [(470e6, 1.43, 5.4), (698e6, 1.56, 5.2)] for corner in band.CORNERS}}
    moved = band.calibrated(results, measured, 3)
    assert moved["ss_cold"]["470000000 3"]["width_mhz"] == pytest.approx(1.43)
    assert moved["ss_cold"]["698000000 3"]["rejection_db"] == pytest.approx(5.2)
    assert moved["ff_hot"]["470000000 4"]["width_mhz"] == pytest.approx(1.4 * 1.43 / 1.3)
    assert moved["ff_hot"]["470000000 4"]["rejection_db"] == pytest.approx(4.9 + 0.4)
    middle = moved["tt"][f"{band.FREQUENCIES[4]:.0f} 3"]["width_mhz"]
    assert 1.43 < middle < 1.56


def test_band_needs_two_measured_frequencies(tmp_path):
    import band
    run = tmp_path / "spec" / "filter" / "tt_flo_470000000.0"
    run.mkdir(parents=True)
    (run / "post.log").write_text("width_mhz = 1.6\nrejection_db = 6.2\n")
    with pytest.raises(tones.MeasureError):
        band.measured_points([f"3:{tmp_path}"])
    with pytest.raises(tones.MeasureError):
        band.measured_points([str(tmp_path)])


def test_band_reads_one_frequency_of_a_run(tmp_path):
    import band
    for corner in band.CORNERS:
        for flo, width in ((470e6, 1.44), (698e6, 1.41)):
            run = tmp_path / "spec" / "filter" / f"{corner}_flo_{flo:.1f}"
            run.mkdir(parents=True)
            (run / "post.log").write_text(f"width_mhz = {width}\nrejection_db = 6.0\n")
    measured, reference = band.measured_points([f"3:{tmp_path}:698e6", f"2:{tmp_path}:470e6", f"3:{tmp_path}:470e6"])
    assert reference == 3
    assert measured[2]["tt"] == [(470e6, 1.44, 6.0)]
    assert sorted(measured[3]["tt"]) == [(470e6, 1.44, 6.0), (698e6, 1.41, 6.0)]


def test_band_reference_code_is_the_first_given(tmp_path):
    import band
    for corner in band.CORNERS:
        for flo, width in ((470e6, 1.44), (584e6, 1.50), (698e6, 1.41)):
            run = tmp_path / "spec" / "filter" / f"{corner}_flo_{flo:.1f}"
            run.mkdir(parents=True)
            (run / "post.log").write_text(f"width_mhz = {width}\nrejection_db = 6.0\n")
    measured, reference = band.measured_points([f"2:{tmp_path}", f"3:{tmp_path}:698e6"])
    assert reference == 2
    # code 3 has one frequency a corner, so it is moved by code 2's runs, not its own
    results = {corner: {} for corner in band.CORNERS}
    for corner in band.CORNERS:
        for flo in band.FREQUENCIES:
            for code in band.CODES:
                results[corner][f"{flo:.0f} {code}"] = {"width_mhz": 1.2, "rejection_db": 5.0}
    moved = band.calibrated(results, measured, reference)
    assert moved["tt"]["698000000 3"]["width_mhz"] == pytest.approx(1.41)
    assert moved["tt"]["470000000 4"]["width_mhz"] == pytest.approx(1.44)
    with pytest.raises(tones.MeasureError):
        band.measured_points([f"3:{tmp_path}:698e6", f"2:{tmp_path}"])


# switches that follow their gates

def test_gate_waveforms_start_at_gate_zero_and_keep_the_shape():
    shifted = [[0.3, 0.55], [0.55, 0.8], [0.8, 1.05], [1.05, 1.3]]
    waves = blocks.gate_waveforms(gates(shifted, edge=100e-12), FLO)
    phase = (np.arange(blocks.PERIOD_SAMPLES) + 0.5) / blocks.PERIOD_SAMPLES
    edge = 100e-12 * FLO
    # gate 0 crosses half swing at phase 0, so it reaches vdd half an edge later and starts half an edge earlier
    assert np.interp(edge / 2 + 0.01, phase, waves[0]) == pytest.approx(1.8, abs=1e-3)
    assert np.interp(0.0 + 1 / blocks.PERIOD_SAMPLES, phase, waves[0]) == pytest.approx(0.9, abs=0.03)
    assert np.interp(0.25 + 1 / blocks.PERIOD_SAMPLES, phase, waves[1]) == pytest.approx(0.9, abs=0.03)
    assert waves[2][phase < 0.4].max() < 1e-9
    assert np.interp(0.625, phase, waves[2]) == pytest.approx(1.8)


def ramp_conductances(peak=0.02, rise=0.05, samples=2000):
    """Eight switches, each a trapezoid of its phase's quarter with linear edges of rise periods."""
    phase = (np.arange(samples) + 0.5) / samples
    rows = []
    for k in list(range(4)) * 2:
        local = (phase - k / 4) % 1.0
        rows.append(np.where(local < 0.25, peak * np.clip(np.minimum(local, 0.25 - local) / rise, 0, 1), 0.0))
    return np.array(rows)


def test_pieces_follow_a_ramp_and_hold_its_mean():
    conductances = ramp_conductances()
    pieces = blocks.conductance_pieces(conductances, 0.1)
    assert sum(piece["length"] for piece in pieces) == pytest.approx(1.0)
    # on each edge a piece spans at most a tenth of the peak, so about ten pieces an edge
    edge_pieces = [piece for piece in pieces if 0 < piece["p_s"][0] < 0.02 * 0.999]
    assert 18 <= len(edge_pieces) <= 24
    # a piece of a linear ramp holds the ramp's value at its middle
    start = 0.0
    for piece in pieces:
        middle = start + piece["length"] / 2
        if 0.002 < middle < 0.048:
            assert piece["p_s"][0] == pytest.approx(0.02 * middle / 0.05, rel=0.02)
        start += piece["length"]
    assert len(blocks.conductance_pieces(conductances, 0.05)) > 1.8 * len(pieces)


def test_full_drive_resistance_takes_the_weakest_switch_in_either_order():
    gate = np.linspace(0, 1.8, 10)
    strong, weak = gate / 1.8 * 0.02, gate / 1.8 * 0.01
    assert blocks.full_drive_resistance((gate, np.array([strong, weak])), 1.8) == pytest.approx(100.0)
    assert blocks.full_drive_resistance((gate, np.array([weak, strong])), 1.8) == pytest.approx(100.0)


def test_conductance_file_garbled_or_short_fails(tmp_path):
    header = "v-sweep gate " + " ".join(blocks.CONDUCTANCE_NAMES)
    rows = [" ".join([f"{v:g}", f"{v:g}"] + ["1e-3"] * 8) for v in np.linspace(0, 1.8, 20)]
    good = tmp_path / "conductance.txt"
    good.write_text("\n".join([header] + rows) + "\n")
    gate, table = blocks.read_conductance(good, 1.8)
    assert table.shape == (8, 20)
    with pytest.raises(tones.MeasureError, match="does not rise"):
        blocks.read_conductance(good, 1.98)
    missing = tmp_path / "missing.txt"
    missing.write_text("\n".join([header.replace(" gn3", "")] + [row.rsplit(" ", 1)[0] for row in rows]) + "\n")
    with pytest.raises(tones.MeasureError, match="no column gn3"):
        blocks.read_conductance(missing, 1.8)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join([header] + rows[:10] + ["0.9 x"] + rows[11:]) + "\n")
    with pytest.raises(tones.MeasureError):
        blocks.read_conductance(garbled, 1.8)
    with pytest.raises(tones.MeasureError, match="no such file"):
        blocks.read_conductance(tmp_path / "absent.txt", 1.8)


def test_converged_pieces_record_coarse_to_fine():
    import json
    values = json.loads((Path(__file__).parent / "cases" / "model_typical.json").read_text())
    for key in ("gates", "ron_p_ohm", "ron_n_ohm"):
        del values[key]
    pieces, record = blocks.converged_pieces(values, ramp_conductances(peak=0.013, rise=0.02))
    tolerances = [tolerance for tolerance, _, _ in record]
    counts = [count for _, count, _ in record]
    assert tolerances == sorted(tolerances, reverse=True) and counts == sorted(counts)
    assert abs(record[-1][2] - record[-2][2]) < blocks.PIECE_CONVERGED_DB
    assert len(pieces) == counts[-1]
