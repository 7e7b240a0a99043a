import argparse
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from layout.devices import NWELL, load_device, outline  # noqa: E402
from layout.netlist import read_netlist  # noqa: E402
from layout.route import Landing, Row, on_grid, rect, route  # noqa: E402

CELL = "ztc_iref"

# ROWS
# Rows run bottom to top, each device centred on its row. The PMOS row gets one NWell
# over all its devices.
ROWS = ("res", "nmos", "pmos")
ROW_OF_MODEL = {"rppd": "res", "rhigh": "res", "sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
WELLS = {"pmos"}
GAP = 0.6  # between device outlines in a row

# MATCHED GROUPS
# A centroid group is interleaved from the middle outwards; a string keeps its order and
# turns each resistor so that the net it shares with the one before faces the same channel.
GROUPS = (
    ("pmos", "centroid", ("M1", "M2", "M3", "M4", "LA", "LB")),
    ("nmos", "centroid", ("MA", "MB")),
    ("res", "string", ("RH", "RP1", "RP2", "RP3", "RP4", "R0", "R1", "R2", "R3", "R4A", "R4B")),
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


def centroid_order(units):
    """Largest size class first, each unit on the side that is shorter so far."""
    classes = {}
    for unit in units:
        classes.setdefault(unit.device.cell, []).append(unit)
    left, right = [], []
    for members in sorted(classes.values(), key=lambda members: -members[0].device.w * len(members)):
        for unit in members:
            (left if len(left) <= len(right) else right).append(unit)
    return left[::-1] + right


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


def row_supply(devices):
    bodies = Counter(device.pins["b" if device.kind == "mos" else "body"] for device in devices)
    return bodies.most_common(1)[0][0]


def plan_rows(circuit):
    by_name = {device.name: device for device in circuit.devices}
    members = {row: [] for row in ROWS}
    for device in circuit.devices:
        if device.model not in ROW_OF_MODEL:
            raise SystemExit(f"place.py: {device.name}: no row for model {device.model}")
        members[ROW_OF_MODEL[device.model]].append(device)

    plans = {}
    supplies = set()
    grouped = set()
    for row in ROWS:
        supply = row_supply(members[row]) if members[row] else None
        supplies.add(supply)
        units = []
        for group_row, style, names in GROUPS:
            if group_row != row:
                continue
            missing = [name for name in names if name not in by_name]
            if missing:
                raise SystemExit(f"place.py: matched group names {' '.join(missing)}, which the netlist lacks")
            wrong = [name for name in names if ROW_OF_MODEL[by_name[name].model] != row]
            if wrong:
                raise SystemExit(f"place.py: {' '.join(wrong)} cannot join the {row} row")
            group = [unit for name in names for unit in units_of(by_name[name])]
            group = centroid_order(group) if style == "centroid" else string_order(group)
            units += [dummy(group[0], supply)] + group + [dummy(group[-1], supply)]
            grouped.update(names)
        units += [unit for device in members[row] if device.name not in grouped for unit in units_of(device)]
        plans[row] = units
    return plans, supplies - {None}


def build_row(layout, row, units, cells):
    top = layout.create_cell(f"{CELL}_{row}")
    landings = []
    extent = db.DBox()
    well = db.DBox()
    cursor = 0.0
    for unit in units:
        device = cells[unit.device.cell]
        orientation = db.DTrans(db.DTrans.M0 if unit.mirrored else db.DTrans.R0, 0, 0)
        shape = outline(device.cell).transformed(orientation)
        shift = db.DVector(on_grid(cursor - shape.left), on_grid(-shape.center().y))
        placement = db.DTrans(shift) * orientation
        top.insert(db.DCellInstArray(device.cell.cell_index(), placement))
        extent += shape.moved(shift)
        if row in WELLS:
            well += device.cell.dbbox().transformed(placement)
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

    if not well.empty():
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

    built = [build_row(layout, row, plans[row], cells) for row in ROWS if plans[row]]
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
