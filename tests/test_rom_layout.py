import json
import os
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from conftest import klayout_python

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
DECKS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"

# The drawing needs KLayout's Python, so each case runs in the kit's interpreter.
BITCELL = """
import json, sys
import klayout.db as db
from cells.rom_sense.bitcells import PITCH_X, bitcell
from layout.layers import ACTIV, CONT, GATPOLY, METAL1, METAL2, VIA1
layout = db.Layout()
layout.dbu = 0.001
um = lambda value: round(value * layout.dbu, 3)
found = {}
cells = {flag: bitcell(layout, flag) for flag in (True, False)}
for flag, cell in cells.items():
    region = lambda layer: db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    active, poly, contacts = region(ACTIV), region(GATPOLY), region(CONT)
    gate = (active & poly).bbox()
    drains = [polygon.bbox() for polygon in contacts.each() if polygon.bbox().top < gate.bottom]
    # the widened diffusion, seen in a strip beside the channel
    middle = round(PITCH_X / 2 / layout.dbu)
    strip = db.Region(db.Box(middle + 100, -10000, middle + 140, 10000))
    wide = sorted((polygon.bbox() for polygon in (active & strip).each()), key=lambda box: box.bottom)[0]
    found[str(flag)] = {"gate": [um(gate.width()), um(gate.height())], "drain_contacts": len(drains),
                        "widening_to_gate": um(gate.bottom - wide.top)}
    for box in drains:
        across = (active & db.Region(box.enlarged(1000, 0))).bbox()
        found[str(flag)]["contact_to_gate"] = um(gate.bottom - box.top)
        found[str(flag)]["enclosure"] = um(min(box.left - across.left, across.right - box.right,
                                               box.bottom - wide.bottom, wide.top - box.top))
differences = {}
for layer in (ACTIV, GATPOLY, METAL1, METAL2, VIA1, CONT):
    regions = [db.Region(cells[flag].begin_shapes_rec(layout.layer(*layer))).merged() for flag in (True, False)]
    differences["/".join(map(str, layer))] = round((regions[0] ^ regions[1]).area() * layout.dbu ** 2, 6)
found["difference"] = differences
print(json.dumps(found))
"""

ARRAY = """
import json, sys
import klayout.db as db
from cells.rom_sense.bitcells import PITCH_X, PITCH_Y, array
from cells.rom_sense.rom import read_pattern
from layout.layers import ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, VIA1, VIA2, VIA3, VIA4
case = json.load(sys.stdin)
layout = db.Layout()
layout.dbu = 0.001
regions = []
for number, path in enumerate(case["patterns"]):
    bits = read_pattern(path)
    cell, row, labels, taps = array(layout, bits, name=f"array{number}")
    regions.append({layer: db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
                    for layer in (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, VIA1, VIA2, VIA3, VIA4)})
    if case.get("gds"):
        layout.write(case["gds"])
first = regions[0]
width = len(read_pattern(case["patterns"][0])[0])

# drain contacts by bitline: inside the array and off the shared sources at odd multiples of PITCH_Y
height = len(read_pattern(case["patterns"][0])) * PITCH_Y
per_bit = [0] * width
for polygon in first[CONT].each():
    centre = polygon.to_dtype(layout.dbu).bbox().center()
    column = int(centre.x // PITCH_X)
    source = abs(centre.y / PITCH_Y % 2 - 1) < 1e-6
    if 0 <= column < width and 0 < centre.y < height and not source:
        per_bit[width - 1 - column] += 1
changed = {}
for layer, region in first.items():
    if len(regions) > 1:
        difference = region ^ regions[1][layer]
        changed["/".join(map(str, layer))] = [list(map(lambda value: round(value, 3), (box.left, box.bottom, box.right, box.top)))
                                              for box in (polygon.to_dtype(layout.dbu).bbox() for polygon in difference.each())]
print(json.dumps({"per_bit": per_bit, "changed": changed, "labels": {str(word): [point.x, point.y] for word, point in labels.items()},
                  "taps": {str(bit): [point.x, point.y] for bit, point in taps.items()}, "pitch": [PITCH_X, PITCH_Y]}))
"""

RISERS = """
import json, sys
import klayout.db as db
from cells.rom_sense.place import Slices, riser_places
from layout.route import Landing, Row
case = json.load(sys.stdin)
rows = [Row(db.DBox(0, -1, 40, 1), [Landing(*landing) for landing in row]) for row in case["rows"]]
slices = Slices(case["bits"], case["pitch"], 0.0, 0.0)
print(json.dumps(riser_places(rows, case["bits"], slices)))
"""


def run(script, case=None):
    result = subprocess.run([klayout_python(), "-c", script], input=json.dumps(case or {}), capture_output=True, text=True,
                            cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)}, timeout=120)
    if result.returncode:
        raise RuntimeError(result.stderr.strip().splitlines()[-1])
    return json.loads(result.stdout)


def pattern(path):
    lines = Path(path).read_text().splitlines()
    return [[int(line[len(line) - 1 - bit]) for bit in range(len(line))] for line in lines]


# BITCELL
@pytest.fixture(scope="module")
def bitcells():
    return run(BITCELL)


def test_bitcell_is_the_minimum_device(bitcells):
    for flag in ("True", "False"):
        assert bitcells[flag]["gate"] == [0.15, 0.13]


def test_a_zero_contacts_its_drain_and_a_one_does_not(bitcells):
    assert bitcells["True"]["drain_contacts"] == 1
    assert bitcells["False"]["drain_contacts"] == 0


def test_the_two_bitcells_differ_in_the_drain_contact_alone(bitcells):
    difference = bitcells["difference"]
    assert difference.pop("6/0") == pytest.approx(0.16 * 0.16)
    assert set(difference.values()) == {0.0}


def test_drain_contact_keeps_the_kit_spacings(bitcells):
    drawn = bitcells["True"]
    assert drawn["contact_to_gate"] >= 0.11           # Cnt.f
    assert drawn["enclosure"] >= 0.07                 # Cnt.c
    assert drawn["widening_to_gate"] >= 0.07          # Gat.d


# ARRAY FROM THE PATTERN
@pytest.fixture(scope="module")
def flipped(tmp_path_factory):
    gds = tmp_path_factory.mktemp("rom") / "array.gds"
    found = run(ARRAY, {"patterns": [str(CASES / "rom_pattern.txt"), str(CASES / "rom_pattern_flipped.txt")],
                        "gds": str(gds)})
    return found, gds


def test_every_zero_has_its_drain_contact(flipped):
    found, _ = flipped
    bits = pattern(CASES / "rom_pattern.txt")
    assert found["per_bit"] == [sum(1 for word in bits if word[bit] == 0) for bit in range(16)]


def test_a_flipped_bit_changes_exactly_one_contact(flipped):
    found, _ = flipped
    changed = {layer: boxes for layer, boxes in found["changed"].items() if boxes}
    assert list(changed) == ["6/0"]
    [box] = changed["6/0"]
    pitch_x, pitch_y = found["pitch"]
    word, bit = 5, 11                                 # the bit that the flipped case changes
    column = 15 - bit
    assert column * pitch_x < (box[0] + box[2]) / 2 < (column + 1) * pitch_x
    # word 5 is the upper row of its pair, so its drain lies below the pair's top
    assert 5 * pitch_y < (box[1] + box[3]) / 2 < 6 * pitch_y
    assert box[2] - box[0] == pytest.approx(0.16)


def test_word_lines_and_taps_are_all_placed(flipped):
    found, _ = flipped
    assert sorted(map(int, found["labels"])) == list(range(16))
    assert sorted(map(int, found["taps"])) == list(range(16))
    heights = [found["taps"][str(bit)][1] for bit in range(8, 16)]
    assert len(set(heights)) == 8


def test_a_short_pattern_fails():
    with pytest.raises(RuntimeError, match="PatternError"):
        run(ARRAY, {"patterns": [str(CASES / "rom_pattern_short.txt")]})


def test_array_passes_the_kit_decks(flipped, tmp_path):
    _, gds = flipped
    runs = {
        "main": (DECKS / "ihp-sg13g2.drc", {"run_mode": "flat", "no_recommended": "false"}),
        "maximal": (DECKS / "rule_decks" / "sg13g2_maximal.drc", {"run_mode": "flat", "no_recommended": "false"}),
    }
    for name, (deck, switches) in runs.items():
        report = tmp_path / f"{name}.lyrdb"
        values = {"input": gds, "report": report, "top_cell": "array1", "topcell": "array1", "log": os.devnull,
                  "thr": 1, "threads": 1, **switches}
        argv = ["klayout", "-b", "-r", str(deck)] + [word for key, value in values.items() for word in ("-rd", f"{key}={value}")]
        done = subprocess.run(argv, capture_output=True, text=True, timeout=300, env={**os.environ, "PDK_ROOT": str(PDK_ROOT)})
        assert done.returncode == 0, done.stderr
        root = ElementTree.parse(report).getroot()
        assert root.find("categories") is not None and len(root.find("categories")) > 10
        found = sorted({item.findtext("category").strip("'") for item in root.iter("item")})
        assert found == [], f"{name} deck: {found}"


# RISER PLACES
# One slice of 6 um; each row's Metal4 straps are its down landings, and the next slice's
# body strap stands 0.15 um into it at x = 6.15.
def slice_rows(straps):
    rows = [[] for _ in range(4)]
    for row in range(4):
        rows[row] += [["VSS", 6.15, 0.0, False], ["VSS", 0.15, 0.0, False]]
    for row, x in straps:
        rows[row].append(["N", x, 0.0, False])
    # BL0 in channels 1 and 3, Q[0] in 0 and 2, X0 in 0 and 3
    rows[0] += [["Q[0]", 1.0, 0.0, False], ["X0", 1.5, 0.0, False], ["BL0", 2.0, 0.0, True]]
    rows[2] += [["Q[0]", 1.0, 0.0, False], ["BL0", 2.0, 0.0, True], ["X0", 2.5, 0.0, True]]
    return rows


def test_risers_stand_right_of_the_straps_and_apart():
    places = run(RISERS, {"bits": 1, "pitch": 6.0, "rows": slice_rows([])})
    assert places == {"X0": pytest.approx(5.68), "Q[0]": pytest.approx(5.21), "BL0": pytest.approx(4.74)}


def test_a_strap_just_inside_the_clearance_moves_the_riser():
    # X0 passes rows 0 to 3, so a strap 0.005 um inside its clearance in row 1 moves it left by as much
    places = run(RISERS, {"bits": 1, "pitch": 6.0, "rows": slice_rows([(1, 6.145)])})
    assert places["X0"] == pytest.approx(5.675)


def test_a_slice_without_room_fails():
    straps = [(0, x / 100) for x in range(20, 600, 40)]
    with pytest.raises(RuntimeError, match="no room for the riser"):
        run(RISERS, {"bits": 1, "pitch": 6.0, "rows": slice_rows(straps)})


def test_a_net_in_one_channel_takes_no_riser():
    rows = slice_rows([])
    rows[2] = [landing for landing in rows[2] if landing[0] != "Q[0]"]
    with pytest.raises(RuntimeError, match="needs no riser"):
        run(RISERS, {"bits": 1, "pitch": 6.0, "rows": rows})


# NETLIST AGAINST PATTERN
CHECK = """
import json, sys
from cells.rom_sense.place import bitcells_of
from layout.netlist import Circuit, Device
case = json.load(sys.stdin)
devices = [Device(name, "sg13_lv_nmos", {"d": drain, "g": gate, "s": "VSS", "b": "VSS"}, width, 0.13)
           for name, drain, gate, width in case["devices"]]
print(json.dumps(sorted(device.name for device in bitcells_of(Circuit("rom", [], devices), case["bits"]))))
"""


def two_by_two(drain=None, width=0.15):
    # bits[word][bit]: word 0 holds 0 1, word 1 holds 1 0 (bit 0 first)
    devices = [["C0_0", "BL0", "WL[0]", 0.15], ["C0_1", "OPEN0_1", "WL[0]", 0.15],
               ["C1_0", "OPEN1_0", "WL[1]", 0.15], ["C1_1", "BL1", "WL[1]", width]]
    if drain:
        devices[1][1] = drain
    return {"bits": [[0, 1], [1, 0]], "devices": devices}


def test_netlist_bitcells_that_match_the_pattern_pass():
    assert run(CHECK, two_by_two()) == ["C0_0", "C0_1", "C1_0", "C1_1"]


def test_a_drain_on_the_bitline_where_the_pattern_holds_a_one_fails():
    with pytest.raises(RuntimeError, match="disagree on bit 1 of word 0"):
        run(CHECK, two_by_two(drain="BL1"))


def test_a_bitcell_wider_than_the_drawn_one_fails():
    with pytest.raises(RuntimeError, match="the drawn bitcell is"):
        run(CHECK, two_by_two(width=0.155))
