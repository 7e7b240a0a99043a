import klayout.db as db

from layout.floorplan import Floorplan
from layout.layers import METAL3, METAL3_TEXT
from layout.netlist import read_netlist
from layout.place import load_cells, place, placer, to_origin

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

# MATCHED GROUPS
# A centroid group is spread over its rows from the middle outwards; a string keeps its
# order and turns each resistor so that the net it shares with the one before faces the
# same channel. Every row of a group ends in a dummy at both sides.
GROUPS = (
    (("bottom",), "string", ("RH", "RP1", "RP2", "RP3", "RP4", "R0", "R1", "R2", "R3", "R4A", "R4B")),
    (("bottom",), "centroid", ("MA", "MB")),
    (("mirror_low", "mirror_high"), "centroid", ("M1", "M2", "M3", "M4", "LA", "LB")),
)

FLOORPLAN = Floorplan(ROWS, GROUPS)


def build(layout, circuit, folder, cells=None):
    """The reference as a cell of layout with its lower left corner at the origin."""
    cells = load_cells(layout, circuit, folder, cells=cells)
    top = layout.create_cell(circuit.name)
    place(layout, top, circuit, FLOORPLAN, cells)
    to_origin(top)
    return top


# REFERENCE PORTS
def port_tracks(cell):
    """Metal3 track under each port label of a routed cell, in the cell's coordinates."""
    layout = cell.layout()
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*METAL3)))
    tracks = {}
    for text in db.Texts(cell.begin_shapes_rec(layout.layer(*METAL3_TEXT))).each():
        point = db.Box(text.position(), text.position()).enlarged(1, 1)
        under = metal.interacting(db.Region(point))
        if under.is_empty():
            raise ValueError(f"{cell.name}: label {text.string} lies on no Metal3")
        tracks[text.string] = under.bbox().to_dtype(layout.dbu)
    return tracks


def subcell(layout, netlist, instance, folder, cells):
    """The reference built as a subcell of a cell that holds its one instance: its circuit, its
    layout cell, the outer net on each of its ports, and the Metal3 track under each port label."""
    circuit = read_netlist(netlist, CELL)
    cell = build(layout, circuit, folder, cells)
    tracks = port_tracks(cell)
    missing = [port for port in circuit.ports if port not in tracks]
    if missing:
        raise ValueError(f"{CELL} has no label for {' '.join(missing)}")
    return circuit, cell, dict(zip(circuit.ports, instance.nets)), tracks


if __name__ == "__main__":
    placer(CELL, build)
