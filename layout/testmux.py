"""Test mux: twelve nfet force and sense gates in one row, drains on the top edge toward the quad node.

Sources and gates leave downward to the buses and pins, so the drain nets run only from the
diffusion to the top edge and cross no other wire.
"""
import os
import sys
from pathlib import Path

from kit import LAYERS, cuts_along
from picture import write_png

# device sizes of cells/testmux.sch
GATE = 0.15              # L
FORCE_FINGER = 1.0       # W = 2 in two fingers
SENSE_WIDTH = 0.42       # W, the minimum

# diffusion lengths along the channel
END = 0.29               # outer source and the sense drain: gate space 0.055, licon 0.17, diff 0.065
MIDDLE = 0.28            # shared force drain, the least that holds a licon 0.055 from both gates
LICON = 0.17
LICON_PITCH = 0.34
GATE_TO_LICON = 0.055
MCON = 0.17
VIA1 = 0.15
STUB = 0.23              # met1 over an mcon, 0.03 each side

# placement
PAIR_PITCH = 3.0         # force and sense gate of one node
SENSE_X = 1.6            # sense diffusion 0.44 from the force diffusion (diff space 0.27)
BAR_Y = (-0.70, -0.20)   # poly joining the three gate fingers, 0.2 below the diffusion
GATE_CONTACT_X = 1.35    # below the gap between the diffusions, 0.18 clear of the source stub
TOP_Y = (1.4, 1.8)       # drain bar and pin, just over the poly ends, so the drains see no bus
FORCE_BUS_Y = (-1.6, -1.2)
SENSE_BUS_Y = (-2.4, -2.0)
BOTTOM_Y = -3.0          # gate pins

# pairs from left to right: drain, gate, force source, sense source
PAIRS = [("xp", "rsel0", "fa", "sa"), ("xn", "rsel1", "fa", "sa"),
         ("bb0", "bsel0", "fb", "sb"), ("bb1", "bsel1", "fb", "sb"),
         ("bb2", "bsel2", "fb", "sb"), ("bb3", "bsel3", "fb", "sb")]
GROUP_GAP = 3.5          # between the quad-node pair and the baseband pairs, holds the substrate tap


def pair_origins():
    origins = []
    x = 0.0
    for index, pair in enumerate(PAIRS):
        if index == 2:
            x += GROUP_GAP
        origins.append(x)
        x += PAIR_PITCH
    return origins


def draw(path, png=None):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
    top = layout.create_cell("testmux")

    def box(name, x1, y1, x2, y2):
        top.shapes(layer[name]).insert(db.DBox(x1, y1, x2, y2))

    def label(name, text, x, y):
        top.shapes(layer[name]).insert(db.DText(text, db.DTrans(x, y)))

    def contact_column(x, y_low, y_high):
        """licon column on diffusion with its li strip; returns the li strip's y span."""
        ys = cuts_along(y_low + 0.06, y_high - 0.06, LICON, LICON_PITCH)
        for y in ys:
            box("licon", x, y, x + LICON, y + LICON)
        strip = (ys[0] - 0.08, ys[-1] + LICON + 0.08)
        box("li", x, strip[0], x + LICON, strip[1])
        return strip

    def riser(x_centre, y_from, y_to):
        """mcon at y_from on the li strip and a met1 stub on to y_to, up or down."""
        box("mcon", x_centre - MCON / 2, y_from, x_centre + MCON / 2, y_from + MCON)
        box("met1", x_centre - STUB / 2, min(y_from - 0.06, y_to),
            x_centre + STUB / 2, max(y_from + MCON + 0.06, y_to))

    def via1(x_centre, bus):
        y_centre = (bus[0] + bus[1]) / 2
        box("via1", x_centre - VIA1 / 2, y_centre - VIA1 / 2, x_centre + VIA1 / 2, y_centre + VIA1 / 2)
        box("met1", x_centre - 0.13, y_centre - 0.16, x_centre + 0.13, y_centre + 0.16)

    origins = pair_origins()
    for (drain, gate, force, sense), x0 in zip(PAIRS, origins):
        # force gate, two fingers around the shared drain
        gate1 = x0 + END
        middle = gate1 + GATE
        gate2 = middle + MIDDLE
        outer = gate2 + GATE
        force_right = outer + END
        box("diff", x0, 0.0, force_right, FORCE_FINGER)
        for g in (gate1, gate2):
            box("poly", g, BAR_Y[0], g + GATE, FORCE_FINGER + 0.13)

        source_left = x0 + END - GATE_TO_LICON - LICON
        drain_x = middle + GATE_TO_LICON
        source_right = outer + GATE_TO_LICON
        for x in (source_left, drain_x, source_right):
            contact_column(x, 0.0, FORCE_FINGER)
        mid_y = FORCE_FINGER / 2 - MCON / 2
        for x in (source_left, source_right):
            riser(x + LICON / 2, mid_y, FORCE_BUS_Y[0])
            via1(x + LICON / 2, FORCE_BUS_Y)
        riser(drain_x + LICON / 2, mid_y, TOP_Y[1])

        # sense gate, drain on the left beside the force gate
        sense_x = x0 + SENSE_X
        sense_gate = sense_x + END
        sense_right = sense_gate + GATE + END
        box("diff", sense_x, 0.0, sense_right, SENSE_WIDTH)
        box("poly", sense_gate, BAR_Y[0], sense_gate + GATE, SENSE_WIDTH + 0.13)
        sense_drain_x = sense_gate - GATE_TO_LICON - LICON
        sense_source_x = sense_gate + GATE + GATE_TO_LICON
        for x in (sense_drain_x, sense_source_x):
            contact_column(x, 0.0, SENSE_WIDTH)
        low_y = SENSE_WIDTH / 2 - MCON / 2
        riser(sense_drain_x + LICON / 2, low_y, TOP_Y[1])
        riser(sense_source_x + LICON / 2, low_y, SENSE_BUS_Y[0])
        via1(sense_source_x + LICON / 2, SENSE_BUS_Y)

        # drain bar and pin on the top edge
        left = drain_x + LICON / 2 - STUB / 2
        right = sense_drain_x + LICON / 2 + STUB / 2
        box("met1", left, TOP_Y[0], right, TOP_Y[1])
        box("met1_pin", left, TOP_Y[0], right, TOP_Y[1])
        label("met1_pin", drain, (left + right) / 2, (TOP_Y[0] + TOP_Y[1]) / 2)

        # gate: poly bar, contact between the diffusions, met1 down to the pin on the bottom edge
        box("poly", gate1, BAR_Y[0], sense_gate + GATE, BAR_Y[1])
        cx = x0 + GATE_CONTACT_X
        cy = (BAR_Y[0] + BAR_Y[1]) / 2 - LICON / 2
        box("licon", cx, cy, cx + LICON, cy + LICON)
        box("npc", cx - 0.1, cy - 0.1, cx + LICON + 0.1, cy + LICON + 0.1)
        box("li", cx - 0.08, cy - 0.065, cx + LICON + 0.08, cy + LICON + 0.065)
        box("mcon", cx, cy, cx + MCON, cy + MCON)
        gate_left, gate_right = cx + MCON / 2 - STUB / 2, cx + MCON / 2 + STUB / 2
        box("met1", gate_left, BOTTOM_Y, gate_right, cy + MCON + 0.06)
        box("met1_pin", gate_left, BOTTOM_Y, gate_right, BOTTOM_Y + 0.4)
        label("met1_pin", gate, (gate_left + gate_right) / 2, BOTTOM_Y + 0.2)

        box("nsdm", x0 - 0.125, -0.125, sense_right + 0.125, FORCE_FINGER + 0.125)

    # source buses in met2, one pair of buses a group
    for start, stop, force, sense in ((0, 2, "fa", "sa"), (2, 6, "fb", "sb")):
        left = origins[start] - 0.2
        right = origins[stop - 1] + PAIR_PITCH - 0.4
        for name, bus in ((force, FORCE_BUS_Y), (sense, SENSE_BUS_Y)):
            box("met2", left, bus[0], right, bus[1])
            box("met2_pin", left, bus[0], left + 0.6, bus[1])
            label("met2_pin", name, left + 0.3, (bus[0] + bus[1]) / 2)

    # substrate tap between the groups, vss pin on the bottom edge
    tap_x = origins[1] + PAIR_PITCH + (GROUP_GAP - 0.6) / 2 - 0.2
    box("tap", tap_x, 0.0, tap_x + 0.6, 1.0)
    box("psdm", tap_x - 0.125, -0.125, tap_x + 0.725, 1.125)
    contact_column(tap_x + 0.215, 0.0, 1.0)
    box("mcon", tap_x + 0.215, 0.415, tap_x + 0.385, 0.585)
    box("met1", tap_x + 0.185, BOTTOM_Y, tap_x + 0.415, 0.645)
    box("met1_pin", tap_x + 0.185, BOTTOM_Y, tap_x + 0.415, BOTTOM_Y + 0.4)
    label("met1_pin", "vss", tap_x + 0.3, BOTTOM_Y + 0.2)

    layout.write(str(path))
    if png:
        write_png(path, png, 900, 360)
    return layout




def main(argv):
    if len(argv) not in (2, 3):
        print("usage: testmux.py OUT.gds [OUT.png]", file=sys.stderr)
        return 2
    layout = draw(argv[1], argv[2] if len(argv) == 3 else None)
    box = layout.top_cell().dbbox()
    print(f"testmux: size {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
