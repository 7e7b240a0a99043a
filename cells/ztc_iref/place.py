from layout.floorplan import Floorplan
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


if __name__ == "__main__":
    placer(CELL, build)
