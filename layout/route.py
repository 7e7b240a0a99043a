import math
from dataclasses import dataclass, field

import klayout.db as db

from layout.layers import METAL1, METAL2, METAL3, METAL3_TEXT, METAL4, VIA1, VIA2, VIA3

# SIZES (um)
VIA = 0.19
VIA_END = 0.05         # metal past a via on two opposite sides (V1.c1, V2.c1, V3.c1)
STRAP = 0.26           # Metal2 and Metal4 straps
PAD = 0.29             # Metal1 and Metal3 landing pads
STUB = 0.6             # pad length, long enough for the Metal2 and Metal3 minimum area of 0.144 um2
TRACK = 0.3
SUPPLY_TRACK = 0.6
SPACE = 0.3            # above the 0.24 um that wide Metal3 asks
MARGIN = 0.6           # row outline to the nearest track
TRACK_END = 0.2        # track past its outermost via
TRACK_MIN = 0.6


@dataclass
class Landing:
    net: str
    x: float
    y: float
    up: bool               # joins the channel above its row, else the one below
    layer: str = "m2"      # "m1" for a guard ring corner
    stub: tuple = None     # direction with room for the landing pads, None to centre them


@dataclass
class Row:
    outline: db.DBox       # in row coordinates
    landings: list         # in row coordinates
    offset: float = 0.0    # row origin in the cell, set by route()


@dataclass
class Track:
    net: str
    y: float
    width: float
    xs: list = field(default_factory=list)


def on_grid(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def rect(cell, layer, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*layer)).insert(
        db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))


def via(cell, layer, x, y):
    rect(cell, layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def order_nets(members, supplies):
    """Nets used only by the lower row sit low in the channel, those of the upper row high."""
    def key(net):
        sides = {up for up in members[net]}
        place = 0 if sides == {True} else 2 if sides == {False} else 1
        return (place, net not in supplies, net)
    return sorted(members, key=key)


def apart(end, start):
    """Whether a track ending at end keeps the track space from one starting at start, in whole nm."""
    gap = start - end
    return gap > 0 if math.isinf(gap) else round(gap * 1000) >= round(SPACE * 1000)


def share_lanes(nets, reach, spread, supplies):
    """Nets of one channel in lanes, taken in order, each net in the first lane of its own
    width where its span keeps the track space from every span there. A net that has a spine
    spans from the far left."""
    lanes = []
    for net in nets:
        width = SUPPLY_TRACK if net in supplies else TRACK
        low, high = min(reach[net]) - TRACK_END, max(reach[net]) + TRACK_END
        if high - low < TRACK_MIN:
            middle = (low + high) / 2
            low, high = middle - TRACK_MIN / 2, middle + TRACK_MIN / 2
        if spread[net] > 1:
            low = -math.inf
        for lane in lanes:
            if lane["width"] == width and all(apart(high, other_low) or apart(other_high, low)
                                              for other_low, other_high in lane["spans"]):
                lane["nets"].append(net)
                lane["spans"].append((low, high))
                break
        else:
            lanes.append({"width": width, "nets": [net], "spans": [(low, high)]})
    return [lane["nets"] for lane in lanes]


def route(cell, rows, supplies, ports, compact=False, risers=None, matched=(), shield=None):
    """Stacks rows bottom to top with a routing channel below, between and above them.

    Every landing gets its own vertical strap into a neighbouring channel, in which each net
    has its own Metal3 track. The row below a channel reaches it on Metal2 and the row above
    on Metal4, so straps from the two sides never meet even where they share an x. Nets that
    use more than one channel are joined by a Metal2 spine left of the rows.

    Compact routing lets nets whose spans lie apart share a track height, and keeps the
    spines clear only of the rows that they pass, so that a row above or below every spine
    may reach over them.

    A net in risers is joined across its channels by a Metal4 line at the given x instead of a
    spine. The caller keeps that x clear of Metal4 in every row and channel that the line passes.

    Each group of matched net pairs, given outermost first, is routed as a block of its own at
    the top of each channel and beyond the other spines, with the pairs nested (A1 A2 B2 B1), so
    that both nets of a pair see the same neighbours. Both nets of a pair take a track in every
    channel that either uses, over the span of both, and spines of the same length. Tracks and
    spines of the shield net line both sides of every block.
    """
    risers = risers or {}
    pairs = [pair for group in matched for pair in group]
    blocks = [[a for a, _ in group] + [b for _, b in reversed(group)] for group in matched]
    paired = {net: partner for a, b in pairs for net, partner in ((a, b), (b, a))}
    if len(paired) != 2 * len(pairs):
        raise ValueError("a net stands in more than one pair")
    if paired and (compact or set(paired) & set(risers)):
        raise ValueError("matched pairs take neither compact routing nor risers")
    if paired and shield not in supplies:
        raise ValueError(f"the shield of the matched pairs must be a supply, not {shield}")
    channels = [dict() for _ in range(len(rows) + 1)]
    reach = [dict() for _ in range(len(rows) + 1)]
    for index, row in enumerate(rows):
        for landing in row.landings:
            channel = index + 1 if landing.up else index
            channels[channel].setdefault(landing.net, []).append(landing.up)
            reach[channel].setdefault(landing.net, []).append(landing.x)
    for index, members in enumerate(channels):
        for net in [net for net in members if net in paired]:
            members.setdefault(paired[net], [])
            reach[index].setdefault(paired[net], [])
    spread = {}
    for members in channels:
        for net in members:
            spread[net] = spread.get(net, 0) + 1
    for net, x in risers.items():
        if spread.get(net, 0) < 2:
            raise ValueError(f"riser of {net}: the net uses {spread.get(net, 0)} channels, not two or more")
        for index, members in enumerate(channels):
            if net in members:
                reach[index][net].append(x)
        spread[net] = 1

    # TRACKS AND ROW OFFSETS
    tracks = []
    shields = []
    y = 0.0
    for index, members in enumerate(channels):
        channel_tracks = []
        channel_shields = []
        if members:
            y += MARGIN
            lanes = share_lanes(order_nets(members, supplies), reach[index], spread, supplies) if compact else \
                [[net] for net in order_nets(members, supplies) if net not in paired]
            for block in blocks:
                present = [[net] for net in block if net in members]
                if present:
                    lanes += ([] if lanes and lanes[-1] == [None] else [[None]]) + present + [[None]]
            for number, lane in enumerate(lanes):
                width = SUPPLY_TRACK if lane[0] in supplies else TRACK
                y += (SPACE if number else 0) + width / 2
                if lane == [None]:
                    channel_shields.append(Track(shield, y, width))
                else:
                    channel_tracks += [Track(net, y, width) for net in lane]
                y += width / 2
            y += MARGIN
        tracks.append({track.net: track for track in channel_tracks})
        shields.append(channel_shields)
        if index < len(rows):
            rows[index].offset = y - rows[index].outline.bottom
            y = rows[index].offset + rows[index].outline.top

    # SPINES
    used = {}
    for index, members in enumerate(tracks):
        for net in members:
            used.setdefault(net, []).append(index)
    joined = [net for net in used if len(used[net]) > 1 and net not in risers]
    passed = rows
    if compact:
        spans = [(min(tracks[index][net].y for index in used[net]), max(tracks[index][net].y for index in used[net]))
                 for net in joined]
        passed = [row for row in rows if any(row.offset + row.outline.bottom < high and row.offset + row.outline.top > low
                                             for low, high in spans)] or rows
    left = min(row.outline.left for row in passed)
    spines = {}
    x = left - MARGIN
    block_spines = [None] if any(shields) else []
    for block in blocks:
        present = [net for net in block if net in joined]
        if present:
            block_spines += present + [None]
    shield_spines = []
    others = sorted((net for net in joined if net not in paired), key=lambda net: (net not in supplies, net))
    for net in others + block_spines:
        width = SUPPLY_TRACK if net in supplies else TRACK
        x -= width / 2
        if net is None:
            shield_spines.append(x)
        else:
            spines[net] = (x, width)
        x -= width / 2 + SPACE

    # STRAPS
    # A strap of a paired net runs on to its partner's track where that lies farther, so both
    # nets of a pair cross the same tracks.
    for index, row in enumerate(rows):
        for landing in row.landings:
            channel = index + 1 if landing.up else index
            track = tracks[channel][landing.net]
            partner = tracks[channel][paired[landing.net]].y if landing.net in paired else track.y
            strap(cell, landing, row.offset, track, max(track.y, partner) if landing.up else min(track.y, partner))

    # SPINE SHAPES
    # Both spines of a pair span the channels of either, and the shield net's spine reaches
    # every shield track.
    for net, (x, width) in spines.items():
        levels = [tracks[index][net].y for index in used[net]]
        if net in paired:
            levels += [tracks[index][paired[net]].y for index in used[paired[net]]]
        if net == shield:
            levels += [track.y for members in shields for track in members]
        rect(cell, METAL2, x - width / 2, min(levels) - width / 2, x + width / 2, max(levels) + width / 2)
        for index in used[net]:
            tracks[index][net].xs.append(x)
            via(cell, VIA2, x, tracks[index][net].y)

    # SHIELD SHAPES
    # A shield track runs from the outermost spine of the blocks to the right end of the blocks
    # in its channel, and joins the shield net's spine and every shield spine.
    shield_levels = [track.y for members in shields for track in members]
    for x in shield_spines:
        rect(cell, METAL2, x - TRACK / 2, min(shield_levels) - TRACK / 2, x + TRACK / 2, max(shield_levels) + TRACK / 2)
    for index, members in enumerate(shields):
        if not members:
            continue
        if shield not in spines:
            raise ValueError(f"the shield net {shield} has no spine")
        block_xs = [x for net, track in tracks[index].items() if net in paired for x in track.xs]
        block_xs += [x for net, track in tracks[index].items() if net in paired for x in tracks[index][paired[net]].xs]
        for track in members:
            track.xs = block_xs + shield_spines + [spines[shield][0]]
            for x in shield_spines + [spines[shield][0]]:
                via(cell, VIA2, x, track.y)

    # RISER SHAPES
    end = VIA / 2 + VIA_END
    for net, x in risers.items():
        levels = [tracks[index][net].y for index in used[net]]
        rect(cell, METAL4, x - STRAP / 2, min(levels) - end, x + STRAP / 2, max(levels) + end)
        for index in used[net]:
            tracks[index][net].xs.append(x)
            via(cell, VIA3, x, tracks[index][net].y)

    # TRACK SHAPES
    for members, channel_shields in zip(tracks, shields):
        for track in list(members.values()) + channel_shields:
            xs = track.xs + members[paired[track.net]].xs if track.net in paired else track.xs
            low, high = min(xs) - TRACK_END, max(xs) + TRACK_END
            if high - low < TRACK_MIN:
                middle = on_grid((low + high) / 2)
                low, high = middle - TRACK_MIN / 2, middle + TRACK_MIN / 2
            rect(cell, METAL3, low, track.y - track.width / 2, high, track.y + track.width / 2)

    # PORT LABELS
    texts = cell.shapes(cell.layout().layer(*METAL3_TEXT))
    for port in ports:
        found = [members[port] for members in tracks if port in members]
        if not found:
            raise ValueError(f"port {port} reaches no device")
        track = found[0]
        texts.insert(db.DText(port, db.DTrans(db.DVector(on_grid((min(track.xs) + max(track.xs)) / 2), track.y))))
    return tracks, spines


def pad(cell, layer, x, y, direction, width, back):
    dx, dy = direction
    if dx:
        rect(cell, layer, x - dx * back, y - width / 2, x + dx * (STUB - back), y + width / 2)
    else:
        rect(cell, layer, x - width / 2, y - dy * back, x + width / 2, y + dy * (STUB - back))


def strap(cell, landing, offset, track, reach=None):
    """Joins a landing to its track, with the strap running on to reach where that lies farther."""
    x, y = landing.x, landing.y + offset
    end = VIA / 2 + VIA_END
    reach = track.y if reach is None else reach
    if landing.layer == "m1":
        rect(cell, METAL1, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        via(cell, VIA1, x, y)

    if landing.up:
        start = y - end if landing.layer == "m1" else y
        rect(cell, METAL2, x - STRAP / 2, start, x + STRAP / 2, reach + end)
        via(cell, VIA2, x, track.y)
    else:
        # stacked vias to Metal4, with pads long enough for the Metal2 and Metal3 area rules
        # A stub on a device's own Metal2 starts at the via: stepping back past a narrow
        # strip would leave a notch below the M2.b space.
        if landing.stub is not None:
            pad(cell, METAL2, x, y, landing.stub, STRAP, end if landing.layer == "m1" else 0)
            pad(cell, METAL3, x, y, landing.stub, PAD, end)
        else:
            rect(cell, METAL3, x - PAD / 2, y - STUB / 2, x + PAD / 2, y + STUB / 2)
        via(cell, VIA2, x, y)
        via(cell, VIA3, x, y)
        rect(cell, METAL4, x - STRAP / 2, y + end, x + STRAP / 2, reach - end)
        via(cell, VIA3, x, track.y)
    track.xs.append(x)
