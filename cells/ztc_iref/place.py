import argparse
import math
from collections import Counter
from pathlib import Path

import klayout.db as db

from layout.devices import NWELL, load_device, outline
from layout.netlist import read_netlist
from layout.route import Landing, Row, on_grid, rect, route

CELL = "ztc_iref"

# ROWS
# Rows run bottom to top, each device centred on its row. The bottom row holds the
# resistor string and the NMOS devices side by side, so that the NMOS use the height that
# the long rppd segments set. The mirror fills the two rows above it. Each run of
# neighbouring PMOS devices gets one NWell. Devices outside the groups go to the first row
# that takes their model, PMOS last.
ROWS = (
    ("bottom", ("rppd", "rhigh", "sg13_lv_nmos", "sg13_lv_pmos")),
    ("mirror_low", ("sg13_lv_pmos",)),
    ("mirror_high", ("sg13_lv_pmos",)),
)
WELL_MODELS = {"sg13_lv_pmos"}
GAP = 0.6  # between device outlines in a row

# MATCHED GROUPS
# A centroid group is spread over its rows from the middle outwards; a string keeps its
# order and turns each resistor so that the net it shares with the one before faces the
# same channel. Every row of a group ends in a dummy at both sides.
GROUPS = (
    (("bottom",), "string", ("RH", "RP1", "RP2", "RP3", "RP4", "R0", "R1", "R2", "R3", "R4A", "R4B")),
    (("bottom",), "centroid", ("MA", "MB")),
    (("mirror_low", "mirror_high"), "centroid", ("M1", "M2", "M3", "M4", "LA", "LB")),
)


class Unit:
    def __init__(self, name, device, nets, mirrored=False):
        self.name = name
        self.device = device
        self.nets = nets
        self.mirrored = mirrored


def units_of(device):
    if device.m == 1:
        return [Unit(device.name, device, dict(device.pins))]
    return [Unit(f"{device.name}.{index}", device, dict(device.pins)) for index in range(device.m)]


def centroid_grid(devices, rows):
    """Spreads the units of devices over a grid of the given rows, one list per row.

    Slots pair up point-symmetrically about the grid centre, innermost pairs first, and the
    largest size class takes the middle. In each class the odd unit of every device goes
    nearest the centre, and the other units follow in symmetric pairs, device by device.
    A device with an even count is thus centred exactly, one with an odd count lies off
    the centre by its odd unit's offset over its count."""
    count = sum(device.m for device in devices)
    if count % rows:
        raise ValueError(f"{count} units of {' '.join(device.name for device in devices)} do not fill {rows} rows")
    columns = count // rows
    middle = ((rows - 1) / 2, (columns - 1) / 2)

    # SLOT PAIRS
    pairs = []
    for row in range(rows):
        for column in range(columns):
            partner = (rows - 1 - row, columns - 1 - column)
            if (row, column) <= partner:
                pairs.append(sorted({(row, column), partner}))
    pairs.sort(key=lambda pair: (math.dist(pair[0], middle), pair[0]))

    # UNITS BY CLASS
    classes = {}
    for device in devices:
        classes.setdefault(device.cell, []).append(device)
    placed = []
    for members in sorted(classes.values(), key=lambda members: -members[0].w * sum(device.m for device in members)):
        left = {device.name: units_of(device) for device in members}
        placed += [[left[device.name].pop()] for device in members if device.m % 2]
        while any(left.values()):
            placed += [[left[device.name].pop(), left[device.name].pop()] for device in members if left[device.name]]

    # A single unit takes the innermost free slot, a pair the innermost free slot pair.
    grid = [[None] * columns for _ in range(rows)]
    for units in placed:
        free = [[slot for slot in pair if grid[slot[0]][slot[1]] is None] for pair in pairs]
        whole = [pair for pair in free if len(pair) == 2]
        slots = whole[0] if len(units) == 2 and whole else [slot for pair in free for slot in pair][:len(units)]
        for unit, (row, column) in zip(units, slots):
            grid[row][column] = unit
    return grid


def string_order(units):
    previous = None
    for unit in units:
        if previous is not None:
            facing = previous.nets["minus"] if not previous.mirrored else previous.nets["plus"]
            unit.mirrored = unit.nets["plus"] == facing
        previous = unit
    return units


def dummy(unit, supply):
    return Unit(f"dummy_{unit.name}", unit.device, {pin: supply for pin in unit.device.pins}, unit.mirrored)


def body_supply(devices):
    bodies = Counter(device.pins["b" if device.kind == "mos" else "body"] for device in devices)
    return bodies.most_common(1)[0][0]


def plan_rows(circuit):
    """Units of every row, left to right, and the supply nets."""
    by_name = {device.name: device for device in circuit.devices}
    plans = {row: [] for row, _ in ROWS}
    grouped = set()
    for rows, style, names in GROUPS:
        missing = [name for name in names if name not in by_name]
        if missing:
            raise SystemExit(f"place.py: matched group names {' '.join(missing)}, which the netlist lacks")
        devices = [by_name[name] for name in names]
        wrong = [device.name for device in devices for row in rows if device.model not in dict(ROWS)[row]]
        if wrong:
            raise SystemExit(f"place.py: {' '.join(sorted(set(wrong)))} cannot join the rows {' '.join(rows)}")
        if style == "centroid":
            lines = centroid_grid(devices, len(rows))
        else:
            lines = [string_order([unit for device in devices for unit in units_of(device)])]
        supply = body_supply(devices)
        for row, line in zip(rows, lines):
            plans[row] += [dummy(line[0], supply)] + line + [dummy(line[-1], supply)]
        grouped.update(names)

    # UNGROUPED DEVICES
    for device in sorted(circuit.devices, key=lambda device: device.model in WELL_MODELS):
        if device.name in grouped:
            continue
        row = next((row for row, models in ROWS if device.model in models), None)
        if row is None:
            raise SystemExit(f"place.py: {device.name}: no row for model {device.model}")
        plans[row] += units_of(device)
    return plans, {body_supply([device]) for device in circuit.devices}


def build_row(layout, row, units, cells):
    top = layout.create_cell(f"{CELL}_{row}")
    landings = []
    extent = db.DBox()
    wells = []
    cursor = 0.0
    previous = None
    for unit in units:
        device = cells[unit.device.cell]
        orientation = db.DTrans(db.DTrans.M0 if unit.mirrored else db.DTrans.R0, 0, 0)
        shape = outline(device.cell).transformed(orientation)
        shift = db.DVector(on_grid(cursor - shape.left), on_grid(-shape.center().y))
        placement = db.DTrans(shift) * orientation
        top.insert(db.DCellInstArray(device.cell.cell_index(), placement))
        extent += shape.moved(shift)
        if unit.device.model in WELL_MODELS:
            box = device.cell.dbbox().transformed(placement)
            if previous in WELL_MODELS:
                wells[-1] += box
            else:
                wells.append(box)
        previous = unit.device.model
        cursor = shape.right + shift.x + GAP

        # gates leave upwards, source, drain and body downwards
        for piece in device.pieces:
            box = piece.box.transformed(placement)
            if device.kind == "mos":
                up = piece.pin == "g"
            else:
                up = box.center().y > 0
            stub = None
            if piece.stub is not None:
                vector = orientation * db.DVector(*piece.stub)
                stub = (round(vector.x), round(vector.y))
            pin = piece.pin if piece.pin in unit.nets else "body"
            landings.append(Landing(unit.nets[pin], on_grid(box.center().x), on_grid(box.center().y), up,
                                    piece.layer, stub))

    for well in wells:
        rect(top, NWELL, well.left, well.bottom, well.right, well.top)
        extent += well
    return top, Row(extent, landings)


def main():
    parser = argparse.ArgumentParser(description=f"Places and routes {CELL} from its netlist")
    parser.add_argument("netlist")
    parser.add_argument("devices", help="folder of the device GDS files that devices.tcl writes")
    parser.add_argument("output")
    arguments = parser.parse_args()

    circuit = read_netlist(arguments.netlist, CELL)
    plans, supplies = plan_rows(circuit)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(circuit.name)
    cells = {}
    for device in circuit.devices:
        if device.cell not in cells:
            path = Path(arguments.devices) / f"{device.cell}.gds"
            if not path.exists():
                raise SystemExit(f"place.py: {path} is missing; run devices.tcl on the same netlist")
            cells[device.cell] = load_device(layout, path, device.kind, device.model)

    built = [build_row(layout, row, plans[row], cells) for row, _ in ROWS if plans[row]]
    rows = [row for _, row in built]
    route(top, rows, supplies, circuit.ports)
    for row_cell, row in built:
        top.insert(db.DCellInstArray(row_cell.cell_index(), db.DTrans(0, row.offset)))
    corner = top.dbbox().p1
    top.transform(db.DTrans(-corner.x, -corner.y))

    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(arguments.output)
    box = top.dbbox()
    print(f"{circuit.name}: {box.width():.2f} x {box.height():.2f} um = {box.area():.0f} um2")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        raise SystemExit(f"place.py: {error}")
