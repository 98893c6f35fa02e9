#!/usr/bin/env python3
"""Measures LU.b and the wide-metal spacing rules of IHP SG13G2 on a GDS file."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# GDS LAYERS
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
REQUIRED = ("Activ", "pSD", "Metal1")  # every transistor cell has them

# RULES
LATCHUP_REACH = 20.0  # um from N+ Activ to a substrate tie
REACH_SIDES = 256

WIDE_SPACING = [  # rule, layer, wider than, run above, space (um)
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
]
for number in range(2, 6):
    WIDE_SPACING += [
        (f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
        (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60),
    ]
WIDE_SPACING.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

SHOWN = 10  # located markers printed for each rule


class RuleError(Exception):
    pass


class Result:
    def __init__(self, rule, note, markers=(), spaces=None):
        self.rule = rule
        self.note = note
        self.markers = list(markers)  # db.Box, database units
        self.spaces = spaces  # smallest space in each marker, database units


# LAYOUT
def load(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise RuleError(f"{path}: unreadable GDS ({error})")

    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise RuleError(f"{path}: no cell named {top}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path}: no top cell")
    if len(tops) > 1:
        names = sorted(cell.name for cell in tops)
        listed = ", ".join(names[:5]) + (f" and {len(names) - 5} more" if len(names) > 5 else "")
        raise RuleError(f"{path}: {len(names)} top cells ({listed}), choose one with --top")
    return layout, tops[0]


def shapes(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# LU.B
def latchup(layout, drawn):
    dbu = layout.dbu
    activ, psd = drawn["Activ"], drawn["pSD"]

    # Substrate as the kit's deck derives PWell
    digisub = drawn["DigiSub"]
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    outside = drawn["NWell"] + drawn["PWell.block"] + digisub_gap
    n_active = (activ - (psd + drawn["nSD.block"])) - outside
    ties = (activ & psd) - outside

    # The reach is a regular polygon inscribed in the 20 um circle, so it falls short by about 2 nm and a marginal N+ corner counts as a violation.
    radius = LATCHUP_REACH / dbu
    disk = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / REACH_SIDES)),
                                round(radius * math.sin(2 * math.pi * k / REACH_SIDES)))
                       for k in range(REACH_SIDES)])
    reach = ties.minkowski_sum(disk).merged()

    # Flag every part of N+ out of reach. The kit's deck flags only N+ shapes that touch no reach at all, so it passes a long N+ strip that starts near a tie.
    far = (n_active - reach).merged()

    note = f"N+ Activ outside NWell farther than {LATCHUP_REACH:g} um from a substrate tie"
    if n_active.is_empty():
        note = "no N+ Activ outside NWell, nothing to check"
    return Result("LU.b", note, [polygon.bbox() for polygon in far.each()])


# WIDE-METAL SPACING
def wide_spacing(layout, drawn, rule, layer, width, run, space):
    dbu = layout.dbu
    metal = drawn[layer]
    if metal.is_empty():
        return Result(rule, f"no {layer} drawn, nothing to check")
    core = metal - drawn["IND"] if layer == "TopMetal2" else metal
    half = round(width / 2 / dbu)
    wide = core.sized(-half).sized(half)
    if wide.is_empty():
        return Result(rule, f"no {layer} wider than {width:g} um, nothing to check")

    # Check transparent, unlike the kit's deck. Shielded, the edges of the wide layer hide a neighbour that is wide too, so two wide lines under the limit pass there.
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Euclidian,
                                   None, round(run / dbu) + 1, None, False)

    # Mirrored pairs between two wide lines merge into one marker
    groups = [polygon.bbox() for polygon in pairs.polygons(1).merged().each()]
    markers = [db.Box() for group in groups]
    spaces = [None] * len(groups)
    for pair in pairs.each():
        box = pair.bbox()
        k = next(k for k, group in enumerate(groups) if group.contains(box.p1) and group.contains(box.p2))
        markers[k] += box
        spaces[k] = pair.distance() if spaces[k] is None else min(spaces[k], pair.distance())
    note = f"space {space:g} um beside {layer} wider than {width:g} um over a run above {run:g} um"
    return Result(rule, note, markers, spaces)


# CHECK
def check(path, top=None):
    layout, cell = load(path, top)
    drawn = {name: shapes(layout, cell, name) for name in LAYERS}
    missing = [name for name in REQUIRED if drawn[name].is_empty()]
    if missing:
        text = ", ".join(f"{name} ({LAYERS[name][0]}/{LAYERS[name][1]})" for name in missing)
        raise RuleError(f"{path}: cell {cell.name} has no {text}")

    results = [latchup(layout, drawn)]
    for rule in WIDE_SPACING:
        results.append(wide_spacing(layout, drawn, *rule))
    return layout, cell, results


def report(layout, results):
    dbu = layout.dbu
    for result in results:
        print(f"{result.rule} violations = {len(result.markers)} ({result.note})")
        for k, marker in enumerate(result.markers[:SHOWN]):
            box = marker.to_dtype(dbu)
            where = f"  at x {box.left:.3f} to {box.right:.3f} um, y {box.bottom:.3f} to {box.top:.3f} um"
            if result.spaces and result.spaces[k] is not None:
                where += f", space {result.spaces[k] * dbu:.3f} um"
            print(where)
        if len(result.markers) > SHOWN:
            print(f"  and {len(result.markers) - SHOWN} more")
    return sum(len(result.markers) for result in results)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check when the file has several top cells")
    args = parser.parse_args(argv)

    try:
        layout, cell, results = check(args.gds, args.top)
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2
    print(f"{args.gds}, cell {cell.name}")
    return 1 if report(layout, results) else 0


if __name__ == "__main__":
    sys.exit(main())
