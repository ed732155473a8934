# gm1 DDCCTA (spice/ddccta.spice)

import math
import os
import sys

import klayout.db as db

import kit
from kit import snap

VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)

STRIP = 0.29
ENDCAP = 0.15
PAD = 0.365
LEVEL = 0.5
TAP = 0.29
TRACK = 0.37
SPINE = 0.4
LEFT = 2.0
WELL_INSET = 1.09

# Short spines between the cascode and output rows, and up to the header
SOURCE_SPINES = {"xc": (21.0, 36.0, 45.0), "zc": (22.0, 37.0, 46.0)}
GATE_LINE_SPINE = 41.5
SUPPLY_SPINES = (7.5, 14.5, 20.0)

# Implant, threshold and poly-contact layers are merged at the end, so that
# neighbouring islands never leave a gap under the minimum spacing.
MERGED = {kit.NSDM: 0.19, kit.PSDM: 0.19, kit.LVTN: 0.19, kit.NPC: 0.135}


class Sheet:
    def __init__(self, cell):
        self.cell = cell
        self.merged = {layer: db.Region() for layer in MERGED}

    def box(self, layer, x1, y1, x2, y2):
        kit.rect(self.cell, layer, snap(x1), snap(y1), snap(x2), snap(y2))

    def merge(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
        self.merged[layer].insert(db.Box.from_dbox(box * (1 / self.cell.layout().dbu)))

    def finish(self):
        layout = self.cell.layout()
        for layer, grow in MERGED.items():
            step = round(grow / layout.dbu)
            region = self.merged[layer].merged().sized(step).sized(-step)
            self.cell.shapes(layout.layer(*layer)).insert(region)


def column(start, length, size, space, margin):
    """Positions of square cuts centred in a span."""
    pitch = size + space
    count = max(1, math.floor((length - 2 * margin - size) / pitch + 1e-9) + 1)
    offset = math.floor((length - (count - 1) * pitch - size) / 2 / kit.GRID + 1e-6) * kit.GRID
    return [snap(start + offset + index * pitch) for index in range(count)]


class Strip:
    def __init__(self, x, net, y1, y2):
        self.x = x
        self.net = net
        self.y1 = y1
        self.y2 = y2
        self.centre = snap(x + STRIP / 2)


def diffusion_strip(sheet, x, y1, y2, net):
    cuts = column(y1, y2 - y1, kit.LICON_SIZE, kit.LICON_SPACE, 0.06)
    for y in cuts:
        sheet.box(kit.LICON, x + 0.06, y, x + 0.23, y + kit.LICON_SIZE)
    low = cuts[0] - 0.08
    high = cuts[-1] + kit.LICON_SIZE + 0.08
    sheet.box(kit.LI, x + 0.06, low, x + 0.23, high)
    for y in column(low, high - low, kit.MCON_SIZE, kit.MCON_SPACE, 0.03):
        sheet.box(kit.MCON, x + 0.06, y, x + 0.23, y + kit.MCON_SIZE)
    sheet.box(kit.MET1, x, low, x + STRIP, high)
    return Strip(x, net, low, high)


def gate_contact(sheet, x, y, metal=True):
    half = kit.LICON_SIZE / 2
    sheet.box(kit.LICON, x - half, y - half, x + half, y + half)
    sheet.box(kit.LI, x - 0.175, y - half, x + 0.175, y + half)
    if metal:
        sheet.box(kit.MCON, x - half, y - half, x + half, y + half)
    sheet.merge(kit.NPC, x - half - 0.1, y - half - 0.1, x + half + 0.1, y + half + 0.1)


class Island:
    """Fingers on one diffusion: strips[0], gates[0], strips[1], ... strips[-1].

    Every gate net has a side (1 above the diffusion, -1 below) and a level,
    and its contacts are joined by a met1 bar there. A gate net of None is a
    dummy, tied in li to the strip outside it.
    """

    def __init__(self, sheet, x, y, width, strips, gates, sides, pmos, lvt=False, dummy_side=1):
        self.x = x
        self.strips = []
        self.bars = {}
        top = y + width
        cursor = x
        lefts = []
        for index, net in enumerate(strips):
            self.strips.append(diffusion_strip(sheet, cursor, y, top, net))
            cursor = snap(cursor + STRIP)
            if index < len(gates):
                lefts.append(cursor)
                cursor = snap(cursor + gates[index][1])
        self.right = cursor

        sheet.box(kit.DIFF, x, y, self.right, top)
        grow = kit.IMPLANT_ENCLOSE
        sheet.merge(kit.PSDM if pmos else kit.NSDM, x - grow, y - grow, self.right + grow, top + grow)
        if lvt:
            grow = kit.LVTN_ENCLOSE_GATE
            sheet.merge(kit.LVTN, x - grow, y - grow, self.right + grow, top + grow)

        contacts = {}
        for index, (net, length) in enumerate(gates):
            left = lefts[index]
            centre = snap(left + length / 2)
            side, level = (dummy_side, 0) if net is None else sides[net]
            if side < 0:
                pad = snap(y - PAD - level * LEVEL)
                sheet.box(kit.POLY, left, pad - 0.185, left + length, top + ENDCAP)
            else:
                pad = snap(top + PAD + level * LEVEL)
                sheet.box(kit.POLY, left, y - ENDCAP, left + length, pad + 0.185)
            gate_contact(sheet, centre, pad, metal=net is not None)
            if net is None:
                outer = self.strips[index + 1 if index > 0 else 0]
                edge = outer.y2 if side > 0 else outer.y1
                sheet.box(kit.LI, outer.x + 0.06, edge, outer.x + 0.23, pad)
                sheet.box(kit.LI, min(outer.x + 0.06, centre - 0.175), pad - 0.085,
                          max(outer.x + 0.23, centre + 0.175), pad + 0.085)
            else:
                contacts.setdefault(net, []).append((centre, pad))

        for net, points in contacts.items():
            pad = points[0][1]
            x1 = snap(min(point[0] for point in points) - 0.175)
            x2 = snap(max(point[0] for point in points) + 0.175)
            sheet.box(kit.MET1, x1, pad - 0.145, x2, pad + 0.145)
            self.bars[net] = (x1, x2, pad)

    def net(self, name):
        return [strip for strip in self.strips if strip.net == name]


def chain(*items):
    """Alternating strip nets and (gate net, length) pairs, strips first and last."""
    return list(items[0::2]), list(items[1::2])


def repeat(pattern, unit):
    items = []
    for name in pattern:
        items += unit(name)
    return items


# Cuts between metals, with pads as tall as a track

def via1(sheet, x, y, pad1=True):
    half = kit.VIA1_SIZE / 2
    sheet.box(kit.VIA1, x - half, y - half, x + half, y + half)
    if pad1:
        sheet.box(kit.MET1, x - 0.145, y - 0.185, x + 0.145, y + 0.185)
    sheet.box(kit.MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)


def via2(sheet, x, y):
    sheet.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    sheet.box(kit.MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    sheet.box(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via3(sheet, x, y):
    sheet.box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    sheet.box(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    sheet.box(MET4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def bar_drop(sheet, bar, x):
    """Stacked via1 and via2 on a gate bar, under a spine at x."""
    via1(sheet, x, bar[2])
    via2(sheet, x, bar[2])


def widen(sheet, bar, x1=None, x2=None):
    x1 = bar[0] if x1 is None else min(bar[0], x1)
    x2 = bar[1] if x2 is None else max(bar[1], x2)
    sheet.box(kit.MET1, x1, bar[2] - 0.145, x2, bar[2] + 0.145)


def spine(sheet, x, y1, y2):
    sheet.box(MET3, x - SPINE / 2, min(y1, y2) - 0.2, x + SPINE / 2, max(y1, y2) + 0.2)


def tracks(sheet, parts, levels, reach_to=None):
    """Run every strip's met1 to its net's met2 track, then draw the tracks.

    reach_to stretches a track to the given places, where spines or a ring land.
    """
    spans = {}
    for part in parts:
        for strip in part.strips:
            if strip.net not in levels:
                continue
            y = levels[strip.net]
            sheet.box(kit.MET1, strip.x, min(strip.y1, y - 0.185), strip.x + STRIP,
                      max(strip.y2, y + 0.185))
            via1(sheet, strip.centre, y, pad1=False)
            low, high = spans.get(strip.net, (strip.centre, strip.centre))
            spans[strip.net] = (min(low, strip.centre), max(high, strip.centre))
    for net, places in (reach_to or {}).items():
        low, high = spans[net]
        spans[net] = (min(low, *places), max(high, *places))
    for net, (low, high) in spans.items():
        y = levels[net]
        sheet.box(kit.MET2, low - 0.185, y - TRACK / 2, high + 0.185, y + TRACK / 2)


def tap_strip(sheet, x1, y1, x2, y2, ntap):
    sheet.box(kit.TAP, x1, y1, x2, y2)
    grow = kit.IMPLANT_ENCLOSE
    sheet.merge(kit.NSDM if ntap else kit.PSDM, x1 - grow, y1 - grow, x2 + grow, y2 + grow)
    if x2 - x1 > y2 - y1:
        for x in column(x1, x2 - x1, kit.LICON_SIZE, kit.LICON_SPACE, 0.12):
            sheet.box(kit.LICON, x, y1 + 0.06, x + 0.17, y1 + 0.23)
        for x in column(x1, x2 - x1, kit.MCON_SIZE, kit.MCON_SPACE, 0.15):
            sheet.box(kit.MCON, x, y1 + 0.06, x + 0.17, y1 + 0.23)
    else:
        for y in column(y1, y2 - y1, kit.LICON_SIZE, kit.LICON_SPACE, 0.12):
            sheet.box(kit.LICON, x1 + 0.06, y, x1 + 0.23, y + 0.17)
        for y in column(y1, y2 - y1, kit.MCON_SIZE, kit.MCON_SPACE, 0.15):
            sheet.box(kit.MCON, x1 + 0.06, y, x1 + 0.23, y + 0.17)
    sheet.box(kit.LI, x1, y1, x2, y2)
    sheet.box(kit.MET1, x1, y1, x2, y2)


def label(sheet, layer, text, x, y):
    kit.label(sheet.cell, layer, text, snap(x - 0.15), snap(y - 0.1), snap(x + 0.15), snap(y + 0.1))


def draw(sheet):
    dummy = (None, 1.0)
    nbias = ("nbias", 1.0)

    # Lower N row, aligned at its top: sleep pull-down, input pairs, TA, pair tails
    nbot_top = 5.8
    sleep_n = Island(sheet, LEFT, nbot_top - 1, 1, *chain("sleep", ("pdb", 0.5), "vss"),
                     {"pdb": (1, 0)}, pmos=False)

    def dummy_n(x, width, lvt=True):
        return Island(sheet, x, nbot_top - width, width, *chain("vss", dummy, "vss"), {},
                      pmos=False, lvt=lvt)

    pair_dummies = [dummy_n(sleep_n.right + 1.0, 1)]
    pairs = Island(sheet, pair_dummies[0].right + 0.4, nbot_top - 1, 1, *chain(
        "na", ("y1", 1), "sa", ("y2", 1), "d", ("xs", 1), "sb", ("y3", 1), "na",
        ("y3", 1), "sb", ("xs", 1), "d", ("y2", 1), "sa", ("y1", 1), "na"),
        {"y3": (1, 0), "xs": (1, 1), "y2": (1, 2), "y1": (1, 3)}, pmos=False, lvt=True)
    pair_dummies.append(dummy_n(pairs.right + 0.4, 1))

    ta_dummies = [dummy_n(pair_dummies[1].right + 0.8, 1.5)]
    ta = Island(sheet, ta_dummies[0].right + 0.4, nbot_top - 1.5, 1.5, *chain(
        "td", ("ref", 1), "tail", ("z", 1), "o", ("z", 1), "tail", ("ref", 1), "td"),
        {"z": (1, 0), "ref": (1, 1)}, pmos=False, lvt=True)
    ta_dummies.append(dummy_n(ta.right + 0.4, 1.5))

    sink = Island(sheet, ta_dummies[1].right + 1.0, nbot_top - 1, 1, *chain("pcas", nbias, "vss"),
                  {"nbias": (1, 0)}, pmos=False)

    # The tails use 4 um fingers, exact copies of the bias unit, so that they sit
    # in the unit's model bin.
    tail_dummies = [dummy_n(sink.right + 0.4, 4, lvt=False)]
    tails = Island(sheet, tail_dummies[0].right + 0.4, nbot_top - 4, 4,
                   *chain("sa", nbias, "vss", nbias, "sb", nbias, "vss", nbias, "sa"),
                   {"nbias": (1, 0)}, pmos=False)
    tail_dummies.append(dummy_n(tails.right + 0.4, 4, lvt=False))

    # Upper N row: buffers and cascoded sinks, each stacked on its own fingers
    ntop_y = nbot_top + 2.9
    ntop_width = 4.0

    def stack(name):
        if name in "XZ":
            middle, out = ("xs_n", "x") if name == "X" else ("zs_n", "z")
            return [nbias, middle, ("ref", 0.5), out, ("ref", 0.5), middle, nbias, "vss"]
        node, out = ("cb_a", "na") if name == "A" else ("cb_d", "d")
        return [nbias, node, ("ref", 0.5), out, ("ref", 0.5), node, ("ref", 0.5), out,
                ("ref", 0.5), node, nbias, "vss"]

    ntop = Island(sheet, LEFT, ntop_y, ntop_width,
                  *chain("vss", dummy, "vss", *repeat("ADXZZXXZZX", stack), dummy, "vss"),
                  {"nbias": (-1, 0), "ref": (1, 0)}, pmos=False, dummy_side=-1)

    # Substrate strip under the well edge, then the well and its bottom tap
    mid_tap = ntop_y + ntop_width + 0.85
    well_bottom = mid_tap + TAP + 0.5
    well_tap = well_bottom + 0.3

    # Cascode row, X and Z interleaved in islands of their own sources
    pbot_y = well_tap + TAP + 0.72
    pbot_width = 20.0
    cascode = ("pcas", 0.75)

    def dummy_p(x):
        return Island(sheet, x, pbot_y, pbot_width, *chain("vdd", dummy, "vdd"), {}, pmos=True,
                      lvt=True)

    pbot_dummies = [dummy_p(LEFT)]
    x = pbot_dummies[0].right + 0.4
    cascodes = []
    for group in ("X", "ZZ", "XX", "ZZ", "XX", "ZZ", "XX", "ZZ", "XX", "ZZ", "X"):
        source, drain = ("xc", "x") if group[0] == "X" else ("zc", "z")
        items = [source]
        for _ in group:
            items += [cascode, drain, cascode, source]
        cascodes.append(Island(sheet, x, pbot_y, pbot_width, *chain(*items), {"pcas": (-1, 0)},
                               pmos=True, lvt=True))
        x = cascodes[-1].right + 0.4
    pbot_dummies.append(dummy_p(x))
    pbot_top = pbot_y + pbot_width
    inner_tap = pbot_top + 0.7
    for part in pbot_dummies:
        for strip in part.strips:
            sheet.box(kit.LI, strip.x + 0.06, strip.y2, strip.x + 0.23, inner_tap + 0.1)

    # Mirror and output row on one diffusion, sources on vddi
    pmid_y = inner_tap + TAP + 0.75
    pmid_width = 8.75
    mirror = ("d", 0.75)
    output = ("na", 0.75)

    def branch(name):
        drain, gate = {"P": ("d", mirror), "N": ("na", mirror),
                       "X": ("xc", output), "Z": ("zc", output)}[name]
        return [gate, drain, gate, "vddi"]

    pmid = Island(sheet, LEFT, pmid_y, pmid_width,
                  *chain("vddi", (None, 0.75), "vddi", *repeat("PNNPPNNP" + "XZZX" * 4, branch),
                         (None, 0.75), "vddi"),
                  {"d": (-1, 0), "na": (-1, 0)}, pmos=True, lvt=True, dummy_side=-1)
    pmid_top = pmid_y + pmid_width

    # Header row, aligned at its bottom
    ptop_y = pmid_top + 1.5
    header_width = 10.0
    sleep_p = Island(sheet, LEFT, ptop_y, 1, *chain("sleep", ("pdb", 0.5), "vdd"),
                     {"pdb": (-1, 0)}, pmos=True)
    na_off = Island(sheet, LEFT + 1.9, ptop_y, 1, *chain("vddi", ("pdb", 0.5), "na"),
                    {"pdb": (-1, 0)}, pmos=True)
    switch = ("sleep", 0.5)
    header = Island(sheet, na_off.right + 1.0, ptop_y, header_width,
                    *chain("vdd", (None, 0.5), "vdd",
                           *repeat("H" * 8, lambda _: [switch, "vddi", switch, "vdd"]),
                           (None, 0.5), "vdd"),
                    {"sleep": (-1, 1)}, pmos=True, dummy_side=-1)
    copy = ("pcas", 0.75)
    r1 = Island(sheet, header.right + 1.2, ptop_y, 0.7, *chain("vddi", copy, "r"),
                {"pcas": (-1, 0)}, pmos=True, lvt=True)
    r2 = Island(sheet, r1.right + 0.4, ptop_y, 6.25, *chain("r", copy, "pcas", copy, "r"),
                {"pcas": (-1, 0)}, pmos=True, lvt=True)
    load = ("td", 1.0)
    ta_load = Island(sheet, r2.right + 0.4, ptop_y, 4, *chain("td", load, "vddi", load, "o"),
                     {"td": (-1, 0)}, pmos=True, lvt=True)
    ptop_top = ptop_y + header_width

    # Vertical met3 spines, one for each net that joins rows
    spines = {
        "sleep": sleep_n.strips[0].centre,
        "pdb": snap(sleep_p.right + 0.37),
        "na": na_off.net("na")[0].centre,
        "d": ntop.net("d")[0].centre,
        "ref": snap(ta.x + STRIP + 0.5),
        "z": ta.net("o")[0].centre,
        "td": ta_load.net("td")[0].centre,
        "o": ta_load.net("o")[0].centre,
        "pcas": sink.net("pcas")[0].centre,
    }

    # Cc beside the header, clear of the pcas spine; top plate cb_a on met4
    mim_x = snap(spines["pcas"] + 2.3)
    mim_y = ptop_y + 0.5
    mim_side = 19.0
    spines["x"] = snap(mim_x + 0.7)
    sheet.box(CAPM, mim_x, mim_y, mim_x + mim_side, mim_y + mim_side)
    sheet.box(MET3, mim_x - 0.3, mim_y - 0.3, mim_x + mim_side + 0.3, mim_y + mim_side + 0.3)
    sheet.box(MET4, mim_x + 0.3, mim_y + 0.3, mim_x + mim_side - 0.3, mim_y + mim_side - 0.3)
    for x in column(mim_x, mim_side, 0.2, 0.2, 0.5):
        for y in column(mim_y, mim_side, 0.2, 0.2, 0.5):
            sheet.box(VIA3, x, y, x + 0.2, y + 0.2)

    # Substrate ring, n-well and its ring
    right = snap(max(part.right for part in [tails, ntop, pmid, pbot_dummies[1], ta_load]) + 2.0)
    right = max(right, snap(mim_x + mim_side + 1.5))
    top_tap = ptop_top + 0.6
    well_top = top_tap + TAP + 0.3
    height = snap(max(well_top + 0.5 + TAP, mim_y + mim_side + 1.0))
    tap_strip(sheet, 0, 0, right, TAP, ntap=False)
    tap_strip(sheet, 0, height - TAP, right, height, ntap=False)
    tap_strip(sheet, 0, TAP, TAP, height - TAP, ntap=False)
    tap_strip(sheet, right - TAP, TAP, right, height - TAP, ntap=False)
    tap_strip(sheet, TAP, mid_tap, right - TAP, mid_tap + TAP, ntap=False)
    sheet.box(kit.NWELL, 0.79, well_bottom, right - 0.79, well_top)
    inset = WELL_INSET
    tap_strip(sheet, inset, well_tap, right - inset, well_tap + TAP, ntap=True)
    tap_strip(sheet, inset, top_tap, right - inset, top_tap + TAP, ntap=True)
    tap_strip(sheet, inset, well_tap + TAP, inset + TAP, top_tap, ntap=True)
    tap_strip(sheet, right - inset - TAP, well_tap + TAP, right - inset, top_tap, ntap=True)
    tap_strip(sheet, inset + TAP, inner_tap, right - inset - TAP, inner_tap + TAP, ntap=True)

    # Lower N row: tracks below it, vss strips straight down to the ring
    below = {index: snap(nbot_top - 2.45 - 0.6 * index) for index in range(5)}
    for part in [sleep_n, sink, tails, ta] + pair_dummies + ta_dummies + tail_dummies:
        for strip in part.net("vss"):
            sheet.box(kit.MET1, strip.x, 0.1, strip.x + STRIP, strip.y2)
    lower = {"sleep": below[0], "pcas": below[0], "na": below[0], "td": below[0],
             "d": below[1], "o": below[1], "sa": below[2], "sb": below[3], "tail": below[4]}
    tracks(sheet, (sleep_n, sink, tails, ta, pairs), lower,
           {"na": [spines["na"]], "o": [spines["o"]]})
    for net in ("sleep", "na", "td", "o", "pcas", "d"):
        via2(sheet, spines[net], lower[net])

    widen(sheet, sleep_n.bars["pdb"], x2=spines["pdb"] + 0.2)
    bar_drop(sheet, sleep_n.bars["pdb"], spines["pdb"])
    bar_drop(sheet, ta.bars["ref"], spines["ref"])
    bar_drop(sheet, ta.bars["z"], spines["z"])
    widen(sheet, sink.bars["nbias"], x2=tails.bars["nbias"][1])
    link = snap(sum(tails.bars["nbias"][:2]) / 2)
    sheet.box(kit.MET1, link - 0.145, sink.bars["nbias"][2], link + 0.145, ntop.bars["nbias"][2])

    # Upper N row: tracks over the fingers, vss out to the ring
    over = {index: snap(ntop_y + 0.45 + 0.7 * index) for index in range(5)}
    upper = {"vss": over[0], "cb_a": over[1], "cb_d": over[1], "xs_n": over[1],
             "na": over[2], "d": over[2], "zs_n": over[2], "x": over[3], "z": over[4]}
    tracks(sheet, [ntop], upper, {"na": [spines["na"]]})
    sheet.box(kit.MET2, 0, over[0] - TRACK / 2, right, over[0] + TRACK / 2)
    half = kit.VIA1_SIZE / 2
    for x in (TAP / 2, right - TAP / 2):
        sheet.box(kit.VIA1, x - half, over[0] - half, x + half, over[0] + half)
    for net in ("na", "d", "x", "z"):
        via2(sheet, spines[net], upper[net])
    bar_drop(sheet, ntop.bars["ref"], spines["ref"])

    # cb_a up to the top plate on met4
    cb = snap(ntop.net("cb_a")[1].centre + 0.6)
    via2(sheet, cb, over[1])
    via3(sheet, cb, over[1])
    turn = snap(mim_y + mim_side / 2)
    sheet.box(MET4, cb - 0.25, over[1] - 0.25, cb + 0.25, turn + 0.25)
    sheet.box(MET4, cb - 0.25, turn - 0.25, mim_x + 1.0, turn + 0.25)

    # Cascode row
    first, last = cascodes[0].bars["pcas"], cascodes[-1].bars["pcas"]
    widen(sheet, first, x2=last[1])
    bar_drop(sheet, first, spines["pcas"])
    cascode_level = {"x": pbot_y + 0.6, "z": pbot_y + 1.3, "xc": pbot_top - 1.3,
                     "zc": pbot_top - 0.6}
    tracks(sheet, cascodes, cascode_level)
    for net in ("x", "z"):
        via2(sheet, spines[net], cascode_level[net])

    # Mirror and output row
    mirror_level = {"xc": pmid_y + 0.5, "zc": pmid_y + 1.2, "vddi": pmid_top - 2.0,
                    "d": pmid_top - 1.3, "na": pmid_top - 0.6}
    vddi_end = pmid.net("vddi")[-1].centre
    tracks(sheet, [pmid], mirror_level, {"na": [spines["na"], vddi_end], "d": [spines["d"]]})
    via2(sheet, spines["na"], mirror_level["na"])
    via2(sheet, spines["d"], mirror_level["d"])
    bar_drop(sheet, pmid.bars["d"], spines["d"])
    for net, places in SOURCE_SPINES.items():
        for x in places:
            via2(sheet, x, cascode_level[net])
            via2(sheet, x, mirror_level[net])
            spine(sheet, x, cascode_level[net], mirror_level[net])
    bar_drop(sheet, pmid.bars["na"], GATE_LINE_SPINE)
    via2(sheet, GATE_LINE_SPINE, mirror_level["na"])
    spine(sheet, GATE_LINE_SPINE, pmid.bars["na"][2], mirror_level["na"])

    # Header row: tracks over the header, small devices reach up to them
    above = {index: snap(ptop_y + 6.9 + 0.7 * index) for index in range(5)}
    header_level = {"vddi": above[0], "vdd": above[1], "sleep": above[2], "r": above[2],
                    "td": above[2], "na": above[3], "pcas": above[3], "o": above[4]}
    tracks(sheet, (sleep_p, na_off, header, r1, r2, ta_load), header_level,
           {"vdd": [inset + TAP / 2], "pcas": [spines["pcas"]]})
    via1(sheet, inset + TAP / 2, above[1])
    for net in ("sleep", "na", "td", "o", "pcas"):
        via2(sheet, spines[net], header_level[net])

    widen(sheet, header.bars["sleep"], x1=spines["sleep"] - 0.2)
    bar_drop(sheet, header.bars["sleep"], spines["sleep"])
    widen(sheet, sleep_p.bars["pdb"], x2=na_off.bars["pdb"][1])
    bar_drop(sheet, sleep_p.bars["pdb"], spines["pdb"])
    widen(sheet, ta_load.bars["td"], x1=spines["td"] - 0.2)
    bar_drop(sheet, ta_load.bars["td"], spines["td"])
    widen(sheet, r1.bars["pcas"], x2=r2.bars["pcas"][1])
    diode = r2.net("pcas")[0].centre
    bar_drop(sheet, r1.bars["pcas"], diode)
    via2(sheet, diode, above[3])
    spine(sheet, diode, r1.bars["pcas"][2], above[3])
    for x in SUPPLY_SPINES:
        via2(sheet, x, mirror_level["vddi"])
        via2(sheet, x, above[0])
        spine(sheet, x, mirror_level["vddi"], above[0])

    # Long spines
    ends = {
        "sleep": (lower["sleep"], header_level["sleep"]),
        "pdb": (sleep_n.bars["pdb"][2], sleep_p.bars["pdb"][2]),
        "na": (lower["na"], header_level["na"]),
        "d": (lower["d"], mirror_level["d"]),
        "ref": (ta.bars["ref"][2], ntop.bars["ref"][2]),
        "z": (ta.bars["z"][2], cascode_level["z"]),
        "td": (lower["td"], header_level["td"]),
        "o": (lower["o"], header_level["o"]),
        "pcas": (lower["pcas"], header_level["pcas"]),
        "x": (upper["x"], mim_y),
    }
    for net, (low, high) in ends.items():
        spine(sheet, spines[net], low, high)

    # Ports
    label(sheet, kit.MET1, "vss", 3.0, TAP / 2)
    label(sheet, kit.MET1, "vdd", 3.0, top_tap + TAP / 2)
    for net, bar in [("pdb", sleep_p.bars["pdb"])] + [(net, pairs.bars[net]) for net in
                                                       ("y1", "y2", "y3", "xs")] + \
            [(net, ntop.bars[net]) for net in ("ref", "nbias")]:
        label(sheet, kit.MET1, net, bar[0] + 0.15, bar[2])
    label(sheet, kit.MET2, "x", ntop.net("x")[0].centre, upper["x"])
    label(sheet, kit.MET2, "z", ntop.net("z")[0].centre, upper["z"])
    label(sheet, kit.MET2, "o", ta.net("o")[0].centre, lower["o"])
    label(sheet, kit.MET2, "tail", ta.net("tail")[0].centre, lower["tail"])

    sheet.box(kit.BOUNDARY, 0, 0, right, height)


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ddccta.gds"
    layout = kit.new_layout()
    cell = layout.create_cell("ddccta")
    sheet = Sheet(cell)
    draw(sheet)
    sheet.finish()
    os.makedirs(os.path.dirname(output), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(output, options)
    box = cell.dbbox()
    print(f"{output}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
