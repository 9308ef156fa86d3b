import cmath
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import stability  # noqa: E402

CASES = ROOT / "tests" / "cases"


def probe_readings(z11, z12, z21, z22):
    """What the Tian probe reads on a network of z-parameters at the cut (resistor side 1, gate side 2)."""
    determinant = z11 + z22 - z12 - z21
    current_1 = 1 / determinant
    v_return = (z12 - z11) * current_1
    v_forward = (z22 - z21) * current_1
    i_probe = -(z22 - z12) / determinant
    return v_return, v_forward, i_probe


def single_pole(frequency, dc_gain, pole_hz):
    return dc_gain / (1 + 1j * frequency / pole_hz)


def log_sweep(start, stop, per_decade):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def test_loop_gain_matches_a_loaded_unilateral_loop():
    # amplifier of gain 8 with 1 kOhm output resistance, loop closed into a 3 kOhm gate node
    z_out, z_gate, gain = 1e3, 3e3, 8.0
    z12 = -gain * z_gate
    readings = probe_readings(z_out, z12, 0.0, z_gate)
    expected = gain * z_gate / (z_out + z_gate)
    assert stability.loop_gain(*readings) == pytest.approx(expected, rel=1e-12)


def test_loop_gain_keeps_the_reverse_path():
    z11, z12, z21, z22 = 2e3 + 1e3j, -4e4, 300.0, 5e3 - 2e3j
    readings = probe_readings(z11, z12, z21, z22)
    expected = (z11 + z22 - z12 - z21) / (z11 + z22 - 2 * z21) - 1
    assert stability.loop_gain(*readings) == pytest.approx(expected, rel=1e-12)


def test_inverted_loop_gain_sign_is_caught():
    readings = probe_readings(1e3, 8 * 3e3, 0.0, 3e3)
    assert stability.loop_gain(*readings).real < 0


def test_single_pole_margin():
    frequencies = log_sweep(1.0, 1e9, 50)
    gains = [single_pole(f, 10.0, 1e3) for f in frequencies]
    margin, crossing = stability.phase_margin(frequencies, gains)
    exact_crossing = 1e3 * math.sqrt(99)
    assert crossing == pytest.approx(exact_crossing, rel=0.01)
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(99))), abs=0.2)


def test_two_pole_margin_is_lower():
    frequencies = log_sweep(1.0, 1e9, 50)
    gains = [single_pole(f, 100.0, 1e3) / (1 + 1j * f / 1e5) for f in frequencies]
    margin, crossing = stability.phase_margin(frequencies, gains)
    # |T| = 1 where f^2 (1 + f^2/1e10) = 1e10, so f = 7.86e4 Hz
    assert crossing == pytest.approx(7.86e4, rel=0.01)
    expected = 180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 1e5))
    assert margin == pytest.approx(expected, abs=0.3)
    assert 50 < margin < 53


def test_phase_beyond_180_is_unwrapped():
    frequencies = log_sweep(1.0, 1e9, 50)
    gains = [1e4 / (1 + 1j * f / 10) / (1 + 1j * f / 1e3) / (1 + 1j * f / 2e3) for f in frequencies]
    margin, _ = stability.phase_margin(frequencies, gains)
    assert margin < 0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_three_crossings_in_either_order(order):
    # a gain that dips below 0 dB and rises again crosses three times; the worst margin wins,
    # whether it comes last or first
    frequencies = [1e3, 1e4, 1e5, 1e6, 1e7]
    if order > 0:
        points = [(2.0, 0), (0.5, -60), (2.0, -150), (0.5, -170), (0.1, -170)]
    else:
        points = [(2.0, -150), (0.5, -170), (2.0, -60), (0.5, -60), (0.1, -60)]
    gains = [size * cmath.exp(1j * math.radians(angle)) for size, angle in points]
    margin, crossing = stability.phase_margin(frequencies, gains)
    assert margin == pytest.approx(20, abs=0.01)
    if order > 0:
        assert 1e5 < crossing < 1e6
    else:
        assert 1e3 < crossing < 1e4


def test_no_crossing_fails():
    frequencies = log_sweep(1.0, 1e6, 10)
    with pytest.raises(stability.MeasurementError, match="never crosses"):
        stability.phase_margin(frequencies, [0.5 / (1 + 1j * f / 1e3) for f in frequencies])


def test_non_finite_gain_fails():
    with pytest.raises(stability.MeasurementError):
        stability.phase_margin([1.0, 2.0], [complex(float("nan"), 0), 1.0])


SUBCKT = """.subckt gm xp xn outp outn vdd vss
XCCNP xp gp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XRFP gp outp vss sky130_fd_pr__res_high_po W=0.35 L=200 mult=1
+ m=1
XMNP outp gp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4
.ends gm
"""


def test_probe_goes_in_series_with_the_resistor():
    probed = stability.insert_probe(SUBCKT, "XRFP", "gp")
    assert "XRFP tian_r outp vss sky130_fd_pr__res_high_po W=0.35 L=200 mult=1 m=1" in probed
    assert "vtian gp tian_r dc 0 ac {tian_v}" in probed
    assert "itian 0 gp dc 0 ac {tian_i}" in probed
    assert "XMNP outp gp vss vss" in probed


def test_probe_on_missing_instance_fails():
    with pytest.raises(stability.MeasurementError, match="no instance"):
        stability.insert_probe(SUBCKT, "XRFQ", "gp")


def test_probe_on_wrong_node_fails():
    with pytest.raises(stability.MeasurementError, match="no single terminal"):
        stability.insert_probe(SUBCKT, "XRFP", "gn")


EXTRACTED = """.subckt gm xp xn outp outn vdd vss
X3 xp gp sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X12 gp net_n1_375_n57_15 vss sky130_fd_pr__res_high_po_0p35 l=50
X30 outp net_n2_975_n57_15 vss sky130_fd_pr__res_high_po_0p35 l=50
X7 outp gp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18
.ends
"""


def test_named_instance_is_kept():
    assert stability.feedback_instance(SUBCKT, "XRFP", "gp") == "XRFP"


def test_extracted_cell_is_cut_at_its_one_resistor_on_the_node():
    assert stability.feedback_instance(EXTRACTED, "XRFP", "gp") == "X12"


def test_extracted_cell_with_two_resistors_on_the_node_fails():
    doubled = EXTRACTED.replace("X30 outp", "X30 gp")
    with pytest.raises(stability.MeasurementError, match="2 poly resistors on gp"):
        stability.feedback_instance(doubled, "XRFP", "gp")


def test_missing_subckt_fails():
    with pytest.raises(stability.MeasurementError, match="no subcircuit"):
        stability.extract_subckt(SUBCKT, "squarer")


def test_reads_probe_data():
    frequencies, (v_return, v_forward) = stability.read_complex_columns(CASES / "stability_voltage.data", 2)
    assert frequencies == [1.0, 10.0, 100.0]
    assert v_return[1] == complex(-8.5, 0.5)
    assert v_forward[2] == complex(0.25, -0.75)


@pytest.mark.parametrize("name", ["stability_garbled.data", "stability_short_row.data", "stability_missing.data"])
def test_bad_probe_data_fails(name):
    with pytest.raises(stability.MeasurementError):
        stability.read_complex_columns(CASES / name, 2)
