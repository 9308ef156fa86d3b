#!/usr/bin/env python3
"""Delay code over the band, chosen with the model from block simulations at each frequency.

Run by make band after a model run at the three corners, whose headers and netlists it reuses. The
model gives the change with code and frequency, and the filter bench's runs at the reference code, the
first one given, set the level.
"""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

import blocks
import model
from tones import MeasureError

FREQUENCIES = (470e6, 500e6, 530e6, 560e6, 590e6, 620e6, 650e6, 680e6, 698e6)
CODES = (2, 3, 4)
CORNERS = ("ss_cold", "ff_hot", "tt")
SEED_FLO = 584e6
WIDTH_MHZ = 1.4
REJECTION_DB = 5.0

# One per cent of width trades against 0.066 dB of rejection, the slope of a single pole at 3 MHz
DB_PER_PERCENT = 0.066


def corner_from_seed(seed, name, folder):
    # ngspice needs signoff's own start-up file of the seed run to read the kit's models
    os.environ["SPICE_USERINIT_DIR"] = str(Path(seed).resolve() / "spice")
    run = Path(seed) / "spec" / "model" / f"{name}_flo_{SEED_FLO:.1f}"
    header = (run / "header.spice").read_text()
    vdd = re.search(r"^\.param vdd=(\S+)", header, re.M)
    temperature = re.search(r"^\.temp (\S+)", header, re.M)
    if not vdd or not temperature:
        raise MeasureError(f"{run}: the header gives no vdd or temperature")
    folder.mkdir(parents=True, exist_ok=True)
    return blocks.Corner({
        "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(run / "header.spice"),
        "SIGNOFF_NETLIST": str(run / "cells.spice"), "SIGNOFF_FLO": repr(SEED_FLO),
        "SIGNOFF_VDD": vdd.group(1), "SIGNOFF_TEMP": temperature.group(1)})


def sweep_corner(seed, name, out):
    """Width and rejection of the model at every frequency and code of one corner."""
    corner = corner_from_seed(seed, name, out / name)
    curves = blocks.switch_conductance_curves(corner)
    baseband = blocks.baseband_capacitances(corner)
    bias = blocks.bias_resistance(corner)
    results = {}
    for flo in FREQUENCIES:
        corner.flo = flo
        capacitance, conductance = blocks.quad_node(corner)
        a1, a2, a3 = blocks.gm_polynomial(corner)
        values = {
            "flo_hz": flo, "temperature_k": corner.temperature + 273.15, "rs_ohm": blocks.SOURCE_OHM,
            "rb_ohm": bias, "cp_f": capacitance, "gp_s": conductance - 1 / bias, "cbb_f": baseband,
            "gm": {"a1": a1, "a2": a2, "a3": a3}, "gm_noise_v2_per_hz": 0.0,
        }
        values = json.loads(json.dumps(values, default=float))
        for code in CODES:
            pieces, _ = blocks.switching(corner, values, code, curves)
            params = model.check({**values, "pieces": pieces})
            worse, _, _ = model.rejection_db(params)
            results[f"{flo:.0f} {code}"] = {"width_mhz": model.width_mhz(params), "rejection_db": worse}
            print(f"{name} {flo / 1e6:.0f} MHz code {code}: width {results[f'{flo:.0f} {code}']['width_mhz']:.3f} MHz, "
                  f"rejection {worse:.2f} dB", flush=True)
    return results


def score(width_mhz, rejection_db):
    """The smaller of the width margin at ss_cold and the rejection margin at ff_hot, in per cent of width."""
    return min(100 * (width_mhz / WIDTH_MHZ - 1), (rejection_db - REJECTION_DB) / DB_PER_PERCENT)


def calibration(results, measured, corner, code):
    """The transistors' width as a ratio and rejection as an offset over the model's at one code,
    interpolated in frequency between the measured points."""
    points = sorted(measured[code][corner])
    frequencies = [flo for flo, _, _ in points]

    def modelled(name, flo):
        return float(np.interp(flo, FREQUENCIES, [results[corner][f"{step:.0f} {code}"][name] for step in FREQUENCIES]))

    ratios = [width / modelled("width_mhz", flo) for flo, width, _ in points]
    offsets = [rejection - modelled("rejection_db", flo) for flo, _, rejection in points]
    return lambda flo: (float(np.interp(flo, frequencies, ratios)), float(np.interp(flo, frequencies, offsets)))


def calibrated(results, measured, reference):
    """The model's figures moved onto the transistors' at the measured frequencies, each code by its
    own runs where there are any and by the reference code's elsewhere."""
    out = {}
    for corner, figures in results.items():
        corrections = {code: calibration(results, measured, corner, code) for code in measured
                       if len(measured[code][corner]) >= 2}
        out[corner] = {}
        for key, value in figures.items():
            flo, code = key.split()
            ratio, offset = corrections.get(int(code), corrections[reference])(float(flo))
            out[corner][key] = {"width_mhz": value["width_mhz"] * ratio, "rejection_db": value["rejection_db"] + offset}
    return out


def choose(results):
    table = []
    for flo in FREQUENCIES:
        scored = []
        for code in CODES:
            narrow = results["ss_cold"][f"{flo:.0f} {code}"]
            wide = results["ff_hot"][f"{flo:.0f} {code}"]
            scored.append((score(narrow["width_mhz"], wide["rejection_db"]), code, narrow, wide))
        best = max(scored, key=lambda item: item[0])
        typical = results["tt"][f"{flo:.0f} {best[1]}"]
        table.append({"flo_mhz": flo / 1e6, "code": best[1], "score": best[0],
                      "width_ss_cold_mhz": best[2]["width_mhz"], "rejection_ff_hot_db": best[3]["rejection_db"],
                      "width_tt_mhz": typical["width_mhz"], "rejection_tt_db": typical["rejection_db"],
                      "scores": {str(code): value for value, code, _, _ in scored}})
    return table


def measured_points(sources):
    """Width and rejection of the filter bench from sign-off run folders, each given as CODE:FOLDER
    or CODE:FOLDER:FLO where the folder holds runs at other codes too. The first source's code is the
    reference, which needs runs at two frequencies or more at every corner."""
    measured = {}
    for source in sources:
        code, _, rest = source.partition(":")
        folder, _, only = rest.partition(":")
        if not code.isdigit() or not folder:
            raise MeasureError(f"{source}: give a run folder as CODE:FOLDER or CODE:FOLDER:FLO")
        points = measured.setdefault(int(code), {corner: [] for corner in CORNERS})
        for run in sorted((Path(folder) / "spec" / "filter").glob("*_flo_*")):
            corner, _, flo = run.name.partition("_flo_")
            if corner not in CORNERS or "sample" in flo or (only and float(flo) != float(only)):
                continue
            values = dict(line.split(" = ") for line in (run / "post.log").read_text().splitlines() if " = " in line)
            try:
                points[corner].append((float(flo), float(values["width_mhz"]), float(values["rejection_db"])))
            except (KeyError, ValueError):
                raise MeasureError(f"{run}: no width or rejection") from None
    if not measured:
        raise MeasureError("no run folder given")
    reference = next(iter(measured))
    for corner, points in measured[reference].items():
        if len(points) < 2:
            raise MeasureError(f"{corner}: the filter bench ran at {len(points)} frequencies at the reference code "
                               f"{reference}, two or more are needed")
    return measured, reference


def main(argv):
    """band.py SEED CORNER sweeps one corner; band.py SEED CODE:RUN... chooses from the three sweeps,
    with the model moved onto the filter bench's figures in the sign-off runs given."""
    if len(argv) < 3:
        raise MeasureError(f"usage: band.py SEED_RUN_FOLDER {'|'.join(CORNERS)} or band.py SEED_RUN_FOLDER RUN...")
    seed = Path(argv[1])
    if argv[2] in CORNERS:
        results = sweep_corner(seed, argv[2], seed / "sweep")
        (seed / f"sweep_{argv[2]}.json").write_text(json.dumps(results, indent=1) + "\n")
        return
    results = {}
    for name in CORNERS:
        path = seed / f"sweep_{name}.json"
        if not path.is_file():
            raise MeasureError(f"{path}: no such file, run band.py {seed} {name} first")
        results[name] = json.loads(path.read_text())
    measured, reference = measured_points(argv[2:])
    table = choose(calibrated(results, measured, reference))
    (seed / "band.json").write_text(json.dumps({"results": results, "table": table}, indent=1) + "\n")
    print("| LO, MHz | Code | Width at ss_cold, MHz | Rejection at ff_hot, dB | Width at tt, MHz | Rejection at tt, dB |")
    print("|---|---|---|---|---|---|")
    for row in table:
        print(f"| {row['flo_mhz']:.0f} | {row['code']} | {row['width_ss_cold_mhz']:.3f} | {row['rejection_ff_hot_db']:.2f} | "
              f"{row['width_tt_mhz']:.3f} | {row['rejection_tt_db']:.2f} |")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, OSError, model.ModelError) as error:
        print(f"band: {error}", file=sys.stderr)
        sys.exit(1)
