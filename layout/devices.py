from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from layout.layers import ACTIV, BOUNDARY, EXTBLOCK, GATPOLY, METAL1, METAL2, METAL5, NSD, NWELL, POLYRES, TOPMETAL1

RESISTOR_MARGIN = 0.18  # EXTBlock and nSD beyond the resistor poly (Rppd.d, Rhi.c, Rhi.e)
AREA_METAL2 = 0.144     # M2.d


@dataclass
class Piece:
    pin: str            # d, g, s, b, or plus, minus, body, or top, bottom
    box: db.DBox        # Metal2 of the terminal, the guard ring corner on Metal1, or a MIM plate
    layer: str          # "m2", "m1", or "tm1" and "m5" for the plates
    stub: tuple = None  # direction with room for landing pads, None to centre them


@dataclass
class DeviceCell:
    cell: db.Cell
    kind: str
    pieces: list        # terminals in the cell's own coordinates


def boxes(cell, layer, merged=False):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index))
    if merged:
        region.merge()
    return [polygon.bbox().to_dtype(cell.layout().dbu) for polygon in region.each()]


def add_box(cell, layer, box):
    cell.shapes(cell.layout().layer(*layer)).insert(box)


def load_device(layout, path, kind, model):
    """Copies one Magic device GDS into layout as its own cell and finds its terminals."""
    source = db.Layout()
    source.read(str(path))
    cell = layout.create_cell(Path(path).stem)
    cell.copy_tree(source.top_cell())

    # Magic marks each device with a boundary that means nothing here
    boundary = layout.find_layer(*BOUNDARY)
    if boundary is not None:
        cell.shapes(boundary).clear()

    if kind == "res":
        add_resistor_markers(cell, model)
    if kind == "cap":
        return DeviceCell(cell, kind, plate_pieces(cell))
    pieces = mos_pieces(cell) if kind == "mos" else resistor_pieces(cell)
    square_metal2(cell)
    for piece in pieces:
        if piece.stub is None and piece.pin in ("d", "s") and metal2_area(cell, piece.box) < AREA_METAL2:
            raise ValueError(f"{cell.name}: inner diffusion strip {piece.box} is below the Metal2 minimum area "
                             "with no room to grow; use wider fingers")
    corner = ring_corner(cell)
    if corner is not None:
        pieces.append(Piece("b", corner, "m1", (-1, 0)))
    elif kind == "mos":
        raise ValueError(f"{cell.name}: no guard ring")
    return DeviceCell(cell, kind, pieces)


# RESISTOR MARKERS
# Magic writes rppd and rhigh without EXTBlock and rhigh without nSD. Both are drawn
# as the kit's PCells draw them: one box around the whole resistor poly, ends included.
def add_resistor_markers(cell, model):
    poly = db.DBox()
    for box in boxes(cell, GATPOLY) + boxes(cell, POLYRES):
        poly += box
    if poly.empty():
        raise ValueError(f"{cell.name}: no resistor poly")
    marker = poly.enlarged(RESISTOR_MARGIN, RESISTOR_MARGIN)
    add_box(cell, EXTBLOCK, marker)
    if model == "rhigh":
        add_box(cell, NSD, marker)


def square_metal2(cell):
    """Fills each Metal2 terminal out to its bounding box, and grows a terminal below the
    M2.d area across its narrow side or away from the device centre, whichever keeps the
    M2.b space. Magic leaves via bumps along a joined gate bar, and a strap landing between
    two bumps would make notches."""
    layout = cell.layout()
    index = layout.find_layer(*METAL2)
    if index is None:
        return
    metal = db.Region(cell.begin_shapes_rec(index))
    metal.merge()
    centre = cell.bbox().center()
    space = int(round(0.21 / layout.dbu))
    least = AREA_METAL2 / layout.dbu ** 2
    added = db.Region()
    for polygon in metal.each():
        box = polygon.bbox()
        candidates = [box] if box.area() >= least else grown(box, least, centre)
        if box.area() >= least and polygon.is_box():
            continue
        # terminals grown before this one count with their new size
        others = (metal - db.Region(polygon)) + (added - db.Region(polygon))
        for candidate in candidates:
            if db.Region(candidate).separation_check(others, space).is_empty():
                cell.shapes(index).insert(candidate)
                added.insert(candidate)
                break


def grown(box, least, centre, grid=5):
    """Boxes of at least the given area: widened on both narrow sides, then stretched
    vertically or sideways away from centre."""
    def step(length):
        return -(-int(length) // grid) * grid + grid

    across = step((least / box.height() - box.width()) / 2) if box.width() <= box.height() else 0
    along = step((least / box.width() - box.height()) / 2) if box.width() > box.height() else 0
    tall = step(least / box.width() - box.height())
    wide = step(least / box.height() - box.width())
    up = box.center().y >= centre.y
    right = box.center().x >= centre.x
    return [
        box.enlarged(across, along),
        db.Box(box.left, box.bottom, box.right, box.top + tall) if up else
        db.Box(box.left, box.bottom - tall, box.right, box.top),
        db.Box(box.left, box.bottom, box.right + wide, box.top) if right else
        db.Box(box.left - wide, box.bottom, box.right, box.top),
    ]


def metal2_area(cell, box):
    layout = cell.layout()
    metal = db.Region(cell.begin_shapes_rec(layout.find_layer(*METAL2)))
    metal.merge()
    touched = metal.interacting(db.Region(box.to_itype(layout.dbu)))
    return touched.area() * layout.dbu ** 2


def ring_corner(cell):
    """Lower left corner of the Metal1 guard ring, None without a ring."""
    metal = boxes(cell, METAL1, merged=True)
    if not metal or not boxes(cell, ACTIV):
        return None
    ring = max(metal, key=lambda box: box.area())
    left = [box for box in boxes(cell, METAL1) if abs(box.left - ring.left) < 1e-6 and box.height() > 0.5 * ring.height()]
    if not left:
        return None
    bar = left[0].width()
    return db.DBox(ring.left, ring.bottom, ring.left + bar, ring.bottom + bar)


def mos_pieces(cell):
    """Sorts the Metal2 of a Magic MOS into gates (over poly only) and source/drain strips
    (over the channel diffusion), which alternate drain, source, drain from the left.
    Only the upper gate contacts are kept; the poly joins them to the lower ones."""
    activ = boxes(cell, ACTIV)
    edge = db.DBox()
    for box in activ:
        edge += box
    inner = edge.enlarged(-0.001, -0.001)
    channel = [box for box in activ if inner.contains(box.p1) and inner.contains(box.p2)]
    if not channel:
        raise ValueError(f"{cell.name}: no channel diffusion inside the guard ring")
    middle = channel[0].center().y
    poly = boxes(cell, GATPOLY)

    gates, strips = [], []
    for box in boxes(cell, METAL2, merged=True):
        if any(box.overlaps(area) for area in channel):
            strips.append(box)
        elif any(box.overlaps(area) for area in poly) and box.center().y > middle:
            gates.append(box)
    if not gates or len(strips) < 2:
        raise ValueError(f"{cell.name}: found {len(gates)} gate and {len(strips)} diffusion terminals")

    strips.sort(key=lambda box: box.center().x)
    pieces = []
    for index, box in enumerate(strips):
        stub = (-1, 0) if index == 0 else (1, 0) if index == len(strips) - 1 else None
        pieces.append(Piece("d" if index % 2 == 0 else "s", box, "m2", stub))
    pieces += [Piece("g", box, "m2") for box in gates]
    return pieces


def resistor_pieces(cell):
    ends = sorted(boxes(cell, METAL2, merged=True), key=lambda box: box.center().y)
    if len(ends) != 2:
        raise ValueError(f"{cell.name}: expected two resistor ends on Metal2, found {len(ends)}")
    return [Piece("minus", ends[0], "m2", (0, -1)), Piece("plus", ends[1], "m2", (0, 1))]


def plate_pieces(cell):
    top, bottom = boxes(cell, TOPMETAL1, merged=True), boxes(cell, METAL5, merged=True)
    if len(top) != 1 or len(bottom) != 1:
        raise ValueError(f"{cell.name}: expected one plate on TopMetal1 and one on Metal5, found {len(top)} and {len(bottom)}")
    return [Piece("top", top[0], "tm1"), Piece("bottom", bottom[0], "m5")]


def outline(cell):
    """Device extent without its NWell, which the placer merges along a row."""
    extent = db.DBox()
    layout = cell.layout()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in (NWELL, BOUNDARY):
            continue
        extent += cell.dbbox_per_layer(index)
    return extent
