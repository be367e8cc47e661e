import argparse
import os
import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells"))
import capacitors  # noqa: E402

LAYERS = {
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
}

# capacitor array spacing, in um
# SIDE keeps the straps 3 um from the units' edges and 2.4 um from their
# Metal5, since every um of plate edge that faces the other net adds to the
# plate-to-plate capacitance. The kit's cmim draws its TopMetal1 up to 25 nm
# past the MIM for some sizes, so RING_SIDE leaves more than the 1.64 um of
# TopMetal1 space.
GAP = 4.0
SIDE = 3.0
BUS = 2.0
RING_SIDE = 2.0
VIA = 0.42
VIA_PITCH = 2.0
GRID = 0.005


def load_kit():
    """Make the kit's PCell library SG13_dev available."""
    kit = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api" / "source" / "python")]
    import sg13g2_pycell_lib  # noqa: F401


def device(layout, name, **params):
    """One kit PCell as a static cell of the layout; sizes are strings with units."""
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    static = layout.cell(layout.convert_cell_to_static(cell.cell_index()))
    if static.bbox().empty():
        raise RuntimeError(f"the kit's PCell {name} drew nothing for {params}")
    return static


def place(top, cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def snap(value):
    return round(value / GRID) * GRID


def rectangle(top, layer, x1, y1, x2, y2):
    """A box on the kit's 5 nm grid."""
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    layout = top.layout()
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def via(top, x, y):
    """One TopVia1 centred on the grid point nearest to x, y."""
    x, y = snap(x), snap(y)
    rectangle(top, "TopVia1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def label(top, layer, x1, y1, x2, y2, text):
    """A port: pin shape and its text on the pin layer."""
    rectangle(top, f"{layer}.pin", x1, y1, x2, y2)
    layout = top.layout()
    top.shapes(layout.layer(*LAYERS[f"{layer}.pin"])).insert(db.DText(text, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def stack(top, x1, y1, x2, y2):
    """Metal5 under TopMetal1, joined by a row of TopVia1 along the long side."""
    rectangle(top, "Metal5", x1, y1, x2, y2)
    rectangle(top, "TopMetal1", x1, y1, x2, y2)
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    along_x = x2 - x1 >= y2 - y1
    start, end = (x1, x2) if along_x else (y1, y2)
    middle = (y1 + y2) / 2 if along_x else (x1 + x2) / 2
    count = int((end - start - 2 * VIA_PITCH) // VIA_PITCH) + 1
    first = (start + end) / 2 - (count - 1) * VIA_PITCH / 2
    for index in range(count):
        centre = first + index * VIA_PITCH
        if along_x:
            via(top, centre, middle)
        else:
            via(top, middle, centre)


def substrate_ties(layout, top, points):
    """p+ taps under a VSS bus, brought up to Metal5."""
    tap = device(layout, "ptap1", w="1u", l="1u")
    up = device(layout, "via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
    for x, y in points:
        place(top, tap, x - 0.5, y - 0.5)
        place(top, up, x, y)


def draw_capacitor(layout, name):
    """One ladder capacitor: a row of cmim units in a ring of dummy units.

    The P strap runs above the row and the N strap below it, both on
    TopMetal1. A units tab their top plate (TopMetal1) up and their bottom
    plate (Metal5) down, B units the other way, and a Metal5 tab meets its
    strap through one TopVia1.
    """
    unit = capacitors.ARRAYS[name]["unit"]
    columns = len(capacitors.PATTERN)
    top = layout.create_cell(name)
    cmim = device(layout, "cmim", w=f"{unit:g}u", l=f"{unit:g}u")
    pitch = unit + GAP
    tab = BUS / 2
    lift = unit + 2 * SIDE + BUS

    # straps
    first = unit / 2 - tab
    last = (columns - 1) * pitch + unit / 2 + tab
    p_strap = (first, unit + SIDE, last, unit + SIDE + BUS)
    n_strap = (first, -SIDE - BUS, last, -SIDE)
    rectangle(top, "TopMetal1", *p_strap)
    rectangle(top, "TopMetal1", *n_strap)

    # active row
    for column, which in capacitors.sites(name):
        x = column * pitch
        middle = x + unit / 2
        place(top, cmim, x, 0)
        if which == "A":
            rectangle(top, "TopMetal1", middle - tab, unit - 1.0, middle + tab, p_strap[3])
            rectangle(top, "Metal5", middle - tab, n_strap[1], middle + tab, 0)
            via(top, middle, -SIDE - tab)
        else:
            rectangle(top, "TopMetal1", middle - tab, n_strap[1], middle + tab, 1.0)
            rectangle(top, "Metal5", middle - tab, unit, middle + tab, p_strap[3])
            via(top, middle, unit + SIDE + tab)

    # dummy ring and its tabs
    # Each dummy ties both plates outward to the VSS ring.
    for row, column in capacitors.dummies(name):
        x, y = column * pitch, row * lift
        place(top, cmim, x, y)
        if row == 0:
            middle = y + unit / 2
            if column < 0:
                reach, plate, bottom = x - RING_SIDE - tab, x + 1.0, x
            else:
                reach, plate, bottom = x + unit + RING_SIDE + tab, x + unit - 1.0, x + unit
            rectangle(top, "TopMetal1", reach, middle - tab, plate, middle + tab)
            rectangle(top, "Metal5", reach, middle - tab, bottom, middle + tab)
        else:
            middle = x + unit / 2
            if row < 0:
                reach, plate, bottom = y - RING_SIDE - tab, y + 1.0, y
            else:
                reach, plate, bottom = y + unit + RING_SIDE + tab, y + unit - 1.0, y + unit
            rectangle(top, "TopMetal1", middle - tab, reach, middle + tab, plate)
            rectangle(top, "Metal5", middle - tab, reach, middle + tab, bottom)

    # VSS ring
    west = -pitch - RING_SIDE - BUS
    east = columns * pitch + unit + RING_SIDE + BUS
    south = -lift - RING_SIDE - BUS
    north = lift + unit + RING_SIDE + BUS
    stack(top, west, south, west + BUS, north)
    stack(top, east - BUS, south, east, north)
    stack(top, west + BUS, south, east - BUS, south + BUS)
    stack(top, west + BUS, north - BUS, east - BUS, north)
    substrate_ties(layout, top, [(x, y) for x in (west + tab, east - tab) for y in (south + tab, north - tab)])

    # ports
    label(top, "TopMetal1", p_strap[0], p_strap[1], p_strap[0] + BUS, p_strap[3], "P")
    label(top, "TopMetal1", n_strap[0], n_strap[1], n_strap[0] + BUS, n_strap[3], "N")
    label(top, "TopMetal1", west, south, west + BUS, south + BUS, "VSS")

    top.flatten(True)
    return top


DRAWERS = {name: draw_capacitor for name in capacitors.ARRAYS}


def write_png(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")))
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 600, 600)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the MEGAF leaf layouts")
    parser.add_argument("cells", nargs="*", default=sorted(DRAWERS))
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("--png", action="store_true", help="also write doc/figures/layout_CELL.png")
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in DRAWERS]
    if unknown:
        parser.error(f"no drawing for {', '.join(unknown)}")

    load_kit()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        layout = db.Layout()
        layout.dbu = 0.001
        top = DRAWERS[name](layout, name)
        gds = out / f"{name}.gds"
        layout.write(str(gds), db.SaveLayoutOptions())
        print(f"{name}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um, {gds}")
        if args.png:
            write_png(gds, ROOT / "doc" / "figures" / f"layout_{name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
