import argparse
import math
import pathlib
import re
import sys

import klayout.db as db


# kit layers as the DRC deck reads them
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# wide-metal rules with the width and run they apply above, in um
WIDE_RULES = [
    ("M1.e", METAL1, 0.3, 1.0, 0.22),
    ("M1.f", METAL1, 10.0, 10.0, 0.6),
    ("M2.e", METAL2, 0.39, 1.0, 0.24),
    ("M2.f", METAL2, 10.0, 10.0, 0.6),
    ("M3.e", METAL3, 0.39, 1.0, 0.24),
    ("M3.f", METAL3, 10.0, 10.0, 0.6),
    ("M4.e", METAL4, 0.39, 1.0, 0.24),
    ("M4.f", METAL4, 10.0, 10.0, 0.6),
    ("M5.e", METAL5, 0.39, 1.0, 0.24),
    ("M5.f", METAL5, 10.0, 10.0, 0.6),
    ("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0),
]

# Spaces more than this above their rule are not measured, so a cell whose
# wide lines have no nearer neighbour reports this margin as a floor.
SPACE_WINDOW_UM = 1.0

# The disk has its vertices on the circle, so a grown tie covers a little
# less than the true distance and the LU.b figure errs high, by at most
# 1 - cos(pi / 256) of it, about 2 nm at 25 um.
DISK_VERTICES = 256


class LayoutError(Exception):
    pass


def read_layout(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise LayoutError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable layout ({error})") from None
    tops = list(layout.top_cells())
    if not tops:
        raise LayoutError(f"{path}: no top cell")
    drawn = [top for top in tops if not top.bbox().empty()]
    if not drawn:
        raise LayoutError(f"{path}: no shapes in any top cell")
    blank = [top.name for top in tops if top.bbox().empty()]
    return layout, drawn, blank


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(layout, um):
    return int(round(um / layout.dbu))


# LU.b

def disk(radius):
    points = [
        db.Point(int(round(radius * math.cos(2 * math.pi * k / DISK_VERTICES))),
                 int(round(radius * math.sin(2 * math.pi * k / DISK_VERTICES))))
        for k in range(DISK_VERTICES)
    ]
    return db.Polygon(points)


def covered(nplus, ties, radius):
    grown = ties.minkowski_sum(disk(radius)) if radius > 0 else ties
    return (nplus - grown).is_empty()


def lu_b_worst(layout, cell):
    # The deck's derivations: N+ is Activ without pSD or nSD:block, a tie is
    # Activ with pSD, and both count only outside NWell and PWell:block.
    activ = shapes(layout, cell, ACTIV)
    outside = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
    nplus = activ - shapes(layout, cell, PSD) - shapes(layout, cell, NSD_BLOCK) - outside
    ties = (activ & shapes(layout, cell, PSD)) - outside
    if nplus.is_empty():
        return 0.0, f"{cell.name} has no N+ active area outside an N-well"
    if ties.is_empty():
        return math.inf, f"{cell.name} has N+ active area outside an N-well and no substrate tie"

    # bisection on the radius that covers all N+
    box = nplus.bbox() + ties.bbox()
    low = 0
    high = int(math.hypot(box.width(), box.height()) * 1.01) + 2
    if not covered(nplus, ties, high):
        raise LayoutError(f"{cell.name}: N+ area not covered by its ties grown over the whole cell")
    if covered(nplus, ties, 0):
        return 0.0, None
    while high - low > 1:
        middle = (low + high) // 2
        if covered(nplus, ties, middle):
            high = middle
        else:
            low = middle
    return high * layout.dbu, None


# wide-metal spacing

def wide_space(layout, cell):
    least = None
    violations = 0
    worst_rule = None
    for name, layer, width, run, space in WIDE_RULES:
        metal = shapes(layout, cell, layer)
        if metal.is_empty():
            continue

        # wide part by opening, as the deck does, with IND kept out on TopMetal2
        half = to_dbu(layout, width / 2)
        candidates = metal - shapes(layout, cell, IND) if layer == TOPMETAL2 else metal
        wide = candidates.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # spaces within the window, over a run above the rule's
        pairs = metal.separation_check(
            wide, to_dbu(layout, space + SPACE_WINDOW_UM), False, db.Region.Euclidian,
            None, to_dbu(layout, run) + 1, None)
        for pair in pairs.each():
            margin = pair.distance() * layout.dbu - space
            if least is None or margin < least:
                least = margin
                worst_rule = (name, pair.bbox().center())

        # violations as markers, each gap once
        failing = metal.separation_check(
            wide, to_dbu(layout, space), False, db.Region.Euclidian,
            None, to_dbu(layout, run) + 1, None)
        markers = failing.polygons(1).merged()
        violations += markers.count()

    if least is None:
        note = f"{cell.name} has no wide line with a neighbour within {SPACE_WINDOW_UM:g} um of its rule"
        return SPACE_WINDOW_UM, violations, note
    name, center = worst_rule
    note = f"{cell.name} least wide-metal space margin at {name}, ({center.x * layout.dbu:.3f}, {center.y * layout.dbu:.3f}) um"
    return least, violations, note


# report

def figure_prefix(cell_name):
    prefix = re.sub(r"\W", "_", cell_name).lower()
    if not re.match(r"[a-z_]", prefix):
        prefix = "cell_" + prefix
    return prefix


def number(value):
    if math.isinf(value):
        return "inf"
    return f"{value:.4f}".rstrip("0").rstrip(".") if value != 0 else "0"


def main(arguments):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of each top cell of GDS files")
    parser.add_argument("layouts", nargs="+", help="GDS or OASIS files")
    options = parser.parse_args(arguments)

    lines = []
    notes = []
    seen = {}
    worst_lu_b = 0.0
    least_margin = None
    all_violations = 0
    try:
        for path in options.layouts:
            layout, tops, blank = read_layout(path)
            notes += [f"{name} in {path} holds no shapes and is not judged" for name in blank]
            for cell in tops:
                prefix = figure_prefix(cell.name)
                if prefix in seen:
                    raise LayoutError(f"{path}: top cell {cell.name} gives the same figure names as one in {seen[prefix]}")
                seen[prefix] = path

                distance, note = lu_b_worst(layout, cell)
                if note:
                    notes.append(note)
                margin, violations, note = wide_space(layout, cell)
                notes.append(note)

                lines.append(f"{prefix}_lu_b_worst_um = {number(distance)}")
                lines.append(f"{prefix}_wide_space_margin_um = {number(margin)}")
                lines.append(f"{prefix}_wide_space_violations = {violations}")
                worst_lu_b = max(worst_lu_b, distance)
                least_margin = margin if least_margin is None else min(least_margin, margin)
                all_violations += violations
    except LayoutError as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"note: {note}")
    for line in lines:
        print(line)
    print(f"lu_b_worst_um = {number(worst_lu_b)}")
    print(f"wide_space_margin_um = {number(least_margin)}")
    print(f"wide_space_violations = {all_violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
