import klayout.db as db

from layout.layers import ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, PSD, VIA1, VIA2, VIA3, VIA4
from layout.route import Landing, Row

# BITCELL (um)
# One sg13_lv_nmos of W 0.15 and L 0.13, drawn along the bitline. The cell holds the drain
# at its bottom and half of the source at its top edge, which the row above shares as its
# mirror image. The diffusion widens to 0.3 um around each contact, and the contacts sit
# 0.14 um from the gate rather than 0.11 so that the widening keeps the 0.07 um of Gat.d.
PITCH_X = 0.51          # bitline pitch, widened diffusion plus the 0.21 um of Act.b
PITCH_Y = 0.825         # half of a pair of rows that share a source
CHANNEL = 0.15
CONTACT = 0.16
WIDE = 0.3              # diffusion at a contact, Cnt.c on both sides
GATE = 0.13
EDGE = 0.105            # half the Act.b space between the drains of neighbouring pairs
DRAIN = EDGE + WIDE / 2                 # drain contact centre
GATE_LOW = EDGE + WIDE + 0.07           # Gat.d from the widened drain
SOURCE_LINE = 0.26      # Metal1 over the shared source contacts
BITLINE = 0.23          # Metal2
DRAIN_PAD = (0.31, 0.3)  # Metal1 under the Via1, above the 0.09 um2 of M1.d
VIA = 0.19

# RING AND WORD LINE ENDS (um)
RING_ACTIV = 0.3
RING_METAL = 0.16
RING_IMPLANT = 0.36
RING_SPACE = 0.21       # Act.b, and pSD.d with the implant's overhang
POLY_PAD = 0.3          # Cnt.d around the word line contact
WORD_PAD = 0.5          # word line contact centre left of the first bitline cell
WORD_METAL = (0.3, 0.3)  # Metal1 at the word line contact
WORD_STRAP = 0.3        # Metal2 from the word line contact out over the ring

# BITLINE TAPS (um)
# Each bitline leaves the array on Metal5 from a via stack at a height of its own, so that the
# lines of one half cross the other bitlines of that half without meeting their stacks.
TAP_LOW = 0.5
TAP_PITCH = 1.6          # spreads the Metal5 lines of one half over the array height
TAP_PAD = (0.29, 0.6)    # Metal3 and Metal4 pads, above the 0.144 um2 of Mn.d
FANOUT = 0.24            # Metal5 line
FANOUT_START = 0.65      # Metal5 from the tap outwards, above the 0.144 um2 of Mn.d


def box(cell, layer, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*layer)).insert(
        db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def bitcell(layout, contacted):
    """The bitcell with (a 0) or without (a 1) the contact from its drain to the bitline."""
    cell = layout.create_cell("rom_bit0" if contacted else "rom_bit1")
    middle = PITCH_X / 2
    gate_high = GATE_LOW + GATE
    source_low = gate_high + 0.07

    # diffusion
    box(cell, ACTIV, middle - WIDE / 2, EDGE, middle + WIDE / 2, EDGE + WIDE)
    box(cell, ACTIV, middle - CHANNEL / 2, EDGE + WIDE, middle + CHANNEL / 2, source_low)
    box(cell, ACTIV, middle - WIDE / 2, source_low, middle + WIDE / 2, PITCH_Y)

    # word line and source
    box(cell, GATPOLY, 0, GATE_LOW, PITCH_X, gate_high)
    box(cell, CONT, middle - CONTACT / 2, PITCH_Y - CONTACT / 2, middle + CONTACT / 2, PITCH_Y)
    box(cell, METAL1, 0, PITCH_Y - SOURCE_LINE / 2, PITCH_X, PITCH_Y)

    # drain stack, whose contact alone sets the bit
    if contacted:
        square(cell, CONT, middle, DRAIN, CONTACT)
    box(cell, METAL1, middle - DRAIN_PAD[0] / 2, DRAIN - DRAIN_PAD[1] / 2, middle + DRAIN_PAD[0] / 2,
        DRAIN + DRAIN_PAD[1] / 2)
    square(cell, VIA1, middle, DRAIN, VIA)
    box(cell, METAL2, middle - BITLINE / 2, 0, middle + BITLINE / 2, PITCH_Y)
    return cell


def contacted(bits, word, bit):
    """A 0 is stored as a contacted drain."""
    return bits[word][bit] == 0


def tap_level(bit, width):
    """Height of a bitline's tap: the bitlines nearest the middle tap lowest in each half."""
    half = width // 2
    rank = bit - half if bit >= half else half - 1 - bit
    return round(TAP_LOW + rank * TAP_PITCH, 3)


def array(layout, bits, name="rom_array"):
    """The bitcells of bits[word][bit] by abutment, word 0 at the bottom and bit 0 on the right,
    with a substrate ring, a contact to metal at the left end of each word line and a Metal5 tap
    on every bitline. Returns the cell, its row for the router (the ring's landing), the word
    line label places and the bitline taps."""
    words, width = len(bits), len(bits[0])
    if words % 2:
        raise ValueError("the rows pair up on shared sources, so the word count must be even")
    cells = {flag: bitcell(layout, flag) for flag in (True, False)}
    top = layout.create_cell(name)
    for word in range(words):
        for bit in range(width):
            column = width - 1 - bit
            cell = cells[contacted(bits, word, bit)]
            if word % 2:
                placement = db.DTrans(db.DTrans.M0, db.DVector(column * PITCH_X, (word + 1) * PITCH_Y))
            else:
                placement = db.DTrans(db.DVector(column * PITCH_X, word * PITCH_Y))
            top.insert(db.DCellInstArray(cell.cell_index(), placement))
    right = width * PITCH_X
    height = words * PITCH_Y

    # word line ends
    labels = {}
    pad_x = -WORD_PAD
    for word in range(words):
        gate = GATE_LOW + GATE / 2
        y = (word + 1) * PITCH_Y - gate if word % 2 else word * PITCH_Y + gate
        box(top, GATPOLY, pad_x, y - GATE / 2, 0, y + GATE / 2)
        square(top, GATPOLY, pad_x, y, POLY_PAD)
        square(top, CONT, pad_x, y, CONTACT)
        box(top, METAL1, pad_x - WORD_METAL[0] / 2, y - WORD_METAL[1] / 2, pad_x + WORD_METAL[0] / 2,
            y + WORD_METAL[1] / 2)
        square(top, VIA1, pad_x, y, VIA)
        labels[word] = y

    # source lines join the ring on the right
    ring_left = pad_x - POLY_PAD / 2 - RING_SPACE - RING_ACTIV
    ring_right = right + RING_SPACE
    ring_bottom = -RING_SPACE - RING_ACTIV
    ring_top = height + RING_SPACE
    for pair in range(words // 2):
        y = (2 * pair + 1) * PITCH_Y
        box(top, METAL1, right, y - SOURCE_LINE / 2, ring_right + RING_ACTIV / 2, y + SOURCE_LINE / 2)
    ring(top, ring_left, ring_bottom, ring_right + RING_ACTIV, ring_top + RING_ACTIV)

    # word line straps over the ring, labelled at their outer ends
    outer = ring_left - 0.3
    for word, y in labels.items():
        box(top, METAL2, outer, y - WORD_STRAP / 2, pad_x + VIA / 2 + 0.05, y + WORD_STRAP / 2)
        labels[word] = db.DPoint(outer + WORD_STRAP / 2, y)

    # bitline taps
    taps = {}
    for bit in range(width):
        x = round((width - 1 - bit) * PITCH_X + PITCH_X / 2, 3)
        y = tap_level(bit, width)
        if y + TAP_PAD[1] / 2 > height:
            raise ValueError(f"the tap of bitline {bit} lies above the array")
        for via_layer, pad_layer, (pad_width, pad_height) in ((VIA2, METAL3, TAP_PAD), (VIA3, METAL4, TAP_PAD)):
            square(top, via_layer, x, y, VIA)
            box(top, pad_layer, x - pad_width / 2, y - pad_height / 2, x + pad_width / 2, y + pad_height / 2)
        square(top, VIA4, x, y, VIA)
        outwards = -1 if bit >= width // 2 else 1
        inner = x - outwards * (VIA / 2 + 0.05)
        box(top, METAL5, inner, y - FANOUT / 2, inner + outwards * FANOUT_START, y + FANOUT / 2)
        taps[bit] = db.DPoint(x, y)

    corner = ring_left + RING_ACTIV / 2
    landings = [Landing("VSS", round(corner, 3), round(ring_bottom + RING_ACTIV / 2, 3), False, "m1", (-1, 0))]
    return top, Row(top.dbbox(), landings), labels, taps


def ring(cell, left, bottom, right, top):
    """A pSD substrate tie ring of Activ, Cont and Metal1 whose outer edge is the given box."""
    outer = db.DBox(left, bottom, right, top)
    for layer, width, grow in ((ACTIV, RING_ACTIV, 0), (PSD, RING_IMPLANT, (RING_IMPLANT - RING_ACTIV) / 2),
                               (METAL1, RING_METAL, -(RING_ACTIV - RING_METAL) / 2)):
        band = outer.enlarged(grow, grow)
        hole = band.enlarged(-width, -width)
        region = db.Region(band.to_itype(cell.layout().dbu)) - db.Region(hole.to_itype(cell.layout().dbu))
        cell.shapes(cell.layout().layer(*layer)).insert(region)
    middle = outer.enlarged(-RING_ACTIV / 2, -RING_ACTIV / 2)
    pitch = CONTACT + 0.18  # Cnt.b
    for start, stop, fixed, along_x in ((middle.left, middle.right, middle.bottom, True),
                                        (middle.left, middle.right, middle.top, True),
                                        (middle.bottom, middle.top, middle.left, False),
                                        (middle.bottom, middle.top, middle.right, False)):
        count = int((stop - start - CONTACT) // pitch) + 1
        offset = start + (stop - start - (count - 1) * pitch) / 2
        for index in range(count):
            along = offset + index * pitch
            if along_x:
                square(cell, CONT, along, fixed, CONTACT)
            elif abs(along - middle.bottom) >= pitch and abs(along - middle.top) >= pitch:
                square(cell, CONT, fixed, along, CONTACT)
