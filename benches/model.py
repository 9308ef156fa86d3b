#!/usr/bin/env python3
"""Model bench: block simulations at this corner, then the harmonic-transfer model's figures."""

import sys

import blocks
from tones import MeasureError


def main():
    corner = blocks.Corner()
    values = blocks.parameters(corner)
    figures = blocks.model_figures(values, corner.folder)

    # the parameters that the model took, printed beside its figures
    figures["cp_ff"] = values["cp_f"] * 1e15
    figures["cbb_pf"] = sum(values["cbb_f"]) / 4 * 1e12
    figures["ron_ohm"] = max(values["ron_p_ohm"] + values["ron_n_ohm"])
    figures["gm_a1"] = values["gm"]["a1"]
    figures["gm_a3"] = values["gm"]["a3"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
