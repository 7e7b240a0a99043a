import itertools

import klayout.db as db

from cells.ztc_iref import place as reference
from layout.floorplan import Floorplan
from layout.layers import METAL2, METAL3, METAL3_TEXT, VIA2
from layout.netlist import Circuit, read_netlist
from layout.place import load_cells, only_instance, place, placer_arguments, run, to_origin, write_cell
from layout.route import MARGIN, SPACE, SUPPLY_TRACK, TRACK, TRACK_END, VIA, VIA_END, on_grid, rect, via

CELL = "efuse_read"
REFERENCE = "ztc_iref"
VIA2_SPACE = 0.22  # V2.b

# ROWS
# The read circuit is one column of rows to the right of the reference. The read mirror
# takes the three bottom rows and the fuse and reference branches the row above it. The
# comparator's input quad shares its two rows with the other NMOS of the comparator, the
# output inverters and the latch, whose PMOS fill one row above. The delay line and the
# strobe gate take the next two rows, and the current detector and its latch the top three.
ROWS = (
    ("mirror_low", ("sg13_lv_nmos",)),
    ("mirror_mid", ("sg13_lv_nmos",)),
    ("mirror_high", ("sg13_lv_nmos",)),
    ("branches", ("rppd", "sg13_lv_nmos")),
    ("pair_low", ("sg13_lv_nmos",)),
    ("pair_high", ("sg13_lv_nmos",)),
    ("strobe_n", ("sg13_lv_nmos",)),
    ("comparator_p", ("sg13_lv_pmos",)),
    ("strobe_p", ("sg13_lv_pmos",)),
    ("ready_n", ("sg13_lv_nmos",)),
    ("ready_p", ("sg13_lv_pmos",)),
    ("ready_hold", ("sg13_lv_pmos",)),
)

# MATCHED GROUPS
# The input pair is drawn in halves (see devices.tcl), which the centroid spreads over two
# rows as a cross-coupled quad. The single diode sits in the middle of the mirror. Each side
# of the read branches, the comparator and the latch is the mirror image of the other, with
# the same neighbours, since a fraction of a femtofarad more on one comparator output moved
# the trip resistance by a few percent.
GROUPS = (
    (("mirror_low", "mirror_mid", "mirror_high"), "centroid", ("MD", "MF", "MR")),
    (("branches",), "string", ("RREF",)),
    (("branches",), "mirror", ("CF", "CR", "SF", "SR")),
    (("pair_low", "pair_high"), "mirror", ("C1A", "C2A")),
    (("pair_low",), "mirror", ("C3N", "C4N")),
    (("pair_high",), "mirror", ("I1N", "I2N", "Q1N", "B1N", "Q2N", "B2N", "Q3N", "B3N")),
    (("comparator_p",), "mirror", ("C5P", "C6P", "R1", "R2", "R3", "R4")),
    (("comparator_p",), "mirror", ("Q1P", "B1P", "Q2P", "B2P", "I1P", "I2P")),
)
PARTS = {"C1A": 2, "C2A": 2}

ORDER = {
    "pair_low": ("CT",),
    "strobe_n": ("D1N", "C1", "D2N", "D3N", "C3", "D4N", "A1N", "A2N", "A4N", "A3N"),
    "strobe_p": ("D1P", "D2P", "D3P", "D4P", "A1P", "A2P", "A4P", "A3P"),
    "ready_n": ("YN", "Y1N", "Y2N", "Y3N", "Y4N", "Y5N", "Y6N", "Y7N"),
    "ready_p": ("YH", "Y1P", "Y2P", "Y3P", "Y4P", "Y5P", "Y6P", "Y7P", "YC"),
    "ready_hold": ("YP",),
}

# MATCHED NETS
# The two sides of the comparator and of the latch are routed as nested pairs lined with VSS,
# so that each pair carries the same wiring capacitance. The latch's nets lie in a block of their
# own, because their coupling into the comparator's outputs depends on the bit held and moved
# the trip resistance by 7 %.
MATCHED = (
    (("SF", "SR"), ("FUSE", "RN"), ("P1", "P2"), ("O1", "O2")),
    (("O1B", "O2B"), ("Q", "QN"), ("QA", "BA")),
)

FLOORPLAN = Floorplan(ROWS, GROUPS, ORDER, PARTS, MATCHED, "VSS")


def read_circuit(circuit):
    """The devices of the cell without its instance of the reference."""
    nets = {}
    for device in circuit.devices:
        nets.update(dict.fromkeys(device.pins.values()))
    return Circuit(circuit.name, [port for port in circuit.ports if port in nets], list(circuit.devices))


# JOINS
# The reference's track of each joined net is carried on Metal3 to a Metal2 riser in the
# gap between the two parts, and the riser meets a read track carried on Metal3 from the
# other side. A carried reference track may cross a read track carried further out, so the
# order of the risers is chosen so that no carried track comes near metal of another net.
def joins(top, nets, reference_tracks, read_tracks, gap_left, gap_right):
    def width(net):
        return SUPPLY_TRACK if net in ("VDD", "VSS") else TRACK

    dbu = top.layout().dbu
    metal = db.Region(top.begin_shapes_rec(top.layout().layer(*METAL3)))
    metal.merge()

    ends = {}
    for net in nets:
        start = reference_tracks[net]
        levels = [members[net] for members in read_tracks if net in members]
        if not levels:
            raise ValueError(f"{net} has no track in the read circuit")
        track = min(levels, key=lambda level: abs(level.y - start.center().y))
        end = db.DBox(min(track.xs), track.y - track.width / 2, max(track.xs), track.y + track.width / 2)
        foreign = metal - metal.interacting(db.Region(start.to_itype(dbu))) - metal.interacting(db.Region(end.to_itype(dbu)))
        ends[net] = (start, track, foreign)

    def clear(boxes, foreign):
        region = db.Region([box.to_itype(dbu) for box in boxes])
        return region.interacting(foreign).is_empty() and region.space_check(round(SPACE / dbu)).is_empty() \
            and region.separation_check(foreign, round(SPACE / dbu)).is_empty()

    pitch = max(width(net) for net in nets) + SPACE
    for order in itertools.permutations(nets):
        xs = {net: on_grid(gap_left + MARGIN + pitch / 2 + index * pitch) for index, net in enumerate(order)}
        if round((max(xs.values()) + pitch / 2 + MARGIN - gap_right) * 1000) > 0:
            raise ValueError(f"the gap of {gap_right - gap_left:.2f} um takes no {len(nets)} risers")
        carried = {}
        for net, (start, track, _) in ends.items():
            half = width(net) / 2
            low = db.DBox(start.right - half, start.bottom, xs[net] + TRACK_END, start.top)
            high = db.DBox(xs[net] - TRACK_END, track.y - track.width / 2, min(track.xs) - TRACK_END + half,
                           track.y + track.width / 2)
            carried[net] = (low, high)
        apart = all(not box.enlarged(SPACE - dbu, SPACE - dbu).overlaps(other)
                    for net, other_net in itertools.permutations(nets, 2)
                    for box in carried[net] for other in carried[other_net])
        if apart and all(clear(carried[net], ends[net][2]) for net in nets):
            break
    else:
        raise ValueError(f"no order of the risers of {' '.join(nets)} keeps their carried tracks apart")

    for net, (low, high) in carried.items():
        x = xs[net]
        half = width(net) / 2
        start, track, _ = ends[net]
        rect(top, METAL3, low.left, low.bottom, low.right, low.top)
        rect(top, METAL3, high.left, high.bottom, high.right, high.top)
        bottom, top_y = sorted((start.center().y, track.y))
        end = VIA / 2 + VIA_END
        rect(top, METAL2, x - half, bottom - max(half, end), x + half, top_y + max(half, end))
        via(top, VIA2, x, start.center().y)
        if abs(track.y - start.center().y) >= VIA + VIA2_SPACE:
            via(top, VIA2, x, track.y)


def main():
    arguments = placer_arguments(CELL)

    circuit = read_netlist(arguments.netlist, CELL)
    instance = only_instance(circuit, REFERENCE)

    layout = db.Layout()
    layout.dbu = 0.001

    # REFERENCE
    cells = {}
    reference_circuit, reference_cell, connected, tracks = reference.subcell(layout, arguments.netlist, instance,
                                                                            arguments.devices, cells)

    # READ CIRCUIT
    read = read_circuit(circuit)
    load_cells(layout, read, arguments.devices, PARTS, cells)
    top = layout.create_cell(circuit.name)
    read_tracks, _ = place(layout, top, read, FLOORPLAN, cells)
    read_left = top.dbbox().left

    # The reference sits left of the read circuit with room for the risers.
    shared = [port for port in reference_circuit.ports if connected[port] in read.nets()]
    gap = 2 * MARGIN + len(shared) * (SUPPLY_TRACK + SPACE)
    origin = db.DVector(on_grid(read_left - gap - reference_cell.dbbox().right), 0)
    top.insert(db.DCellInstArray(reference_cell.cell_index(), db.DTrans(origin)))
    placed = {port: box.moved(origin) for port, box in tracks.items()}
    joins(top, [connected[port] for port in shared], {connected[port]: placed[port] for port in shared},
          read_tracks, reference_cell.dbbox().right + origin.x, read_left)

    # PORTS OF THE REFERENCE ALONE
    texts = top.shapes(layout.layer(*METAL3_TEXT))
    for port in reference_circuit.ports:
        net = connected[port]
        if port in shared:
            continue
        if net not in circuit.ports:
            raise ValueError(f"{REFERENCE} port {port} drives {net}, which neither the read circuit nor a port takes")
        box = placed[port]
        middle = on_grid(box.center().x)
        rect(top, METAL3, middle - TRACK_END, box.bottom, middle + TRACK_END, box.top)
        texts.insert(db.DText(net, db.DTrans(db.DVector(middle, on_grid(box.center().y)))))

    to_origin(top)

    write_cell(layout, top, arguments.output)


if __name__ == "__main__":
    run(main)
