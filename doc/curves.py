#!/usr/bin/env python3
"""Datasheet curves (doc/response.png, doc/band.png) from a sign-off run, the band sweep and the mid-band run.

usage: curves.py SIGNOFF_RUN BAND_RUN MIDBAND_RUN OUT_FOLDER
"""

import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import model  # noqa: E402
import tones  # noqa: E402

CORNERS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
RESPONSE_FLO = 698e6


def run_folder(run, bench, corner, flo):
    folder = Path(run) / "spec" / bench / f"{corner}_flo_{flo:.1f}"
    if not folder.is_dir():
        raise tones.MeasureError(f"{folder}: no such run")
    return folder


def tone_gains(run, corner, flo):
    """Gain in dB at each tone of the filter bench, the centre from both runs as the bench takes it."""
    folder = run_folder(run, "filter", corner, flo)
    upper = tones.window(tones.read_columns(folder / "filter_1"), tones.FILTER_SETTLE, tones.FILTER_WINDOW)
    lower = tones.window(tones.read_columns(folder / "filter_-1"), tones.FILTER_SETTLE, tones.FILTER_WINDOW)
    points = {0.0: abs((tones.gain(upper, flo) + tones.gain(lower, flo)) / 2)}
    for offset in tones.OFFSETS:
        points[offset] = abs(tones.gain(upper, flo + offset))
        points[-offset] = abs(tones.gain(lower, flo - offset))
    return sorted((offset, 20 * math.log10(value)) for offset, value in points.items())


def model_curve(run, corner, flo, offsets):
    params = model.read(run_folder(run, "model", corner, flo) / "params.json")
    return [20 * math.log10(abs(params.a1 * model.response(params, offset))) for offset in offsets]


def figures(folder):
    """Figures that a bench printed in one run folder."""
    text = (Path(folder) / "post.log").read_text()
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if not value:
            continue
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise tones.MeasureError(f"{folder}: garbled line {line!r}") from None
    for name in ("width_mhz", "rejection_db"):
        if name not in values:
            raise tones.MeasureError(f"{folder}: no {name}")
    return values


def response_plot(run, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    offsets = np.linspace(-4e6, 4e6, 161)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, colour in CORNERS.items():
        points = tone_gains(run, corner, RESPONSE_FLO)
        axes.plot([p[0] / 1e6 for p in points], [p[1] for p in points], "o", color=colour, label=f"{corner}, transistors")
        axes.plot(offsets / 1e6, model_curve(run, corner, RESPONSE_FLO, offsets), "-", color=colour, alpha=0.6,
                  label=f"{corner}, model")
    axes.set_xlabel("offset from the LO, MHz")
    axes.set_ylabel("gain, EMF to Gm output, dB")
    axes.set_title("Filter response at 698 MHz")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "response.png")
    plt.close(figure)


def band_plot(run, band, midband, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = json.loads((Path(band) / "band.json").read_text())["table"]
    lo = [row["flo_mhz"] for row in table]
    figure, (width_axes, rejection_axes) = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=100)
    width_axes.plot(lo, [row["width_ss_cold_mhz"] for row in table], "-", color=CORNERS["ss_cold"], label="ss_cold, model")
    width_axes.plot(lo, [row["width_tt_mhz"] for row in table], "-", color=CORNERS["tt"], label="tt, model")
    rejection_axes.plot(lo, [row["rejection_ff_hot_db"] for row in table], "-", color=CORNERS["ff_hot"], label="ff_hot, model")
    rejection_axes.plot(lo, [row["rejection_tt_db"] for row in table], "-", color=CORNERS["tt"], label="tt, model")
    for corner, colour in CORNERS.items():
        measured = []
        for flo, source in ((470e6, run), (584e6, midband), (698e6, run)):
            values = figures(run_folder(source, "filter", corner, flo))
            measured.append((flo / 1e6, values["width_mhz"], values["rejection_db"]))
        width_axes.plot([m[0] for m in measured], [m[1] for m in measured], "o", color=colour, label=f"{corner}, transistors")
        rejection_axes.plot([m[0] for m in measured], [m[2] for m in measured], "o", color=colour, label=f"{corner}, transistors")
    width_axes.axhline(1.4, color="black", linewidth=0.8)
    rejection_axes.axhline(5.0, color="black", linewidth=0.8)
    width_axes.set_ylabel("width within 1 dB, MHz")
    rejection_axes.set_ylabel("rejection at 3 MHz, dB")
    for axes in (width_axes, rejection_axes):
        axes.set_xlabel("LO, MHz")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=6, loc="center")
    figure.tight_layout()
    figure.savefig(out / "band.png")
    plt.close(figure)


def main(argv):
    if len(argv) != 5:
        raise tones.MeasureError("usage: curves.py SIGNOFF_RUN BAND_RUN MIDBAND_RUN OUT_FOLDER")
    run, band, midband, out = argv[1], argv[2], argv[3], Path(argv[4])
    out.mkdir(parents=True, exist_ok=True)
    response_plot(run, out)
    band_plot(run, band, midband, out)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (tones.MeasureError, model.ModelError, OSError, KeyError) as error:
        print(f"curves: {error}", file=sys.stderr)
        sys.exit(1)
