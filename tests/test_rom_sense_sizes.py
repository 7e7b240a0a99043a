import re
from pathlib import Path

import pytest

from ztc import matching

from conftest import simulate

ROOT = Path(__file__).resolve().parents[1]

from layout.netlist import read_netlist

NETLIST = ROOT / "build" / "netlist" / "rom_sense.spice"

# BUDGET (rom_sense design notes, section Currents)
SIGMA_MIRROR = 0.02
REFERENCE_A = 5e-6
MIRROR_LEVEL = "if=20"
MIRROR_LENGTH_UM = 1.0
# untrimmed ztc_iref current at code 16 over the corners (ztc_iref design notes, row iref_corners)
REFERENCE_LEAST_A = 3.70e-6
REFERENCE_GREATEST_A = 6.89e-6
# the two mirror stages to the bitline raise it by at most this factor (5.55 against 5.09 uA at tt)
MIRROR_GAIN = 1.10
MARGIN = 2
TOLERANCE = 0.05


@pytest.fixture(scope="module")
def drawn():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing, run 'make netlist' first")
    return {device.name.upper(): device for device in read_netlist(NETLIST, "rom_sense").devices}


def test_sense_mirror(kit_build, drawn):
    figures = matching.size_mirror("sg13_lv_pmos", SIGMA_MIRROR, REFERENCE_A, MIRROR_LEVEL, MIRROR_LENGTH_UM,
                                   kit_build)
    names = ["RP0"] + [f"RC{bit}" for bit in range(16)]
    for name in names:
        assert drawn[name].l == pytest.approx(figures["l"], rel=TOLERANCE), name
        assert drawn[name].w * drawn[name].m == pytest.approx(figures["w"], rel=TOLERANCE), name


# CELL CURRENTS
# One drawn bitcell at VDS = VDD/2 where it is weakest (ss, 1.08 V, 125 C), and fifteen at VDD
# where they leak most (ff, 1.32 V, 125 C).
CELL_DECK = """bitcell currents
.lib cornerMOSlv.lib mos_{process}
.temp 125
vd d 0 {vds}
vg g 0 {vgs}
xcell d g 0 0 sg13_lv_nmos w={w}u l={l}u ng=1 m=1
.control
set num_threads=1
op
let i_cell = -i(vd)
print i_cell
.endc
.end
"""


def cell_current(folder, process, vgs, vds, cell):
    deck = CELL_DECK.format(process=process, vgs=vgs, vds=vds, w=cell.w, l=cell.l)
    return simulate(folder, "deck.sp", deck, ["i_cell"], timeout=60)["i_cell"]


@pytest.fixture(scope="module")
def cell(drawn):
    cells = {(device.w, device.l) for name, device in drawn.items() if re.fullmatch(r"C\d+_\d+", name)}
    assert len(cells) == 1, cells
    w, l = cells.pop()
    return next(device for device in drawn.values() if (device.w, device.l) == (w, l))


def test_weakest_cell_beats_the_greatest_reference(tmp_path, cell):
    current = cell_current(tmp_path, "ss", 1.08, 0.54, cell)
    assert current > MARGIN * REFERENCE_GREATEST_A * MIRROR_GAIN


def test_fifteen_cells_leak_below_the_least_reference(tmp_path, cell):
    leakage = 15 * cell_current(tmp_path, "ff", 0, 1.32, cell)
    assert leakage > 0
    assert MARGIN * leakage < REFERENCE_LEAST_A / MIRROR_GAIN
