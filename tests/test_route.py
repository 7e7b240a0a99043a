import json
import os
import subprocess
from pathlib import Path

import pytest

from conftest import klayout_python

ROOT = Path(__file__).resolve().parents[1]

# The router needs KLayout's Python, so each case runs in the kit's interpreter.
LANES = """
import json, sys
from layout.route import share_lanes
case = json.load(sys.stdin)
print(json.dumps(share_lanes(case["nets"], case["reach"], case["spread"], set(case["supplies"]))))
"""

SPINES = """
import json, sys
import klayout.db as db
from layout.route import Landing, Row, route
case = json.load(sys.stdin)
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("top")
rows = [Row(db.DBox(*row["outline"]), [Landing(*landing) for landing in row["landings"]]) for row in case["rows"]]
_, spines = route(cell, rows, {"VSS"}, [], compact=case["compact"])
print(json.dumps({net: x for net, (x, _) in spines.items()}))
"""


def run(script, case):
    result = subprocess.run([klayout_python(), "-c", script], input=json.dumps(case), capture_output=True, text=True,
                            cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)}, timeout=60)
    if result.returncode:
        raise RuntimeError(result.stderr.strip().splitlines()[-1])
    return json.loads(result.stdout)


def lanes(reach, spread=None, supplies=(), order=None):
    nets = list(order or reach)
    return run(LANES, {"nets": nets, "reach": reach, "spread": spread or {net: 1 for net in nets},
                       "supplies": list(supplies)})


# SHARED LANES
# A track runs 0.2 um past its outermost via, and tracks of one lane keep 0.3 um apart.
def test_nets_exactly_the_space_apart_share_a_lane():
    assert lanes({"A": [0.0, 1.0], "B": [1.7, 3.0]}) == [["A", "B"]]


def test_nets_just_inside_the_space_take_two_lanes():
    assert lanes({"A": [0.0, 1.0], "B": [1.695, 3.0]}) == [["A"], ["B"]]


def test_sharing_does_not_depend_on_the_order():
    reach = {"A": [0.0, 1.0], "B": [1.7, 3.0], "C": [1.695, 2.0]}
    assert lanes(reach, order=["A", "B", "C"]) == [["A", "B"], ["C"]]
    assert lanes(reach, order=["C", "B", "A"]) == [["C"], ["B", "A"]]


def test_short_track_is_widened_to_its_minimum():
    # one via: 0.6 um of track centred on it, so B's track must start at 0.6
    assert lanes({"A": [0.0], "B": [0.9]}) == [["A", "B"]]
    assert lanes({"A": [0.0], "B": [0.895]}) == [["A"], ["B"]]


def test_supply_and_signal_never_share():
    assert lanes({"VSS": [0.0], "A": [10.0]}, supplies=["VSS"]) == [["VSS"], ["A"]]


def test_net_with_a_spine_reaches_the_far_left():
    reach = {"A": [5.0, 6.0], "B": [0.0, 1.0], "C": [6.7, 8.0]}
    assert lanes(reach, spread={"A": 2, "B": 1, "C": 1}, order=["A", "B", "C"]) == [["A", "C"], ["B"]]


def test_net_without_landings_fails():
    with pytest.raises(RuntimeError, match="KeyError"):
        lanes({"A": [0.0]}, order=["A", "B"])


# SPINES
def spine_case(compact):
    # A joins the two lower channels; the top row reaches 20 um further left than the others.
    return {"compact": compact, "rows": [
        {"outline": [0, -1, 10, 1], "landings": [["A", 2.0, 0.0, True], ["A", 3.0, 0.0, False]]},
        {"outline": [0, -1, 10, 1], "landings": [["B", 4.0, 0.0, False]]},
        {"outline": [-20, -1, 10, 1], "landings": [["C", 5.0, 0.0, False]]},
    ]}


def test_compact_spine_clears_only_the_rows_it_passes():
    assert run(SPINES, spine_case(True)) == {"A": pytest.approx(-0.75)}


def test_spine_clears_every_row_by_default():
    assert run(SPINES, spine_case(False)) == {"A": pytest.approx(-20.75)}


# RISERS
RISER = """
import json, sys
import klayout.db as db
from layout.layers import METAL4
from layout.route import Landing, Row, route
case = json.load(sys.stdin)
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("top")
rows = [Row(db.DBox(*row["outline"]), [Landing(*landing) for landing in row["landings"]]) for row in case["rows"]]
tracks, spines = route(cell, rows, {"VSS"}, [], compact=True, risers=case["risers"])
metal = [list(map(lambda value: round(value, 3), (box.left, box.bottom, box.right, box.top)))
         for box in (shape.dbox for shape in cell.shapes(layout.layer(*METAL4)).each())]
levels = {net: [members[net].y for members in tracks if net in members] for net in case["risers"]}
ends = {net: [[min(members[net].xs), max(members[net].xs)] for members in tracks if net in members] for net in case["risers"]}
print(json.dumps({"spines": sorted(spines), "metal": metal, "levels": levels, "ends": ends}))
"""


def riser_case(risers):
    # A joins the channels below and above the lower row at x 2 and 3; B stays in one channel.
    return {"risers": risers, "rows": [
        {"outline": [0, -1, 10, 1], "landings": [["A", 2.0, 0.0, True], ["A", 3.0, 0.0, False], ["B", 6.0, 0.0, False]]},
        {"outline": [0, -1, 10, 1], "landings": [["C", 5.0, 0.0, False]]},
    ]}


def test_riser_joins_a_net_without_a_spine():
    found = run(RISER, riser_case({"A": 8.0}))
    assert found["spines"] == []
    low, high = sorted(found["levels"]["A"])
    assert [8.0 - 0.13, round(low - 0.145, 3), 8.0 + 0.13, round(high + 0.145, 3)] in found["metal"]
    assert found["ends"]["A"] == [[3.0, 8.0], [2.0, 8.0]]


def test_without_a_riser_the_net_takes_a_spine():
    assert run(RISER, riser_case({}))["spines"] == ["A"]


def test_riser_of_a_net_in_one_channel_fails():
    with pytest.raises(RuntimeError, match="uses 1 channels"):
        run(RISER, riser_case({"B": 8.0}))


# MATCHED PAIRS
MATCHED = """
import json, sys
import klayout.db as db
from layout.layers import METAL2, METAL3
from layout.route import Landing, Row, route
case = json.load(sys.stdin)
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("top")
rows = [Row(db.DBox(*row["outline"]), [Landing(*landing) for landing in row["landings"]]) for row in case["rows"]]
matched = [[tuple(pair) for pair in group] for group in case["matched"]]
tracks, spines = route(cell, rows, {"VSS"}, [], compact=case.get("compact", False), matched=matched,
                       shield=case.get("shield", "VSS"))
metal = [[round(box.left, 3), round(box.right, 3), round((box.bottom + box.top) / 2, 3)]
         for box in (shape.dbox for shape in cell.shapes(layout.layer(*METAL3)).each())]
levels = [{net: round(track.y, 3) for net, track in members.items()} for members in tracks]
straps = [[round((box.left + box.right) / 2, 3), round(box.top, 3)]
          for box in (shape.dbox for shape in cell.shapes(layout.layer(*METAL2)).each())]
print(json.dumps({"levels": levels, "spines": {net: x for net, (x, _) in spines.items()}, "metal": metal,
                  "straps": straps}))
"""


def matched_case(matched, **options):
    # A1, B1 and VSS reach the channels below and above the lower row, A2 and B2 only the one
    # above, where C comes down from the upper row.
    return {"matched": matched, **options, "rows": [
        {"outline": [0, -1, 20, 1], "landings": [["A1", 2.0, 0.0, True], ["A1", 3.0, 0.0, False],
                                                 ["B1", 9.0, 0.0, True], ["B1", 8.0, 0.0, False],
                                                 ["A2", 4.0, 0.0, True], ["B2", 6.0, 0.0, True],
                                                 ["VSS", 12.0, 0.0, False], ["VSS", 13.0, 0.0, True]]},
        {"outline": [0, -1, 20, 1], "landings": [["C", 11.0, 0.0, False]]},
    ]}


def in_order(levels):
    return sorted(levels, key=levels.get)


def span(found, net, channel):
    y = found["levels"][channel][net]
    return [[left, right] for left, right, level in found["metal"] if level == y]


def test_pairs_nest_in_a_block_above_the_other_nets():
    found = run(MATCHED, matched_case([[["A1", "B1"], ["A2", "B2"]]]))
    assert in_order(found["levels"][1]) == ["VSS", "C", "A1", "A2", "B2", "B1"]
    assert in_order(found["levels"][0]) == ["VSS", "A1", "B1"]


def test_pair_tracks_share_one_span():
    found = run(MATCHED, matched_case([[["A1", "B1"], ["A2", "B2"]]]))
    for channel in (0, 1):
        assert span(found, "A1", channel) == span(found, "B1", channel)
    assert span(found, "A2", 1) == span(found, "B2", 1)


def test_strap_runs_on_to_the_partner_track():
    # A1 reaches up at x 2 to the lower track of its pair, and its strap ends where B1's would.
    found = run(MATCHED, matched_case([[["A1", "B1"]]]))
    tops = {x: top for x, top in found["straps"]}
    end = 0.19 / 2 + 0.05
    assert tops[2.0] == pytest.approx(found["levels"][1]["B1"] + end)
    assert tops[9.0] == pytest.approx(found["levels"][1]["B1"] + end)


def test_pair_spines_lie_nested_beyond_the_others():
    spines = run(MATCHED, matched_case([[["A1", "B1"]]]))["spines"]
    assert spines["VSS"] > spines["A1"] > spines["B1"]


@pytest.mark.parametrize("channel", [0, 1])
def test_shield_tracks_line_the_block(channel):
    found = run(MATCHED, matched_case([[["A1", "B1"]]]))
    levels = found["levels"][channel]
    (left, right), = span(found, "A1", channel)
    for y in (levels["A1"] - 0.6, levels["B1"] + 0.6):
        shield = [[low, high] for low, high, level in found["metal"] if abs(level - y) < 1e-6]
        assert shield and shield[0][0] <= left and shield[0][1] >= right


def test_groups_take_blocks_of_their_own():
    found = run(MATCHED, matched_case([[["A1", "B1"]], [["A2", "B2"]]]))
    levels = found["levels"][1]
    assert in_order(levels) == ["VSS", "C", "A1", "B1", "A2", "B2"]
    assert levels["A2"] - levels["B1"] == pytest.approx(1.2)


def test_without_pairs_the_nets_keep_their_order():
    found = run(MATCHED, matched_case([]))
    assert in_order(found["levels"][1]) == ["VSS", "A1", "A2", "B1", "B2", "C"]
    assert found["spines"]["VSS"] > found["spines"]["A1"] > found["spines"]["B1"]


def test_net_in_two_pairs_fails():
    with pytest.raises(RuntimeError, match="more than one pair"):
        run(MATCHED, matched_case([[["A1", "B1"], ["A1", "B2"]]]))


def test_pairs_with_compact_routing_fail():
    with pytest.raises(RuntimeError, match="neither compact routing nor risers"):
        run(MATCHED, matched_case([[["A1", "B1"]]], compact=True))


def test_shield_that_is_no_supply_fails():
    with pytest.raises(RuntimeError, match="must be a supply, not C"):
        run(MATCHED, matched_case([[["A1", "B1"]]], shield="C"))
