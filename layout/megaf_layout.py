import argparse
import functools
import os
import pathlib
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

# importing the kit's library registers SG13_dev
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells"))
import capacitors  # noqa: E402

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "NWell": (31, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
}

# track and finger geometry in um
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
SPINE_PITCH = 0.8
FINGER_GAP = 0.3
DIFFUSION_END = 0.34
STRIP_CENTER = 0.15


# nets of the two sides, whose tracks are drawn alike
PAIRS = [("INP", "INN"), ("SENSEP", "SENSEN"), ("OUTN", "OUTP"), ("sp", "sn"), ("dp", "dn"), ("cp", "cn"),
         ("cs1", "cs2"), ("ctrl", "sense_load"), ("ctrl_source", "sense_source")]


def units(value):
    return int(round(value * 1000))


def rectangle(cell, layer, x1, y1, x2, y2):
    layout = cell.layout()
    index = layout.layer(*LAYERS[layer])
    cell.shapes(index).insert(db.Box(units(min(x1, x2)), units(min(y1, y2)), units(max(x1, x2)), units(max(y1, y2))))


def square(cell, layer, x, y, size):
    rectangle(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(cell, x, y):
    square(cell, "Metal1", x, y, 0.29)
    square(cell, "Via1", x, y, 0.19)
    square(cell, "Metal2", x, y, 0.3)


def via2(cell, x, y):
    square(cell, "Metal2", x, y, 0.3)
    square(cell, "Via2", x, y, 0.19)
    square(cell, "Metal3", x, y, 0.3)


def label(cell, metal, text, x1, y1, x2, y2):
    rectangle(cell, metal + ".pin", x1, y1, x2, y2)
    layout = cell.layout()
    index = layout.layer(*LAYERS[metal + ".pin"])
    cell.shapes(index).insert(db.Text(text, db.Trans(units((x1 + x2) / 2), units((y1 + y2) / 2))))


class KitCells:
    """Kit PCell variants of one layout, each made once."""

    def __init__(self, layout):
        self.layout = layout
        self.made = {}

    def get(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.made:
            cell = self.layout.create_cell(name, "SG13_dev", dict(params))
            if cell is None:
                raise RuntimeError(f"kit PCell {name} {params} not found in SG13_dev")
            self.made[key] = cell
        return self.made[key]

    def place(self, parent, name, x, y, **params):
        child = self.get(name, **params)
        parent.insert(db.CellInstArray(child.cell_index(), db.Trans(units(x), units(y))))
        return child


def size(value):
    return f"{value:g}u"


class Channel:
    """Horizontal Metal2 tracks, one for each net, fed by Metal1 stubs.
    The two nets of a matched pair take neighbouring tracks.

    With a shield net, a track of that net runs between every two others,
    so that no two nets' tracks lie side by side."""

    def __init__(self, nets, base, shield=None):
        order = []
        for net in dict.fromkeys(nets):
            partners = [second if net == first else first for first, second in PAIRS if net in (first, second)]
            for track in [net] + [partner for partner in partners if partner in nets]:
                if track not in order:
                    order.append(track)
        if shield:
            order = [shield] + [track for net in order if net != shield for track in (net, shield)]
        self.shield = shield
        self.y = {}
        self.shields = []
        for index, net in enumerate(order):
            y = base + 0.35 + index * TRACK_PITCH
            if net in self.y:
                self.shields.append(y)
            else:
                self.y[net] = y
        self.nets = list(self.y)
        self.taps = {net: [] for net in self.nets}
        self.top = base + 0.35 + (len(order) - 1) * TRACK_PITCH + TRACK_WIDTH / 2

    def tap(self, cell, net, x, stub_end):
        y = self.y[net]
        rectangle(cell, "Metal1", x - 0.08, y, x + 0.08, stub_end)
        via1(cell, x, y)
        self.taps[net].append(x)


def draw_row(cell, kit, fingers, y, kind, shield):
    """One row of single-finger devices, centred on x = 0, with a gate
    channel below it and a source and drain channel above it.

    Each finger is (w, l, left net, gate net, right net). Fingers stand on
    their own diffusion, so that any order of devices can be interleaved."""
    widths = [l + 2 * DIFFUSION_END for _, l, _, _, _ in fingers]
    span = sum(widths) + FINGER_GAP * (len(fingers) - 1)
    gates = Channel([gate for _, _, _, gate, _ in fingers], y, shield)
    active = gates.top + 0.85
    tallest = max(w for w, _, _, _, _ in fingers)
    strips = Channel([net for _, _, left, _, right in fingers for net in (left, right)], active + tallest + 0.45, shield)

    x = -span / 2
    for (w, l, left, gate, right), width in zip(fingers, widths):
        kit.place(cell, kind, x, active, w=size(w), l=size(l), ng="1")

        # gate head and contact
        centre = x + DIFFUSION_END + l / 2
        rectangle(cell, "GatPoly", x + DIFFUSION_END, active - 0.62, x + DIFFUSION_END + l, active - 0.17)
        square(cell, "Cont", centre, active - 0.47, 0.16)
        rectangle(cell, "Metal1", centre - 0.13, active - 0.6, centre + 0.13, active - 0.34)
        gates.tap(cell, gate, centre, active - 0.34)

        # source and drain stubs
        strips.tap(cell, left, x + STRIP_CENTER, active + w - 0.1)
        strips.tap(cell, right, x + width - STRIP_CENTER, active + w - 0.1)
        x += width + FINGER_GAP

    return [gates, strips], strips.top


def draw_tie(cell, kit, kind, x1, x2, y):
    """A substrate tie (ptap1) or an N-well tie (ntap1) strip from x1 to x2.
    The ntap1 is 1 um high, since its buried layer must be at least that
    wide (NBL.a)."""
    if kind == "ptap1":
        kit.place(cell, "ptap1", x1, y, w=size(round(x2 - x1, 2)), l="0.78u")
        return y + 0.39, y + 0.78
    kit.place(cell, "ntap1", x1, y, w=size(round(x2 - x1, 2)), l="1u")
    return y + 0.5, y + 1.0


def draw_ota(layout):
    cell = layout.create_cell("ota")
    kit = KitCells(layout)

    # matched rows
    # Tails, pair and triode device are interleaved in common centroid, the
    # tails over two rows in opposite order, with a shorted dummy at each end.
    def dummy(w, l, supply):
        return (w, l, supply, supply, supply)

    def flipped(finger):
        w, l, left, gate, right = finger
        return (w, l, right, gate, left)

    def mirrored(half, centre=()):
        return list(half) + list(centre) + [flipped(finger) for finger in reversed(half)]

    tail_a = (2, 4, "VSS", "VBN", "sp")
    tail_b = (2, 4, "VSS", "VBN", "sn")
    tail_dummy = dummy(2, 4, "VSS")
    tails_lower = [tail_dummy, tail_a, tail_b, tail_a, flipped(tail_b), flipped(tail_a), flipped(tail_b), tail_dummy]
    tails_upper = [tail_dummy, tail_b, tail_a, tail_b, flipped(tail_a), flipped(tail_b), flipped(tail_a), tail_dummy]
    pair = mirrored([dummy(4, 2, "VSS"), (4, 2, "sp", "INP", "dp"), (4, 2, "sn", "INN", "dn")],
                    [(2, 8, "sp", "VTUNE", "sn")])
    sense = [dummy(8, 2, "VSS"), (2, 4, "VSS", "VBN", "cs1"), (8, 2, "sense_load", "SENSEP", "cs1"),
             (8, 2, "ctrl", "VCM", "cs1"), (8, 2, "cs2", "VCM", "ctrl"), (8, 2, "cs2", "SENSEN", "sense_load"),
             (2, 4, "cs2", "VBN", "VSS"), dummy(8, 2, "VSS")]
    cascode_a = (10, 2, "dp", "VBCN", "OUTN")
    cascode_b = (10, 2, "dn", "VBCN", "OUTP")
    cascodes = mirrored([dummy(10, 2, "VSS")] + [cascode_a, cascode_b] * 3)

    load_cascode_a = (5, 1, "cp", "VBCP", "OUTN")
    load_cascode_b = (5, 1, "cn", "VBCP", "OUTP")
    load_cascodes = [dummy(5, 1, "VDD"), load_cascode_a, load_cascode_b,
                     (2, 1, "ctrl_source", "VBCP", "ctrl"), (2, 1, "sense_load", "VBCP", "sense_source"),
                     flipped(load_cascode_b), flipped(load_cascode_a), dummy(5, 1, "VDD")]
    loads = ([dummy(2, 2, "VDD")] + [(2, 2, "VDD", "VBP", "cp")] * 5
             + [(2, 2, "VDD", "ctrl", "cp"), (2, 2, "VDD", "ctrl", "ctrl_source"),
                (2, 2, "sense_source", "sense_load", "VDD"), (2, 2, "cn", "ctrl", "VDD")]
             + [(2, 2, "cn", "VBP", "VDD")] * 5 + [dummy(2, 2, "VDD")])

    nmos_rows = [tails_lower, tails_upper, pair, sense, cascodes]
    pmos_rows = [load_cascodes, loads]
    widest = max(sum(l + 2 * DIFFUSION_END + FINGER_GAP for _, l, _, _, _ in row) for row in nmos_rows + pmos_rows)
    inner = widest / 2 + 1.0

    # spines
    # Nets that reach more than one channel run on Metal3 at the sides, the
    # first side's nets on the left and the second side's on the right. The
    # tail bias runs outside VSS, away from every signal.
    left = ["sp", "dp", "OUTN", "cp", "ctrl", "ctrl_source", "VSS", "VBN"]
    right = ["sn", "dn", "OUTP", "cn", "sense_load", "sense_source", "VDD"]
    spine_x = {net: -inner - index * SPINE_PITCH for index, net in enumerate(left)}
    spine_x.update({net: inner + index * SPINE_PITCH for index, net in enumerate(right)})
    edge_left = -inner - len(left) * SPINE_PITCH - 0.2
    edge_right = inner + len(right) * SPINE_PITCH - 0.2

    # rows and ties
    channels = []
    ties = {"VSS": [], "VDD": []}
    y = 0.0
    for row in nmos_rows:
        centre, y = draw_tie(cell, kit, "ptap1", spine_x["VSS"] - 0.45, inner - 0.5, y)
        ties["VSS"].append(centre)
        row_channels, y = draw_row(cell, kit, row, y + 0.5, "nmos", "VSS")
        channels += row_channels
        y += 0.6
    centre, y = draw_tie(cell, kit, "ptap1", spine_x["VSS"] - 0.45, inner - 0.5, y)
    ties["VSS"].append(centre)

    # n-well
    well_bottom = y + 1.5
    y = well_bottom + 0.6
    centre, y = draw_tie(cell, kit, "ntap1", -inner + 0.5, spine_x["VDD"] + 0.6, y)
    ties["VDD"].append(centre)
    for row in pmos_rows:
        row_channels, y = draw_row(cell, kit, row, y + 0.5, "pmos", "VDD")
        channels += row_channels
        y += 0.6
    centre, y = draw_tie(cell, kit, "ntap1", -inner + 0.5, spine_x["VDD"] + 0.6, y)
    ties["VDD"].append(centre)
    rectangle(cell, "NWell", -inner + 0.2, well_bottom, spine_x["VDD"] + 0.9, y + 0.6)

    # track ends
    # A net that reaches more than one channel ends on its spine, a port of
    # one channel at the cell's side, and an inner net of one channel at its
    # last tap.
    ports = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "SENSEP", "SENSEN", "VTUNE", "VCM", "VBN", "VBCN", "VBCP", "VBP"]
    left_ports = {"INP", "SENSEP", "VTUNE", "VCM", "VBCN"}
    reach = {}
    for channel in channels:
        for net in channel.nets:
            reach.setdefault(net, []).append(channel)
    ends = {}
    for net, held in reach.items():
        if len(held) > 1 or net in ties:
            if net not in spine_x:
                raise ValueError(f"net {net} reaches {len(held)} channels and has no spine")
            ends[net] = spine_x[net]
        elif net in ports:
            ends[net] = edge_left if net in left_ports else edge_right

    # track spans
    # The two nets of a matched pair span the same length in each channel,
    # and the shield tracks span all of it.
    spans = {}
    for channel in channels:
        for net in channel.nets:
            xs = channel.taps[net] + ([ends[net]] if net in ends else [])
            spans[channel, net] = (min(xs), max(xs))
        for first, second in PAIRS:
            if first in channel.y and second in channel.y:
                (a1, a2), (b1, b2) = spans[channel, first], spans[channel, second]
                spans[channel, first] = spans[channel, second] = (min(a1, b1), max(a2, b2))
        whole = [x for net in channel.nets for x in spans[channel, net]]
        spans[channel, None] = (min(whole), max(whole))

    # tracks
    labelled = set()
    spine_ys = {}
    for channel in channels:
        tracks = [(net, channel.y[net], spans[channel, net]) for net in channel.nets]
        tracks += [(channel.shield, y, spans[channel, None]) for y in channel.shields]
        for net, y, (x1, x2) in tracks:
            rectangle(cell, "Metal2", x1 - 0.25, y - TRACK_WIDTH / 2, x2 + 0.25, y + TRACK_WIDTH / 2)
            if net in spine_x and net in ends:
                via2(cell, ends[net], y)
                spine_ys.setdefault(net, []).append(y)
            elif net in ends and net not in labelled:
                start = ends[net] - 0.25 if net in left_ports else ends[net] - 0.5
                label(cell, "Metal2", net, start, y - 0.15, start + 0.75, y + 0.15)
                labelled.add(net)

    # spines
    for net, ys in spine_ys.items():
        x = spine_x[net]
        for tie in ties.get(net, []):
            # a lone via pad is under the Metal2 minimum area (M2.d)
            via1(cell, x, tie)
            via2(cell, x, tie)
            rectangle(cell, "Metal2", x - 0.3, tie - 0.15, x + 0.3, tie + 0.15)
            ys.append(tie)
        rectangle(cell, "Metal3", x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15)
        if net in ports:
            top = max(ys) + 0.15
            label(cell, "Metal3", net, x - 0.15, top - 1.0, x + 0.15, top)
            labelled.add(net)

    missing = [port for port in ports if port not in labelled]
    if missing:
        raise ValueError(f"ports without a label: {' '.join(missing)}")
    return cell

# slave capacitor arrays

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


def grid_rectangle(top, layer, x1, y1, x2, y2):
    """A box on the kit's 5 nm grid."""
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    layout = top.layout()
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def top_via(top, x, y):
    """One TopVia1 centred on the grid point nearest to x, y."""
    x, y = snap(x), snap(y)
    grid_rectangle(top, "TopVia1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def strap_label(top, layer, x1, y1, x2, y2, text):
    """A port: pin shape and its text on the pin layer."""
    grid_rectangle(top, f"{layer}.pin", x1, y1, x2, y2)
    layout = top.layout()
    top.shapes(layout.layer(*LAYERS[f"{layer}.pin"])).insert(db.DText(text, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def stack(top, x1, y1, x2, y2):
    """Metal5 under TopMetal1, joined by a row of TopVia1 along the long side."""
    grid_rectangle(top, "Metal5", x1, y1, x2, y2)
    grid_rectangle(top, "TopMetal1", x1, y1, x2, y2)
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
            top_via(top, centre, middle)
        else:
            top_via(top, middle, centre)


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
    strap through one TopVia1. A grounded unit at a row end tabs its top
    plate to its own side's strap and joins its bottom plate sideways to
    the end dummy's, whose tab runs on to the VSS ring. The other side's
    strap stops short of that unit.
    """
    unit = capacitors.ARRAYS[name]["unit"]
    sites = capacitors.sites(name)
    columns = len(sites)
    top = layout.create_cell(name)
    cmim = device(layout, "cmim", w=f"{unit:g}u", l=f"{unit:g}u")
    pitch = unit + GAP
    tab = BUS / 2
    lift = unit + 2 * SIDE + BUS

    # straps
    # Each strap spans the units that reach it.
    def span(skip):
        used = [column for column, which in sites if which != skip]
        return min(used) * pitch + unit / 2 - tab, max(used) * pitch + unit / 2 + tab

    p_first, p_last = span("N")
    n_first, n_last = span("P")
    p_strap = (p_first, unit + SIDE, p_last, unit + SIDE + BUS)
    n_strap = (n_first, -SIDE - BUS, n_last, -SIDE)
    grid_rectangle(top, "TopMetal1", *p_strap)
    grid_rectangle(top, "TopMetal1", *n_strap)

    # active row
    for column, which in sites:
        x = column * pitch
        middle = x + unit / 2
        place(top, cmim, x, 0)
        if which == "A":
            grid_rectangle(top, "TopMetal1", middle - tab, unit - 1.0, middle + tab, p_strap[3])
            grid_rectangle(top, "Metal5", middle - tab, n_strap[1], middle + tab, 0)
            top_via(top, middle, -SIDE - tab)
        elif which == "B":
            grid_rectangle(top, "TopMetal1", middle - tab, n_strap[1], middle + tab, 1.0)
            grid_rectangle(top, "Metal5", middle - tab, unit, middle + tab, p_strap[3])
            top_via(top, middle, unit + SIDE + tab)
        elif which == "P":
            grid_rectangle(top, "TopMetal1", middle - tab, unit - 1.0, middle + tab, p_strap[3])
        else:
            grid_rectangle(top, "TopMetal1", middle - tab, n_strap[1], middle + tab, 1.0)

        # grounded bottom plate to the end dummy
        if which in "PN":
            edge, reach = (x, x - GAP) if column == 0 else (x + unit, x + unit + GAP)
            grid_rectangle(top, "Metal5", reach, unit / 2 - tab, edge, unit / 2 + tab)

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
            grid_rectangle(top, "TopMetal1", reach, middle - tab, plate, middle + tab)
            grid_rectangle(top, "Metal5", reach, middle - tab, bottom, middle + tab)
        else:
            middle = x + unit / 2
            if row < 0:
                reach, plate, bottom = y - RING_SIDE - tab, y + 1.0, y
            else:
                reach, plate, bottom = y + unit + RING_SIDE + tab, y + unit - 1.0, y + unit
            grid_rectangle(top, "TopMetal1", middle - tab, reach, middle + tab, plate)
            grid_rectangle(top, "Metal5", middle - tab, reach, middle + tab, bottom)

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
    strap_label(top, "TopMetal1", p_strap[0], p_strap[1], p_strap[0] + BUS, p_strap[3], "P")
    strap_label(top, "TopMetal1", n_strap[0], n_strap[1], n_strap[0] + BUS, n_strap[3], "N")
    strap_label(top, "TopMetal1", west, south, west + BUS, south + BUS, "VSS")

    top.flatten(True)
    return top


DRAWERS = {"ota": draw_ota}
DRAWERS.update({name: functools.partial(draw_capacitor, name=name) for name in capacitors.ARRAYS})


def write_picture(path, gds, box):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()

    # labels stand out of the cell's box
    frame = box.enlarged(9.0, 2.0)
    view.zoom_box(frame)
    height = 600
    width = int(round(height * frame.width() / frame.height()))
    view.save_image(path, width, height)


def main():
    parser = argparse.ArgumentParser(description="Draw MEGAF's leaf cells with the kit's PCells.")
    parser.add_argument("cells", nargs="*", help=f"cells to draw, of {' '.join(sorted(DRAWERS))} (default: all)")
    parser.add_argument("--out", default="build/layout", help="folder for the GDS files")
    parser.add_argument("--png", action="store_true", help="also write doc/figures/layout_CELL.png")
    args = parser.parse_args()

    unknown = [name for name in args.cells if name not in DRAWERS]
    if unknown:
        parser.error(f"no drawing for {' '.join(unknown)}")

    os.makedirs(args.out, exist_ok=True)
    for name in args.cells or sorted(DRAWERS):
        layout = db.Layout()
        layout.dbu = 0.001
        top = DRAWERS[name](layout)
        gds = os.path.join(args.out, f"{name}.gds")
        layout.write(gds)
        box = top.dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um, {gds}")
        if args.png:
            os.makedirs(os.path.join("doc", "figures"), exist_ok=True)
            write_picture(os.path.join("doc", "figures", f"layout_{name}.png"), gds, box)


if __name__ == "__main__":
    main()
