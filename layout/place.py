from pathlib import Path

import klayout.db as db

from layout.devices import NWELL, load_device, outline
from layout.floorplan import WELL_MODELS, drawn, plan_rows
from layout.layers import THICK_OXIDE
from layout.route import Landing, Row, on_grid, rect, route

GAP = 0.6  # between device outlines in a row
FACING = 0.25  # more where a flipped device's guard ring corner faces the next device's (M2.b)

# Neighbouring devices of these models share one box of the layer, NWell drawn over whole
# cells and the thick oxide over its own extent, which would otherwise stand 0.6 um apart
# against the 0.86 um of TGO.e.
SHARED = ((NWELL, WELL_MODELS), (THICK_OXIDE, {"sg13_hv_nmos"}))


def build_row(layout, name, units, cells, lefts=None):
    """Places units left to right GAP apart, or with their outlines starting at lefts."""
    top = layout.create_cell(name)
    landings = []
    extent = db.DBox()
    cursor = 0.0
    previous = None
    runs = {layer: [] for layer, _ in SHARED}
    for number, unit in enumerate(units):
        device = cells[unit.device.cell]
        if unit.mirrored and unit.flipped:
            raise ValueError(f"{unit.name} cannot be both mirrored and flipped")
        orientation = db.DTrans(db.DTrans.M0 if unit.mirrored else db.DTrans.M90 if unit.flipped else db.DTrans.R0, 0, 0)
        shape = outline(device.cell).transformed(orientation)
        if lefts is None and number and units[number - 1].flipped and not unit.flipped:
            cursor += FACING
        left = cursor if lefts is None else lefts[number]
        shift = db.DVector(on_grid(left - shape.left), on_grid(-shape.center().y))
        placement = db.DTrans(shift) * orientation
        top.insert(db.DCellInstArray(device.cell.cell_index(), placement))
        extent += shape.moved(shift)
        for layer, models in SHARED:
            if unit.device.model not in models:
                continue
            index = layout.find_layer(*layer)
            area = device.cell.dbbox() if layer == NWELL else device.cell.dbbox_per_layer(index)
            box = area.transformed(placement)
            if previous in models:
                runs[layer][-1] += box
            else:
                runs[layer].append(box)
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

    for layer, boxes in runs.items():
        for box in boxes:
            rect(top, layer, box.left, box.bottom, box.right, box.top)
            extent += box
    return top, Row(extent, landings)


def load_cells(layout, circuit, folder, parts=None, cells=None):
    """Device cells of the circuit, read from the GDS files of devices.tcl into layout once each."""
    cells = {} if cells is None else cells
    for device in circuit.devices:
        device = drawn(device, parts or {})
        if device.cell not in cells:
            path = Path(folder) / f"{device.cell}.gds"
            if not path.exists():
                raise ValueError(f"{path} is missing; run devices.tcl on the same netlist")
            cells[device.cell] = load_device(layout, path, device.kind, device.model)
    return cells


def place(layout, top, circuit, floorplan, cells, ports=None):
    """Places and routes the devices of circuit into top, labels the ports and returns the
    tracks and spines of route()."""
    plans, supplies = plan_rows(circuit, floorplan)
    built = [build_row(layout, f"{circuit.name}_{row}", plans[row], cells) for row, _ in floorplan.rows if plans[row]]
    rows = [row for _, row in built]
    routed = route(top, rows, supplies, circuit.ports if ports is None else ports, matched=floorplan.matched,
                   shield=floorplan.shield)
    for row_cell, row in built:
        top.insert(db.DCellInstArray(row_cell.cell_index(), db.DTrans(0, row.offset)))
    return routed


def only_instance(circuit, cell):
    """The one instance of cell in circuit, which must hold no other instance."""
    instances = [instance for instance in circuit.instances if instance.cell.lower() == cell]
    if len(instances) != 1 or len(circuit.instances) != 1:
        raise ValueError(f"{circuit.name} must hold exactly one instance of {cell} and no other")
    return instances[0]


# COMMAND LINE
def to_origin(cell):
    """Move the cell so that its lower left corner lies at the origin."""
    corner = cell.dbbox().p1
    cell.transform(db.DTrans(-corner.x, -corner.y))


def run(main):
    """Run a placer's main, turning a ValueError into a message and exit status 1."""
    try:
        main()
    except ValueError as error:
        raise SystemExit(f"place.py: {error}")


def write_cell(layout, top, output):
    """Write the layout and print the top cell's size."""
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = top.dbbox()
    print(f"{top.name}: {box.width():.2f} x {box.height():.2f} um = {box.area():.0f} um2")


def placer_arguments(cell, argv=None):
    import argparse

    parser = argparse.ArgumentParser(description=f"Places and routes {cell} from its netlist")
    parser.add_argument("netlist")
    parser.add_argument("devices", help="folder of the device GDS files that devices.tcl writes")
    parser.add_argument("output")
    return parser.parse_args(argv)


def placer(cell, build, argv=None):
    """A cell's placer: reads the netlist, builds the cell from the device folder and writes it."""
    from layout.netlist import read_netlist

    def main():
        arguments = placer_arguments(cell, argv)
        layout = db.Layout()
        layout.dbu = 0.001
        top = build(layout, read_netlist(arguments.netlist, cell), arguments.devices)
        write_cell(layout, top, arguments.output)

    run(main)
