import argparse
import json
import math
import os
import sys
import traceback
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from layout.layers import (ACTIV, DIGISUB, IND, METAL1, METAL2, METAL3, METAL4, METAL5, NSD_BLOCK, NWELL, PSD,
                           PWELL_BLOCK, TOPMETAL2)

RULE_VALUES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
GDS_HEADER = b"\x00\x06\x00\x02"
SEARCH_UM = 10.0        # farthest neighbour of a wide line that is still measured
CIRCLE_POINTS = 256     # vertices of the circle that grows a tie
FIRST_REACH_UM = 1.0

# WIDE-LINE RULES
# layer name, layer, rule, key of the space, width and run values in the kit's deck
WIDE_RULES = [("Metal1", METAL1, "M1.e", "M1_e"), ("Metal1", METAL1, "M1.f", "M1_f")]
for number, layer in zip(range(2, 6), (METAL2, METAL3, METAL4, METAL5)):
    WIDE_RULES += [(f"Metal{number}", layer, f"M{number}.e", "Mn_e"), (f"Metal{number}", layer, f"M{number}.f", "Mn_f")]
WIDE_RULES.append(("TopMetal2", TOPMETAL2, "TM2.bR", "TM2_bR"))


class MeterError(Exception):
    pass


@dataclass
class Measure:
    margin: int = None      # dbu; None when nothing was measured
    value: int = None       # greatest distance or least space, dbu
    where: db.Point = None
    note: str = ""          # what stood in for a margin, or the layer and rule of the worst case
    violated: list = field(default_factory=list)


# INPUTS
def read_rules(pdk_root):
    path = Path(pdk_root) / RULE_VALUES
    try:
        values = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeterError(f"cannot read the kit's rule values from {path}: {error}") from None
    keys = ["LU_b"] + [key + suffix for *_, key in WIDE_RULES for suffix in ("", "_w", "_cr")]
    rules = {}
    for key in keys:
        number = values.get(key)
        if isinstance(number, bool) or not isinstance(number, (int, float)) or number <= 0:
            raise MeterError(f"{path}: no positive number for {key}")
        rules[key] = float(number)
    return rules


def open_cell(path, name=None):
    """The layout and the named cell, or its only top cell. The layout must be kept, since its cells die with it."""
    path = Path(path)
    if not path.is_file():
        raise MeterError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise MeterError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeterError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None

    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise MeterError(f"{path}: no cell {name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise MeterError(f"{path}: top cells {names}; name one with --cell")
    return layout, tops[0]


def to_grid(value_um, dbu):
    steps = value_um / dbu
    if abs(steps - round(steps)) > 1e-6:
        raise MeterError(f"{value_um} um is off the layout's {dbu} um grid")
    return round(steps)


def shapes(cell, layer):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


# LU.b
def reach(ties, radius):
    """The ties grown by radius with round corners, as the union of a stadium around each tie edge.
    Its circles are inscribed polygons, so a point can only be counted too far, by at most 2 nm at 20 um."""
    grown = ties.dup()
    if radius <= 0:
        return grown
    half = CIRCLE_POINTS // 2
    for edge in ties.edges().each():
        angle = math.atan2(edge.dy(), edge.dx())
        contour = []
        for centre, start in ((edge.p2, angle - math.pi / 2), (edge.p1, angle + math.pi / 2)):
            for step in range(half + 1):
                turn = start + math.pi * step / half
                contour.append(db.Point(math.floor(centre.x + radius * math.cos(turn) + 0.5),
                                        math.floor(centre.y + radius * math.sin(turn) + 0.5)))
        grown.insert(db.Polygon(contour))
    return grown


def farthest(nplus, ties, first, most):
    """The least radius in dbu whose grown ties cover every part of nplus, and the middle of the
    last part left uncovered. The radius doubles from first until it covers, then is bisected."""
    low, high = 0, first
    left_low = nplus - ties
    left = nplus - reach(ties, high)
    while not left.is_empty():
        if high > most:
            raise MeterError("N+ Activ lies farther from every tie than the layout is wide")
        low, left_low = high, left
        high *= 2
        left = nplus - reach(ties, high)

    while high - low > 1:
        middle = (low + high) // 2
        left = nplus - reach(ties, middle)
        if left.is_empty():
            high = middle
        else:
            low, left_low = middle, left
    last = min(left_low.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    return high, last.bbox().center()


def latchup(cell, rules):
    dbu = cell.layout().dbu
    limit = to_grid(rules["LU_b"], dbu)

    # DERIVED LAYERS
    # PWell is whatever lies outside NWell and PWell:block, as the kit's deck derives it.
    activ = shapes(cell, ACTIV)
    psd = shapes(cell, PSD)
    digisub = shapes(cell, DIGISUB)
    pwell = db.Region(cell.bbox()) - shapes(cell, PWELL_BLOCK) - shapes(cell, NWELL) - (digisub - digisub.sized(-1))
    nplus = (activ - (psd + shapes(cell, NSD_BLOCK))) & pwell
    ties = activ & psd & pwell

    if nplus.is_empty():
        return Measure(note="no N+ Activ in PWell, nothing to measure")
    if ties.is_empty():
        return Measure(note="N+ Activ in PWell and no pSD-PWell tie at all", violated=["LU.b"])

    beyond = not (nplus - reach(ties, limit)).is_empty()
    box = cell.bbox()
    distance, where = farthest(nplus, ties, to_grid(FIRST_REACH_UM, dbu), 2 * (box.width() + box.height()))
    if beyond != (distance > limit):
        raise MeterError(f"LU.b undecided: greatest distance {distance * dbu:.3f} um, "
                         f"{'some' if beyond else 'no'} N+ Activ beyond {limit * dbu:.3f} um")
    return Measure(limit - distance, distance, where, violated=["LU.b"] if beyond else [])


# WIDE-LINE SPACING
def wide_spaces(cell, rules):
    """Space from the edges of every part wider than the rule's width to facing metal of the same
    layer, over a projected run above the rule's run. The wide part is found as the kit's deck finds
    it, by sizing down and up by half the width. Edges are compared without shielding, so a wide
    line beside another wide line counts."""
    dbu = cell.layout().dbu
    search = to_grid(SEARCH_UM, dbu)
    metals = {}
    cases = []
    violated = []
    wide_found = False
    for name, layer, rule, key in WIDE_RULES:
        space = to_grid(rules[key], dbu)
        half = to_grid(rules[key + "_w"] / 2, dbu)
        run = to_grid(rules[key + "_cr"], dbu)
        if layer not in metals:
            metals[layer] = shapes(cell, layer)
        metal = metals[layer]

        # TM2.bR is not checked over inductors
        base = metal - shapes(cell, IND) if layer == TOPMETAL2 else metal
        wide = base.sized(-half, 2).sized(half, 2)
        if wide.is_empty():
            continue
        wide_found = True
        beside = wide.edges() & metal.edges()
        others = metal.edges()
        near = beside.separation_check(others, search, False, db.Metrics.Projection, None, run + 1, None)
        close = beside.separation_check(others, space, False, db.Metrics.Projection, None, run + 1, None)
        if not close.is_empty():
            violated.append(rule)
        if near.is_empty():
            if not close.is_empty():
                raise MeterError(f"{rule} undecided: markers within {space * dbu:.3f} um and no neighbour within "
                                 f"{SEARCH_UM} um")
            continue

        pair = min(near.each(), key=lambda pair: (pair.distance(), pair.bbox().left, pair.bbox().bottom))
        if (pair.distance() < space) != (not close.is_empty()):
            raise MeterError(f"{rule} undecided: least space {pair.distance() * dbu:.3f} um against "
                             f"{close.count()} markers below {space * dbu:.3f} um")
        cases.append((pair.distance() - space, pair.distance(), pair.bbox().center(), name, rule))

    if not wide_found:
        return Measure(note="no wide line, nothing to measure")
    if not cases:
        return Measure(note=f"no metal within {SEARCH_UM:g} um beside a wide line over its run, nothing to measure")
    margin, space, where, name, rule = min(cases, key=lambda case: case[0])
    return Measure(margin, space, where, f"{name} {rule}", violated)


# REPORT
def report(lu_b, wide, dbu):
    def um(value):
        return f"{value * dbu:.3f}"

    def margin(measure):
        if measure.margin is None:
            return f"none ({measure.note})"
        return f"{um(measure.margin)} {measure.note}".rstrip()

    lines = [f"lu_b_margin_um = {margin(lu_b)}", f"wide_space_margin_um = {margin(wide)}"]
    if lu_b.value is not None:
        lines.append(f"lu_b_distance_um = {um(lu_b.value)}")
    if wide.value is not None:
        lines.append(f"wide_space_um = {um(wide.value)}")
    if lu_b.where is not None:
        lines.append(f"lu_b_worst_at_um = {um(lu_b.where.x)} {um(lu_b.where.y)}")
    if wide.where is not None:
        lines.append(f"wide_space_worst_at_um = {um(wide.where.x)} {um(wide.where.y)}")
    violated = lu_b.violated + wide.violated
    lines.append(f"violations = {' '.join(violated) if violated else 'none'}")
    return "\n".join(lines), bool(violated)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m layout.rulemeter",
                                     description="Measure LU.b and the wide-metal spacing rules of ihp-sg13g2.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    args = parser.parse_args(argv)
    try:
        rules = read_rules(os.environ.get("PDK_ROOT", "/opt/pdk"))
        layout, cell = open_cell(args.gds, args.cell)
        text, failed = report(latchup(cell, rules), wide_spaces(cell, rules), layout.dbu)
    except MeterError as error:
        print(f"rulemeter: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        return 2
    print(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
