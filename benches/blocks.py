"""Block simulations at one corner that give the harmonic-transfer model its parameters."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from tones import MeasureError, crossings, phasor, read_columns

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import model  # noqa: E402

# Every cell of the IP, so that the LO chain and the quad-node decks see the whole circuit
CELLS = ["squarer", "divider", "decoder", "delaymux", "replica", "phasegate", "quad", "mimarray", "gm", "testmux"]

SOURCE_OHM = 500.0
GM_AMPLITUDES = (0.02, 0.05, 0.1, 0.15, 0.2, 0.3)
GM_SETTLE = 200e-9
GM_WINDOW_PERIODS = 70
LO_AMPLITUDE = 0.4
LO_MEASURED_PERIODS = 8


class Corner:
    """What signoff tells a command bench about its corner."""

    def __init__(self, environment=os.environ):
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.flo = float(environment["SIGNOFF_FLO"])
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temperature = float(environment["SIGNOFF_TEMP"])
        except (KeyError, ValueError) as error:
            raise MeasureError(f"the bench needs SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_FLO, "
                               f"SIGNOFF_VDD and SIGNOFF_TEMP ({error})") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasureError(f"{path}: no such file")


def project_deck(name):
    """A deck of the project without its title line, with $ROOT spelled out."""
    text = (ROOT / "benches" / name).read_text()
    return text.split("\n", 1)[1].replace("$ROOT", str(ROOT))


def simulate(corner, name, body, parameters=None, solver=None):
    """Run one deck in the corner's folder and return its log. A failed run raises."""
    lines = [f"{name} at {corner.folder.name}", f".include {corner.header}"]
    if solver:
        lines.append(f".option {solver}")
    lines.append(f".include {corner.netlist}")
    lines.append(f".param flo={corner.flo!r}")
    for key, value in (parameters or {}).items():
        lines.append(f".param {key}={value!r}")
    deck = corner.folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n" + body)
    log = corner.folder / f"{name}.log"
    with open(log, "w") as handle:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if run.returncode != 0 or re.search(r"^\s*(Error|ERROR)", text, re.M) or "simulation(s) aborted" in text:
        raise MeasureError(f"ngspice failed on {deck.name}, see {log.name}")
    return text


def echoed(text, name):
    """The one value that a deck echoed as 'name = value'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"the log holds {len(found)} lines '{name} = ...', expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


# switch conductance against gate voltage

CONDUCTANCE_NAMES = [f"g{side}{k}" for side in "pn" for k in range(4)]


def switch_conductance_curves(corner):
    """Gate voltage and the conductance of the p and n switch of every phase at each, from a DC
    sweep of the extracted quad with each switch's source and drain near 0 V."""
    simulate(corner, "conductance", project_deck("quad_conductance.sp"))
    return read_conductance(corner.folder / "conductance.txt", corner.vdd)


def read_conductance(path, vdd):
    columns = read_columns(path, scale="v-sweep")
    missing = [name for name in ["gate"] + CONDUCTANCE_NAMES if name not in columns]
    if missing:
        raise MeasureError(f"{path.name} has no column {', '.join(missing)}")
    gate = columns["gate"]
    if np.any(np.diff(gate) <= 0) or gate[0] > 0 or gate[-1] < vdd - 1e-9:
        raise MeasureError(f"{path.name}: the gate sweep does not rise from 0 to {vdd:g} V")
    return gate, np.array([columns[name] for name in CONDUCTANCE_NAMES])


def full_drive_resistance(curves, vdd):
    """Resistance of the weakest switch with its gate at vdd."""
    gate, table = curves
    return 1 / min(float(np.interp(vdd, gate, row)) for row in table)


# quad-node and baseband capacitance

def quad_node(corner):
    """Capacitance and conductance of one quad node at the LO, every switch off, bias resistor included."""
    text = simulate(corner, "cquad", project_deck("cquad.sp"))
    return echoed(text, "cp_ff") * 1e-15, echoed(text, "gp_us") * 1e-6


BASEBAND_DECK = """
* each capacitor driven at 1 MHz, all four together so that their mutual capacitance drops out
vb0 bb0 0 dc 0 ac 1
vb1 bb1 0 dc 0 ac 1
vb2 bb2 0 dc 0 ac 1
vb3 bb3 0 dc 0 ac 1
xmim bb0 bb1 bb2 bb3 0 mimarray
.ac lin 1 1meg 1meg
.control
run
let w = 2 * pi * 1e6
let c0 = -imag(i(vb0)) / w
let c1 = -imag(i(vb1)) / w
let c2 = -imag(i(vb2)) / w
let c3 = -imag(i(vb3)) / w
echo "cbb0 = $&c0"
echo "cbb1 = $&c1"
echo "cbb2 = $&c2"
echo "cbb3 = $&c3"
.endc
.end
"""


def baseband_capacitances(corner):
    text = simulate(corner, "cbb", BASEBAND_DECK)
    return [echoed(text, f"cbb{k}") for k in range(4)]


# switch gates

def gate_intervals(columns, flo, origin_only=False):
    """Each gate's on-time as [start, end] in LO periods, counted from gate 0's rise, or with
    origin_only the phase of that rise in LO periods from t = 0.

    A switch's conductance grows about linearly with its gate overdrive, so a gate ramping from Vth
    to vdd conducts as an ideal switch closed at the half-way level, and the edges are taken there.
    Rises and falls over the last measured periods are averaged as phases, so a start near the
    period boundary does not split into two groups.
    """
    time = columns["time"]
    start = time[-1] - LO_MEASURED_PERIODS / flo
    if start <= 0:
        raise MeasureError(f"the LO chain run is shorter than {LO_MEASURED_PERIODS} periods")
    inside = time >= start
    time = time[inside]
    threshold = float(np.mean(columns["vthn"][inside]))
    supply = float(np.mean(columns["vsup"][inside]))
    if not 0 <= threshold < supply:
        raise MeasureError(f"Vth {threshold:.3g} V against a supply of {supply:.3g} V")
    level = (threshold + supply) / 2

    def mean_phase(instants):
        if len(instants) < LO_MEASURED_PERIODS - 1:
            raise MeasureError(f"a gate crossed Vth {len(instants)} times in {LO_MEASURED_PERIODS} periods")
        angle = np.angle(np.mean(np.exp(2j * np.pi * flo * instants)))
        return (angle / (2 * np.pi)) % 1.0

    edges = []
    for k in range(4):
        gate = columns[f"g{k}"][inside]
        edges.append((mean_phase(crossings(time, gate, level, True)), mean_phase(crossings(time, gate, level, False))))
    origin = edges[0][0]
    if origin_only:
        return origin
    intervals = []
    for rise, fall in edges:
        begin = (rise - origin) % 1.0
        if begin > 0.9:
            begin -= 1.0
        width = (fall - rise) % 1.0
        intervals.append([begin, begin + width])
    return intervals


CODE_LINE = ".param code = {flo < codesplit ? code470 : code698}"


PERIOD_SAMPLES = 2048
PIECE_TOLERANCES = (0.2, 0.1, 0.05, 0.025, 0.0125, 0.00625)
PIECE_CONVERGED_DB = 0.01


def gate_waveforms(columns, flo):
    """Each gate's voltage over one LO period from gate 0's rise at the half-way level, averaged in
    phase over the whole periods of the last measured ones, at PERIOD_SAMPLES midpoints."""
    time = columns["time"]
    first = time[-1] - LO_MEASURED_PERIODS / flo
    origin = gate_intervals(columns, flo, origin_only=True)
    periods = np.arange(math.ceil(first * flo - origin), math.floor(time[-1] * flo - origin))
    if len(periods) < LO_MEASURED_PERIODS - 1:
        raise MeasureError(f"the LO chain run holds {len(periods)} whole periods to average")
    phase = (np.arange(PERIOD_SAMPLES) + 0.5) / PERIOD_SAMPLES
    instants = (periods[:, None] + origin + phase[None, :]) / flo
    return np.array([np.interp(instants, time, columns[f"g{k}"]).mean(axis=0) for k in range(4)])


def conductance_pieces(conductances, tolerance):
    """Pieces of the period, each ending where a switch has moved from its value at the piece's start
    by more than tolerance times the largest conductance, so they are short along the edges and
    long where the gates are settled. Each piece holds every switch at its mean over the piece."""
    limit = tolerance * conductances.max()
    pieces, begin = [], 0
    for index in range(1, conductances.shape[1] + 1):
        if index == conductances.shape[1] or np.any(np.abs(conductances[:, index] - conductances[:, begin]) > limit):
            mean = conductances[:, begin:index].mean(axis=1)
            pieces.append({"length": (index - begin) / conductances.shape[1],
                           "p_s": [float(value) for value in mean[:4]], "n_s": [float(value) for value in mean[4:]]})
            begin = index
    return pieces


def waveform_conductances(waveforms, curves):
    """Conductance of the eight switches, p0 to p3 then n0 to n3, along the gate waveforms."""
    gate, table = curves
    return np.array([np.interp(waveforms[index % 4], gate, row) for index, row in enumerate(table)])


def converged_pieces(values, conductances):
    """Pieces of ever finer tolerance until the rejection moves by less than PIECE_CONVERGED_DB.

    values holds every other parameter of the model. The record gives each tolerance tried, its
    number of pieces and its rejection."""
    record, previous = [], None
    for tolerance in PIECE_TOLERANCES:
        pieces = conductance_pieces(conductances, tolerance)
        try:
            rejection, _, _ = model.rejection_db(model.check({**values, "pieces": pieces}))
        except model.ModelError as error:
            raise MeasureError(f"model: {error}") from None
        record.append((tolerance, len(pieces), rejection))
        if previous is not None and abs(rejection - previous) < PIECE_CONVERGED_DB:
            return pieces, record
        previous = rejection
    raise MeasureError(f"the rejection still moved by {abs(record[-1][2] - record[-2][2]):.4f} dB at a tolerance of "
                       f"{PIECE_TOLERANCES[-1]:g}, the pieces did not converge")


def lochain_columns(corner, code=None):
    """Supply, Vth and the four switch gates from a short LO chain run."""
    deck = project_deck("lochain.sp")
    if code is not None:
        if deck.count(CODE_LINE) != 1:
            raise MeasureError("the LO chain deck no longer sets its code in one line")
        deck = deck.replace(CODE_LINE, f".param code = {int(code)}")
    simulate(corner, "lochain", deck, {"amp": LO_AMPLITUDE})
    columns = read_columns(corner.folder / "lochain.txt")
    for name in ("vsup", "vthn", "g0", "g1", "g2", "g3"):
        if name not in columns:
            raise MeasureError(f"lochain.txt has no column {name}")
    return columns


# Gm polynomial and noise

GM_FIXTURE = """
vdd vdd 0 {vdd}
xgm xp xn outp outn vdd 0 gm

* translated load of the mixer quad behind its 20 pF, with its switches and wire
* Its resistors are noiseless, because their noise belongs to the next stage.
cwp outp 0 5f
cwn outn 0 5f
clp outp lqp 20p
cln outn lqn 20p
rqp lqp 0 1k noisy=0
rqn lqn 0 1k noisy=0
cqp lqp 0 40f
cqn lqn 0 40f
"""

GM_SWEEP_DECK = GM_FIXTURE + """
* differential sine straight onto the quad node, amp peak across it
.param amp = 0.02
vxp xp 0 sin(0 {amp/2} {flo} 0 0 0)
vxn xn 0 sin(0 {amp/2} {flo} 0 0 180)

.control
set wr_singlescale
set wr_vecnames
foreach level AMPLITUDES
  alterparam amp = $level
  reset
  tran 10p STOP 0 10p
  let vout = v(outp) - v(outn)
  let vemf = v(xp) - v(xn)
  linearize vout vemf
  wrdata gm_$level vout vemf
end
.endc
.end
"""

GM_NOISE_DECK = GM_FIXTURE + """
* the quad node held at 0 V, so the noise is the Gm's own
vxp xp 0 dc 0 ac 1
vxn xn 0 dc 0
.control
noise v(outp,outn) vxp lin 1 FLO FLO
setplot noise1
let density = onoise_spectrum
echo "gm_output_noise = $&density"
.endc
.end
"""


def fit_polynomial(amplitudes, gains):
    """a1 and a3 from the describing-function gain a1 + 3/4 a3 A^2, fitted over the amplitudes.

    a1 is the magnitude of the small-signal gain, and a3 the part of the cubic term in phase with
    it, so a compressing Gm has a3 of the opposite sign to a1.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    if len(amplitudes) < 3 or len(gains) != len(amplitudes):
        raise MeasureError("the Gm fit needs three amplitudes or more")
    design = np.column_stack([np.ones_like(amplitudes), 0.75 * amplitudes ** 2])
    (first, third), *_ = np.linalg.lstsq(design.astype(complex), gains, rcond=None)
    direction = first / abs(first)
    return abs(first), float(np.real(third / direction))


def gm_polynomial(corner):
    stop = GM_SETTLE + GM_WINDOW_PERIODS / corner.flo
    body = GM_SWEEP_DECK.replace("AMPLITUDES", " ".join(f"{a:g}" for a in GM_AMPLITUDES)).replace("STOP", f"{stop:.6g}")
    simulate(corner, "gm_sweep", body)
    gains, seconds = [], []
    for level in GM_AMPLITUDES:
        columns = read_columns(corner.folder / f"gm_{level:g}")
        time = columns["time"]
        inside = time >= GM_SETTLE
        if np.count_nonzero(inside) < 100:
            raise MeasureError(f"gm_{level:g}: too few samples after {GM_SETTLE:g} s")
        count = int(GM_WINDOW_PERIODS / corner.flo / (time[1] - time[0]))
        window = {name: values[inside][:count] for name, values in columns.items()}
        drive = phasor(window["time"], window["vemf"], corner.flo)
        if abs(abs(drive) - level) > 0.01 * level:
            raise MeasureError(f"gm_{level:g}: the drive reads {abs(drive):.4g} V")
        gains.append(phasor(window["time"], window["vout"], corner.flo) / drive)
        seconds.append(abs(phasor(window["time"], window["vout"], 2 * corner.flo)) / level ** 2)
    a1, a3 = fit_polynomial(GM_AMPLITUDES, gains)
    a2 = 2 * float(np.median(seconds))
    return a1, a2, a3


def gm_noise(corner, a1):
    """The Gm's own noise at the LO, referred to its differential input, in V^2/Hz.

    ngspice's .noise does not run under KLU, so this deck takes the default solver.
    """
    text = simulate(corner, "gm_noise", GM_NOISE_DECK.replace("FLO", f"{corner.flo:.9g}"), solver="sparse")
    return echoed(text, "gm_output_noise") ** 2 / a1 ** 2


BIAS_DECK = GM_FIXTURE + """
* 0.1 V on each quad node: the bias resistors carry all the DC current, the Gm is AC-coupled
vxp xp 0 0.1
vxn xn 0 0.1
.control
op
let rb = 0.1 / -i(vxp)
echo "rb_ohm = $&rb"
.endc
.end
"""


def bias_resistance(corner):
    return echoed(simulate(corner, "rbias", BIAS_DECK), "rb_ohm")


def parameters(corner, code=None, curves=None):
    """Every parameter of the model from the block simulations of this corner, and a record of how
    the switch pieces were found. The switches follow their gates, piece by piece."""
    a1, a2, a3 = gm_polynomial(corner)
    capacitance, conductance = quad_node(corner)
    bias = bias_resistance(corner)
    values = {
        "flo_hz": corner.flo,
        "temperature_k": corner.temperature + 273.15,
        "rs_ohm": SOURCE_OHM,
        "rb_ohm": bias,
        "cp_f": capacitance,
        "gp_s": conductance - 1 / bias,
        "cbb_f": baseband_capacitances(corner),
        "gm": {"a1": a1, "a2": a2, "a3": a3},
        "gm_noise_v2_per_hz": gm_noise(corner, a1),
    }
    pieces, record = switching(corner, values, code, curves)
    return {**values, "pieces": pieces}, record


def switching(corner, values, code=None, curves=None):
    """Converged pieces of the switches' conductance at this corner and code, and their record:
    the tolerances tried, the gates' on-times at the half-way level and Ron at full drive."""
    curves = curves if curves is not None else switch_conductance_curves(corner)
    columns = lochain_columns(corner, code)
    conductances = waveform_conductances(gate_waveforms(columns, corner.flo), curves)
    pieces, convergence = converged_pieces(values, conductances)
    return pieces, {
        "convergence": convergence,
        "gates": gate_intervals(columns, corner.flo),
        "ron_ohm": full_drive_resistance(curves, corner.vdd),
    }


def model_figures(values, folder):
    """The model's figures from the parameters, which are kept beside the run as params.json."""
    path = Path(folder) / "params.json"
    path.write_text(json.dumps(values, indent=1, default=float) + "\n")
    try:
        return model.figures(model.read(path))
    except model.ModelError as error:
        raise MeasureError(f"model: {error}") from None
