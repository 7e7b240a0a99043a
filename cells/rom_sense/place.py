import re

import klayout.db as db

from cells.rom_sense.bitcells import CHANNEL, FANOUT, GATE, array, contacted
from cells.rom_sense.rom import PATTERN, read_pattern
from cells.ztc_iref import place as reference
from layout.devices import outline
from layout.floorplan import Unit, drawn, units_of
from layout.layers import METAL2_TEXT, METAL3, METAL3_TEXT, METAL4, METAL5, VIA3, VIA4
from layout.netlist import Circuit, read_netlist
from layout.place import GAP, build_row, load_cells, only_instance, placer_arguments, run, to_origin, write_cell
from layout.route import STRAP, TRACK_END, VIA, VIA_END, Landing, Row, on_grid, rect, route, via

CELL = "rom_sense"
REFERENCE = "ztc_iref"

# SLICES
# Each bitline has a slice of its own devices, two in each of six rows, bottom to top. The
# slices stand side by side in bit order, bit 15 on the left as in the pattern file, and the
# array sits in the middle of the top row between the two halves of the mirror diode, so
# that the copies XRC lie in order on both sides of the diode with a dummy at each end.
SLICE_ROWS = (("FN", "FNE"), ("FP", "FPE"), ("IN", "INE"), ("IP", "IPE"), ("ON", "OP"), ("PRE", "RC"))
TOP_ROW = len(SLICE_ROWS) - 1
DIODE = "RP0"
PARTS = {DIODE: 2}

# The reference mirror and the SAE inverter stand at the left end, where the rows are free.
LEFT = {TOP_ROW: ("RN0", "RN1"), 4: ("SEN", "SEP")}

# RISERS
# The latch and the bitline each reach more than one channel. Their nets are joined inside the
# slice on Metal4 lines right of the slice's devices, each clear of the Metal4 straps that the
# devices of the rows it passes send down.
RISERS = ("BL{bit}", "Q[{bit}]", "X{bit}")
RISER_CLEAR = STRAP + 0.21      # centre to centre of two Metal4 lines, M4.b
GRID = 0.005

JOINED = ("VDD", "VSS", "IOUT")  # reference ports met by the sense rows
REFERENCE_GAP = 0.6


class Slices:
    """The left outline edge of every slice and of the middle and end pieces in the rows."""

    def __init__(self, bits, pitch, left_width, middle_width):
        self.bits = bits
        self.pitch = pitch
        self.left_width = left_width
        self.middle_width = middle_width

    def origin(self, bit):
        column = self.bits - 1 - bit
        half = self.bits // 2
        x = self.left_width + column * self.pitch
        return on_grid(x + (self.middle_width if column >= half else 0))

    @property
    def middle(self):
        return on_grid(self.left_width + self.bits // 2 * self.pitch)

    @property
    def right(self):
        return on_grid(self.left_width + self.bits * self.pitch + self.middle_width)


def bitcells_of(circuit, bits):
    """The netlist's bitcells, checked against the drawn device and the pattern."""
    found = {device.name: device for device in circuit.devices if re.fullmatch(r"C\d+_\d+", device.name)}
    expected = {f"C{word}_{bit}" for word in range(len(bits)) for bit in range(len(bits[0]))}
    if set(found) != expected:
        raise ValueError(f"the netlist has {len(found)} bitcells, the pattern {len(expected)}")
    for name, device in found.items():
        word, bit = map(int, name[1:].split("_"))
        if device.model != "sg13_lv_nmos" or (device.w, device.l, device.ng, device.m) != (CHANNEL, GATE, 1, 1):
            raise ValueError(f"{name} is {device.model} W {device.w} L {device.l} um; the drawn bitcell is "
                             f"sg13_lv_nmos W {CHANNEL} L {GATE} um")
        if (device.pins["g"], device.pins["s"], device.pins["b"]) != (f"WL[{word}]", "VSS", "VSS"):
            raise ValueError(f"{name} is not on WL[{word}] with its source on VSS")
        if (device.pins["d"] == f"BL{bit}") != contacted(bits, word, bit):
            raise ValueError(f"{name}: the netlist and the pattern disagree on bit {bit} of word {word}")
    return list(found.values())


def device_units(circuit, names, parts=None):
    by_name = {device.name: drawn(device, parts or {}) for device in circuit.devices}
    missing = [name for name in names if name not in by_name]
    if missing:
        raise ValueError(f"the netlist lacks {' '.join(missing)}")
    return [unit for name in names for unit in units_of(by_name[name])]


def lay_out(units, cells, start):
    """Left outline edges of units placed GAP apart from start, and the right edge reached."""
    lefts = []
    x = start
    for unit in units:
        lefts.append(on_grid(x))
        x += outline(cells[unit.device.cell].cell).width() + GAP
    return lefts, x - GAP


def slice_width(circuit, cells, bits):
    widest = 0.0
    for names in SLICE_ROWS:
        units = device_units(circuit, [f"{name}{bits - 1}" for name in names])
        widest = max(widest, lay_out(units, cells, 0.0)[1])
    return widest


def joined(layout, name, parts):
    """One row of (cell, row) parts placed at their own x."""
    cell = layout.create_cell(name)
    extent = db.DBox()
    landings = []
    for part, row in parts:
        cell.insert(db.DCellInstArray(part.cell_index(), db.DTrans()))
        extent += row.outline
        landings += row.landings
    return cell, Row(extent, landings)


# ROWS
def build_rows(layout, circuit, cells, bits, slices, drawn_array):
    rows = []
    left_count = 0
    for index, names in enumerate(SLICE_ROWS):
        units, lefts = [], []
        if index in LEFT:
            left_units = device_units(circuit, LEFT[index])
            if index == TOP_ROW:
                left_units.append(dummy_unit(circuit, "RC", bits - 1, "left"))
            places, reach = lay_out(left_units, cells, 0.0)
            if reach + GAP > slices.left_width + 1e-6:
                raise ValueError(f"row {index}: the left end needs {reach + GAP:.2f} um")
            units += left_units
            lefts += places
            left_count = len(left_units)
        for bit in range(bits - 1, -1, -1):
            slice_units = device_units(circuit, [f"{name}{bit}" for name in names])
            places, _ = lay_out(slice_units, cells, slices.origin(bit))
            units += slice_units
            lefts += places
        if index != TOP_ROW:
            left_count = 0
            cell, row = build_row(layout, f"{circuit.name}_row{index}", units, cells, lefts)
            rows.append((cell, row))
            continue

        # The top row is built in two halves, so that the NWell of each half stops at the array.
        split = left_count + bits // 2 * len(names)
        diode = device_units(circuit, [DIODE], PARTS)
        array_cell, array_row, labels, taps = drawn_array
        shape = array_row.outline
        diode_width = outline(cells[diode[0].device.cell].cell).width()
        array_left = on_grid(slices.middle + diode_width + GAP)
        shift = db.DVector(on_grid(array_left - shape.left), on_grid(-shape.center().y))
        if array_left + shape.width() + GAP + diode_width > slices.middle + slices.middle_width - GAP + 1e-6:
            raise ValueError("the array and the diode halves overrun the middle of the top row")
        left_cell, left_row = build_row(layout, f"{circuit.name}_top_left", units[:split] + diode[:1], cells,
                                        lefts[:split] + [slices.middle])
        right_units = diode[1:] + units[split:] + [dummy_unit(circuit, "RC", 0, "right")]
        right_lefts = [on_grid(array_left + shape.width() + GAP)] + lefts[split:] + [slices.right]
        right_cell, right_row = build_row(layout, f"{circuit.name}_top_right", right_units, cells, right_lefts)
        array_holder = layout.create_cell(f"{circuit.name}_array_place")
        array_holder.insert(db.DCellInstArray(array_cell.cell_index(), db.DTrans(shift)))
        moved = Row(shape.moved(shift), [Landing(landing.net, on_grid(landing.x + shift.x),
                                                         on_grid(landing.y + shift.y), landing.up, landing.layer,
                                                         landing.stub) for landing in array_row.landings])
        cell, row = joined(layout, f"{circuit.name}_top", [(left_cell, left_row), (array_holder, moved),
                                                            (right_cell, right_row)])
        rows.append((cell, row))
    word_labels = {word: point + shift for word, point in labels.items()}
    bit_taps = {bit: point + shift for bit, point in taps.items()}
    return rows, word_labels, bit_taps


def dummy_unit(circuit, name, bit, side):
    device = next(device for device in circuit.devices if device.name == f"{name}{bit}")
    supply = device.pins["b"]
    return Unit(f"dummy_{side}_{name}", device, {pin: supply for pin in device.pins})


# RISER PLACES
def riser_places(rows, bits, slices):
    """x of each riser of each slice, as far right as the Metal4 straps of the rows it passes allow."""
    straps = [sorted(landing.x for landing in row.landings if not landing.up) for row in rows]
    reach = {}
    for index, row in enumerate(rows):
        for landing in row.landings:
            channel = index + 1 if landing.up else index
            reach.setdefault(landing.net, []).append(channel)

    places = {}
    for bit in range(bits):
        origin = slices.origin(bit)
        limit = on_grid(origin + slices.pitch)
        taken = []
        for template in reversed(RISERS):
            net = template.format(bit=bit)
            if net not in reach or len(set(reach[net])) < 2:
                raise ValueError(f"{net} does not reach two channels, so it needs no riser")
            low, high = min(reach[net]), min(max(reach[net]), len(rows) - 1)
            blocked = [x for index in range(low, high + 1) for x in straps[index]] + taken
            x = limit
            while any(abs(x - other) < RISER_CLEAR - 1e-6 for other in blocked):
                x = on_grid(x - GRID)
                if x < origin:
                    raise ValueError(f"no room for the riser of {net} in its slice")
            places[net] = x
            taken.append(x)
    return places


# BITLINE FAN-OUT
# Each bitline leaves the array on Metal5 at its tap and meets its slice's riser, which rises
# on past its top track to the tap's height. The top row is free of Metal5, and the riser's
# place was chosen clear of the top row's Metal4.
def fan_out(top, tracks, risers, taps):
    end = VIA / 2 + VIA_END
    for bit, tap in taps.items():
        net = f"BL{bit}"
        x = risers[net]
        highest = max(members[net].y for members in tracks if net in members)
        if tap.y < highest + VIA + 0.22:
            raise ValueError(f"the tap of {net} lies below its top track")
        rect(top, METAL4, x - STRAP / 2, highest, x + STRAP / 2, tap.y + end)
        via(top, VIA4, x, tap.y)
        rect(top, METAL5, min(x, tap.x) - end, tap.y - FANOUT / 2, max(x, tap.x) + end, tap.y + FANOUT / 2)


# REFERENCE JOINS
# The reference's track of each shared net is carried left on Metal3 to the sense rows' spine
# of that net, and a Metal4 line rises there to the lowest track of the net in the sense rows.
# The reference keeps Metal4 out of its spine column, so the lines pass it freely.
def join_reference(top, placed_tracks, nets, tracks, spines, keep_out):
    end = VIA / 2 + VIA_END
    for port, net in nets.items():
        if net not in spines:
            raise ValueError(f"{net} has no spine in the sense rows to meet the reference")
        x = spines[net][0]
        if x + RISER_CLEAR > keep_out:
            raise ValueError(f"the join of {net} at x {x} um comes near the reference's Metal4")
        box = placed_tracks[port]
        y = box.center().y
        levels = [members[net].y for members in tracks if net in members]
        rect(top, METAL3, x - TRACK_END, box.bottom, box.left + TRACK_END, box.top)
        via(top, VIA3, x, y)
        rect(top, METAL4, x - STRAP / 2, y - end, x + STRAP / 2, min(levels) + end)
        via(top, VIA3, x, min(levels))


def main():
    arguments = placer_arguments(CELL)

    circuit = read_netlist(arguments.netlist, CELL)
    instance = only_instance(circuit, REFERENCE)
    bits = read_pattern(PATTERN)
    width = len(bits[0])

    layout = db.Layout()
    layout.dbu = 0.001

    # REFERENCE
    cells = {}
    reference_circuit, reference_cell, connected, tracks_of_reference = reference.subcell(
        layout, arguments.netlist, instance, arguments.devices, cells)

    # SENSE ROWS
    array_cells = bitcells_of(circuit, bits)
    sense = Circuit(circuit.name, circuit.ports, [device for device in circuit.devices if device not in array_cells])
    load_cells(layout, sense, arguments.devices, PARTS, cells)
    pitch = slice_width(sense, cells, width)
    left_width = max(lay_out(device_units(sense, names) + ([dummy_unit(sense, "RC", width - 1, "left")]
                                                           if row == TOP_ROW else []), cells, 0.0)[1]
                     for row, names in LEFT.items()) + GAP
    diode = drawn(next(device for device in sense.devices if device.name == DIODE), PARTS)
    diode_width = outline(cells[diode.cell].cell).width()
    drawn_array = array(layout, bits)
    middle_width = on_grid(2 * diode_width + drawn_array[1].outline.width() + 4 * GAP)

    # The slice pitch grows from the widest row until every riser finds its place.
    rows = None
    for step in range(100):
        slice_pitch = on_grid(pitch + GAP + step * 0.05)
        slices = Slices(width, slice_pitch, left_width, middle_width)
        before = {cell.cell_index() for cell in layout.each_cell()}
        built, word_labels, taps = build_rows(layout, sense, cells, width, slices, drawn_array)
        try:
            risers = riser_places([row for _, row in built], width, slices)
        except ValueError:
            for cell in [cell for cell in layout.each_cell() if cell.cell_index() not in before]:
                cell.delete()
            continue
        rows = built
        break
    if rows is None:
        raise ValueError("no slice pitch gives every riser its place")

    top = layout.create_cell(circuit.name)
    labelled = [port for port in circuit.ports if not port.startswith(("WL[", "TRIM["))]
    labelled += [f"BL{bit}" for bit in range(width)] + ["PD"]
    tracks, spines = route(top, [row for _, row in rows], {"VDD", "VSS"}, labelled, compact=True, risers=risers)
    for row_cell, row in rows:
        top.insert(db.DCellInstArray(row_cell.cell_index(), db.DTrans(0, row.offset)))
    array_row = rows[TOP_ROW][1]
    fan_out(top, tracks, risers, {bit: point + db.DVector(0, array_row.offset) for bit, point in taps.items()})
    texts = top.shapes(layout.layer(*METAL2_TEXT))
    for word, point in word_labels.items():
        texts.insert(db.DText(f"WL[{word}]", db.DTrans(db.DVector(point.x, point.y + array_row.offset))))

    # REFERENCE BELOW THE SENSE ROWS
    sense_box = top.dbbox()
    origin = db.DVector(on_grid(sense_box.left), on_grid(sense_box.bottom - REFERENCE_GAP - reference_cell.dbbox().top))
    top.insert(db.DCellInstArray(reference_cell.cell_index(), db.DTrans(origin)))
    placed = {port: box.moved(origin) for port, box in tracks_of_reference.items()}
    metal = db.Region(reference_cell.begin_shapes_rec(layout.layer(*METAL4))).bbox().to_dtype(layout.dbu)
    join_reference(top, placed, {port: connected[port] for port in JOINED}, tracks, spines, metal.left + origin.x)
    reference_texts = top.shapes(layout.layer(*METAL3_TEXT))
    for port in reference_circuit.ports:
        if port in JOINED:
            continue
        box = placed[port]
        middle = on_grid(box.center().x)
        rect(top, METAL3, middle - TRACK_END, box.bottom, middle + TRACK_END, box.top)
        reference_texts.insert(db.DText(connected[port], db.DTrans(db.DVector(middle, on_grid(box.center().y)))))

    to_origin(top)
    print(f"{circuit.name}: slice pitch {slice_pitch} um")
    write_cell(layout, top, arguments.output)


if __name__ == "__main__":
    run(main)
