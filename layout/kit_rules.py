#!/usr/bin/env python3
# ==============================================================================
# kit_rules.py  Latch-up reach and wide-metal spacing measured on drawn GDS
# ==============================================================================
# usage: python3 layout/kit_rules.py GDS [GDS ...]
#
# Rules and layers come from the kit's "SG13G2 Layout Rules Rev. 0.4":
#   2     Layer Table                      GDS layer/datatype numbers below
#   4.2   Special Layer Configuration      PWell = NOT (NWell OR PWell:block)
#                                          OR PWell:drawing; nSD = NOT (pSD OR
#                                          nSD:block) OR nSD:drawing; N+Activ =
#                                          Activ AND nSD; substrate tie =
#                                          (Activ AND pSD) inside PWell
#   5.16  Metal1                           M1.e, M1.f
#   5.17  Metal(n=2-5)                     Mn.e, Mn.f
#   5.25  TopMetal2, Note 1                TM2.bR, not checked within IND
#   6.12  Inductors                        (the same exemption)
#   7.2.2 Additional Rules for Substrate and NWell Ties    LU.b
# Section 7.2 says latch-up rules are not checked by default, and the kit's
# KLayout DRC deck runs the spacing rules only outside its precheck set and
# TM2.bR only among the recommended rules, so this script measures them.
#
# Senses, as worded there: "wider than" and "parallel run is more than" are
# exclusive (a line of exactly the width, a run of exactly the length, is
# exempt); "Min. space" is met at exactly the value; "Max. space from any
# portion of N+Activ" is met at exactly 20 um and is judged for every portion
# of an N+ area, not only for the area as a whole (the kit's deck, in its
# 7.2 Latch-up table, flags only N+ areas with no tie within reach at all).
# Distances are Euclidean. As in the deck, TopMetal2 inside IND is never
# taken as a wide line (column not_in_IND).
#
# One line a rule and file: "<file> <rule> violations = <n>", then the first
# few violations' extents in um. Exit 0 only when every rule ran and found
# nothing; 1 on violations; 2 when a file is missing, unreadable, has not
# exactly one top cell, or lacks Activ or Metal1, which every block drawn
# here holds (an empty or wrong GDS must not pass). Metal2 to TopMetal2 are
# judged where drawn; a file without one of them says so on that rule's line.
# ==============================================================================

import math
import sys
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers (section 2, Layer Table): name -> (GDS number, datatype)
# ------------------------------------------------------------------------------
LAYERS = {
    "Activ":       (1, 0),
    "nSD":         (7, 0),
    "nSD:block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell":       (46, 0),
    "PWell:block": (46, 21),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}
REQUIRED_LAYERS = ("Activ", "Metal1")

# ------------------------------------------------------------------------------
# LU.b (section 7.2.2)
# ------------------------------------------------------------------------------
LU_B_MAX_SPACE_UM = 20.0
# The reach is the ties' Minkowski sum with a regular polygon whose corners
# lie on the 20 um circle: never more than 20 um, short of it by at most
# 20 um * (1 - cos(pi / 128)) = 6 nm between corners.
REACH_POLYGON_CORNERS = 128

# ------------------------------------------------------------------------------
# Wide-metal spacing (sections 5.16, 5.17, 5.25)
# ------------------------------------------------------------------------------
#   rule      layer        min_space_um  wider_than_um  run_over_um  not_in_IND
WIDE_METAL_RULES = [
    ("M1.e",   "Metal1",    0.22,         0.30,          1.0,         False),
    ("M1.f",   "Metal1",    0.60,        10.00,         10.0,         False),
    ("M2.e",   "Metal2",    0.24,         0.39,          1.0,         False),
    ("M2.f",   "Metal2",    0.60,        10.00,         10.0,         False),
    ("M3.e",   "Metal3",    0.24,         0.39,          1.0,         False),
    ("M3.f",   "Metal3",    0.60,        10.00,         10.0,         False),
    ("M4.e",   "Metal4",    0.24,         0.39,          1.0,         False),
    ("M4.f",   "Metal4",    0.60,        10.00,         10.0,         False),
    ("M5.e",   "Metal5",    0.24,         0.39,          1.0,         False),
    ("M5.f",   "Metal5",    0.60,        10.00,         10.0,         False),
    ("TM2.bR", "TopMetal2", 5.00,         5.00,         50.0,         True),
]

FIRST_VIOLATIONS_SHOWN = 5


class InputError(Exception):
    """A file that cannot be judged."""


def load(path):
    """Flat regions of every known layer under the file's single top cell."""
    if not Path(path).is_file():
        raise InputError(f"no such file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as err:  # klayout raises RuntimeError on a bad stream
        raise InputError(f"cannot read {path}: {err}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path} has {len(tops)} top cells, not one")
    regions = {}
    for name, (gds_layer, datatype) in LAYERS.items():
        index = layout.find_layer(gds_layer, datatype)
        region = db.Region() if index is None else db.Region(tops[0].begin_shapes_rec(index))
        regions[name] = region.merged()
    missing = [n for n in REQUIRED_LAYERS if regions[n].is_empty()]
    if missing:
        raise InputError(f"{path} has no shapes on " + ", ".join(
            f"{n} {LAYERS[n][0]}/{LAYERS[n][1]}" for n in missing))
    return layout.dbu, regions


def lu_b(dbu, lay):
    """Portions of N+Activ in PWell farther than 20 um from a substrate tie."""
    not_pwell = (lay["NWell"] + lay["PWell:block"]).merged()
    n_plus = (lay["Activ"] - (lay["pSD"] + lay["nSD:block"])) + (lay["Activ"] & lay["nSD"])
    n_plus_pwell = (n_plus - not_pwell) + (n_plus & lay["PWell"])
    p_plus = lay["Activ"] & lay["pSD"]
    ties = ((p_plus - not_pwell) + (p_plus & lay["PWell"])).merged()
    radius = LU_B_MAX_SPACE_UM / dbu
    corners = [db.Point(round(radius * math.cos(2 * math.pi * k / REACH_POLYGON_CORNERS)),
                        round(radius * math.sin(2 * math.pi * k / REACH_POLYGON_CORNERS)))
               for k in range(REACH_POLYGON_CORNERS)]
    reach = ties.minkowski_sum(db.Polygon(corners)).merged() + ties
    return (n_plus_pwell.merged() - reach).merged()


def wide_spacing(dbu, lay, layer, min_space_um, wider_than_um, run_over_um, not_in_ind):
    """Gaps below min_space beside a line wider than wider_than over a run above run_over."""
    metal = lay[layer]
    wide = metal - lay["IND"] if not_in_ind else metal
    half = round(wider_than_um / 2 / dbu)
    wide = wide.sized(-half).sized(half)  # opening: exactly wider_than vanishes
    # Unshielded: with shielding, the wide part's edges, which lie on the
    # metal's own, hide a wide line from its wide neighbour, so two wide lines
    # would never be flagged. A feature between two lines could only shield a
    # run that itself breaks the rule.
    pairs = metal.separation_check(
        wide, round(min_space_um / dbu), False, db.Metrics.Projection, None,
        round(run_over_um / dbu) + 1, None, False)
    return pairs.polygons().merged()


def report(name, rule, markers, dbu, note=""):
    print(f"{name} {rule} violations = {markers.count()}{note}")
    for polygon in list(markers.each())[:FIRST_VIOLATIONS_SHOWN]:
        box = polygon.bbox()
        print(f"    at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f})"
              f"-({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")
    return markers.count()


def check(path):
    """Prints every rule's line for one file; returns its violation count."""
    name = Path(path).stem
    dbu, lay = load(path)
    found = report(name, "LU.b", lu_b(dbu, lay), dbu)
    for rule, layer, *limits in WIDE_METAL_RULES:
        note = f" (no {layer} shapes)" if lay[layer].is_empty() else ""
        found += report(name, rule, wide_spacing(dbu, lay, layer, *limits), dbu, note)
    return found


def main(argv):
    if not argv:
        print("usage: kit_rules.py GDS [GDS ...]", file=sys.stderr)
        return 2
    status = 0
    for path in argv:
        try:
            if check(path):
                status = max(status, 1)
        except InputError as err:
            print(f"{Path(path).stem} ERROR {err}", file=sys.stderr)
            status = 2
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
