"""Common-centroid array of the four baseband MIM capacitors, with its straps and strap resistance."""
import os
import re
import sys
from pathlib import Path

from kit import LAYERS, cuts_along
from picture import write_png

# units per capacitor; must equal MF of every capacitor in cells/mimarray.sch
UNITS = 55

NETS = ("bb0", "bb1", "bb2", "bb3")
WORST_LIMIT = 3.0  # Ohm from a bb pin to its farthest unit; the quad's straps take 2 of the 5 Ohm path budget

# unit cell, in um
CAP = 30.0           # capm side, W = L = 30 in the schematic
PITCH = 32.0         # 2 um between plates holds the dummy's shorting vias clear of both plates
PLATE = (PITCH - CAP) / 2
VIA3 = 0.2           # cut size and space, the minimum
VIA3_INSET = 0.3     # capm and met4 enclose each cut by 0.3 (capm.4 asks 0.14)
SHORT_VIA_Y = PLATE + CAP + 0.4   # dummy top-plate vias in the cell's own margin, 0.4 from its plate
DUMMY_STRIP = 1.4    # dummy's met4, in the 1.6 um gap between straps bb1 and bb2
PLATE_BAND = 3.2     # a via4 row and four via3 rows, repeated up the plate

# straps and buses
STRAP = 6.4          # four met5 straps per column at the 1.6 um met5 space fill the 32 um pitch
STRAP_SPACE = 1.6
VIA4 = 0.8
VIA4_PITCH = 1.6
M4_VIA4 = 0.19       # met4 enclosure of via4
M5_VIA4 = 0.31       # met5 enclosure of via4
BUS = 16.0           # met3 and met4 stacked, one bus per capacitor under the array
BUS_SPACE = 2.0
BUS_VIA3_PITCH = 1.2
ARRAY_TO_BUS = 3.0   # bus met3 stays 1.2 um off the ring's bottom plates (capm.2b)
PIN_STUB = 4.0       # trunk length below the last bus, where the pins sit


def kit_resistances(tech=None):
    """Nominal sheet (Ohm/sq) and via (Ohm a cut) resistances from Magic's sky130A tech file."""
    tech = Path(tech or Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.tech")
    text = tech.read_text()
    # the nominal block comes first, ahead of the corner variants
    nominal = text[text.index("\nextract"):]
    wanted = {
        "met3": r"^\s*resist\s+\(allm3\)/metal3\s+(\d+)",
        "met4": r"^\s*resist\s+\(allm4\)/metal4\s+(\d+)",
        "met5": r"^\s*resist\s+\(allm5\)/metal5\s+(\d+)",
        "via3": r"^\s*contact\s+via3\s+(\d+)",
        "via4": r"^\s*contact\s+via4\s+(\d+)",
        "mimcc": r"^\s*contact\s+mimcc\s+(\d+)",
    }
    values = {}
    for name, pattern in wanted.items():
        found = re.search(pattern, nominal, re.MULTILINE)
        if not found:
            raise ValueError(f"{tech}: no nominal resistance for {name}")
        values[name] = int(found.group(1)) / 1000.0
    return values


# placement

def choose_grid(units, resistance):
    """Odd columns and rows of the active core; the least worst path among compact shapes."""
    need = 4 * units + 1
    candidates = []
    for rows in range(5, 40, 2):
        for columns in range(rows, 80, 2):
            cells = columns * rows
            if cells < need or cells > 1.08 * need:
                continue
            if (columns + 2) / (rows + 2) > 2.0:
                continue
            candidates.append((columns, rows))
    if not candidates:
        raise ValueError(f"no compact odd grid holds 4 x {units} units")
    scored = []
    for columns, rows in candidates:
        grid = assign_units(columns, rows, units)
        worst = max(path_resistances(grid, resistance)[net]["worst"] for net in range(4))
        scored.append((worst, columns * rows, columns, rows))
    _, _, columns, rows = min(scored)
    return columns, rows


def assign_units(columns, rows, units):
    """Net index (0..3) or None for a dummy at each core cell, as grid[row][column].

    Units are handed out in point-symmetric pairs, so every capacitor's centroid is the centre.
    An odd count takes one zero-sum triplet a capacitor near the centre, and the spare pairs
    farthest out become dummies.
    """
    if columns % 2 == 0 or rows % 2 == 0:
        raise ValueError("the core needs odd columns and rows to have a centre cell")
    if columns < 5 or rows < 5:
        raise ValueError("the core needs at least 5 x 5 cells")
    half_x, half_y = columns // 2, rows // 2
    cell_count = columns * rows
    if cell_count < 4 * units + 1:
        raise ValueError(f"{columns} x {rows} cells cannot hold 4 x {units} units")

    owner = {}
    if units % 2:
        triplet = [(1, 0), (-1, 1), (0, -1)]
        other = [(1, 1), (-2, 1), (1, -2)]
        for net, cells in enumerate((triplet, [(-x, -y) for x, y in triplet],
                                     other, [(-x, -y) for x, y in other])):
            for cell in cells:
                owner[cell] = net
    pairs_each = units // 2 - (1 if units % 2 else 0)

    # one representative a pair, the upper half-plane
    representatives = [(x, y) for y in range(0, half_y + 1) for x in range(-half_x, half_x + 1)
                       if (y > 0 or x > 0) and (x, y) not in owner]
    spare = len(representatives) - 4 * pairs_each
    if spare < 0:
        raise ValueError("grid too small after the triplets")

    def reach(cell):
        x, y = cell
        return (max(abs(x) / half_x, abs(y) / half_y), x * x + y * y, y, x)

    # spare pairs go to the outside, where they extend the dummy ring
    dropped = set(sorted(representatives, key=reach, reverse=True)[:spare])
    used = [cell for cell in representatives if cell not in dropped]
    for index, (x, y) in enumerate(used):
        net = index % 4
        owner[(x, y)] = net
        owner[(-x, -y)] = net

    grid = [[None] * columns for _ in range(rows)]
    for (x, y), net in owner.items():
        grid[y + half_y][x + half_x] = net
    return grid


def centroids(grid):
    rows, columns = len(grid), len(grid[0])
    sums = {net: [0, 0, 0] for net in range(4)}
    for row in range(rows):
        for column in range(columns):
            net = grid[row][column]
            if net is not None:
                sums[net][0] += column - columns // 2
                sums[net][1] += row - rows // 2
                sums[net][2] += 1
    return {net: (sx / n, sy / n, n) for net, (sx, sy, n) in sums.items()}


# geometry shared by drawing and resistance

def strap_x(column_x, net):
    """Left edge of net's met5 strap within a column whose cell starts at column_x."""
    return column_x + STRAP_SPACE / 2 + net * (STRAP + STRAP_SPACE)


def frame(columns, rows):
    """Vertical positions: pin edge at 0, buses above it, then the array with its ring."""
    bus_bottom = {}
    y = PIN_STUB
    for net in (3, 2, 1, 0):
        bus_bottom[net] = y
        y += BUS + BUS_SPACE
    array_y = y - BUS_SPACE + ARRAY_TO_BUS
    return {"bus_bottom": bus_bottom, "array_y": array_y,
            "width": (columns + 2) * PITCH, "height": array_y + (rows + 2) * PITCH}


def via4_count(width, length):
    across = len(cuts_along(M5_VIA4, width - M5_VIA4, VIA4, VIA4_PITCH))
    along = len(cuts_along(M4_VIA4, length - M4_VIA4, VIA4, VIA4_PITCH))
    return across * along


def plate_strip(net):
    """x span of a unit's met4, in its cell: only under its own strap.

    Magic puts no shield between met4 and met3 where capm lies between them, so a plate-wide
    met4 would extract about 84 fF a unit to vss that the real top plate screens off.
    """
    return max(PLATE, strap_x(0.0, net)), min(PLATE + CAP, strap_x(0.0, net) + STRAP)


def plate_cuts_x(net):
    low, high = plate_strip(net)
    return cuts_along(max(low, PLATE) + VIA3_INSET, min(high, PLATE + CAP) - VIA3_INSET, VIA3, 2 * VIA3)


def unit_via4_y():
    """via4 rows over a unit plate, in cell coordinates."""
    rows = []
    y = PLATE + M4_VIA4 + 0.01
    while y + VIA4 <= PLATE + CAP - M4_VIA4:
        rows.append(y)
        y += PLATE_BAND
    return rows


def plate_cuts_y():
    """via3 rows in the bands between the via4 rows.

    Magic cannot stack via4 on the capm contact: where they overlap it keeps the via4 and the
    plate is left open, so the two are drawn in alternate bands.
    """
    rows = []
    via4 = unit_via4_y()
    for lower, upper in zip(via4, via4[1:]):
        rows += cuts_along(lower + VIA4 + 0.4, upper - 0.4, VIA3, 2 * VIA3)
    return rows


def unit_via4_x(net):
    """via4 columns joining the plate strip to the strap, in cell coordinates."""
    low, high = plate_strip(net)
    left = strap_x(0.0, net)
    return cuts_along(max(left + M5_VIA4, low + M4_VIA4), min(left + STRAP - M5_VIA4, high - M4_VIA4),
                      VIA4, VIA4_PITCH)


def unit_resistance(net, kit):
    via4 = len(unit_via4_x(net)) * len(unit_via4_y())
    via3 = len(plate_cuts_x(net)) * len(plate_cuts_y())
    return kit["via4"] / via4 + kit["mimcc"] / via3


def path_resistances(grid, kit):
    """Worst unit path and effective series resistance from each bb pin, as a tree.

    The tree runs pin, trunk, bus (met3 and met4 in parallel), via4 onto each column's strap,
    strap segments from row to row, via4 into the unit's met4 plate and via3 into capm.
    The effective figure weights each branch by the square of the share of units beyond it,
    which is the series resistance of the whole capacitor at low frequency.
    """
    rows, columns = len(grid), len(grid[0])
    places = frame(columns, rows)
    bus_sheet = 1.0 / (1.0 / kit["met3"] + 1.0 / kit["met4"])
    centre = columns // 2
    bus_via = kit["via4"] / via4_count(STRAP, BUS)
    result = {}
    for net in range(4):
        total = sum(row.count(net) for row in grid)
        if not total:
            continue
        bus_centre = places["bus_bottom"][net] + BUS / 2
        branches = []      # (resistance, units beyond)
        paths = []         # resistance from pin to each unit
        trunk = kit["met5"] * bus_centre / STRAP
        branches.append((trunk, total))
        column_base = {}
        for column in range(columns):
            offset = abs(column - centre)
            side = [c for c in range(columns) if (c - centre) * (column - centre) > 0
                    and abs(c - centre) >= offset] if offset else []
            beyond = sum(sum(1 for row in range(rows) if grid[row][c] == net) for c in side)
            if offset:
                segment = bus_sheet * PITCH / BUS
                branches.append((segment, beyond))
            column_base[column] = trunk + offset * bus_sheet * PITCH / BUS
        for column in range(columns):
            members = [row for row in range(rows) if grid[row][column] == net]
            if not members:
                continue
            branches.append((bus_via, len(members)))
            resistance = column_base[column] + bus_via
            y = bus_centre
            for index, row in enumerate(members):
                row_y = places["array_y"] + (row + 1.5) * PITCH
                segment = kit["met5"] * (row_y - y) / STRAP
                branches.append((segment, len(members) - index))
                resistance += segment
                y = row_y
                branches.append((unit_resistance(net, kit), 1))
                paths.append(resistance + unit_resistance(net, kit))
        effective = sum(r * (n / total) ** 2 for r, n in branches)
        result[net] = {"worst": max(paths), "effective": effective, "units": total}
    return result


# drawing

def draw(path, grid, png=None):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(cell, name, x1, y1, x2, y2):
        cell.shapes(layer[name]).insert(db.DBox(x1, y1, x2, y2))

    def cut_grid(cell, name, xs, ys, size):
        shapes = cell.shapes(layer[name])
        for x in xs:
            for y in ys:
                shapes.insert(db.DBox(x, y, x + size, y + size))

    rows, columns = len(grid), len(grid[0])
    places = frame(columns, rows)
    top = layout.create_cell("mimarray")

    # Magic reads via3 over capm as the plate contact only with capm and met3 in the same cell,
    # so every unit cell is flat; met3 fills the pitch and the cells tile one bottom plate
    def plate_cell(name):
        cell = layout.create_cell(name)
        box(cell, "met3", 0, 0, PITCH, PITCH)
        box(cell, "capm", PLATE, PLATE, PLATE + CAP, PLATE + CAP)
        return cell

    units = []
    for net in range(4):
        unit = plate_cell(f"mimarray_unit_{NETS[net]}")
        low, high = plate_strip(net)
        box(unit, "met4", low, PLATE, high, PLATE + CAP)
        cut_grid(unit, "via3", plate_cuts_x(net), plate_cuts_y(), VIA3)
        units.append(unit)

    # dummy: top plate tied down to the met3 sheet in the cell's top margin
    dummy = plate_cell("mimarray_dummy")
    middle = PITCH / 2
    box(dummy, "met4", middle - DUMMY_STRIP / 2, PLATE, middle + DUMMY_STRIP / 2, SHORT_VIA_Y + VIA3 + 0.1)
    short_x = cuts_along(middle - DUMMY_STRIP / 2 + 0.1, middle + DUMMY_STRIP / 2 - 0.1, VIA3, 2 * VIA3)
    cut_grid(dummy, "via3", short_x, plate_cuts_y(), VIA3)
    cut_grid(dummy, "via3", short_x, [SHORT_VIA_Y], VIA3)

    # array with its ring
    array_y = places["array_y"]
    full = [[None] * (columns + 2) for _ in range(rows + 2)]
    for row in range(rows):
        for column in range(columns):
            full[row + 1][column + 1] = grid[row][column]
    for row in range(rows + 2):
        for column in range(columns + 2):
            net = full[row][column]
            cell = dummy if net is None else units[net]
            top.insert(db.DCellInstArray(cell.cell_index(),
                                         db.DTrans(column * PITCH, array_y + row * PITCH)))

    # buses, met3 and met4 tied by a via3 grid
    left = PITCH
    right = (columns + 1) * PITCH
    for net in range(4):
        y0 = places["bus_bottom"][net]
        box(top, "met3", left, y0, right, y0 + BUS)
        box(top, "met4", left, y0, right, y0 + BUS)
        xs = cuts_along(left + 0.3, right - 0.3, VIA3, BUS_VIA3_PITCH)
        ys = cuts_along(y0 + 0.3, y0 + BUS - 0.3, VIA3, BUS_VIA3_PITCH)
        cut_grid(top, "via3", xs, ys, VIA3)

    # straps: down from the top unit of each column to the bus, the centre column on to the pins
    centre = columns // 2
    for column in range(columns):
        column_x = (column + 1) * PITCH
        for net in range(4):
            members = [row for row in range(rows) if grid[row][column] == net]
            if not members:
                continue
            x0 = strap_x(column_x, net)
            bus_y = places["bus_bottom"][net]
            bottom = 0.0 if column == centre else bus_y
            # met5 runs 0.2 past the top plate, so the last via4 row has its 0.31 met5 enclosure
            top_y = array_y + (max(members) + 2) * PITCH - PLATE + 0.2
            box(top, "met5", x0, bottom, x0 + STRAP, top_y)
            xs = cuts_along(x0 + M5_VIA4, x0 + STRAP - M5_VIA4, VIA4, VIA4_PITCH)
            ys = cuts_along(bus_y + M4_VIA4, bus_y + BUS - M4_VIA4, VIA4, VIA4_PITCH)
            cut_grid(top, "via4", xs, ys, VIA4)
            xs = [column_x + x for x in unit_via4_x(net)]
            for row in members:
                row_y = array_y + (row + 1) * PITCH
                cut_grid(top, "via4", xs, [row_y + y for y in unit_via4_y()], VIA4)
            if column == centre:
                box(top, "met5_pin", x0, 0.0, x0 + STRAP, PIN_STUB)
                top.shapes(layer["met5_pin"]).insert(
                    db.DText(NETS[net], db.DTrans(x0 + STRAP / 2, PIN_STUB / 2)))

    # ground: the met3 sheet runs down the left ring column to a substrate tap at the pin edge
    sheet_right = PITCH - 2.0
    box(top, "met3", 0.0, 0.0, sheet_right, array_y)
    draw_tap(top, box, cut_grid, 4.0, 4.0)
    box(top, "met3_pin", 0.0, 0.0, sheet_right, 2.0)
    top.shapes(layer["met3_pin"]).insert(db.DText("vss", db.DTrans(sheet_right / 2, 1.0)))

    layout.write(str(path))
    if png:
        write_png(path, png, 900, 640)
    return layout


def draw_tap(cell, box, cut_grid, x, y):
    """Substrate tap stacked from tap to met3, 2.5 um square, lower left corner at (x, y)."""
    size = 2.5
    box(cell, "tap", x, y, x + size, y + size)
    box(cell, "psdm", x - 0.25, y - 0.25, x + size + 0.25, y + size + 0.25)
    for name in ("li", "met1", "met2"):
        box(cell, name, x, y, x + size, y + size)
    for name, cut, pitch, inset in (("licon", 0.17, 0.34, 0.3), ("mcon", 0.17, 0.36, 0.3),
                                    ("via1", 0.15, 0.32, 0.3), ("via2", 0.2, 0.4, 0.3)):
        spots = cuts_along(inset, size - inset, cut, pitch)
        cut_grid(cell, name, [x + s for s in spots], [y + s for s in spots], cut)




def report(grid, kit):
    figures = path_resistances(grid, kit)
    for net, values in figures.items():
        centre = centroids(grid)[net]
        print(f"{NETS[net]}: {values['units']} units, centroid ({centre[0]:+.3f}, {centre[1]:+.3f}) pitches, "
              f"worst unit {values['worst']:.3f} Ohm, effective {values['effective']:.3f} Ohm")
    return figures


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: mimarray.py OUT.gds [OUT.png]", file=sys.stderr)
        return 2
    kit = kit_resistances()
    columns, rows = choose_grid(UNITS, kit)
    grid = assign_units(columns, rows, UNITS)
    print(f"mimarray: {UNITS} units a capacitor, core {columns} x {rows}, "
          f"{columns * rows - 4 * UNITS} inner dummies, ring of {2 * (columns + rows) + 4}")
    figures = report(grid, kit)
    for net, centre in centroids(grid).items():
        if centre[2] != UNITS or centre[0] != 0 or centre[1] != 0:
            print(f"{NETS[net]}: {centre[2]} units off the centre", file=sys.stderr)
            return 1
    worst = max(values["worst"] for values in figures.values())
    if worst > WORST_LIMIT:
        print(f"worst path {worst:.3f} Ohm exceeds {WORST_LIMIT} Ohm", file=sys.stderr)
        return 1
    layout = draw(argv[1], grid, argv[2] if len(argv) == 3 else None)
    box = layout.top_cell().dbbox()
    print(f"size {box.width():.1f} x {box.height():.1f} um, worst path {worst:.3f} Ohm (limit {WORST_LIMIT})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
