"""LU.b of IHP SG13G2: every part of an N+ diffusion area outside an N-well
lies within 20 um of a substrate tie.

    python3 scripts/check_latchup.py LAYOUT.gds [TOPCELL]

N+ diffusion is Activ (1/0) under neither pSD (14/0) nor nSD:block (7/21),
as the kit's deck derives it. A substrate tie is p+ Activ (Activ under pSD)
outside NWell (31/0) that holds at least one Cont (6/0): the kit's deck
counts p+ Activ with no contact too, this check does not. The 20 um reach is
a 128-sided polygon inside the circle, so a part up to 6 nm short of 20 um
may be flagged.

Prints the number of violations and the box of each; exits 1 on a
violation and 2 on an input that is missing, unreadable or has no Activ.
"""

import math
import sys

import klayout.db as db

import gds_top

ACTIV, PSD, NSD_BLOCK, NWELL, CONT = (1, 0), (14, 0), (7, 21), (31, 0), (6, 0)
REACH_UM = 20.0
SIDES = 128


def fail(message):
    print(f"check_latchup: {message}")
    sys.exit(2)


def region(layout, cell, pair):
    return db.Region(cell.begin_shapes_rec(layout.layer(*pair))).merged()


def main(argv):
    if len(argv) not in (2, 3):
        fail("usage: check_latchup.py LAYOUT.gds [TOPCELL]")
    layout, cell = gds_top.read(argv[1], argv[2] if len(argv) == 3 else "", fail)
    activ = region(layout, cell, ACTIV)
    if activ.is_empty():
        fail(f"{argv[1]} has no Activ (1/0) in {cell.name}, so there is nothing to check")
    psd, block, nwell, cont = (region(layout, cell, pair) for pair in (PSD, NSD_BLOCK, NWELL, CONT))
    nplus = (activ - psd - block) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    radius = REACH_UM / layout.dbu
    disk = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)), round(radius * math.sin(2 * math.pi * k / SIDES)))
                       for k in range(SIDES)])
    # Convex pieces of the ties, each grown by the disk, are much quicker to
    # join than the ties grown whole.
    reach = db.Region([piece.minkowski_sum(disk, False) for piece in ties.decompose_convex_to_region().each()]).merged()
    far = (nplus - reach).merged()
    found = list(far.each())
    print(f"check_latchup: {cell.name}: {len(found)} violations of LU.b (N+ Activ outside NWell farther than {REACH_UM:g} um "
          f"from a contacted substrate tie); {nplus.count()} N+ areas, {ties.count()} ties")
    for polygon in found:
        box = polygon.bbox().to_dtype(layout.dbu)
        print(f"  LU.b at ({box.left:g},{box.bottom:g};{box.right:g},{box.top:g})")
    sys.exit(1 if found else 0)


if __name__ == "__main__":
    main(sys.argv)
