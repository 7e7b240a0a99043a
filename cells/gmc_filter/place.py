import klayout.db as db

from layout.devices import outline
from layout.floorplan import Floorplan, plan_rows
from layout.layers import METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4
from layout.netlist import Circuit
from layout.place import GAP, build_row, load_cells, placer, to_origin
from layout.route import PAD, STRAP, VIA, VIA_END, Landing, Row, on_grid, rect, route, via

CELL = "gmc_filter"

# ROWS
# Rows run bottom to top. The resistor string and its trim switches take the bottom row
# (see resistor_block), the bias generator and the tail sources the row above it, the two
# transconductor pairs the next, and the PMOS loads and mirrors the top row of devices. The
# capacitor array lies over them all, as a row of its own.
ROWS = (
    ("trim", ("sg13_hv_nmos",)),
    ("bias", ("sg13_lv_nmos", "sg13_lv_pmos")),
    ("pair", ("sg13_lv_nmos",)),
    ("loads", ("sg13_lv_pmos",)),
)

# MATCHED GROUPS
# The pair devices are drawn finger by finger. Their twelve fingers alternate so that each
# pair's two devices share a centroid, with an equal second moment as near as three
# fingers allow. The tail units of the two pairs interleave around the diode XMD, and the
# start-up sinks close the row. The loads are drawn in halves and the generator's mirror
# copies sit symmetrically about the middle of the mirror.
GROUPS = (
    (("bias",), "centroid", ("N1", "N2A", "N2B", "N2C", "N2D", "N2E", "N2F", "N2G", "N2H")),
    (("bias",), "pattern", ("SNA T1A T2A T2B T1B MD T1C T2C T2D T1D SNB",)),
    (("pair",), "pattern", ("A1 B1 A2 B2 B1 B2 A1 A2 A1 B1 A2 B2",)),
    (("loads",), "centroid", ("LA1", "LB1", "LA2", "LB2")),
    (("loads",), "pattern", ("PC1 P1 PC2 PC3 P2 PC4",)),
)
PARTS = {"A1": 3, "B1": 3, "A2": 3, "B2": 3, "LA1": 2, "LB1": 2, "LA2": 2, "LB2": 2}
ORDER = {
    "trim": ("S4", "S3", "S2", "S1", "S0"),
    "bias": ("SK", "SP"),
}

FLOORPLAN = Floorplan(ROWS, GROUPS, ORDER, PARTS)

# CAPACITOR ARRAY
# Top row first; the bottom row faces the circuit and carries the connections of both
# capacitors. Each capacitor's plates join across the gaps between its units. C2 is kept
# as one square in a corner, where it shares three unit edges with C1 rather than seven
# in a symmetric cross, to lower the coupling from V1 to VOUT.
CAPACITORS = (
    ".   C1A C1B C1C .",
    "C1D C1E C1F C2A C2B",
    "C1G C1H C1I C2C C2D",
)

# SIZES (um)
STRING_GAP = 0.6     # rppd ring to rhigh marker, above the 0.31 um of EXTB.c
JOG_CLEAR = 0.5      # device outline to a Metal3 jog of the string
PLATE_SPACE = 1.7    # TopMetal1 plates of neighbouring units, above the 1.64 um of TM1.b
ISLAND_SPACE = 0.6   # Metal5 sheet to the island under a top-plate tab, the space of wide Metal5
ISLAND = (1.2, 1.4)  # width, height
TAB = 2.0            # TopMetal1 tab down to the island
TOP_VIA = 0.42       # TV1.a
TOP_VIA_ENCLOSURE = 0.42  # TopMetal1 around TopVia1 (TV1.d)
TOP_VIA_INSET = 0.2  # island edge to TopVia1, above the 0.1 um of TV1.c
DROP_INSET = 0.15    # Metal5 edge to a Via4


def box(cell, layer, left, bottom, right, top):
    rect(cell, layer, on_grid(left), on_grid(bottom), on_grid(right), on_grid(top))


# RESISTOR STRING
def string_order(circuit):
    """The units of the resistor string from its end away from the body net, each with the net
    it is entered by, checked to alternate between two unit sizes, rhigh first in the design."""
    units = [device for device in circuit.devices if device.model in ("rhigh", "rppd")]
    ends = {}
    for device in units:
        if device.pins["plus"] == device.pins["minus"]:
            raise ValueError(f"{device.name} has both ends on {device.pins['plus']}")
        for pin in ("plus", "minus"):
            ends.setdefault(device.pins[pin], []).append(device)
    bodies = {device.pins["body"] for device in units}
    starts = [net for net, found in ends.items() if len(found) == 1 and net not in bodies]
    if len(starts) != 1:
        raise ValueError(f"the string needs exactly one end off its body net, found {len(starts)}")

    order = []
    net, previous = starts[0], None
    while True:
        following = [device for device in ends[net] if device is not previous]
        if not following:
            break
        if len(following) > 1:
            raise ValueError(f"the string branches at {net}")
        previous = following[0]
        order.append((previous, net))
        net = previous.pins["minus"] if previous.pins["plus"] == net else previous.pins["plus"]
    if len(order) != len(units):
        raise ValueError(f"the string from {starts[0]} passes {len(order)} of {len(units)} resistor units")
    if len(order) % 2:
        raise ValueError("the string has an odd number of units")
    for position in (0, 1):
        if len({device.cell for device, _ in order[position::2]}) != 1:
            raise ValueError("the string's units do not alternate between two sizes")
    return order


def exit_net(device, entry):
    return device.pins["minus"] if device.pins["plus"] == entry else device.pins["plus"]


def resistor_block(layout, circuit, cells, supply):
    """The rppd units in a row with an rhigh unit above each, one dummy column at each end.

    Each unit is entered from above. An rhigh unit's lower end meets the rppd unit below it on
    a straight Metal2 strap, and the rppd unit's lower end reaches the next column's rhigh unit
    over the top of both rows, on a Metal4 line between the columns with a Metal3 jog at each
    end. A unit entered by its minus end is mirrored. Returns the cell and its row, whose
    landings are the string's own ends and taps."""
    order = string_order(circuit)
    highs, pieces = order[0::2], order[1::2]
    high_cell, piece_cell = cells[highs[0][0].cell], cells[pieces[0][0].cell]
    high_shape, piece_shape = outline(high_cell.cell), outline(piece_cell.cell)
    terminals = {}
    for kind, cell in (("high", high_cell), ("piece", piece_cell)):
        found = {piece.pin: piece.box for piece in cell.pieces}
        if found["minus"] != found["plus"].transformed(db.DTrans.M0):
            raise ValueError(f"{cell.cell.name}: the ends are not mirror images, so a unit cannot be turned")
        terminals[(kind, "upper")], terminals[(kind, "lower")] = found["plus"], found["minus"]
    ring = next(piece for piece in piece_cell.pieces if piece.pin == "b")

    top = layout.create_cell(f"{circuit.name}_string")
    pitch = on_grid(piece_shape.width() + GAP)
    lift = on_grid(piece_shape.top + STRING_GAP - high_shape.bottom)
    columns = len(pieces) + 2
    xs = [on_grid(column * pitch - piece_shape.center().x) for column in range(columns)]
    end = VIA / 2 + VIA_END
    low = on_grid(piece_shape.bottom - JOG_CLEAR - end)
    high = on_grid(high_shape.top + lift + JOG_CLEAR + end)

    for column, x in enumerate(xs):
        inside = 0 < column < columns - 1
        for kind, units, cell, y in (("high", highs, high_cell, lift), ("piece", pieces, piece_cell, 0)):
            mirrored = inside and units[column - 1][1] != units[column - 1][0].pins["plus"]
            orientation = db.DTrans.M0 if mirrored else db.DTrans.R0
            top.insert(db.DCellInstArray(cell.cell.cell_index(), db.DTrans(orientation, db.DVector(x, y))))

    def column_box(kind, side, x):
        found = terminals[(kind, side)]
        return found.moved(db.DVector(x, lift if kind == "high" else 0))

    # rhigh lower end to rppd upper end, in every column
    for x in xs:
        upper, lower = column_box("piece", "upper", x), column_box("high", "lower", x)
        box(top, METAL2, upper.left, upper.center().y, upper.right, lower.center().y)

    # rings joined along their lower edge
    corner = ring.box
    for left, right in zip(xs, xs[1:]):
        box(top, METAL1, left - corner.left - corner.width(), corner.bottom, right + corner.left + corner.width(),
            corner.top)

    def stub(x, pin_box, level, jogged=True):
        box(top, METAL2, x - STRAP / 2, min(pin_box.center().y, level - end), x + STRAP / 2,
            max(pin_box.center().y, level + end))
        if jogged:
            via(top, VIA2, x, level)

    def jog(start, stop, level):
        box(top, METAL3, min(start, stop) - end, level - end, max(start, stop) + end, level + end)

    landings = []
    used_outside = {net for device in circuit.devices if device.model not in ("rhigh", "rppd") for net in device.pins.values()}
    inner = [entry for _, entry in pieces if entry in used_outside]
    if inner:
        raise ValueError(f"the string offers no tap on {' '.join(inner)}, between an rhigh and its rppd")

    # rppd lower end to the next column's rhigh upper end
    for index, (piece, entry) in enumerate(pieces):
        x = xs[index + 1]
        stub(x, column_box("piece", "lower", x), low)
        net = exit_net(piece, entry)
        if net in used_outside:
            landings.append(Landing(net, x, low, False))
        if index + 1 == len(pieces):
            continue
        middle = on_grid(x + pitch / 2)
        following = xs[index + 2]
        stub(following, column_box("high", "upper", following), high)
        jog(x, middle, low)
        jog(middle, following, high)
        via(top, VIA3, middle, low)
        via(top, VIA3, middle, high)
        box(top, METAL4, middle - STRAP / 2, low - end, middle + STRAP / 2, high + end)

    # string ends and dummies
    first = xs[1]
    stub(first, column_box("high", "upper", first), high, jogged=False)
    landings.append(Landing(highs[0][1], first, high, True))
    last = exit_net(*pieces[-1])
    if last not in used_outside:
        raise ValueError(f"the string's far end {last} reaches no other device")
    # Each dummy column's middle strap meets the ring, so both of its units are shorted.
    for x in (xs[0], xs[-1]):
        stub(x, column_box("piece", "lower", x), low)
        stub(x, column_box("high", "upper", x), high, jogged=False)
        landings.append(Landing(supply, x, low, False))
        landings.append(Landing(supply, x, high, True))
        level = on_grid(-corner.center().y)
        box(top, METAL1, x - PAD / 2, level - PAD / 2, x + PAD / 2, level + PAD / 2)
        via(top, VIA1, x, level)
    landings.append(Landing(supply, on_grid(xs[0] + corner.center().x), on_grid(corner.center().y), False, "m1", (-1, 0)))
    return top, Row(top.dbbox(), landings)


def joined(layout, name, parts):
    """One row of the (cell, row) parts, each moved right by its own shift."""
    cell = layout.create_cell(name)
    extent = db.DBox()
    landings = []
    for (part, row), shift in parts:
        cell.insert(db.DCellInstArray(part.cell_index(), db.DTrans(db.DVector(shift, 0))))
        extent += row.outline.moved(db.DVector(shift, 0))
        landings += [Landing(landing.net, on_grid(landing.x + shift), landing.y, landing.up, landing.layer, landing.stub)
                     for landing in row.landings]
    return cell, Row(extent, landings)


# CAPACITOR ARRAY
def capacitor_block(layout, circuit, cells, supply):
    """The capacitor units in the grid of CAPACITORS, with the plates of each capacitor joined.

    Bottom plates join into one Metal5 sheet, and top plates of one net join on TopMetal1
    across the gaps. Every unit of the bottom row drops its top plate on a tab to a Metal5
    island below the sheet, and the sheet meets the circuit's ground between the tabs."""
    units = {device.name: device for device in circuit.devices if device.model == "cap_cmim"}
    grid = [line.split() for line in CAPACITORS]
    named = [name for line in grid for name in line if name != "."]
    if sorted(named) != sorted(units) or len({len(line) for line in grid}) != 1:
        raise ValueError("the capacitor grid must name every capacitor unit once in equal rows")
    kinds = {units[name].cell for name in named}
    if len(kinds) != 1:
        raise ValueError("the capacitor units differ in size")
    unit = cells[kinds.pop()]
    plate = next(piece.box for piece in unit.pieces if piece.pin == "top")
    bottom_plate = next(piece.box for piece in unit.pieces if piece.pin == "bottom")
    pitch = on_grid(plate.width() + PLATE_SPACE)
    if pitch < bottom_plate.width():
        raise ValueError("the capacitor pitch is below the bottom plate")

    top = layout.create_cell(f"{circuit.name}_capacitors")
    rows = len(grid)
    places = {}
    for row, line in enumerate(grid):
        for column, name in enumerate(line):
            if name == ".":
                continue
            centre = db.DVector(on_grid(column * pitch), on_grid((rows - 1 - row) * pitch))
            top.insert(db.DCellInstArray(unit.cell.cell_index(), db.DTrans(centre)))
            places[(row, column)] = (name, centre)

    # bottom plates
    dbu = layout.dbu
    sheet = db.Region()
    half = (pitch - bottom_plate.width()) / 2
    for _, centre in places.values():
        sheet.insert(bottom_plate.moved(centre).enlarged(half, half).to_itype(dbu))
    sheet.merge()
    top.shapes(layout.layer(*METAL5)).insert(sheet)

    # top plates of one net across each gap
    for (row, column), (name, centre) in places.items():
        net = units[name].pins["top"]
        for neighbour in ((row, column + 1), (row + 1, column)):
            if neighbour not in places or units[places[neighbour][0]].pins["top"] != net:
                continue
            other = places[neighbour][1]
            first, second = plate.moved(centre), plate.moved(other)
            if neighbour[0] == row:
                box(top, TOPMETAL1, first.right, first.bottom, second.left, first.top)
            else:
                box(top, TOPMETAL1, first.left, second.top, first.right, first.bottom)

    # tabs of the bottom row, and ground between them
    landings = []
    sheet_bottom = sheet.bbox().to_dtype(dbu).bottom
    island_top = on_grid(sheet_bottom - ISLAND_SPACE)
    island_bottom = on_grid(island_top - ISLAND[1])
    top_via = on_grid(island_top - TOP_VIA_INSET - TOP_VIA / 2)
    drop = on_grid(island_bottom + DROP_INSET + VIA / 2)
    bottom_row = rows - 1
    line = grid[bottom_row]
    for column, name in enumerate(line):
        if name == ".":
            continue
        centre = places[(bottom_row, column)][1]
        x = on_grid(centre.x)
        net = units[name].pins["top"]
        box(top, TOPMETAL1, x - TAB / 2, top_via - TOP_VIA / 2 - TOP_VIA_ENCLOSURE, x + TAB / 2,
            plate.moved(centre).bottom + TAB)
        box(top, METAL5, x - ISLAND[0] / 2, island_bottom, x + ISLAND[0] / 2, island_top)
        box(top, TOPVIA1, x - TOP_VIA / 2, top_via - TOP_VIA / 2, x + TOP_VIA / 2, top_via + TOP_VIA / 2)
        drop_stack(top, x, drop)
        landings.append(Landing(net, x, drop, False))
    for column in range(len(line) - 1):
        if (bottom_row, column) not in places or (bottom_row, column + 1) not in places:
            continue
        x = on_grid((column + 0.5) * pitch)
        y = on_grid(sheet_bottom + DROP_INSET + VIA / 2)
        drop_stack(top, x, y)
        landings.append(Landing(supply, x, y, False))
    return top, Row(top.dbbox(), landings)


def drop_stack(cell, x, y):
    """Via4 with a Metal4 and a Metal2 pad, which the router's Via2 and Via3 complete."""
    end = VIA / 2 + VIA_END
    via(cell, VIA4, x, y)
    box(cell, METAL4, x - STRAP / 2, y - end, x + STRAP / 2, y + end)
    box(cell, METAL2, x - STRAP / 2, y - 0.3, x + STRAP / 2, y + 0.3)


# ASSEMBLY
def build(layout, circuit, folder):
    cells = load_cells(layout, circuit, folder, PARTS)
    placed = [device for device in circuit.devices if device.kind == "mos"]
    devices = Circuit(circuit.name, circuit.ports, placed)
    plans, supplies = plan_rows(devices, FLOORPLAN)
    built = {row: build_row(layout, f"{circuit.name}_{row}", plans[row], cells) for row, _ in ROWS}
    ground = "VSS"
    if ground not in supplies:
        raise ValueError(f"{ground} is no body net of {circuit.name}")

    # The string lies left of its switches, and the capacitor array ends flush with the
    # widest row, reaching left over the spines.
    block = resistor_block(layout, circuit, cells, ground)
    switches = built["trim"]
    shift = on_grid(block[1].outline.right + 2 * GAP - switches[1].outline.left)
    stacked = [joined(layout, f"{circuit.name}_trim_string", [(block, 0), (switches, shift)])]
    stacked += [built[row] for row, _ in ROWS[1:]]
    right = max(row.outline.right for _, row in stacked)
    capacitors = capacitor_block(layout, circuit, cells, ground)
    stacked.append(joined(layout, f"{circuit.name}_array", [(capacitors, on_grid(right - capacitors[1].outline.right))]))

    top = layout.create_cell(circuit.name)
    route(top, [row for _, row in stacked], supplies, circuit.ports, compact=True)
    for row_cell, row in stacked:
        top.insert(db.DCellInstArray(row_cell.cell_index(), db.DTrans(0, row.offset)))
    to_origin(top)
    return top


if __name__ == "__main__":
    placer(CELL, build)
