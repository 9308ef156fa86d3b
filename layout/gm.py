"""Gm: two split-gate inverters mirrored about x = 0, their transistors in ABBA rows on the axis."""
import argparse

import klayout.db as db

from kit import Pen, fit, merge_drawn
from picture import write_png

# Lengths are integer nm. The P half (xp, gp, hp, CCNP, CCPP, CXNP, CXPP, MDNP, RBP, RFP, RPP) is drawn
# west of the axis and drawn again mirrored with the N names. The transistor rows, the tracks that
# join their fingers and the bias devices are drawn once.

# Magic's metal3 to substrate (sky130A.tech), fF/um2 and fF/um
MET3_AREA = 12.37e-3
MET3_EDGE = 40.99e-3

# devices, as in cells/gm.sch
SD = 290
NFET_L = 180
PFET_L = 150
DUMMY_L = 150
NFET_W = 5000             # W 20 in four fingers
PFET_W = 4000             # W 32 in eight fingers
DUMMY_W = 4000            # MDNP, MDNN: W 16 in four fingers
BIAS_W = 4000             # MB, one finger
CC_SIDE = 12000
CXN_SIDE = 2250
CXP_SIDE = 1950
PLATE_GROW = 200          # met3 around capm, and 600 on the side of the via2s
PLATE_VIA_SIDE = 600
RES_W = 350
RES_L = {"rb": 50000, "rf": 50000, "rp": 50000, "rref": 10000}   # R_F is four 50 um segments in series

# transistor rows: unit pattern from west to east, A the P device and B the N device
NFET_UNITS = "ABBA"
PFET_UNITS = "AABBBBAA"
NFET_Y = (0, NFET_W)
PFET_Y = (6900, 6900 + PFET_W)
MARGIN = 100              # cuts inside the diffusion ends

# tracks in met2 (y spans): the near gate track runs over the gate pads, and the A net of each
# pair takes the far track
GATE_BAR_N = (-530, -200)
GN_TRACK = (-515, -215)
GP_TRACK = (-1015, -715)
PTAP = (-2050, -1640)
OUTP_TRACK = (5500, 5800)
OUTN_TRACK = (6100, 6400)
GATE_BAR_P = (PFET_Y[1] + 200, PFET_Y[1] + 530)
HN_TRACK = (11115, 11415)
HP_TRACK = (11615, 11915)
NTAP = (12550, 12960)
NWELL_Y = (PFET_Y[0] - 180, NTAP[1] + 180)

# resistor arrays: vertical strips, body from y0 to y0 + L, heads of 2.1 um at both ends
HEAD = 2100
STRIP_PITCH = 800
LOW_TOP = -5050           # top of the lower array's bodies, RPM 2.3 um above is 0.7 um off the ptap
UP_LOW = 16100            # bottom of the upper array's bodies
LOWER = ["rf4", "rf3", "rf2", "rf1", "rb", "dummy"]   # from the axis outward, one half
UPPER = ["rp", "dummy"]

# side columns, west half
OUT_DROP_X = -3550        # output to the far end of R_F
VDD_STRAP = (-5000, -4600)
VSS_STRAP = (-5900, -5500)
MDN_X = -8350             # west edge of the dummy nfet's diffusion
MDN_Y = (700, 700 + DUMMY_W)
CX_EAST = -9050           # east edge of both cross capacitors
SPUR_X = CX_EAST - CXN_SIDE // 2   # the opposite output's spur under the cross capacitors
ISLAND_X = (-7700, -6700)  # gate net's met3 landing, 1.35 um off the cross capacitors
CC_EAST = CX_EAST - CXN_SIDE - 1400 - PLATE_VIA_SIDE   # C_C top plates, Magic's capm.11 is 1.34 um
CCN_Y = (-6000, -6000 + CC_SIDE)
CCP_Y = (7740, 7740 + CC_SIDE)
XP_STRIP = CC_EAST - 1000
XP_BRANCH = (-4350, -3950)

# bias devices on the axis above the upper array
MB_Y = (71000, 71000 + BIAS_W)
MB_NTAP = (70200, 70610)
RREF_LOW = 78500


# transistor rows

def row_columns(units, gate):
    """x of every diffusion column of a row of two-finger units with one dummy gate at each end."""
    count = 2 * len(units) + 3
    pitch = SD + gate
    return [(i - count // 2) * pitch for i in range(count)]


def draw_row(pen, units, gate, band, bar, toward):
    """A row on the axis. Returns the drain x of each unit and the source x list.

    toward is -1 when the gate bar lies below the diffusion and +1 when above.
    """
    columns = row_columns(units, gate)
    low, high = band
    pen.box("diff", columns[0] - SD // 2, low, columns[-1] + SD // 2, high)
    poly_low = bar[0] if toward < 0 else low - 130
    poly_high = bar[1] if toward > 0 else high + 130
    for left in columns[:-1]:
        pen.box("poly", left + SD // 2, poly_low, left + SD // 2 + gate, poly_high)
    for x in columns:
        pen.column(x, low, high, MARGIN)
    pad_y = (bar[0] + bar[1]) // 2

    # end dummies: bar outward from the end gate, contact over the end column, which is a source
    pen.box("poly", columns[0] - 350, bar[0], columns[0] + SD // 2 + gate, bar[1])
    pen.box("poly", columns[-1] - SD // 2 - gate, bar[0], columns[-1] + 350, bar[1])
    pen.gate_contact(columns[0], pad_y)
    pen.gate_contact(columns[-1], pad_y)

    drains = []
    for index in range(len(units)):
        drain = columns[2 + 2 * index]
        pen.box("poly", columns[1 + 2 * index] + SD // 2, bar[0], columns[3 + 2 * index] - SD // 2, bar[1])
        pen.gate_contact(drain, pad_y)
        drains.append(drain)
    sources = [x for x in columns if x not in drains]
    return drains, sources


def track_span(pen, track, x0, x1):
    pen.box("met2", x0, track[0], x1, track[1])


def draw_core(pen):
    """nfet and pfet rows with their taps, rails, gate tracks and output tracks."""
    middle = lambda band: (band[0] + band[1]) // 2

    # nfet row: gates below, sources down to the ptap rail, drains up to the output tracks
    drains, sources = draw_row(pen, NFET_UNITS, NFET_L, NFET_Y, GATE_BAR_N, -1)
    for x in sources:
        pen.box("met1", x - 130, PTAP[0], x + 130, NFET_Y[0] + MARGIN + 100)
    for x, unit in zip(drains, NFET_UNITS):
        out = OUTP_TRACK if unit == "A" else OUTN_TRACK
        gate = GP_TRACK if unit == "A" else GN_TRACK
        pen.box("met1", x - 130, NFET_Y[1] - MARGIN - 100, x + 130, middle(out) + 160)
        pen.via("via1", x, middle(out))
        pen.box("met1", x - 130, middle(gate) - 160, x + 130, middle(GATE_BAR_N))
        pen.via("via1", x, middle(gate))
    columns = row_columns(NFET_UNITS, NFET_L)
    pen.box("nsdm", columns[0] - SD // 2 - 125, NFET_Y[0] - 125, columns[-1] + SD // 2 + 125, NFET_Y[1] + 125)

    # pfet row: gates above, sources up to the ntap rail, drains down to the output tracks
    n_drains = dict(zip(drains, NFET_UNITS))
    drains, sources = draw_row(pen, PFET_UNITS, PFET_L, PFET_Y, GATE_BAR_P, 1)
    for x in sources:
        pen.box("met1", x - 130, PFET_Y[1] - MARGIN - 100, x + 130, NTAP[1])
    for x, unit in zip(drains, PFET_UNITS):
        out = OUTP_TRACK if unit == "A" else OUTN_TRACK
        gate = HP_TRACK if unit == "A" else HN_TRACK
        pen.box("met1", x - 130, middle(out) - 160, x + 130, PFET_Y[0] + MARGIN + 100)
        # where an nfet drain of the same output lies under this one, their met1 columns already join
        if not any(abs(x - other) < 300 and kind == unit for other, kind in n_drains.items()):
            pen.via("via1", x, middle(out))
        pen.box("met1", x - 130, middle(GATE_BAR_P), x + 130, middle(gate) + 160)
        pen.via("via1", x, middle(gate))
    columns = row_columns(PFET_UNITS, PFET_L)
    edge = columns[-1] + SD // 2
    pen.box("psdm", -edge - 125, PFET_Y[0] - 125, edge + 125, PFET_Y[1] + 125)
    pen.box("nwell", -edge - 180, NWELL_Y[0], edge + 180, NWELL_Y[1])

    # taps and rails; the ptap rail reaches under the dummy nfets, the ntap rail the vdd straps
    pen.tap("p", MDN_X, -MDN_X, PTAP, (MDN_X, -MDN_X))
    pen.tap("n", -edge, edge, NTAP, (VDD_STRAP[0], -VDD_STRAP[0]))

    # gate and output tracks: each runs to its own side's devices and spans the row, so the two of
    # a pair have one length
    n_pads = row_columns(NFET_UNITS, NFET_L)
    p_pads = row_columns(PFET_UNITS, PFET_L)
    reach = CC_EAST + 300
    track_span(pen, GP_TRACK, reach, n_pads[-3] + 200)
    track_span(pen, GN_TRACK, n_pads[2] - 200, -reach)
    track_span(pen, HP_TRACK, reach, p_pads[-3] + 200)
    track_span(pen, HN_TRACK, p_pads[2] - 200, -reach)
    track_span(pen, OUTN_TRACK, SPUR_X - 150, -OUT_DROP_X + 150)
    track_span(pen, OUTP_TRACK, OUT_DROP_X - 150, -SPUR_X + 150)


# resistors

def strip_x(index):
    return -(STRIP_PITCH // 2 + index * STRIP_PITCH)


def resistor(pen, x, y0, length):
    """res_high_po strip, POLYRES y0 to y0 + length; returns the (low, high) met1 spans of its heads."""
    y1 = y0 + length
    half = RES_W // 2
    pen.box("poly", x - half, y0 - HEAD, x + half, y1 + HEAD)
    pen.box("polyres", x - half, y0, x + half, y1)
    heads = []
    for end, outward in ((y0, -1), (y1, 1)):
        far = end + outward * 2020
        pen.box("licon", x - 95, end + outward * 20, x + 95, far)
        pen.box("li", x - half, end - outward * 60, x + half, end + outward * HEAD)
        for k in range(6):
            y = end + outward * (35 + k * 360)
            pen.box("mcon", x - 85, y, x + 85, y + outward * 170)
        span = (end - outward * 35, end + outward * 2070)
        pen.box("met1", x - half, span[0], x + half, span[1])
        heads.append((min(span), max(span)))
    return heads


def implants(pen, x_outer, y0, y1):
    """P+ implant, nitride cut and resistor implant over one half of an array."""
    edge = -x_outer + RES_W // 2
    pen.box("psdm", -edge - 110, y0 - 2210, 0, y1 + 2210)
    pen.box("npc", -edge - 95, y0 - 2195, 0, y1 + 2195)
    pen.box("rpm", -edge - 460, y0 - 2300, 0, y1 + 2300)


# MIM capacitors

def mim(pen, x_east, y_low, side, via_side):
    """capm square with its met3 plate, extended 0.6 um toward via_side (x or y sign, as "e", "n", "s").

    Returns the via3 column x and y list of the top plate contact and the via2 spot on the plate.
    """
    x0, x1 = x_east - side, x_east
    y0, y1 = y_low, y_low + side
    pen.box("capm", x0, y0, x1, y1)
    grow = {"w": PLATE_GROW, "e": PLATE_GROW, "s": PLATE_GROW, "n": PLATE_GROW}
    grow[via_side] = PLATE_VIA_SIDE
    pen.box("met3", x0 - grow["w"], y0 - grow["s"], x1 + grow["e"], y1 + grow["n"])
    return (x0, y0, x1, y1)


def top_contact(pen, x, y0, y1):
    """A column of via3 cuts on capm from y0 to y1, under a met4 strip."""
    cuts = fit(y0 + 300, y1 - 300, 200, 200)
    for y in cuts:
        pen.box("via3", x - 100, y, x + 100, y + 200)
    pen.box("met4", x - 300, cuts[0] - 100, x + 300, cuts[-1] + 300)


def plate_size(side):
    """Bottom plate of a capm square, in um: grown on three sides, and more on the via side."""
    return (side + PLATE_GROW + PLATE_VIA_SIDE) / 1000, (side + 2 * PLATE_GROW) / 1000


def plate_fF(side):
    """Magic's metal3-to-substrate capacitance of one bottom plate, in fF.

    The kit's MIM model leaves it out, and the plate of each C_C sits on a gate node, which the
    quad node sees almost whole through C_C.
    """
    width, height = plate_size(side)
    return width * height * MET3_AREA + 2 * (width + height) * MET3_EDGE


# one half

def draw_half(pen, names):
    """Everything that the mirror repeats, with the P names on the west."""
    middle = lambda band: (band[0] + band[1]) // 2
    own_gate_n = GP_TRACK if names["side"] == "p" else GN_TRACK
    own_gate_p = HP_TRACK if names["side"] == "p" else HN_TRACK
    own_out = OUTP_TRACK if names["side"] == "p" else OUTN_TRACK
    other_out = OUTN_TRACK if names["side"] == "p" else OUTP_TRACK

    # lower array: R_F in four segments, R_B, a dummy
    heads = {}
    for index, name in enumerate(LOWER):
        heads[name] = (strip_x(index), resistor(pen, strip_x(index), LOW_TOP - RES_L["rf"], RES_L["rf"]))
    implants(pen, strip_x(len(LOWER) - 1), LOW_TOP - RES_L["rf"], LOW_TOP)
    top_y = LOW_TOP + 1000
    bottom_y = LOW_TOP - RES_L["rf"] - 1000

    def link(a, b, y):
        pen.box("met1", min(heads[a][0], heads[b][0]), y - 200, max(heads[a][0], heads[b][0]), y + 200)

    link("rf1", "rf2", bottom_y)
    link("rf3", "rf4", bottom_y)
    link("rf2", "rf3", top_y)
    pen.box("met1", VSS_STRAP[0], bottom_y - 200, heads["rb"][0], bottom_y + 200)
    pen.box("met1", VSS_STRAP[0], top_y - 200, heads["dummy"][0], top_y + 200)

    # own gate down to the near end of R_F: the P track is the far one, so it drops straight; the
    # N side's drain pad column carries it under the far track in met1
    x4 = heads["rf4"][0]
    if names["side"] == "p":
        pen.box("met2", x4 - 150, top_y, x4 + 150, middle(own_gate_n))
    else:
        pad = row_columns(NFET_UNITS, NFET_L)[4]
        jump = GP_TRACK[0] - 300
        pen.box("met1", pad - 130, jump - 160, pad + 130, middle(GN_TRACK))
        pen.via("via1", pad, jump)
        pen.box("met2", x4 - 150, top_y, pad + 160, jump + 130)
    pen.via("via1", x4, top_y)

    # own output down to the far end of R_F; it passes the far gate track (P) or the far output
    # track and the near gate track (N) in met1
    x1 = heads["rf1"][0]
    jog = PTAP[0] - 350
    pen.box("met2", OUT_DROP_X - 150, jog - 150, x1 + 150, jog + 150)
    pen.box("met2", x1 - 150, top_y, x1 + 150, jog)
    pen.via("via1", x1, top_y)
    crossings = [GP_TRACK] if names["side"] == "p" else [OUTP_TRACK, GN_TRACK]
    upper = middle(own_out)
    for track in crossings:
        pen.box("met2", OUT_DROP_X - 150, track[1] + 300, OUT_DROP_X + 150, upper)
        pen.via("via1", OUT_DROP_X, track[1] + 300)
        pen.box("met1", OUT_DROP_X - 130, track[0] - 300, OUT_DROP_X + 130, track[1] + 300)
        pen.via("via1", OUT_DROP_X, track[0] - 300)
        upper = track[0] - 300
    pen.box("met2", OUT_DROP_X - 150, jog, OUT_DROP_X + 150, upper)
    pen.pin("met2", names["out"], OUT_DROP_X - 150, own_out[0], OUT_DROP_X + 150, own_out[1])

    # upper array: R_P and a dummy, hp or hn at the bottom, vbp at the top
    up_heads = {}
    for index, name in enumerate(UPPER):
        up_heads[name] = (strip_x(index), resistor(pen, strip_x(index), UP_LOW, RES_L["rp"]))
    implants(pen, strip_x(len(UPPER) - 1), UP_LOW, UP_LOW + RES_L["rp"])
    low_y = UP_LOW - 1000
    high_y = UP_LOW + RES_L["rp"] + 1000
    xp_ = up_heads["rp"][0]
    if names["side"] == "p":
        pen.box("met2", xp_ - 150, middle(own_gate_p), xp_ + 150, low_y)
    else:
        pad = row_columns(PFET_UNITS, PFET_L)[8]
        jump = HP_TRACK[1] + 300
        pen.box("met1", pad - 130, middle(HN_TRACK), pad + 130, jump + 160)
        pen.via("via1", pad, jump)
        pen.box("met2", pad + 160, jump - 130, xp_ - 150, low_y)
    pen.via("via1", xp_, low_y)
    xd = up_heads["dummy"][0]
    for y in (low_y, high_y):
        pen.box("met1", VSS_STRAP[0], y - 200, xd, y + 200)
    pen.box("met1", xp_, high_y - 200, 0, high_y + 200)

    # straps
    pen.box("met1", VSS_STRAP[0], bottom_y - 200, VSS_STRAP[1], RREF_LOW + RES_L["rref"] + 1000 + 200)
    pen.box("met2", VDD_STRAP[0], NTAP[0], VDD_STRAP[1], MB_NTAP[1])
    pen.via("via1", middle(VDD_STRAP), middle(NTAP))
    pen.via("via1", middle(VDD_STRAP), middle(MB_NTAP))

    # dummy nfet: gate on the own gate, source and drain on the opposite output
    columns = [MDN_X + SD // 2 + i * (SD + DUMMY_L) for i in range(5)]
    pen.box("diff", MDN_X, MDN_Y[0], columns[-1] + SD // 2, MDN_Y[1])
    pen.box("nsdm", MDN_X - 125, MDN_Y[0] - 125, columns[-1] + SD // 2 + 125, MDN_Y[1] + 125)
    bar = (MDN_Y[0] - 530, MDN_Y[0] - 200)
    for left in columns[:-1]:
        pen.box("poly", left + SD // 2, bar[0], left + SD // 2 + DUMMY_L, MDN_Y[1] + 130)
    pen.box("poly", columns[0] + SD // 2, bar[0], columns[-1] + 200, bar[1])
    pad = columns[-1]
    pen.gate_contact(pad, middle(bar))
    pen.box("met1", pad - 130, middle(own_gate_n) - 160, pad + 130, middle(bar))
    pen.via("via1", pad, middle(own_gate_n))
    for x in columns:
        pen.column(x, *MDN_Y, MARGIN)
        pen.box("met1", x - 130, MDN_Y[1] - MARGIN - 100, x + 130, middle(other_out) + 160)
        pen.via("via1", x, middle(other_out))

    # cross capacitors: bottom plate on the opposite output through the spur, top plate on the own gate
    cxn = mim(pen, CX_EAST, middle(own_gate_n) - CXN_SIDE // 2, CXN_SIDE, "n")
    cxp = mim(pen, CX_EAST, middle(own_gate_p) - CXP_SIDE // 2, CXP_SIDE, "s")
    spur_low = cxn[3] + 300
    spur_high = cxp[1] - 300
    pen.via("via2", SPUR_X, spur_low)
    pen.via("via2", SPUR_X, spur_high)
    pen.box("met2", SPUR_X - 150, spur_low, SPUR_X + 150, spur_high)
    for cap, track in ((cxn, own_gate_n), (cxp, own_gate_p)):
        x = (cap[0] + cap[2]) // 2
        top_contact(pen, x, cap[1], cap[3])
        pen.box("met4", x, middle(track) - 200, ISLAND_X[0] + 400, middle(track) + 200)
        pen.box("met3", ISLAND_X[0], middle(track) - 200, ISLAND_X[1], middle(track) + 200)
        pen.via("via3", ISLAND_X[0] + 250, middle(track))
        pen.via("via2", ISLAND_X[1] - 250, middle(track))

    # coupling capacitors: bottom plates on the gates, top plates on the quad node
    for rows, track in ((CCN_Y, own_gate_n), (CCP_Y, own_gate_p)):
        cap = mim(pen, CC_EAST, rows[0], CC_SIDE, "e")
        pen.via("via2", CC_EAST + 400, middle(track))
        top_contact(pen, XP_STRIP, cap[1], cap[3])
    pen.box("met4", XP_STRIP - 300, XP_BRANCH[0], XP_STRIP + 300, CCP_Y[1] - 300)
    xb = heads["rb"][0]
    pen.box("met4", XP_STRIP, XP_BRANCH[0], xb + 170, XP_BRANCH[1])
    y = middle(XP_BRANCH)
    pen.via("via3", xb - 250, y)
    pen.box("met3", xb - 500, y - 200, xb + 200, y + 200)
    pen.via("via2", xb, y)
    pen.via("via1", xb, y)
    pen.pin("met4", names["x"], XP_STRIP - 300, CCP_Y[1] - 1300, XP_STRIP + 300, CCP_Y[1] - 300)


def draw_bias(pen):
    """MB and RREF on the axis above the upper array, with the supply pins."""
    middle = lambda band: (band[0] + band[1]) // 2
    high_y = UP_LOW + RES_L["rp"] + 1000

    # MB: one finger, source west, drain and gate on vbp
    left, right = -SD - PFET_L // 2, SD + PFET_L // 2
    pen.box("diff", left, MB_Y[0], right, MB_Y[1])
    pen.box("psdm", left - 125, MB_Y[0] - 125, right + 125, MB_Y[1] + 125)
    bar = (MB_Y[1] + 200, MB_Y[1] + 530)
    pen.box("poly", -PFET_L // 2, MB_Y[0] - 130, PFET_L // 2, bar[1])
    pen.box("poly", -300, bar[0], 300, bar[1])
    source, drain = left + SD // 2, right - SD // 2
    pen.column(source, *MB_Y, MARGIN)
    pen.column(drain, *MB_Y, MARGIN)
    pen.gate_contact(0, middle(bar))
    pen.box("met1", source - 130, MB_NTAP[0], source + 130, MB_Y[0] + MARGIN + 100)
    pen.box("met1", drain - 130, MB_Y[1] - MARGIN - 100, drain + 130, middle(bar) + 170)
    pen.box("met1", -130, middle(bar) - 170, drain + 130, middle(bar) + 170)
    pen.tap("n", -700, 700, MB_NTAP, (VDD_STRAP[0], 700))
    pen.box("nwell", -1000, MB_NTAP[0] - 300, 1000, MB_Y[1] + 180)

    # vbp: MB down to the tops of R_P, and up to RREF
    pen.via("via1", drain, middle(bar))
    pen.box("met2", drain - 150, high_y, drain + 150, middle(bar))
    pen.via("via1", drain, high_y)
    heads = resistor(pen, 0, RREF_LOW, RES_L["rref"])
    pen.box("met1", -RES_W // 2, middle(bar), RES_W // 2, heads[0][1])
    pen.box("psdm", -RES_W // 2 - 110, RREF_LOW - 2210, RES_W // 2 + 110, RREF_LOW + RES_L["rref"] + 2210)
    pen.box("npc", -RES_W // 2 - 95, RREF_LOW - 2195, RES_W // 2 + 95, RREF_LOW + RES_L["rref"] + 2195)
    pen.box("rpm", -635, RREF_LOW - 2300, 635, RREF_LOW + RES_L["rref"] + 2300)
    top = RREF_LOW + RES_L["rref"] + 1000
    pen.box("met1", VSS_STRAP[0], top - 200, -VSS_STRAP[0], top + 200)

    # supplies
    pen.pin("met1", "vss", VSS_STRAP[0], top - 1200, VSS_STRAP[1], top - 400)
    pen.pin("met2", "vdd", VDD_STRAP[0], MB_NTAP[0] - 1000, VDD_STRAP[1], MB_NTAP[0] - 200)


def report():
    width, height = plate_size(CC_SIDE)
    return [f"C_C W = L = {CC_SIDE / 1000:g} um, bottom plate {width:.2f} x {height:.2f} um, "
            f"{plate_fF(CC_SIDE):.2f} fF to substrate each (Magic's metal3 coefficients)"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--png", help="also render the written GDS to this picture")
    args = parser.parse_args()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("gm")
    draw_core(Pen(cell, layout))
    draw_half(Pen(cell, layout), {"side": "p", "x": "xp", "out": "outp"})
    draw_half(Pen(cell, layout, db.Trans(db.Trans.M90)), {"side": "n", "x": "xn", "out": "outn"})
    draw_bias(Pen(cell, layout))
    merge_drawn(cell)
    for line in report():
        print(line)
    box = cell.dbbox()
    print(f"size {box.width():.1f} x {box.height():.1f} um")
    layout.write(args.gds)
    if args.png:
        write_png(args.gds, args.png, 560, 1100)


if __name__ == "__main__":
    main()
