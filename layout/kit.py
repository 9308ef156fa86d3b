"""SKY130 layers, via stacks and cut rows, shared by the layout scripts."""
import math

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "rpm": (86, 20),
    "met1_pin": (68, 16), "met2_pin": (69, 16), "met3_pin": (70, 16), "met4_pin": (71, 16),
    "met5_pin": (72, 16),
}

# square cut sides in nm
CUT_SIDE = {"licon": 170, "mcon": 170, "via1": 150, "via2": 200, "via3": 200}

# via landings as (layer, half width, half height) in nm, below then above
LANDINGS = {
    "via1": (("met1", 130, 160), ("met2", 160, 130)),
    "via2": (("met2", 185, 145), ("met3", 185, 185)),
    "via3": (("met3", 190, 190), ("met4", 170, 170)),
}


# cut rows

def fit(low, high, size, space):
    """Lower edges of as many cuts as fit in [low, high], centred on the 5 nm grid."""
    count = (high - low - size) // (size + space) + 1
    span = count * size + (count - 1) * space
    start = low + (high - low - span) // 10 * 5
    return [start + i * (size + space) for i in range(count)]


def cuts_along(low, high, size, pitch):
    """Lower edges of as many cuts as fit in [low, high] at a pitch, centred; lengths in um."""
    count = int(math.floor((high - low - size) / pitch + 1e-9)) + 1
    if count < 1:
        return []
    span = size + (count - 1) * pitch
    start = low + (high - low - span) / 2
    return [start + i * pitch for i in range(count)]


def merge_drawn(cell):
    """Merge the shapes of every drawn layer; pin layers keep their boxes and labels apart."""
    layout = cell.layout()
    for name, pair in LAYERS.items():
        if not name.endswith("_pin"):
            shapes = cell.shapes(layout.layer(*pair))
            region = db.Region(shapes).merged()
            shapes.clear()
            shapes.insert(region)


# drawing in integer nm

class Pen:
    def __init__(self, cell, layout, trans=None):
        self.cell = cell
        self.layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
        self.trans = trans or db.Trans()

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layer[layer]).insert(db.Box(x0, y0, x1, y1).transformed(self.trans))

    def pin(self, layer, name, x0, y0, x1, y1):
        self.box(layer, x0, y0, x1, y1)
        self.box(layer + "_pin", x0, y0, x1, y1)
        centre = self.trans * db.Point((x0 + x1) // 2, (y0 + y1) // 2)
        self.cell.shapes(self.layer[layer + "_pin"]).insert(db.Text(name, db.Trans(centre)))

    def cut(self, layer, x, y):
        """One cut centred on x with its lower edge at y."""
        half = CUT_SIDE[layer] // 2
        self.box(layer, x - half, y, x + half, y + CUT_SIDE[layer])

    def via(self, name, x, y):
        """Cut centred at (x, y) with its landings on the metals below and above."""
        self.cut(name, x, y - CUT_SIDE[name] // 2)
        for layer, half_x, half_y in LANDINGS[name]:
            self.box(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def gate_contact(self, x, y):
        """Poly contact centred at (x, y) up to a met1 pad."""
        self.cut("licon", x, y - 85)
        self.box("npc", x - 185, y - 185, x + 185, y + 185)
        self.box("li", x - 85, y - 170, x + 85, y + 170)
        self.cut("mcon", x, y - 85)
        self.box("met1", x - 130, y - 170, x + 130, y + 170)

    def column(self, x, low, high, margin, met1=None, half=130):
        """Contacted diffusion column: licons, li, mcons and a met1 strip, by default just over the mcons.
        Returns the mcon lower edges."""
        licons = fit(low + margin, high - margin, 170, 170)
        for y in licons:
            self.cut("licon", x, y)
        mcons = fit(low + margin, high - margin, 170, 190)
        self.box("li", x - 85, min(licons[0] - 80, mcons[0]), x + 85, max(licons[-1] + 250, mcons[-1] + 170))
        for y in mcons:
            self.cut("mcon", x, y)
        bottom, top = met1 or (mcons[0] - 60, mcons[-1] + 230)
        self.box("met1", x - half, bottom, x + half, top)
        return mcons

    def tap(self, kind, x0, x1, band, rail=None):
        """Substrate ("p") or well ("n") tap across [x0, x1] in a y band, with a met1 rail over
        the band from rail[0] to rail[1] if given."""
        low, high = band
        self.box("tap", x0, low, x1, high)
        self.box("psdm" if kind == "p" else "nsdm", x0 - 125, low - 125, x1 + 125, high + 125)
        middle = (low + high) // 2
        for x in fit(x0 + 120, x1 - 120, 170, 170):
            self.box("licon", x, middle - 85, x + 170, middle + 85)
        self.box("li", x0 + 40, middle - 85, x1 - 40, middle + 85)
        for x in fit(x0 + 120, x1 - 120, 170, 190):
            self.box("mcon", x, middle - 85, x + 170, middle + 85)
        if rail:
            self.box("met1", rail[0], low, rail[1], high)
