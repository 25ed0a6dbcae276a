#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# wide_space.py: the wide-line space rules M1.f to M5.f of the kit on a drawn layout
# ----------------------------------------------------------------------------------------------------
"""Checks the wide-line space rules of IHP SG13G2 (layout rules, sections 5.16 and 5.17, M1.f to M5.f):
two Metal(n) lines of which at least one is wider than 10 um, facing each other over a parallel run
of more than 10 um, stand at least 0.6 um apart.

The kit's KLayout deck, which signoff's drc runs, takes this rule as a separation between the layer
and its own wide part, and that reports no pair where the two lines are both wide (two mirrored MIM
plates 0.5 um apart over 12.7 um pass it). Here every space under 0.6 um with a projection of more
than 10 um is kept when either of its edges lies on the boundary of the layer's wide part, as the
kit's deck defines that part (the layer shrunk by 5 um and grown back).

    python3 tools/wide_space.py build/layout/core.gds [--top CELL]

Prints each hit and a closing count; exits 1 on any hit, and 2 when the layout can't be read.
"""
import argparse
import sys

import klayout.db as db

# rule, GDS layer and datatype
LAYERS = [("M1.f", 8, 0), ("M2.f", 10, 0), ("M3.f", 30, 0), ("M4.f", 50, 0), ("M5.f", 67, 0)]
SPACE_UM = 0.6      # Mn.f and M1.f
WIDE_UM = 10.0      # a line wider than this
RUN_UM = 10.0       # over a parallel run of more than this


def hits(layout, cell, layer, datatype):
    """Edge pairs that break the rule on one layer, as (x, y, space, run) in um."""
    dbu = layout.dbu
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    metal = db.Region(cell.begin_shapes_rec(index))
    metal.merged_semantics = True
    metal = metal.merged()
    half = round(WIDE_UM / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    wide_edges = wide.edges()
    pairs = metal.space_check(round(SPACE_UM / dbu), False, db.Metrics.Euclidian, None,
                              round(RUN_UM / dbu) + 1, None)
    found = []
    for pair in pairs.each():
        if (db.Edges(pair.first) & wide_edges).is_empty() and (db.Edges(pair.second) & wide_edges).is_empty():
            continue
        box = pair.bbox()
        run = min(pair.first.length(), pair.second.length()) * dbu
        space = pair.distance() * dbu
        found.append((box.center().x * dbu, box.center().y * dbu, space, run))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the layout's only top cell)")
    args = parser.parse_args()

    layout = db.Layout()
    try:
        layout.read(args.gds)
    except Exception as error:            # a layout that can't be read is a failure, never a pass
        print(f"wide_space: can't read {args.gds}: {error}")
        return 2
    if args.top:
        cell = layout.cell(args.top)
    else:
        tops = layout.top_cells()
        cell = tops[0] if len(tops) == 1 else None
    if cell is None:
        print(f"wide_space: no single top cell in {args.gds}; give --top")
        return 2

    total = 0
    for rule, layer, datatype in LAYERS:
        for x, y, space, run in hits(layout, cell, layer, datatype):
            total += 1
            print(f"{rule}: space {space:.3f} um over a run of {run:.2f} um beside a line wider than "
                  f"{WIDE_UM:g} um, at ({x:.3f}, {y:.3f})")
    print(f"wide_space: {total} hit{'' if total == 1 else 's'} of M1.f to M5.f (at least {SPACE_UM:g} um) in {cell.name} of {args.gds}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
