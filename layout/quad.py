"""Quad: eight switches in four baseband blocks with the four final LO drivers, point-symmetric about the row centre."""
import argparse
import os
import sys

import klayout.db as db

from kit import Pen, fit, merge_drawn
from picture import write_png

# Lengths are integer nm. The upper half (drivers g0 and g3, heads, tracks, xp bar) is drawn once and again
# turned 180 degrees about the row centre, where it becomes g1, g2 and xn. So xp and xn see the same wiring,
# and each phase reaches its two switches with equal length.

# kit resistances (sky130A.tech, extract style ngspice): sheet in Ohm/sq, cuts in Ohm each
SHEET = {"met1": 0.125, "met2": 0.125, "met3": 0.047}
CUT = {"mcon": 9.3, "via1": 4.5, "via2": 3.41}
PATH_LIMIT = 2.0          # Ohm, switch to bb pin; the MIM array's straps take the rest of 5 Ohm

# devices
GATE = 150
SD = 290                  # contacted diffusion: licon 170 and 60 to the gate or the edge
PITCH = SD + GATE         # one finger
SWITCH_W = 5000           # W 10 in two fingers
BLOCK_W = 5 * SD + 4 * GATE
BLOCK_PITCH = BLOCK_W + 270   # diffusion space; the drivers above blocks 1 and 2 use the same pitch
ROW_W = 3 * BLOCK_PITCH + BLOCK_W
CENTRE = (ROW_W, SWITCH_W)    # the turn about the row centre is x -> ROW_W - x, y -> SWITCH_W - y
TURN = db.Trans(db.Trans.R180, *CENTRE)

# row columns: cuts kept 120 inside the diffusion so the head's li clears the column li
ROW_MARGIN = 120
ROW_MET1 = (140, 4860)
ROW_MET1_HALF = 115       # 0.23 wide along the fingers to ease the x to bb coupling, 0.26 at the via rows
BB_BAR = (2570, 3790)     # turns into the low bar of the block opposite, 140 below
XP_BAR = (3930, 4510)     # two via rows, 2.9 um from the turned xn bar and 0.6 um from the heads

# switch head: poly bar, licon 210 clear of the diffusion (licon.14 asks 190)
HEAD_POLY = (5130, 5460)
HEAD_CUT = (5210, 5380)
HEAD_MET2 = (5155, 5435)

# phase tracks in met3 above the heads, g0 lower, g3 upper
TRACK_A = (5600, 6000)
TRACK_B = (6300, 6700)

# driver column, y upward: final stage n 12 p 48, vdd rail, first stage p 12 n 6
PTAP_LOW = (6900, 7310)
FINAL_N = (7610, 10610)   # W 12 in four 3 um fingers
FINAL_P = (11310, 23310)  # W 48 in four 12 um fingers
FINAL_P_STRAP = 23660     # second gate contact row above the pfet
NTAP = (24010, 24420)
FIRST_P = (24720, 30720)  # W 12 in two 6 um fingers
FIRST_N = (31420, 34420)  # W 6 in two 3 um fingers
PTAP_HIGH = (34720, 35130)
DRIVER_MARGIN = 100
GK_BAR = (8380, 8700)
INPUT_REACH = 800         # p pin stub beyond the driver edge, clear of the d line above the gate pad

# supplies: vss spine met1, vdd spine met2, one pair on each side
VSS_SPINE = (-1100, -500)
VDD_SPINE = (-2000, -1400)
TOP_Y = PTAP_HIGH[1]


def block_columns(block):
    left = block * BLOCK_PITCH
    return [left + SD // 2 + i * PITCH for i in range(5)]


def switch_centre(block, side):
    """side 0 is the xp switch (left pair of fingers), side 1 the xn switch."""
    return block_columns(block)[1 + 2 * side]


def draw_row(pen):
    """Four blocks: bb | g | x | g | bb | g | x | g | bb, x being xp on the left pair and xn on the right."""
    mcons = None
    for block in range(4):
        left = block * BLOCK_PITCH
        pen.box("diff", left, 0, left + BLOCK_W, SWITCH_W)
        for finger in range(4):
            x = left + SD + finger * PITCH
            pen.box("poly", x, -130, x + GATE, SWITCH_W + 130)
        for x in block_columns(block):
            mcons = pen.column(x, 0, SWITCH_W, ROW_MARGIN, ROW_MET1, ROW_MET1_HALF)
    pen.box("nsdm", -125, -125, ROW_W + 125, SWITCH_W + 125)
    return mcons


def bar_via_rows(bar):
    return fit(bar[0] + 55, bar[1] - 55, 150, 170)


def draw_inverter(pen, centre, n_band, p_band, fingers, gate_y, strap_y=None):
    """Vertical-finger inverter centred on x = centre; returns its column x list, left edge and width.
    strap_y adds a second poly bar across the upper finger ends, left for the caller to contact."""
    width = (fingers + 1) * SD + fingers * GATE
    left = centre - width // 2
    columns = [left + SD // 2 + i * PITCH for i in range(fingers + 1)]
    low = min(n_band[0], p_band[0])
    high = max(n_band[1], p_band[1])
    for band in (n_band, p_band):
        pen.box("diff", left, band[0], left + width, band[1])
    if strap_y is not None:
        high = max(high, strap_y + 35)
    for finger in range(fingers):
        x = left + SD + finger * PITCH
        pen.box("poly", x, low - 130, x + GATE, high + 130)
    for y in (gate_y, strap_y):
        if y is not None:
            pen.box("poly", left + SD, y - 165, left + width - SD, y + 165)
    pen.gate_contact(centre, gate_y)
    return columns, left, width


def draw_driver(pen, centre, input_name, outward):
    """Final stage (n below, p above) then the first stage flipped over the shared vdd rail."""
    # final stage: sources S0 S2 S4 to the rails, drains D1 D3 joined in met1 across the gap
    gap = (FINAL_N[1] + FINAL_P[0]) // 2
    columns, left, width = draw_inverter(pen, centre, FINAL_N, FINAL_P, 4, gap, FINAL_P_STRAP)
    for index, x in enumerate(columns):
        n_mcons = fit(FINAL_N[0] + DRIVER_MARGIN, FINAL_N[1] - DRIVER_MARGIN, 170, 190)
        p_mcons = fit(FINAL_P[0] + DRIVER_MARGIN, FINAL_P[1] - DRIVER_MARGIN, 170, 190)
        if index % 2 == 0:
            pen.column(x, *FINAL_N, DRIVER_MARGIN, (PTAP_LOW[0], n_mcons[-1] + 230))
            pen.column(x, *FINAL_P, DRIVER_MARGIN, (p_mcons[0] - 60, NTAP[1]))
        else:
            pen.column(x, *FINAL_N, DRIVER_MARGIN, (n_mcons[0] - 60, p_mcons[-1] + 230))
            pen.column(x, *FINAL_P, DRIVER_MARGIN, (n_mcons[0] - 60, p_mcons[-1] + 230))
            pen.cut("via1", x, GK_BAR[0] + 85)
    # implants reach past the half diffusion space so the two drivers share them
    pen.box("nsdm", left - 145, FINAL_N[0] - 125, left + width + 145, FINAL_N[1] + 125)
    pen.box("psdm", left - 145, FINAL_P[0] - 125, left + width + 145, FINAL_P[1] + 125)
    pen.box("met2", columns[1] - 160, GK_BAR[0], columns[3] + 160, GK_BAR[1])
    pen.cut("via1", centre, gap - 75)

    # Contact the pfet fingers at their far end too, over the drain columns, and join the d line in met2.
    # Extraction gives poly no resistance, and 12 um fed from one end is 3.9 kOhm at 48.2 Ohm/sq.
    for x in (columns[1], columns[3]):
        pen.gate_contact(x, FINAL_P_STRAP)
        pen.cut("via1", x, FINAL_P_STRAP - 75)
    pen.box("met2", columns[1] - 140, FINAL_P_STRAP - 160, columns[3] + 140, FINAL_P_STRAP + 160)

    # first stage: sources to the vdd rail below and the vss rail above, drain up the d line
    gate = (FIRST_P[1] + FIRST_N[0]) // 2
    columns, left, width = draw_inverter(pen, centre, FIRST_N, FIRST_P, 2, gate)
    n_mcons = fit(FIRST_N[0] + DRIVER_MARGIN, FIRST_N[1] - DRIVER_MARGIN, 170, 190)
    p_mcons = fit(FIRST_P[0] + DRIVER_MARGIN, FIRST_P[1] - DRIVER_MARGIN, 170, 190)
    for index, x in enumerate(columns):
        if index % 2 == 0:
            pen.column(x, *FIRST_P, DRIVER_MARGIN, (NTAP[0], p_mcons[-1] + 230))
            pen.column(x, *FIRST_N, DRIVER_MARGIN, (n_mcons[0] - 60, PTAP_HIGH[1]))
        else:
            pen.column(x, *FIRST_P, DRIVER_MARGIN)
            pen.column(x, *FIRST_N, DRIVER_MARGIN)
    d_low, d_high = p_mcons[-1] - 105, n_mcons[0] + 125
    pen.cut("via1", centre, d_low)
    pen.cut("via1", centre, d_high)
    pen.box("met2", centre - 140, gap - 160, centre + 140, d_high + 235)
    pen.box("nsdm", left - 125, FIRST_N[0] - 125, left + width + 125, FIRST_N[1] + 125)
    pen.box("psdm", left - 125, FIRST_P[0] - 125, left + width + 125, FIRST_P[1] + 125)

    # input stub to the pin, outward along the gap where no met1 column crosses
    if outward < 0:
        pen.pin("met1", input_name, left - INPUT_REACH, gate - 170, centre + 130, gate + 170)
    else:
        pen.pin("met1", input_name, centre - 130, gate - 170, left + width + INPUT_REACH, gate + 170)


def draw_half(pen, names):
    """Everything that the turn repeats: heads, xp bar, bb bar, tracks, two drivers, rails."""
    # quad node bar across the four xp drains
    xs = [switch_centre(block, 0) for block in range(4)]
    pen.pin("met2", names["x"], xs[0] - 160, XP_BAR[0], xs[-1] + 160, XP_BAR[1])
    for x in xs:
        pen.box("met1", x - 130, XP_BAR[0] - 40, x + 130, XP_BAR[1] + 40)
        for y in bar_via_rows(XP_BAR):
            pen.cut("via1", x, y)

    # baseband bar joining the three source columns of each block; the pin sits at its centre
    for block in range(4):
        columns = block_columns(block)[::2]
        box = (columns[0] - 160, BB_BAR[0], columns[-1] + 160, BB_BAR[1])
        if names["bb"]:
            pen.pin("met2", names["bb"][block], *box)
        else:
            pen.box("met2", *box)
        for x in columns:
            pen.box("met1", x - 130, SWITCH_W // 2, x + 130, BB_BAR[1] + 40)
            for y in bar_via_rows(BB_BAR):
                pen.cut("via1", x, y)

    # heads and risers: g0 on the xp switch of block 0 and the xn switch of block 2 (track A),
    # g3 on the xn switch of block 1 and the xp switch of block 3 (track B)
    heads = [((0, 0), TRACK_A), ((2, 1), TRACK_A), ((1, 1), TRACK_B), ((3, 0), TRACK_B)]
    for (block, side), track in heads:
        x = switch_centre(block, side)
        pen.box("poly", x - 295, HEAD_POLY[0], x + 295, HEAD_POLY[1])
        pen.gate_contact(x, sum(HEAD_CUT) // 2)
        pen.cut("via1", x, sum(HEAD_CUT) // 2 - 75)
        pen.box("met2", x - 185, HEAD_MET2[0], x + 185, HEAD_MET2[1])
        via = sum(track) // 2 - 100
        pen.box("met2", x - 140, HEAD_MET2[0], x + 140, via + 285)
        pen.cut("via2", x, via)
    for track, heads_on in ((TRACK_A, ((0, 0), (2, 1))), (TRACK_B, ((1, 1), (3, 0)))):
        ends = [switch_centre(*head) for head in heads_on]
        pen.box("met3", min(ends) - 200, track[0], max(ends) + 200, track[1])

    # drivers above blocks 1 and 2, each at the midpoint of its two heads, dropping onto its track
    for centre, track, name, outward in ((BLOCK_PITCH + BLOCK_W // 2, TRACK_A, names["inputs"][0], -1),
                                         (2 * BLOCK_PITCH + BLOCK_W // 2, TRACK_B, names["inputs"][1], 1)):
        draw_driver(pen, centre, name, outward)
        via = sum(track) // 2 - 100
        pen.cut("via2", centre, via)
        pen.box("met2", centre - 140, via - 85, centre + 140, GK_BAR[1])

    # wells and taps: one substrate tap band under each vss rail, the ntap band under the vdd rail
    left = BLOCK_PITCH
    right = 2 * BLOCK_PITCH + BLOCK_W
    pen.box("nwell", left - 180, FINAL_P[0] - 180, right + 180, FIRST_P[1] + 180)
    pen.tap("p", -400, ROW_W + 400, PTAP_LOW, (VSS_SPINE[0], ROW_W - VSS_SPINE[0]))
    pen.tap("p", -400, ROW_W + 400, PTAP_HIGH, (VSS_SPINE[0], ROW_W - VSS_SPINE[0]))
    pen.tap("n", left, right, NTAP, (VSS_SPINE[1] + 140, ROW_W - VSS_SPINE[1] - 140))

    # vdd rail ends climb to met2 over the vss spines
    for end in (VSS_SPINE[1] + 140, ROW_W - VSS_SPINE[1] - 140 - 260):
        for y in fit(NTAP[0] + 55, NTAP[1] - 55, 150, 170):
            pen.box("via1", end + 55, y, end + 205, y + 150)
    pen.box("met2", VDD_SPINE[0], NTAP[0], VSS_SPINE[1] + 400, NTAP[1])
    pen.box("met2", ROW_W - VSS_SPINE[1] - 400, NTAP[0], ROW_W - VDD_SPINE[0], NTAP[1])


def draw_spines(pen):
    low = SWITCH_W - TOP_Y
    for x0, x1, layer in ((*VSS_SPINE, "met1"), (*VDD_SPINE, "met2")):
        pen.box(layer, x0, low, x1, TOP_Y)
        pen.box(layer, ROW_W - x1, low, ROW_W - x0, TOP_Y)
    pen.pin("met1", "vss", *VSS_SPINE[:1], TOP_Y - 1000, VSS_SPINE[1], TOP_Y)
    pen.pin("met2", "vdd", *VDD_SPINE[:1], TOP_Y - 1000, VDD_SPINE[1], TOP_Y)


# wiring resistance of the baseband paths

def solve(conductances, injections, ground):
    """Node voltages of a resistor network: conductances {(a, b): G}, currents into nodes, one node at 0 V."""
    nodes = [n for n in dict.fromkeys(n for pair in conductances for n in pair) if n != ground]
    index = {n: i for i, n in enumerate(nodes)}
    size = len(nodes)
    matrix = [[0.0] * (size + 1) for _ in range(size)]
    for (a, b), g in conductances.items():
        for node, other in ((a, b), (b, a)):
            if node == ground:
                continue
            matrix[index[node]][index[node]] += g
            if other != ground:
                matrix[index[node]][index[other]] -= g
    for node, current in injections.items():
        matrix[index[node]][size] += current
    for col in range(size):
        pivot = max(range(col, size), key=lambda r: abs(matrix[r][col]))
        matrix[col], matrix[pivot] = matrix[pivot], matrix[col]
        for row in range(size):
            if row != col and matrix[row][col]:
                factor = matrix[row][col] / matrix[col][col]
                matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[col])]
    voltages = {n: matrix[index[n]][size] / matrix[index[n]][index[n]] for n in nodes}
    voltages[ground] = 0.0
    return voltages


def path_resistance(mcons, block, side):
    """Switch to bb pin of one block, as the power-equivalent resistance of the met1 columns, via1 rows and
    both bars, with the switch current spread evenly over the mcons of its two source columns. The licons
    into the diffusion belong to the device and are left out."""
    columns = block_columns(block)[::2]
    high_rows = bar_via_rows(BB_BAR)
    low_bar = (SWITCH_W - BB_BAR[1], SWITCH_W - BB_BAR[0])
    low_rows = [SWITCH_W - y - 150 for y in high_rows]
    conductances = {}
    for c, x in enumerate(columns):
        points = sorted([(y + 85, "m") for y in mcons] + [(y + 75, "h") for y in high_rows]
                        + [(y + 75, "l") for y in low_rows])
        for (y0, _), (y1, _) in zip(points, points[1:]):
            if y1 > y0:
                conductances[((c, y0), (c, y1))] = 2 * ROW_MET1_HALF / ((y1 - y0) * SHEET["met1"])
        for y, kind in points:
            if kind != "m":
                conductances[((c, y), (kind, c))] = 1 / CUT["via1"]
    for kind, bar in (("h", BB_BAR), ("l", low_bar)):
        for c in range(2):
            length = columns[c + 1] - columns[c]
            conductances[((kind, c), (kind, c + 1))] = (bar[1] - bar[0]) / (length * SHEET["met2"])
    sources = (0, 1) if side == 0 else (1, 2)
    share = 1.0 / (len(sources) * len(mcons))
    injections = {(c, y + 85): share for c in sources for y in mcons}
    voltages = solve(conductances, injections, ("h", 1))
    return sum(share * (voltages[n] + share * CUT["mcon"]) for n in injections)




def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--png", help="also render the written GDS to this picture")
    args = parser.parse_args()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("quad")
    mcons = draw_row(Pen(cell, layout))
    draw_half(Pen(cell, layout), {"x": "xp", "bb": ["bb0", "bb1", "bb2", "bb3"], "inputs": ["p0", "p3"]})
    draw_half(Pen(cell, layout, TURN), {"x": "xn", "bb": None, "inputs": ["p1", "p2"]})
    draw_spines(Pen(cell, layout))
    merge_drawn(cell)

    # the GDS is written only when every path holds, so make cannot take a failed run as built
    worst = 0.0
    for block in range(4):
        for side, switch in ((0, f"p{block}"), (1, f"n{(block + 2) % 4}")):
            ohm = path_resistance(mcons, block, side)
            worst = max(worst, ohm)
            print(f"path {switch} to bb{block}: {ohm:.3f} Ohm")
    print(f"path worst: {worst:.3f} Ohm (limit {PATH_LIMIT})")
    size = cell.dbbox()
    print(f"size {size.width():.1f} x {size.height():.1f} um")
    if worst >= PATH_LIMIT:
        sys.exit(1)
    layout.write(args.gds)
    if args.png:
        write_png(args.gds, args.png, 300, 1400)


if __name__ == "__main__":
    main()
