import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tones  # noqa: E402

CASES = Path(__file__).parent / "cases"
FLO = 698e6
STEP = 25e-12
FILTER_STOP = tones.FILTER_SETTLE + tones.FILTER_WINDOW + 2 * STEP
BLOCKER_STOP = tones.BLOCKER_SETTLE + tones.BLOCKER_WINDOW + 2 * STEP


def single_pole(gain, pole, shift=0.0):
    return lambda offset: gain / (1 + 1j * (offset - shift) / pole)


def pole_for_width(width):
    return (width / 2) / math.sqrt(10 ** 0.1 - 1)


def synthesize(response, offsets, stop=FILTER_STOP, centre_phase=0.0, image=0.0, flo=FLO, leak=0.0):
    """Output and source of tones at flo + offsets, with an optional mirror image of each output tone
    and an optional LO leak at flo whose phase does not follow the tones."""
    time = np.arange(int(round(stop / STEP))) * STEP
    vemf = np.zeros_like(time)
    vout = np.zeros_like(time)
    for offset in offsets:
        phase = centre_phase if offset == 0 else 0.0
        amplitude = 0.01
        vemf += amplitude * np.cos(2 * np.pi * (flo + offset) * time + phase)
        h = response(offset)
        vout += amplitude * abs(h) * np.cos(2 * np.pi * (flo + offset) * time + phase + np.angle(h))
        if image:
            vout += amplitude * image * np.cos(2 * np.pi * (flo - offset) * time - phase)
    vout += leak * np.cos(2 * np.pi * flo * time + 1.0)
    return {"time": time, "vout": vout, "vemf": vemf, "idd": np.full_like(time, 4.5e-3), "vthn": np.full_like(time, 0.9)}


def add_gates(run, flo=FLO, overlap=0.0, edge=100e-12):
    """Four trapezoid gate phases crossing Vth at half swing, each stretched by overlap/2 at both ends."""
    time = run["time"]
    period = 1 / flo
    for k in range(4):
        start = k * period / 4 - overlap / 2
        width = period / 4 + overlap
        local = np.mod(time - start, period)
        rise = np.clip(local / edge, 0, 1)
        fall = np.clip((width + edge - local) / edge, 0, 1)
        run[f"g{k}"] = 1.8 * np.minimum(rise, fall)
    return run


def filter_runs(response, flo=FLO, image=0.0, overlap=0.0, leak=0.0):
    upper = synthesize(response, (0,) + tones.OFFSETS, image=image, flo=flo, leak=leak)
    lower = synthesize(response, (0,) + tuple(-o for o in tones.OFFSETS), centre_phase=np.pi, image=image, flo=flo, leak=leak)
    return add_gates(upper, flo, overlap), add_gates(lower, flo, overlap)


def test_single_pole_at_width_limit():
    pole = pole_for_width(1.4e6)
    figures = tones.filter_figures(*filter_runs(single_pole(3.0, pole)), FLO)
    assert figures["width_mhz"] == pytest.approx(1.4, abs=0.002)
    assert figures["lower_mhz"] == pytest.approx(-0.7, abs=0.001)
    assert figures["upper_mhz"] == pytest.approx(0.7, abs=0.001)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(3.0), abs=0.001)
    assert figures["rejection_db"] == pytest.approx(10 * math.log10(1 + (3e6 / pole) ** 2), abs=0.001)
    assert figures["idd_ma"] == pytest.approx(4.5, abs=1e-6)


def test_shifted_peak_picks_worse_side_both_ways():
    pole = pole_for_width(1.6e6)
    low = tones.filter_figures(*filter_runs(single_pole(2.0, pole, shift=-0.3e6)), FLO)
    high = tones.filter_figures(*filter_runs(single_pole(2.0, pole, shift=0.3e6)), FLO)
    assert low["rejection_upper_db"] > low["rejection_lower_db"]
    assert high["rejection_upper_db"] < high["rejection_lower_db"]
    assert low["rejection_db"] == pytest.approx(low["rejection_lower_db"])
    assert high["rejection_db"] == pytest.approx(high["rejection_upper_db"])
    assert low["rejection_db"] == pytest.approx(high["rejection_db"], abs=0.01)
    assert abs(low["lower_mhz"]) > abs(low["upper_mhz"])
    assert abs(high["upper_mhz"]) > abs(high["lower_mhz"])


def test_lo_leak_does_not_move_the_figures():
    pole = pole_for_width(1.4e6)
    clean = tones.filter_figures(*filter_runs(single_pole(2.0, pole)), FLO)
    leaky = tones.filter_figures(*filter_runs(single_pole(2.0, pole), leak=0.03 * 2.0 * 0.01), FLO)
    for name in ("gain_db", "width_mhz", "rejection_db"):
        assert leaky[name] == pytest.approx(clean[name], abs=0.002)

    # one run alone would read the centre 0.14 dB off
    upper, _ = filter_runs(single_pole(2.0, pole), leak=0.03 * 2.0 * 0.01)
    alone = 20 * math.log10(abs(tones.gain(tones.window(upper, tones.FILTER_SETTLE, tones.FILTER_WINDOW), FLO)))
    assert abs(alone - clean["gain_db"]) > 0.1


def test_image_bound_is_printed_and_holds():
    pole = pole_for_width(1.6e6)
    image = 10 ** (-27 / 20)
    clean = tones.filter_figures(*filter_runs(single_pole(2.0, pole)), FLO)
    imaged = tones.filter_figures(*filter_runs(single_pole(2.0, pole), image=image * 2.0), FLO)
    assert clean["image_pct"] < 0.01
    assert imaged["image_pct"] == pytest.approx(100 * image * 2.0 / abs(single_pole(2.0, pole)(1e6)), rel=0.01)
    bound = 20 * math.log10(1 + image) * 1.001
    assert 0.3 < abs(imaged["gain_db"] - clean["gain_db"]) <= bound
    for name in ("rejection_upper_db", "rejection_lower_db"):
        assert abs(imaged[name] - clean[name]) <= bound


def test_gain_scale_and_frequency():
    upper, lower = filter_runs(single_pole(4.0, pole_for_width(1.5e6)), flo=470e6)
    assert tones.filter_figures(upper, lower, 470e6)["gain_db"] == pytest.approx(12.0412, abs=0.001)
    with pytest.raises(tones.MeasureError):
        tones.filter_figures(upper, lower, 698e6)


def test_gate_overlap_and_gap_signs():
    pole = pole_for_width(1.6e6)
    overlapping = tones.filter_figures(*filter_runs(single_pole(2.0, pole), overlap=6e-12), FLO)
    gapped = tones.filter_figures(*filter_runs(single_pole(2.0, pole), overlap=-8e-12), FLO)
    assert overlapping["gap_min_ps"] == pytest.approx(-6.0, abs=0.3)
    assert overlapping["gap_max_ps"] == pytest.approx(-6.0, abs=0.3)
    assert gapped["gap_min_ps"] == pytest.approx(8.0, abs=0.3)
    assert gapped["gap_max_ps"] == pytest.approx(8.0, abs=0.3)


def test_gap_extremes_in_both_orders():
    upper, lower = filter_runs(single_pole(2.0, pole_for_width(1.6e6)), overlap=-8e-12)
    wide_upper, wide_lower = filter_runs(single_pole(2.0, pole_for_width(1.6e6)), overlap=-14e-12)
    for first, second in ((upper, wide_lower), (wide_upper, lower)):
        figures = tones.filter_figures(first, second, FLO)
        assert figures["gap_min_ps"] == pytest.approx(8.0, abs=0.3)
        assert figures["gap_max_ps"] == pytest.approx(14.0, abs=0.3)


def test_sliver_and_missing_pulse_are_counted():
    upper, lower = filter_runs(single_pole(2.0, pole_for_width(1.6e6)))
    clean = tones.filter_figures(upper, lower, FLO)
    phase = upper["time"] % (1 / FLO)
    upper["g0"] = np.where((phase > 0.6 / FLO) & (phase < 0.62 / FLO), 1.8, upper["g0"])
    period = (upper["time"] > 1.2e-6) & (upper["time"] < 1.2e-6 + 1 / FLO)
    lower["g2"] = np.where(period, 0.0, lower["g2"])
    lower_only = tones.gate_timing(tones.window(lower, tones.FILTER_SETTLE, tones.FILTER_WINDOW), FLO)
    assert clean["pulse_faults"] == 0
    assert lower_only["pulse_faults"] == 1
    assert tones.filter_figures(upper, lower, FLO)["pulse_faults"] >= 697


def test_no_one_db_point_fails():
    with pytest.raises(tones.MeasureError):
        tones.filter_figures(*filter_runs(single_pole(2.0, 20e6)), FLO)


def test_blocker_drop_worse_side_both_orders():
    def run(gain):
        return synthesize(lambda offset: gain, (0,), stop=BLOCKER_STOP)

    above_worse = tones.blocker_figures(run(3.0), run(2.7), run(2.9), FLO)
    below_worse = tones.blocker_figures(run(3.0), run(2.9), run(2.7), FLO)
    drop = 20 * math.log10(3.0 / 2.7)
    assert above_worse["gain_drop_db"] == pytest.approx(drop, abs=1e-6)
    assert below_worse["gain_drop_db"] == pytest.approx(drop, abs=1e-6)
    assert above_worse["gain_drop_upper_db"] > above_worse["gain_drop_lower_db"]
    assert below_worse["gain_drop_upper_db"] < below_worse["gain_drop_lower_db"]


def test_blocker_reads_a_centre_alone_run_that_ends_early():
    # the centre-alone run stops 0.1 us before the blocked ones, its window starting at 0.6 us
    alone_stop = tones.ALONE_SETTLE + tones.BLOCKER_WINDOW + 2 * STEP
    alone = synthesize(lambda offset: 3.0, (0,), stop=alone_stop)
    blocked = synthesize(lambda offset: 2.7, (0,), stop=BLOCKER_STOP)
    figures = tones.blocker_figures(alone, blocked, blocked, FLO)
    assert figures["gain_drop_db"] == pytest.approx(20 * math.log10(3.0 / 2.7), abs=1e-6)
    with pytest.raises(tones.MeasureError):
        tones.blocker_figures(alone, alone, blocked, FLO)


def test_short_run_fails():
    short = synthesize(lambda offset: 1.0, (0,), stop=BLOCKER_STOP - 0.1e-6)
    with pytest.raises(tones.MeasureError):
        tones.blocker_figures(short, short, short, FLO)


def write_columns(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


def test_file_round_trip(tmp_path):
    run = synthesize(lambda offset: 2.0, (0,), stop=BLOCKER_STOP)
    write_columns(tmp_path / "blocker_0", run)
    again = tones.read_columns(tmp_path / "blocker_0")
    assert np.allclose(again["vout"], run["vout"])


@pytest.mark.parametrize("name", ["tones_garbled.txt", "tones_noheader.txt", "tones_short.txt", "absent.txt"])
def test_bad_files_fail(name):
    with pytest.raises(tones.MeasureError):
        tones.read_columns(CASES / name)


def test_command_fails_without_files(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_FLO="698e6")
    done = subprocess.run([sys.executable, str(Path(tones.__file__)), "filter"], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "gain_db" not in done.stdout


def test_command_reads_a_sample_as_rejection_only(tmp_path):
    for side, run in zip((1, -1), sample_runs(single_pole(3.0, pole_for_width(1.5e6)))):
        write_columns(tmp_path / f"filter_{side}", run)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_FLO="698e6", SIGNOFF_SEED="3")
    done = subprocess.run([sys.executable, str(Path(tones.__file__)), "filter"], env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert "width_mhz" not in figures
    assert float(figures["rejection_db"]) == pytest.approx(10 * math.log10(1 + (3e6 / pole_for_width(1.5e6)) ** 2), abs=1e-3)

    # the same short records without a seed are read as a whole filter run, which they are too short for
    environment.pop("SIGNOFF_SEED")
    done = subprocess.run([sys.executable, str(Path(tones.__file__)), "filter"], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "gain_db" not in done.stdout


def test_command_prints_blocker_figures(tmp_path):
    for case, gain in ((0, 3.0), (1, 2.8), (-1, 2.9)):
        write_columns(tmp_path / f"blocker_{case}", synthesize(lambda offset, gain=gain: gain, (0,), stop=BLOCKER_STOP))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_FLO="698e6")
    done = subprocess.run([sys.executable, str(Path(tones.__file__)), "blocker"], env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(figures["gain_drop_db"]) == pytest.approx(20 * math.log10(3.0 / 2.8), abs=1e-4)


def test_blocker_window_rejects_the_blocker_at_both_band_edges():
    # a 0.15 V blocker 3 MHz off, passed at 0.4 of the centre gain; the 1/3 us window holds whole
    # cycles of the offset but not of the LO, so the blocker's mirror leaks in unless it is fitted
    for flo in (470e6, 698e6):
        for side in (1, -1):
            time = np.arange(int(round(BLOCKER_STOP / STEP))) * STEP
            emf = 0.01 * np.cos(2 * np.pi * flo * time) + 0.15 * np.cos(2 * np.pi * (flo + side * 3e6) * time)
            out = 3.0 * 0.01 * np.cos(2 * np.pi * flo * time) + 3.0 * 0.4 * 0.15 * np.sin(2 * np.pi * (flo + side * 3e6) * time)
            samples = tones.window({"time": time, "vout": out, "vemf": emf}, tones.BLOCKER_SETTLE, tones.BLOCKER_WINDOW)
            assert abs(tones.gain(samples, flo, [flo + side * 3e6])) == pytest.approx(3.0, rel=1e-4)
            assert abs(abs(tones.gain(samples, flo)) - 3.0) > 0.003


def turned_on(width, offsets, centre_phase=0.0, flo=FLO):
    """A one-pole filter whose tones start at time zero, with the decaying start-up at the LO."""
    pole = 2 * np.pi * pole_for_width(width)
    time = np.arange(int(round(FILTER_STOP / STEP))) * STEP
    vemf = np.zeros_like(time)
    vout = np.zeros_like(time, dtype=complex)
    for offset in offsets:
        amplitude = 0.01 * np.exp(1j * (centre_phase if offset == 0 else 0.0))
        h = pole / (pole + 2j * np.pi * offset)
        vemf += np.real(amplitude * np.exp(2j * np.pi * (flo + offset) * time))
        vout += amplitude * h * (np.exp(2j * np.pi * offset * time) - np.exp(-pole * time)) * np.exp(2j * np.pi * flo * time)
    return add_gates({"time": time, "vout": np.real(vout), "vemf": vemf, "idd": np.full_like(time, 4.5e-3), "vthn": np.full_like(time, 0.9)}, flo)


def test_settle_hides_the_start_up_of_the_narrowest_filter():
    # Every tone here starts at full amplitude with the slowest start-up of the narrowest width. After
    # 0.6 us it reads 0.22% wide; after 0.5 us it would read 1% wide.
    upper = turned_on(1.4e6, (0,) + tones.OFFSETS)
    lower = turned_on(1.4e6, (0,) + tuple(-o for o in tones.OFFSETS), centre_phase=np.pi)
    figures = tones.filter_figures(upper, lower, FLO)
    assert figures["width_mhz"] == pytest.approx(1.4, rel=0.003)
    early = tones.FILTER_SETTLE
    try:
        tones.FILTER_SETTLE = 0.5e-6
        assert tones.filter_figures(upper, lower, FLO)["width_mhz"] > 1.4 * 1.008
    finally:
        tones.FILTER_SETTLE = early


def ring(run, amplitude, offset, decay):
    """A start-up that has not died away: a tone off the window's grid, decaying from time zero."""
    time = run["time"]
    run["vout"] = run["vout"] + amplitude * np.exp(-time / decay) * np.cos(2 * np.pi * (FLO + offset) * time + 0.4)
    return run


def mirror(run, response, offsets, share):
    """The mirror image of each tone off the centre, at share of the tone's output."""
    time = run["time"]
    for offset in offsets:
        h = response(offset)
        run["vout"] = run["vout"] + 0.01 * share * abs(h) * np.cos(2 * np.pi * (FLO - offset) * time - np.angle(h))
    return run


def test_residual_keeps_tones_mirrors_and_leak_and_fails_a_ring():
    pole = pole_for_width(1.6e6)
    upper, lower = filter_runs(single_pole(2.0, pole), leak=0.03 * 2.0 * 0.01)
    mirrored = (mirror(upper, single_pole(2.0, pole), tones.OFFSETS, 0.05),
                mirror(lower, single_pole(2.0, pole), [-o for o in tones.OFFSETS], 0.05))
    clean = tones.filter_figures(*filter_runs(single_pole(2.0, pole)), FLO)
    figures = tones.filter_figures(*mirrored, FLO)
    assert figures["residual_pct"] < 0.01
    assert figures["rejection_db"] == pytest.approx(clean["rejection_db"], abs=0.01)

    # A start-up 0.4 MHz off the LO with the baseband time constant of ss_cold, 30% of the centre
    # output at the start of the window, moves the rejection by about 0.3 dB: past the bound in either run.
    left = 0.3 * 2.0 * 0.01 / math.exp(-tones.FILTER_SETTLE / 0.12e-6)
    for side in (0, 1):
        runs = list(filter_runs(single_pole(2.0, pole)))
        ring(runs[side], left, 0.4e6, 0.12e-6)
        with pytest.raises(tones.MeasureError, match="off the tones"):
            tones.filter_figures(*runs, FLO)

    # a tenth of that passes and reads its share
    runs = list(filter_runs(single_pole(2.0, pole)))
    ring(runs[1], left / 10, 0.4e6, 0.12e-6)
    assert tones.filter_figures(*runs, FLO)["residual_pct"] == pytest.approx(0.08, abs=0.01)


def sample_runs(response, leak=0.0):
    stop = tones.FILTER_SETTLE + tones.SAMPLE_WINDOW + 2 * STEP
    upper = synthesize(response, (0, tones.REJECTION_OFFSET), stop=stop, leak=leak)
    lower = synthesize(response, (0, -tones.REJECTION_OFFSET), stop=stop, centre_phase=np.pi, leak=leak)
    return upper, lower


def test_sample_rejection_of_a_known_pole_both_sides():
    pole = pole_for_width(1.5e6)
    expected = 10 * math.log10(1 + (3e6 / pole) ** 2)
    figures = tones.sample_figures(*sample_runs(single_pole(3.0, pole)), FLO)
    assert figures["rejection_db"] == pytest.approx(expected, abs=0.001)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(3.0), abs=0.001)

    low = tones.sample_figures(*sample_runs(single_pole(3.0, pole, shift=-0.3e6)), FLO)
    high = tones.sample_figures(*sample_runs(single_pole(3.0, pole, shift=0.3e6)), FLO)
    assert low["rejection_db"] == pytest.approx(low["rejection_lower_db"])
    assert high["rejection_db"] == pytest.approx(high["rejection_upper_db"])
    assert low["rejection_upper_db"] - low["rejection_lower_db"] > 1.0
    assert high["rejection_lower_db"] - high["rejection_upper_db"] > 1.0


def test_sample_rejection_ignores_leak_and_mirror():
    pole = pole_for_width(1.5e6)
    clean = tones.sample_figures(*sample_runs(single_pole(3.0, pole)), FLO)
    upper, lower = sample_runs(single_pole(3.0, pole), leak=0.03 * 3.0 * 0.01)
    mirror(upper, single_pole(3.0, pole), [tones.REJECTION_OFFSET], 0.05)
    mirror(lower, single_pole(3.0, pole), [-tones.REJECTION_OFFSET], 0.05)
    dirty = tones.sample_figures(upper, lower, FLO)
    assert dirty["rejection_db"] == pytest.approx(clean["rejection_db"], abs=0.01)
    assert dirty["residual_pct"] < 0.01


def test_sample_reading_of_a_whole_filter_record_fails():
    # a record with the 1 and 2 MHz tones, which are not whole periods of the sample's window
    with pytest.raises(tones.MeasureError, match="off the tones"):
        tones.sample_figures(*filter_runs(single_pole(2.0, pole_for_width(1.5e6))), FLO)


def test_blocker_drop_with_a_leak_and_unequal_sides():
    # drops of 1.0 and 0.6 dB with an LO leak of 3% of the centre output: the worse side is read,
    # not the mean of the two
    def run(gain):
        return synthesize(lambda offset: gain, (0,), stop=BLOCKER_STOP, leak=0.03 * 3.0 * 0.01)

    one, six = 3.0 / 10 ** (1.0 / 20), 3.0 / 10 ** (0.6 / 20)
    for above, below in ((one, six), (six, one)):
        figures = tones.blocker_figures(run(3.0), run(above), run(below), FLO)
        assert figures["gain_drop_db"] == pytest.approx(1.0, abs=0.05)
        assert abs(figures["gain_drop_upper_db"] - figures["gain_drop_lower_db"]) == pytest.approx(0.4, abs=0.05)


def test_blocker_figures_fit_each_blocker_on_its_own_side():
    def run(centre_gain, side):
        time = np.arange(int(round(BLOCKER_STOP / STEP))) * STEP
        emf = 0.01 * np.cos(2 * np.pi * 470e6 * time)
        out = centre_gain * 0.01 * np.cos(2 * np.pi * 470e6 * time)
        if side:
            blocker = 2 * np.pi * (470e6 + side * 3e6) * time
            emf += 0.15 * np.cos(blocker)
            out += 1.2 * 0.15 * np.sin(blocker)
        return {"time": time, "vout": out, "vemf": emf}

    figures = tones.blocker_figures(run(3.0, 0), run(2.7, 1), run(2.9, -1), 470e6)
    assert figures["gain_drop_upper_db"] == pytest.approx(20 * math.log10(3.0 / 2.7), abs=0.002)
    assert figures["gain_drop_lower_db"] == pytest.approx(20 * math.log10(3.0 / 2.9), abs=0.002)
    swapped = tones.blocker_figures(run(3.0, 0), run(2.7, -1), run(2.9, 1), 470e6)
    assert abs(swapped["gain_drop_upper_db"] - figures["gain_drop_upper_db"]) > 0.02
