"""Spacing beside wide metal lines, IHP SG13G2 rules M1.e, M1.f, Mn.e, Mn.f
and TM2.bR, as the kit's rule table words them.

    python3 scripts/check_wide_spacing.py LAYOUT.gds [TOPCELL]

    rule    layers               space  beside a line wider than  parallel run over
    M1.e    Metal1 8/0           0.22   0.3                       1.0
    M1.f    Metal1               0.6    10.0                      10.0
    Mn.e    Metal2 to Metal5     0.24   0.39                      1.0
            (10/0 30/0 50/0 67/0)
    Mn.f    Metal2 to Metal5     0.6    10.0                      10.0
    TM2.bR  TopMetal2 134/0      5.0    5.0                       50.0

All in um. As in the kit's deck, the wide part of a line is what is left
after shrinking it by half the width and growing it back, and a pair
counts once the two edges face each other over more than the run.

Prints the number of violations and where each is; exits 1 on a violation
and 2 on an input that is missing, unreadable or has none of these layers.
"""

import sys

import klayout.db as db

import gds_top

METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}
RULES = [
    ("M1.e", ["Metal1"], 0.22, 0.3, 1.0),
    ("M1.f", ["Metal1"], 0.6, 10.0, 10.0),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.24, 0.39, 1.0),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.6, 10.0, 10.0),
    ("TM2.bR", ["TopMetal2"], 5.0, 5.0, 50.0),
]


def fail(message):
    print(f"check_wide_spacing: {message}")
    sys.exit(2)


def main(argv):
    if len(argv) not in (2, 3):
        fail("usage: check_wide_spacing.py LAYOUT.gds [TOPCELL]")
    layout, cell = gds_top.read(argv[1], argv[2] if len(argv) == 3 else "", fail)
    metal = {name: db.Region(cell.begin_shapes_rec(layout.layer(*pair))).merged() for name, pair in METALS.items()}
    if all(region.is_empty() for region in metal.values()):
        fail(f"{argv[1]} has no shape on {', '.join(METALS)} in {cell.name}, so there is nothing to check")

    def dbu(um):
        return round(um / layout.dbu)

    found = []
    for rule, names, space, width, run in RULES:
        for name in names:
            lines = metal[name]
            wide = lines.sized(-dbu(width) // 2).sized(dbu(width) // 2)
            if wide.is_empty():
                continue
            pairs = lines.separation_check(wide, dbu(space), False, db.Metrics.Euclidian, None, dbu(run) + 1, None)
            for pair in pairs.each():
                box = pair.bbox().to_dtype(layout.dbu)
                found.append(f"  {rule} {name}: {pair.distance() * layout.dbu:g} < {space:g} um "
                             f"at ({box.left:g},{box.bottom:g};{box.right:g},{box.top:g})")
    print(f"check_wide_spacing: {cell.name}: {len(found)} violations of the spacing beside wide lines")
    for line in found:
        print(line)
    sys.exit(1 if found else 0)


if __name__ == "__main__":
    main(sys.argv)
