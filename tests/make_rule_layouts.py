"""Write the small layouts that tests/layout_rules.test checks, into FOLDER.

    python3 tests/make_rule_layouts.py FOLDER

Each case is FOLDER/NAME.gds with one top cell, "case". Lengths in um.
"""

import math
import os
import sys

import klayout.db as db

ACTIV, PSD, CONT, NWELL = (1, 0), (14, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), "TM2": (134, 0)}


def write(folder, name, shapes):
    """shapes: [((layer, datatype), x1, y1, x2, y2)]"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, *box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(os.path.join(folder, f"{name}.gds"))


def tie(x=0.0, y=0.0, contact=True):
    """A 1 um p+ substrate tie with its lower left corner at (x, y)."""
    shapes = [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]
    return shapes + [(CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)] * contact


def nplus(x, y, size=0.4, length=None):
    """N+ Activ (no pSD) with its lower left corner at (x, y)."""
    return [(ACTIV, x, y, x + (length or size), y + size)]


def beside(layer, wide, run, gap, line=0.2):
    """A line 'wide' across and 20 um long, and beside it a 'line' wide line
    that faces it over 'run' at 'gap'."""
    return [(layer, 0, 0, wide, 20), (layer, wide + gap, 5, wide + gap + line, 5 + run)]


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    folder = argv[1]
    os.makedirs(folder, exist_ok=True)
    near, far = 19 / math.sqrt(2), 21 / math.sqrt(2)
    cases = {
        # LU.b: tie at (0, 0) to (1, 1); N+ gaps measured from its right side
        "lu_19": tie() + nplus(20, 0.3),
        "lu_21": tie() + nplus(22, 0.3),
        "lu_partial": tie() + nplus(11, 0.3, length=11),
        "lu_diagonal_19": tie() + nplus(1 + near - 0.4, 1 + near - 0.4),
        "lu_diagonal_21": tie() + nplus(1 + far, 1 + far),
        "lu_uncontacted": tie(contact=False) + nplus(3, 0.3),
        "lu_in_nwell": tie() + nplus(40, 0.3) + [(NWELL, 39, -1, 42, 2)],
        "lu_no_tie": nplus(0, 0),
        # M1.e: 0.22 beside a line wider than 0.3, run over 1
        "m1_gap_022": beside(METAL[1], 1.0, 5, 0.22),
        "m1_gap_021": beside(METAL[1], 1.0, 5, 0.21),
        "m1_narrow_021": beside(METAL[1], 0.3, 5, 0.21),
        "m1_run_100": beside(METAL[1], 1.0, 1.0, 0.21),
        "m1_run_105": beside(METAL[1], 1.0, 1.05, 0.21),
        # M1.f and Mn.f: 0.6 beside a line wider than 10, run over 10
        "m1_wide_10": beside(METAL[1], 10.0, 15, 0.5),
        "m1_wide_105": beside(METAL[1], 10.5, 15, 0.5),
        "m1_wide_run_10": beside(METAL[1], 10.5, 10.0, 0.5),
        # Mn.e: 0.24 beside a line wider than 0.39, run over 1
        "m2_gap_024": beside(METAL[2], 0.5, 5, 0.24),
        "m2_gap_023": beside(METAL[2], 0.5, 5, 0.23),
        "m2_narrow_023": beside(METAL[2], 0.39, 5, 0.23),
        "m2_run_100": beside(METAL[2], 0.5, 1.0, 0.23),
        "m2_run_105": beside(METAL[2], 0.5, 1.05, 0.23),
        "m3_wide_10": beside(METAL[3], 10.0, 15, 0.5),
        "m3_wide_105": beside(METAL[3], 10.5, 15, 0.5),
        "m3_wide_run_10": beside(METAL[3], 10.5, 10.0, 0.5),
        # TM2.bR: 5 beside a line wider than 5, run over 50
        "tm2_gap_50": [(METAL["TM2"], 0, 0, 6, 80), (METAL["TM2"], 11.0, 10, 13.0, 70)],
        "tm2_gap_49": [(METAL["TM2"], 0, 0, 6, 80), (METAL["TM2"], 10.9, 10, 12.9, 70)],
        "tm2_narrow_49": [(METAL["TM2"], 0, 0, 5, 80), (METAL["TM2"], 9.9, 10, 11.9, 70)],
        "tm2_run_50": [(METAL["TM2"], 0, 0, 6, 80), (METAL["TM2"], 10.9, 10, 12.9, 60)],
        # neither check has anything to look at
        "empty": [],
    }
    for name, shapes in cases.items():
        write(folder, name, shapes)
    with open(os.path.join(folder, "garbled.gds"), "wb") as stream:
        stream.write(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 10)
    print(f"make_rule_layouts: {len(cases) + 1} cases in {folder}")


if __name__ == "__main__":
    main(sys.argv)
