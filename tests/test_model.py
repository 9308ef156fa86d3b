import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
import model  # noqa: E402
from model import performance  # noqa: E402
from model.expm import expm  # noqa: E402
from model.network import emf_input, harmonic_transfer, state_equations, switch_conductances, switches  # noqa: E402

CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23

# Ideal 4-path closed forms, with s0 the +1/0/-1/0 waveform that bb0 - bb2 sees and c1 = sqrt(2)/pi
# its fundamental: the centre gain 4 |c1|^2 = 8/pi^2 and the baseband pole 1/(4 pi rs cbb).
IDEAL_GAIN = 8 / math.pi ** 2


def values(name):
    return json.loads((CASES / f"model_{name}.json").read_text())


def params(name, **changes):
    loaded = values(name)
    loaded.update(changes)
    return model.check(loaded)


def ideal_pole(p):
    return 1 / (4 * math.pi * p.rs * p.cbb[0])


def decibels(ratio):
    return 20 * math.log10(abs(ratio))


# matrix exponential

def test_expm_against_eigen_decomposition():
    generator = np.random.default_rng(7)
    matrix = 8 * generator.standard_normal((6, 6)) + 3j * generator.standard_normal((6, 6))
    eigenvalues, vectors = np.linalg.eig(matrix)
    expected = vectors @ np.diag(np.exp(eigenvalues)) @ np.linalg.inv(vectors)
    assert np.allclose(expm(matrix), expected, rtol=1e-9, atol=1e-9 * np.abs(expected).max())


def test_expm_stack_of_rotations_and_zero():
    angles = np.array([0.0, 0.3, 100.0])
    stack = np.array([[[0.0, -a], [a, 0.0]] for a in angles])
    result = expm(stack)
    assert np.allclose(result[:, 0, 0], np.cos(angles), atol=1e-11)
    assert np.allclose(result[:, 1, 0], np.sin(angles), atol=1e-11)
    assert np.allclose(expm(np.zeros((3, 3))), np.eye(3), atol=0)


# ideal switched-RC limit

def test_ideal_centre_gain_and_pole():
    p = params("ideal")
    centre = model.response(p, 0.0)
    assert abs(centre) == pytest.approx(IDEAL_GAIN, rel=1e-4)
    assert decibels(model.response(p, ideal_pole(p)) / centre) == pytest.approx(-3.0103, abs=0.05)
    assert decibels(model.response(p, -ideal_pole(p)) / centre) == pytest.approx(-3.0103, abs=0.05)
    assert model.gain_db(p) == pytest.approx(decibels(4.0 * IDEAL_GAIN), abs=0.001)


def test_ideal_width_is_single_pole():
    p = params("ideal")
    width = 2 * ideal_pole(p) * math.sqrt(10 ** 0.1 - 1)
    assert model.width_mhz(p) == pytest.approx(width / 1e6, rel=1e-3)


def test_quad_node_conductance_loads_the_source():
    # gp equal to 1/rs halves the Thevenin source: half the centre gain, twice the pole
    base = params("ideal")
    loaded = params("ideal", gp_s=1 / base.rs)
    assert decibels(model.response(loaded, 0.0) / model.response(base, 0.0)) == pytest.approx(-6.0206, abs=0.01)
    pole = 2 * ideal_pole(base)
    drop = decibels(model.response(loaded, pole) / model.response(loaded, 0.0))
    assert drop == pytest.approx(-3.0103, abs=0.05)
    sharper = params("ideal", gp_s=-0.5 / base.rs)
    assert model.width_mhz(sharper) == pytest.approx(model.width_mhz(base) / 2, rel=2e-3)


def test_doubled_baseband_capacitance_moves_the_pole():
    p = params("ideal", cbb_f=[2e-9] * 4)
    drop = decibels(model.response(p, ideal_pole(params("ideal"))) / model.response(p, 0.0))
    assert drop == pytest.approx(-10 * math.log10(5), abs=0.05)


def test_phases_one_and_two_exchanged_halve_the_gain():
    # bb0 - bb2 then sees +e in phase 0 and -e in phase 1, whose fundamental is 1/pi, so 4/pi^2
    ideal = values("ideal")
    gates = ideal["gates"]
    swapped = params("ideal", gates=[gates[0], gates[2], gates[1], gates[3]])
    assert abs(model.response(swapped, 0.0)) == pytest.approx(4 / math.pi ** 2, rel=1e-3)
    assert model.gain_db(params("ideal")) - model.gain_db(swapped) == pytest.approx(6.02, abs=0.01)


def test_gates_that_wrap_give_the_same_figures():
    shifted = [[k / 4 + 0.6, (k + 1) / 4 + 0.6] for k in range(4)]
    early = [[k / 4 - 0.1, (k + 1) / 4 - 0.1] for k in range(4)]
    reference = model.response(params("typical"), 3e6)
    for gates in (shifted, early):
        assert model.response(params("typical", gates=gates), 3e6) == pytest.approx(reference, rel=1e-9)


# quad-node capacitance

def test_quad_node_capacitance_pulls_the_peak_down():
    loaded = model.rejection_db(params("typical"))
    assert loaded[2] < loaded[1] - 0.2
    assert loaded[0] == loaded[2]
    assert performance.band_edge(params("typical"), -1) < -performance.band_edge(params("typical"), +1) - 100e3


def test_without_quad_node_capacitance_the_upper_side_is_worse():
    bare = model.rejection_db(params("typical", cp_f=0.0))
    assert bare[1] < bare[2] - 0.01
    assert bare[0] == bare[1]


def test_reversed_phase_order_is_the_same_network():
    # the order 0, 3, 2, 1 is the order 0, 1, 2, 3 with bb1 and bb3 relabelled
    gates = values("typical")["gates"]
    reversed_order = params("typical", gates=[gates[0], gates[3], gates[2], gates[1]])
    assert model.rejection_db(reversed_order) == pytest.approx(model.rejection_db(params("typical")), abs=1e-6)


@pytest.mark.parametrize("shift", [+0.3e6, -0.3e6])
def test_rejection_and_width_of_a_shifted_pole(monkeypatch, shift):
    pole = 0.8e6
    monkeypatch.setattr(performance, "response", lambda p, offset: 1 / (1 + 1j * (offset - shift) / pole))
    level = 10 * math.log10(1 + (shift / pole) ** 2)
    upper = 10 * math.log10(1 + ((3e6 - shift) / pole) ** 2) - level
    lower = 10 * math.log10(1 + ((3e6 + shift) / pole) ** 2) - level
    worse, got_upper, got_lower = model.rejection_db(params("typical"))
    assert (got_upper, got_lower) == pytest.approx((upper, lower), abs=1e-9)
    assert worse == pytest.approx(min(upper, lower), abs=1e-9)
    half = math.sqrt(10 ** 0.1 * (pole ** 2 + shift ** 2) - pole ** 2)
    assert model.width_mhz(params("typical")) == pytest.approx(2 * half / 1e6, abs=1e-5)


# against time stepping

def time_stepped(p, input_hz, harmonics, steps=1024, settle=60, window=16):
    """vx at input_hz + m flo per volt of EMF, by RK4 from rest and a DFT over whole periods."""
    period = 1 / p.flo
    step = period / steps
    omega = 2 * np.pi * input_hz

    def rk4(a, b, x, first, middle, last):
        k1 = a @ x + b * first
        k2 = a @ (x + step / 2 * k1) + b * middle
        k3 = a @ (x + step / 2 * k2) + b * middle
        k4 = a @ (x + step * k3) + b * last
        return x + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)

    # one RK4 step as a linear map, per gate state
    maps = {}
    schedule = []
    for n in range(steps):
        phase = (n + 0.5) / steps
        on = tuple(bool((phase - start) % 1.0 < end - start) for start, end in p.gates)
        if on not in maps:
            siemens = np.where([on[phase] for _, _, phase in switches()],
                               switch_conductances(1 / p.ron_p, 1 / p.ron_n), 0.0)
            a, b, c, _ = state_equations(p, siemens, emf_input(p, siemens))
            zero = np.zeros(len(a))
            states = np.column_stack([rk4(a, b[:, 0], column, 0, 0, 0) for column in np.eye(len(a))])
            inputs = [rk4(a, b[:, 0], zero, *unit) for unit in np.eye(3)]
            maps[on] = (states, *inputs, c)
        schedule.append(maps[on])

    total = (settle + window) * steps
    time = np.arange(total + 1) * step
    drive = np.exp(1j * omega * time)
    drive_middle = np.exp(1j * omega * (time[:-1] + step / 2))
    state = np.zeros(len(schedule[0][4]), dtype=complex)
    output = np.zeros(window * steps, dtype=complex)
    for n in range(total):
        states, first, middle, last, c = schedule[n % steps]
        if n >= settle * steps:
            output[n - settle * steps] = c @ state
        state = states @ state + first * drive[n] + middle * drive_middle[n] + last * drive[n + 1]

    inside = time[settle * steps:total]
    return np.array([np.mean(output * np.exp(-1j * (omega + m * 2 * np.pi * p.flo) * inside)) for m in harmonics])


def test_harmonic_transfer_against_time_stepping():
    # unequal parts, an overlap and a gap on a 1/128 grid, small C_BB so that 60 periods settle
    p = params("typical", cbb_f=[5e-12, 5.5e-12, 4.6e-12, 5.2e-12], ron_p_ohm=[90, 110, 80, 95],
               ron_n_ohm=[100, 85, 92, 120],
               gates=[[-2 / 128, 32 / 128], [33 / 128, 64 / 128], [64 / 128, 97 / 128], [96 / 128, 126 / 128]])
    input_hz = p.flo * 17 / 16
    harmonics = [0, -2, 4, -4, 1, -1]
    model_values = harmonic_transfer(p, emf_input, np.full(len(harmonics), input_hz), harmonics)[:, 0]
    stepped = time_stepped(p, input_hz, harmonics)
    assert np.all(np.abs(stepped - model_values) < 0.005 * np.abs(model_values))


# IIP3

def test_iip3_of_a_pure_cubic_behind_one_pole():
    p = params("ideal")

    def single_pole(offset):
        return IDEAL_GAIN / abs(1 + 1j * offset / ideal_pole(p))

    expected = math.sqrt(4 * abs(p.a1) * single_pole(0.4e6) / (3 * abs(p.a3) * single_pole(3e6) ** 2 * single_pole(5.6e6)))
    assert model.iip3_v(p) == pytest.approx(expected, rel=0.01)


def test_iip3_scales_with_the_polynomial():
    base = model.iip3_v(params("ideal"))
    assert model.iip3_v(params("ideal", gm={"a1": 4.0, "a2": 0.0, "a3": -80.0})) == pytest.approx(base / 2, rel=1e-9)
    assert model.iip3_v(params("ideal", gm={"a1": 16.0, "a2": 3.0, "a3": 20.0})) == pytest.approx(base * 2, rel=1e-9)


def test_iip3_without_a_cubic_term_raises():
    with pytest.raises(model.ModelError, match="a3 is zero"):
        model.iip3_v(params("ideal", gm={"a1": 4.0, "a2": 0.0, "a3": 0.0}))


# noise figure

def test_nf_of_an_ideal_four_path_filter():
    # odd harmonics of the source fold in: total 4 |c1|^2, own 16 |c1|^4, so NF = pi^2/8
    assert model.nf_db(params("ideal")) == pytest.approx(10 * math.log10(math.pi ** 2 / 8), abs=0.01)


def test_nf_with_gated_switch_noise():
    # Switch R while on, with cp 0 and large C_BB: vx = (1 - b)(e + n) + b (v + s d), b = rs/(rs + R).
    # Each of the eight switches folds b^2 (1/4 - 2/pi^2) of its 4kTR, the source keeps
    # b^2 (8/pi^2 - 64/pi^4) besides its own term (1 - b + 8 b/pi^2)^2.
    resistance = 100.0
    p = params("ideal", ron_p_ohm=[resistance] * 4, ron_n_ohm=[resistance] * 4)
    b = p.rs / (p.rs + resistance)
    own = (1 - b + b * IDEAL_GAIN) ** 2
    source = own + b ** 2 * (IDEAL_GAIN - IDEAL_GAIN ** 2)
    switches = 8 * 4 * resistance / (8 * p.rs) * b ** 2 * (0.25 - 2 / math.pi ** 2)
    assert model.nf_db(p) == pytest.approx(10 * math.log10((source + switches) / own), abs=0.01)


def test_nf_adds_gm_noise_at_vx():
    # Gm noise equal to the folded source noise at vx, 8kT rs 8/pi^2, doubles the total
    p = params("ideal")
    equal = 8 * BOLTZMANN * p.temperature * p.rs * IDEAL_GAIN
    noisy = params("ideal", gm_noise_v2_per_hz=equal)
    assert model.nf_db(noisy) == pytest.approx(10 * math.log10(2 * math.pi ** 2 / 8), abs=0.01)


# parameter file

def test_typical_file_reads():
    p = model.read(CASES / "model_typical.json")
    assert p.cp == pytest.approx(45e-15)
    assert p.a3 == -20.0
    assert p.gates.shape == (4, 2)


@pytest.mark.parametrize("name, message", [
    ("missing_key", "missing keys cp_f"),
    ("wrong_count", "ron_n_ohm has 3 values, expected 4"),
    ("not_number", r"cbb_f\[1\] is not a number"),
    ("garbled", "not JSON"),
])
def test_bad_files_raise(name, message):
    with pytest.raises(model.ModelError, match=message):
        model.read(CASES / f"model_{name}.json")


def test_absent_file_raises():
    with pytest.raises(model.ModelError, match="model_absent.json"):
        model.read(CASES / "model_absent.json")


@pytest.mark.parametrize("key, value, message", [
    ("cp_f", -1e-15, "cp_f = -1e-15 is outside"),
    ("rs_ohm", float("nan"), "rs_ohm is not finite"),
    ("rb_ohm", True, "rb_ohm is not a number"),
    ("gates", [[0, 0.25], [0.25, 0.5], [0.5, 0.75]], "gates has 3 pairs"),
    ("gates", [[0, 0.25], [0.25, 0.5], [0.5, 0.75], [0.75, 0.7]], r"gates\[3\] is on for"),
    ("gm", {"a1": 4.0, "a3": -20.0}, "gm has no key a2"),
    ("gm", {"a1": 0.0, "a2": 0.0, "a3": -20.0}, "gm.a1 is zero"),
    ("corner", "tt", "unknown keys corner"),
])
def test_bad_values_raise(key, value, message):
    loaded = values("typical")
    loaded[key] = value
    with pytest.raises(model.ModelError, match=message):
        model.check(loaded)


# command line

def test_command_prints_figures():
    run = subprocess.run([sys.executable, "-m", "model", str(CASES / "model_typical.json")], cwd=ROOT,
                         capture_output=True, text=True, check=True)
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    for name in ("iip3_v", "nf_db", "rejection_db", "gain_db", "width_mhz"):
        assert math.isfinite(float(printed[name]))
    assert float(printed["rejection_db"]) == pytest.approx(min(float(printed["rejection_upper_db"]),
                                                               float(printed["rejection_lower_db"])), abs=1e-4)


def test_command_fails_on_a_bad_file():
    run = subprocess.run([sys.executable, "-m", "model", str(CASES / "model_garbled.json")], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "not JSON" in run.stderr
    assert run.stdout == ""


# switches that follow their gates

def ideal_as_pieces(p):
    """The ideal switches of p written as measured pieces, one a stretch between gate edges."""
    from model.network import intervals
    pieces = []
    for start, length, siemens in intervals(p):
        pieces.append({"length": length * p.flo, "p_s": list(siemens[0::2]), "n_s": list(siemens[1::2])})
    return pieces


def test_pieces_of_ideal_switches_give_the_ideal_figures():
    ideal = params("typical", ron_p_ohm=[90, 110, 80, 95], ron_n_ohm=[100, 85, 92, 120],
                   gates=[[-0.02, 0.25], [0.26, 0.5], [0.5, 0.76], [0.75, 0.99]])
    loaded = values("typical")
    for key in ("gates", "ron_p_ohm", "ron_n_ohm"):
        del loaded[key]
    loaded["pieces"] = ideal_as_pieces(ideal)
    pieces = model.check(loaded)
    for offset in (0.0, 1e6, -3e6):
        assert performance.response(pieces, offset) == pytest.approx(performance.response(ideal, offset), rel=1e-9)
    assert model.nf_db(pieces, harmonics=32) == pytest.approx(model.nf_db(ideal, harmonics=32), abs=1e-9)


def trapezoid(phase, rise, peak):
    """Conductance of a switch whose window is [0, 0.25) of the period, ramping over rise periods."""
    inside = np.clip(np.minimum(phase, 0.25 - phase) / rise, 0.0, 1.0)
    return np.where((phase >= 0) & (phase < 0.25), peak * inside, 0.0)


def test_centre_gain_through_ramped_switches_in_closed_form():
    # cp 0, rb open and C_BB so large that each baseband voltage is constant. While switch k is on
    # the quad node is (1 - b) u + b v_k with b = rs w and w = g / (1 + rs g), and zero mean current
    # into bb k makes v_k the w-weighted mean of u = exp(j w0 t) / 2 over its window. vx is twice the
    # p side, so the centre gain is the mean over the period of 2 ((1 - b) / 2 + b v_k exp(-j w0 t)).
    rise, peak, samples = 0.04, 1 / 50.0, 20000
    base = values("ideal")
    rs = base["rs_ohm"]
    phase = (np.arange(samples) + 0.5) / samples
    closed = 0
    for k in range(4):
        local = (phase - k / 4) % 1.0
        g = trapezoid(local, rise, peak)
        w = g / (1 + rs * g)
        inside = g > 0
        rotate = np.exp(2j * np.pi * phase[inside])
        v = 0.5 * np.sum(w[inside] * rotate) / np.sum(w[inside])
        closed += np.sum(2 * (0.5 * (1 - rs * w[inside]) + rs * w[inside] * v / rotate)) / samples
    closed += np.sum(~np.any([trapezoid((phase - k / 4) % 1.0, rise, peak) > 0 for k in range(4)], axis=0)) / samples

    def piecewise(count):
        edges = np.linspace(0, 1, count + 1)
        pieces = []
        for begin, end in zip(edges[:-1], edges[1:]):
            fine = np.linspace(begin, end, 201)[:-1] + (end - begin) / 400
            mean = [float(np.mean(trapezoid((fine - k / 4) % 1.0, rise, peak))) for k in range(4)]
            pieces.append({"length": end - begin, "p_s": mean, "n_s": mean})
        loaded = dict(base, cbb_f=[1e-6] * 4, pieces=pieces)
        for key in ("gates", "ron_p_ohm", "ron_n_ohm"):
            del loaded[key]
        return performance.response(model.check(loaded), 0.0)

    fine, coarse = piecewise(400), piecewise(40)
    assert abs(fine - closed) < 1e-3 * abs(closed)
    # ten pieces a ramp against one: the finer cut is the nearer
    assert abs(fine - closed) < abs(coarse - closed)
    # far from the ideal 8/pi^2, so the ramps and the finite conductance count
    assert abs(abs(closed) - IDEAL_GAIN) > 0.03


def test_pieces_must_fill_one_period():
    loaded = values("typical")
    for key in ("gates", "ron_p_ohm", "ron_n_ohm"):
        del loaded[key]
    loaded["pieces"] = [{"length": 0.5, "p_s": [0.01] * 4, "n_s": [0.01] * 4}] * 3
    with pytest.raises(model.ModelError, match="add up to 1.5"):
        model.check(loaded)
    loaded["pieces"] = [{"length": 1.0, "p_s": [0.01] * 4}]
    with pytest.raises(model.ModelError, match=r"pieces\[0\] is not an object"):
        model.check(loaded)
    loaded["pieces"] = [{"length": 1.0, "p_s": [0.01] * 4, "n_s": [0.01] * 4}]
    loaded["gates"] = values("typical")["gates"]
    with pytest.raises(model.ModelError, match="unknown keys gates"):
        model.check(loaded)
