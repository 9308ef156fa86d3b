#!/usr/bin/env python3
"""Phase margin of each self-biased inverter loop, broken at its feedback resistor by a Tian probe."""

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

# Each loop is cut where its feedback resistor meets the inverter's gate. The cell itself stays as
# drawn: we copy its subcircuit from the configured netlist into the run folder and insert the probe
# there, in series with R_F.
LOOPS = {
    "gm": [("XRFP", "gp"), ("XRFN", "gn")],
    "squarer": [("XRFP", "gp"), ("XRFN", "gn")],
}

# other cells each fixture instantiates
NEIGHBOURS = {"gm": ["quad", "mimarray"], "squarer": []}

FIXTURES = {
    "gm": """
* quad node: 500 Ohm LNA source through 1 nF, phase 0 held on into the baseband capacitors
rsp xps 0 500
rsn xns 0 500
csp xps xp 1n
csn xns xn 1n
xquad vdd 0 0 0 xp xn bb0 bb1 bb2 bb3 vdd 0 quad
xmim bb0 bb1 bb2 bb3 0 mimarray
cwxp xp 0 5f
cwxn xn 0 5f
xdut xp xn outp outn vdd 0 gm

* load quad as seen at the LO, behind its 20 pF coupling
cwp outp 0 5f
cwn outn 0 5f
clp outp lqp 20p
cln outn lqn 20p
rqp lqp 0 1k
rqn lqn 0 1k
cqp lqp 0 40f
cqn lqn 0 40f
""",
    "squarer": """
* 2xLO source at rest, 50 Ohm a side
rlop lo2p 0 50
rlon lo2n 0 50
xdut lo2p lo2n ck ckb vdd 0 squarer

* clock wires and an estimate of the pulse generator and divider inputs
cck ck 0 25f
cckb ckb 0 25f
""",
}

START_HZ = 1.0
STOP_HZ = 100e9
POINTS_PER_DECADE = 40


class MeasurementError(Exception):
    pass


def loop_gain(v_return, v_forward, i_probe):
    """Loop gain from the two Tian injections (Middlebrook's double-injection result).

    v_return, v_forward: voltages at the resistor side and the gate side of the probe under voltage
    injection. i_probe: current from the resistor side into the gate side under current injection
    of 1 A into the gate side.
    """
    voltage_ratio = -v_return / v_forward
    current_ratio = -i_probe / (1 + i_probe)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def unwrap_deg(phases):
    out = []
    offset = 0.0
    for index, phase in enumerate(phases):
        if index:
            step = phase + offset - out[-1]
            offset -= 360.0 * round(step / 360.0)
        out.append(phase + offset)
    return out


def phase_margin(frequencies, gains):
    """Worst phase margin over every 0 dB crossing, with the frequency where it occurs.

    The phase is unwrapped from the lowest frequency, where a negative feedback loop starts near
    0 deg. A loop gain that never crosses 0 dB has no phase margin, and that raises.
    """
    if len(frequencies) != len(gains) or len(frequencies) < 2:
        raise MeasurementError("need at least two points of loop gain")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasurementError("frequencies must rise")
    for gain in gains:
        if not (math.isfinite(gain.real) and math.isfinite(gain.imag)) or gain == 0:
            raise MeasurementError("loop gain is not finite")

    magnitudes = [20 * math.log10(abs(gain)) for gain in gains]
    phases = unwrap_deg([math.degrees(cmath.phase(gain)) for gain in gains])
    worst = None
    for index in range(len(gains) - 1):
        low, high = magnitudes[index], magnitudes[index + 1]
        if (low >= 0) == (high >= 0):
            continue
        fraction = low / (low - high)
        log_f = math.log10(frequencies[index]) + fraction * (
            math.log10(frequencies[index + 1]) - math.log10(frequencies[index]))
        phase = phases[index] + fraction * (phases[index + 1] - phases[index])
        margin = 180.0 + phase
        if worst is None or margin < worst[0]:
            worst = (margin, 10 ** log_f)
    if worst is None:
        raise MeasurementError(
            f"loop gain never crosses 0 dB ({min(magnitudes):.1f} to {max(magnitudes):.1f} dB)")
    return worst


def extract_subckt(netlist, name):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n?", netlist,
                      re.M | re.S | re.I)
    if not match:
        raise MeasurementError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def join_continuations(text):
    return re.sub(r"\n\+", " ", text)


def feedback_instance(subckt, instance, node):
    """The named instance, or in an extracted cell, whose devices are renumbered, the one poly
    resistor with a terminal on node (the first segment of R_F when it is drawn in pieces)."""
    lines = join_continuations(subckt).splitlines()
    if any(line.split() and line.split()[0].lower() == instance.lower() for line in lines):
        return instance
    found = [fields[0] for fields in (line.split() for line in lines)
             if len(fields) > 3 and fields[0][0] in "xX" and "res_high_po" in line_model(fields)
             and node in fields[1:3]]
    if len(found) != 1:
        raise MeasurementError(f"no instance {instance} in the subcircuit, and {len(found)} poly resistors on {node}")
    return found[0]


def line_model(fields):
    return next((field for field in fields[1:] if field.startswith("sky130_fd_pr__")), "")


def insert_probe(subckt, instance, node):
    """Cut the named instance's terminal on node and put the Tian probe in between."""
    lines = join_continuations(subckt).splitlines()
    found = False
    out = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == instance.lower():
            if found:
                raise MeasurementError(f"instance {instance} appears twice")
            terminals = fields[1:3]
            if node not in terminals or terminals.count(node) != 1:
                raise MeasurementError(f"{instance} has no single terminal on {node}")
            fields[1 + terminals.index(node)] = "tian_r"
            line = " ".join(fields)
            line += f"\nvtian {node} tian_r dc 0 ac {{tian_v}}\nitian 0 {node} dc 0 ac {{tian_i}}"
            found = True
        out.append(line)
    if not found:
        raise MeasurementError(f"no instance {instance} in the subcircuit")
    return "\n".join(out) + "\n"


def write_deck(path, header, cells, cell, instance, node):
    others = [extract_subckt(cells, name) for name in NEIGHBOURS[cell]]
    probed = insert_probe(extract_subckt(cells, cell), instance, node)
    deck = f"""stability {cell} {instance}
.include {header}
.param tian_v = 1 tian_i = 0
{''.join(others)}
{probed}
vdd vdd 0 {{vdd}}
{FIXTURES[cell]}
.control
ac dec {POINTS_PER_DECADE} {START_HZ} {STOP_HZ}
let v_return = v(xdut.tian_r)
let v_forward = v(xdut.{node})
wrdata voltage_{cell}_{instance}.data v_return v_forward
alterparam tian_v = 0
alterparam tian_i = 1
reset
ac dec {POINTS_PER_DECADE} {START_HZ} {STOP_HZ}
let i_probe = -i(v.xdut.vtian)
wrdata current_{cell}_{instance}.data i_probe
.endc
.end
"""
    Path(path).write_text(deck)


def read_complex_columns(path, count):
    """wrdata of complex vectors: frequency, then real and imaginary of each vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    frequencies, columns = [], [[] for _ in range(count)]
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number") from None
        if len(values) != 3 * count:
            raise MeasurementError(f"{path}:{number}: {len(values)} fields, expected {3 * count}")
        if any(abs(values[3 * k] - values[0]) > 1e-6 * abs(values[0]) for k in range(count)):
            raise MeasurementError(f"{path}:{number}: frequency columns disagree")
        frequencies.append(values[0])
        for k in range(count):
            columns[k].append(complex(values[3 * k + 1], values[3 * k + 2]))
    if len(frequencies) < 2:
        raise MeasurementError(f"{path}: too few rows")
    return frequencies, columns


def measure(folder, cell, instance):
    freq_v, (v_return, v_forward) = read_complex_columns(folder / f"voltage_{cell}_{instance}.data", 2)
    freq_i, (i_probe,) = read_complex_columns(folder / f"current_{cell}_{instance}.data", 1)
    if len(freq_v) != len(freq_i) or any(abs(a - b) > 1e-6 * a for a, b in zip(freq_v, freq_i)):
        raise MeasurementError(f"{cell} {instance}: the two injections have different frequencies")
    gains = [loop_gain(r, f, i) for r, f, i in zip(v_return, v_forward, i_probe)]
    margin, crossing = phase_margin(freq_v, gains)
    return margin, crossing, 20 * math.log10(abs(gains[0]))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    results = {}
    for cell, probes in LOOPS.items():
        for instance, node in probes:
            deck = folder / f"stability_{cell}_{instance}.sp"
            cut = feedback_instance(extract_subckt(cells, cell), instance, node)
            write_deck(deck, header, cells, cell, cut, node)
            log = folder / f"stability_{cell}_{instance}.log"
            with open(log, "w") as handle:
                run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                     stderr=subprocess.STDOUT)
            text = log.read_text()
            if run.returncode != 0 or re.search(r"^\s*Error", text, re.M):
                raise MeasurementError(f"ngspice failed on {deck.name}, see {log.name}")
            margin, crossing, dc_db = measure(folder, cell, cut)
            print(f"{cell} {instance}: {margin:.1f} deg at {crossing:.4g} Hz, {dc_db:.1f} dB at {START_HZ:g} Hz")
            results.setdefault(cell, []).append((margin, crossing))
    for cell, margins in results.items():
        margin, crossing = min(margins)
        print(f"{cell}_pm_deg = {margin:.2f}")
        print(f"{cell}_crossing_khz = {crossing / 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
