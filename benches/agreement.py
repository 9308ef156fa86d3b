#!/usr/bin/env python3
"""The model against the whole filter on transistors: rejection at 3 MHz, the worse side."""

import math
import sys

import blocks
import tones
from tones import MeasureError

# 0.5 us of settling is enough against the 1 dB that the model may differ by: in the CI run of
# cd6e38c this transient's rejection was within 0.04 dB of the filter bench's at every corner and edge
SETTLE = 0.5e-6
WINDOW = 1 / 3.0e6
OFFSET = 3.0e6

# The centre is in antiphase between the two runs, as in the filter bench, so that the LO leak at
# flo drops out of the mean of its two gains.
TRANSIENT = """
.param side = 1
vt0 emf t1 sin(0 10m {flo} 0 0 {side > 0 ? 0 : 180})
vt1 t1 0 sin(0 10m {flo + side*3e6} 0 0 0)
.save v(outp) v(outn) v(emf)

.control
set wr_singlescale
set wr_vecnames
foreach run_side 1 -1
  alterparam side = $run_side
  reset
  tran 25p STOP 0 25p
  let vout = v(outp) - v(outn)
  let vemf = v(emf)
  linearize vout vemf
  wrdata agreement_$run_side vout vemf
end
.endc
.end
"""


def transistor_rejection(upper, lower, flo):
    """Rejection at +3 and -3 MHz from the two runs, each tone fitted beside the centre."""
    upper = tones.window(upper, SETTLE, WINDOW)
    lower = tones.window(lower, SETTLE, WINDOW)
    centre = (tones.gain(upper, flo, [flo + OFFSET]) + tones.gain(lower, flo, [flo - OFFSET])) / 2
    above = tones.gain(upper, flo + OFFSET, [flo])
    below = tones.gain(lower, flo - OFFSET, [flo])
    return 20 * math.log10(abs(centre) / abs(above)), 20 * math.log10(abs(centre) / abs(below))


def error_db(model_db, transistor_db):
    return abs(model_db - transistor_db)


def main():
    corner = blocks.Corner()
    fixture = (blocks.ROOT / "benches" / "fixture.spice").read_text().replace("$ROOT", str(blocks.ROOT))
    stop = SETTLE + WINDOW + 4 * 25e-12
    blocks.simulate(corner, "transient", fixture + TRANSIENT.replace("STOP", f"{stop:.6g}"))
    upper = tones.read_columns(corner.folder / "agreement_1")
    lower = tones.read_columns(corner.folder / "agreement_-1")
    transistor_upper, transistor_lower = transistor_rejection(upper, lower, corner.flo)

    values, _ = blocks.parameters(corner)
    figures = blocks.model_figures(values, corner.folder)
    model_upper, model_lower = figures["rejection_upper_db"], figures["rejection_lower_db"]
    transistor = min(transistor_upper, transistor_lower)
    model = min(model_upper, model_lower)
    print(f"transistor_upper_db = {transistor_upper:.4f}")
    print(f"transistor_lower_db = {transistor_lower:.4f}")
    print(f"model_upper_db = {model_upper:.4f}")
    print(f"model_lower_db = {model_lower:.4f}")
    print(f"transistor_db = {transistor:.4f}")
    print(f"model_db = {model:.4f}")
    print(f"error_db = {error_db(model, transistor):.4f}")
    print(f"model_width_mhz = {figures['width_mhz']:.4f}")
    print(f"sim_us = {2e6 * stop:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)
