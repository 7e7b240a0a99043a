"""Writes the rule meter's test layouts as GDS files into a folder. They are generated at test time
and are not committed. Run with a Python that has the klayout module: rulemeter_cases.py FOLDER"""
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)
TOP = "case"


# SHAPES (um)
def tie(x, y):
    """A 1 um pSD-PWell tie with its lower left corner at x, y."""
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1))]


def nplus_right(x, near, far):
    """N+ Activ from near to far um right of a tie at x, within the tie's height."""
    return [(ACTIV, (x + 1 + near, 0.2, x + 1 + far, 0.8))]


def nplus_left(x, near, far):
    return [(ACTIV, (x - far, 0.2, x - near, 0.8))]


def lines(layer, width_low, width_high, space, length, x=0.0, y=0.0, shift=0.0):
    """Two parallel lines along x, the upper one moved along by shift, so that their run is length - shift."""
    top = y + width_low + space
    return [(layer, (x, y, x + length, y + width_low)),
            (layer, (x + shift, top, x + shift + length, top + width_high))]


# CASES
M1, M2, M3, M4, M5 = (METALS[number] for number in range(1, 6))
CASES = {
    # LU.b: the farthest point of the N+ Activ against 20 um
    "lu_b_inside": tie(0, 0) + nplus_right(0, 19.4, 19.9),
    "lu_b_past": tie(0, 0) + nplus_right(0, 19.6, 20.1),
    "lu_b_past_whole": tie(0, 0) + nplus_right(0, 20.1, 20.6),
    "lu_b_hand": tie(0, 0) + [(ACTIV, (12.5, 15.5, 13.0, 16.0))],
    "lu_b_oblique": tie(0, 0) + [(ACTIV, (19.59, 8.495, 19.94, 8.845))],
    "lu_b_order_a": tie(30, 0) + nplus_left(30, 20.5, 21.0) + nplus_right(30, 22.5, 23.0),
    "lu_b_order_b": tie(30, 0) + nplus_left(30, 22.5, 23.0) + nplus_right(30, 20.5, 21.0),
    "lu_b_pass_order_a": tie(30, 0) + nplus_left(30, 14.5, 15.0) + nplus_right(30, 17.5, 18.0),
    "lu_b_pass_order_b": tie(30, 0) + nplus_left(30, 17.5, 18.0) + nplus_right(30, 14.5, 15.0),
    "lu_b_no_tie": [(ACTIV, (0, 0, 2, 1))],
    "lu_b_nwell_only": [(NWELL, (0, 0, 6, 6)), (ACTIV, (2, 2, 4, 3))],

    # Mn.e on Metal2: 0.24 um beside a line wider than 0.39 um over a run above 1 um
    "m2_e_wide_wide_inside": lines(M2, 0.5, 0.5, 0.25, 2.0),
    "m2_e_wide_wide_past": lines(M2, 0.5, 0.5, 0.23, 2.0),
    "m2_e_wide_narrow_inside": lines(M2, 0.5, 0.2, 0.25, 2.0),
    "m2_e_wide_narrow_past": lines(M2, 0.5, 0.2, 0.23, 2.0),
    "m2_e_space_at_limit": lines(M2, 0.5, 0.5, 0.24, 2.0),
    "m2_e_run_at_limit": lines(M2, 0.5, 0.5, 0.23, 3.0, shift=2.0),
    "m2_e_run_past": lines(M2, 0.5, 0.5, 0.23, 3.0, shift=1.995),
    "m2_e_width_at_limit": lines(M2, 0.39, 0.39, 0.23, 2.0),
    "m2_e_width_past": lines(M2, 0.395, 0.39, 0.23, 2.0),
    "m3_e_wide_wide_past": lines(M3, 0.5, 0.5, 0.23, 2.0),
    "m4_e_wide_wide_past": lines(M4, 0.5, 0.5, 0.23, 2.0),
    "m5_e_wide_wide_past": lines(M5, 0.5, 0.5, 0.23, 2.0),

    # M1.e: 0.22 um beside a line wider than 0.3 um over a run above 1 um
    "m1_e_wide_wide_inside": lines(M1, 0.5, 0.5, 0.23, 2.0),
    "m1_e_wide_wide_past": lines(M1, 0.5, 0.5, 0.21, 2.0),
    "m1_e_wide_narrow_past": lines(M1, 0.5, 0.16, 0.21, 2.0),

    # M1.f and Mn.f: 0.6 um beside a line wider than 10 um over a run above 10 um
    "m1_f_inside": lines(M1, 10.5, 10.5, 0.61, 11.0),
    "m1_f_past": lines(M1, 10.5, 10.5, 0.59, 11.0),
    "m1_f_run_at_limit": lines(M1, 10.5, 10.5, 0.59, 11.0, shift=1.0),
    "m2_f_inside": lines(M2, 10.5, 10.5, 0.61, 11.0),
    "m2_f_past": lines(M2, 10.5, 10.5, 0.59, 11.0),
    "m2_f_wide_narrow_past": lines(M2, 10.5, 0.2, 0.59, 11.0),

    # TM2.bR: 5 um beside a TopMetal2 line wider than 5 um over a run above 50 um, not over inductors
    "tm2_br_inside": lines(TOPMETAL2, 5.5, 5.5, 5.01, 51.0),
    "tm2_br_past": lines(TOPMETAL2, 5.5, 5.5, 4.99, 51.0),
    "tm2_br_wide_narrow_past": lines(TOPMETAL2, 5.5, 2.0, 4.99, 51.0),
    "tm2_br_run_at_limit": lines(TOPMETAL2, 5.5, 5.5, 4.99, 51.0, shift=1.0),
    "tm2_br_inductor": lines(TOPMETAL2, 5.5, 5.5, 4.99, 51.0) + [(IND, (-1, -1, 52, 18))],

    # worst of two cases, in both orders
    "wide_order_a": lines(M2, 0.5, 0.5, 0.23, 2.0) + lines(M2, 0.5, 0.5, 0.22, 2.0, x=10),
    "wide_order_b": lines(M2, 0.5, 0.5, 0.22, 2.0) + lines(M2, 0.5, 0.5, 0.23, 2.0, x=10),
    "wide_pass_order_a": lines(M2, 0.5, 0.5, 0.30, 2.0) + lines(M2, 0.5, 0.5, 0.26, 2.0, x=10),
    "wide_pass_order_b": lines(M2, 0.5, 0.5, 0.26, 2.0) + lines(M2, 0.5, 0.5, 0.30, 2.0, x=10),
    "wide_rules_order_a": lines(M1, 0.5, 0.5, 0.21, 2.0) + lines(M2, 0.5, 0.5, 0.21, 2.0, x=10),
    "wide_rules_order_b": lines(M1, 0.5, 0.5, 0.19, 2.0) + lines(M2, 0.5, 0.5, 0.23, 2.0, x=10),

    # nothing to measure for one rule
    "no_wide": tie(0, 0) + nplus_right(0, 4.5, 5.0) + lines(M2, 0.2, 0.2, 0.21, 3.0, y=3),
    "wide_alone": lines(M2, 0.5, 0.5, 11.0, 2.0),
    "no_nplus": tie(0, 0) + lines(M2, 0.5, 0.5, 0.3, 2.0, y=3),
}


def write(path, cells):
    """One layout with a top cell for each name in cells."""
    layout = db.Layout()
    layout.dbu = 0.001
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))


def write_broken(folder):
    """A text file, a GDS cut short, a GDS without any cell and one with two top cells."""
    (folder / "text.gds").write_text("this is no GDS\n")
    write(folder / "truncated.gds", {TOP: CASES["m2_e_wide_wide_past"]})
    whole = (folder / "truncated.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(whole[: len(whole) // 2])
    write(folder / "empty.gds", {})
    write(folder / "two_tops.gds", {"left": CASES["m2_e_wide_wide_past"], "right": CASES["m2_e_wide_wide_inside"]})


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, shapes in CASES.items():
        write(folder / f"{name}.gds", {TOP: shapes})
    write_broken(folder)
    print(f"{len(CASES)} cases in {folder}")


if __name__ == "__main__":
    main(sys.argv[1])
