#!/usr/bin/env python3
"""Model bench: block simulations at this corner, then the harmonic-transfer model's figures."""

import sys

import blocks
from tones import MeasureError


def main():
    corner = blocks.Corner()
    values, record = blocks.parameters(corner)
    figures = blocks.model_figures(values, corner.folder)

    # the parameters that the model took, printed beside its figures
    figures["cp_ff"] = values["cp_f"] * 1e15
    figures["cbb_pf"] = sum(values["cbb_f"]) / 4 * 1e12
    figures["ron_ohm"] = record["ron_ohm"]
    figures["gm_a1"] = values["gm"]["a1"]
    figures["gm_a3"] = values["gm"]["a3"]
    figures["on_time_min_pct"] = 100 * min(end - start for start, end in record["gates"])

    # convergence of the switch pieces, coarse to fine
    for index, (tolerance, count, rejection) in enumerate(record["convergence"], 1):
        figures[f"piece_tolerance_{index}"] = tolerance
        figures[f"piece_count_{index}"] = count
        figures[f"piece_rejection_{index}_db"] = rejection
    figures["piece_count"] = len(values["pieces"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
