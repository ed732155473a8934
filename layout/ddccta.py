# gm1 DDCCTA (spice/ddccta.spice)
#
# Every matched array ends in dummy fingers on the same diffusion, because a
# finger at a diffusion end shifts its Vth by several mV (8 mV for a 4/1 pair
# half at 0.29 um) and Magic extracts no length-of-diffusion stress.
#
# A dummy repeats the net of the array's end strip and has its gate tied to
# that strip, so it is off and LVS drops it as shorted. Every array therefore
# ends on a source: sa, tail, vss, vddi, or the source of a cascode. Note that
# Magic books such a net's whole diffusion area a second time on one of its
# dummies, so the extracted junctions of sa, tail, cb_a, cb_d, xc, zc, tdm and
# tom are larger than drawn.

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
SUPPLY_TRACK = 0.6
SUPPLIES = ("vdd", "vss", "vddi")
SPINE = 0.4
LEFT = 3.0
DUMMIES = 2

# Supply rings: met1 beside the substrate taps and the well taps
RING_METAL = 1.0
WELL_RING = 1.5
WELL_EDGE = 1.2

# Supply vias, rated in the kit's technology LEF at 90 C (mA a cut). The
# extracted cell draws 0.26 to 0.27 mA over the corners, so each supply via
# array is sized for 0.30 mA and twice that for 125 C:
# 0.60 / 0.29 needs 3 via1 cuts and 0.60 / 0.48 needs 2 via2 cuts. The ring
# ends hold 6 via1 or 4 via2 cuts, the middle vddi spines 2 via2 cuts.
SUPPLY_CURRENT = 0.30
VIA1_RATING = 0.29
VIA2_RATING = 0.48
VIA1_SIZE, VIA1_SPACE, VIA1_MARGIN = 0.15, 0.17, 0.085
VIA2_SIZE, VIA2_SPACE, VIA2_MARGIN = 0.2, 0.2, 0.085

# More vddi spines from the mirror row to the header, clear of the signal spines
VDDI_SPINES = (24.0, 31.0, 45.0, 55.0)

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
    and its contacts are joined by a met1 bar there. The dummies at each end
    repeat the end strip's net, and a poly bar on dummy_side ties their gates
    to the outermost strip.
    """

    def __init__(self, sheet, x, y, width, strips, gates, sides, pmos, lvt=False,
                 dummies=DUMMIES, dummy_length=None, dummy_side=1):
        dummy = (None, dummy_length or gates[0][1])
        strips = [strips[0]] * dummies + list(strips) + [strips[-1]] * dummies
        gates = [dummy] * dummies + list(gates) + [dummy] * dummies
        self.x = x
        self.y = y
        self.top = snap(y + width)
        self.strips = []
        self.bars = {}
        cursor = x
        lefts = []
        for index, net in enumerate(strips):
            self.strips.append(diffusion_strip(sheet, cursor, y, self.top, net))
            cursor = snap(cursor + STRIP)
            if index < len(gates):
                lefts.append(cursor)
                cursor = snap(cursor + gates[index][1])
        self.right = cursor

        top = self.top
        sheet.box(kit.DIFF, x, y, self.right, top)
        grow = kit.IMPLANT_ENCLOSE
        sheet.merge(kit.PSDM if pmos else kit.NSDM, x - grow, y - grow, self.right + grow, top + grow)
        if lvt:
            grow = kit.LVTN_ENCLOSE_GATE
            sheet.merge(kit.LVTN, x - grow, y - grow, self.right + grow, top + grow)

        contacts = {}
        self.gate_x = []
        for index, (net, length) in enumerate(gates):
            left = lefts[index]
            side, level = (dummy_side, 0) if net is None else sides[net]
            pad = self.pad(side, level)
            if side < 0:
                sheet.box(kit.POLY, left, pad - 0.185, left + length, top + ENDCAP)
            else:
                sheet.box(kit.POLY, left, y - ENDCAP, left + length, pad + 0.185)
            centre = snap(left + length / 2)
            self.gate_x.append((net, centre))
            if net is not None:
                gate_contact(sheet, centre, pad)
                contacts.setdefault(net, []).append((centre, pad))

        for net, points in contacts.items():
            pad = points[0][1]
            x1 = snap(min(point[0] for point in points) - 0.175)
            x2 = snap(max(point[0] for point in points) + 0.175)
            sheet.box(kit.MET1, x1, pad - 0.145, x2, pad + 0.145)
            self.bars[net] = (x1, x2, pad)

        # Dummy gates: one poly bar at each end, contacted over the outer strip
        if dummies:
            pad = self.pad(dummy_side, 0)
            ends = ((self.strips[0], lefts[0], lefts[dummies - 1] + dummy[1]),
                    (self.strips[-1], lefts[-dummies], lefts[-1] + dummy[1]))
            for outer, x1, x2 in ends:
                sheet.box(kit.POLY, min(x1, outer.x), pad - 0.185, max(x2, outer.x + STRIP), pad + 0.185)
                gate_contact(sheet, outer.centre, pad, metal=False)
                edge = outer.y2 if dummy_side > 0 else outer.y1
                sheet.box(kit.LI, outer.x + 0.06, min(edge, pad), outer.x + 0.23, max(edge, pad))
            for first, last in ((0, dummies), (-1 - dummies, -1)):
                a, b = self.strips[first], self.strips[last]
                sheet.box(kit.MET1, a.x, a.y1, b.x + STRIP, a.y2)

    def pad(self, side, level):
        if side < 0:
            return snap(self.y - PAD - level * LEVEL)
        return snap(self.top + PAD + level * LEVEL)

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


def drop(sheet, x, y):
    """Stacked via1 and via2 from met1 to a spine at x."""
    via1(sheet, x, y)
    via2(sheet, x, y)


def via_array(sheet, cut, size, space, margin, lower, upper, x1, y1, x2, y2):
    sheet.box(lower, x1, y1, x2, y2)
    sheet.box(upper, x1, y1, x2, y2)
    count = 0
    for x in column(x1, x2 - x1, size, space, margin):
        for y in column(y1, y2 - y1, size, space, margin):
            sheet.box(cut, x, y, x + size, y + size)
            count += 1
    return count


def via1_array(sheet, x1, y1, x2, y2):
    count = via_array(sheet, kit.VIA1, VIA1_SIZE, VIA1_SPACE, VIA1_MARGIN, kit.MET1, kit.MET2, x1, y1, x2, y2)
    assert count * VIA1_RATING >= 2 * SUPPLY_CURRENT
    return count


def via2_array(sheet, x1, y1, x2, y2):
    count = via_array(sheet, VIA2, VIA2_SIZE, VIA2_SPACE, VIA2_MARGIN, kit.MET2, MET3, x1, y1, x2, y2)
    assert count * VIA2_RATING >= 2 * SUPPLY_CURRENT
    return count


def bar_drop(sheet, bar, x):
    """A gate bar stretched to x, and dropped there onto a spine."""
    widen(sheet, bar, x - 0.2, x + 0.2)
    drop(sheet, x, bar[2])


def widen(sheet, bar, x1=None, x2=None):
    x1 = bar[0] if x1 is None else min(bar[0], x1)
    x2 = bar[1] if x2 is None else max(bar[1], x2)
    sheet.box(kit.MET1, x1, bar[2] - 0.145, x2, bar[2] + 0.145)


def spine(sheet, x, y1, y2):
    sheet.box(MET3, x - SPINE / 2, min(y1, y2) - 0.2, x + SPINE / 2, max(y1, y2) + 0.2)


def tracks(sheet, parts, levels, reach_to=None):
    """Run every strip's met1 to its net's met2 track, then draw the tracks.

    reach_to stretches a track to the given places, where spines or straps land.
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
        low, high = spans.get(net, (places[0], places[0]))
        spans[net] = (min(low, *places), max(high, *places))
    for net, (low, high) in spans.items():
        y = levels[net]
        width = SUPPLY_TRACK if net in SUPPLIES else TRACK
        sheet.box(kit.MET2, low - 0.185, y - width / 2, high + 0.185, y + width / 2)
    return spans


def tap_strip(sheet, x1, y1, x2, y2, ntap, metal=None):
    """A tap with li and met1 over it; metal widens the met1 to that box."""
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
    sheet.box(kit.MET1, *(metal or (x1, y1, x2, y2)))


def label(sheet, layer, text, x, y):
    kit.label(sheet.cell, layer, text, snap(x - 0.15), snap(y - 0.1), snap(x + 0.15), snap(y + 0.1))


def levels_over(island, nets, first=0.6, pitch=0.8):
    return {net: snap(island.y + first + pitch * index) for index, net in enumerate(nets)}


def draw(sheet):
    # Lower N row

    # Input pairs in two rows of four, crossed, so that each pair is
    # common-centroid and both devices of a pair sit at the same places in
    # their rows (Ma1 and Ma2 at the row ends, Mb1 and Mb2 inside).
    pair_y = 3.3
    pair_gap = 0.6
    pair_x = 9.0
    half = 1.0
    rows = [
        ("sa", ("y1", half), "na", ("y3", half), "sb", ("xs", half), "d", ("y2", half), "sa"),
        ("sa", ("y2", half), "d", ("xs", half), "sb", ("y3", half), "na", ("y1", half), "sa"),
    ]
    gate_levels = {"xs": 0, "y3": 1, "y2": 2, "y1": 3}
    pair_rows = []
    for index, row in enumerate(rows):
        side = -1 if index == 0 else 1
        y = pair_y if index == 0 else snap(pair_y + 4 + pair_gap)
        pair_rows.append(Island(sheet, pair_x, y, 4, *chain(*row),
                                {net: (side, level) for net, level in gate_levels.items()},
                                pmos=False, lvt=True, dummy_side=side))
    low_row, high_row = pair_rows

    # Gate lines: y1 and y2 up the left side, y3 and xs up the right, nested
    sides = {"y1": low_row.x - 1.1, "y2": low_row.x - 0.6,
             "xs": low_row.right + 0.6, "y3": low_row.right + 1.1}
    for net, x in sides.items():
        low, high = low_row.bars[net], high_row.bars[net]
        for bar in (low, high):
            widen(sheet, bar, x - 0.145, x + 0.145)
        sheet.box(kit.MET1, x - 0.145, low[2] - 0.145, x + 0.145, high[2] + 0.145)

    # P-tap guard ring around the pairs, its foot on the substrate ring
    guard = (snap(low_row.x - 1.835), 0.29, snap(low_row.right + 1.835),
             snap(high_row.pad(1, 3) + 0.145 + 0.3 + TAP))
    tap_strip(sheet, guard[0], guard[1], guard[0] + TAP, guard[3], ntap=False)
    tap_strip(sheet, guard[2] - TAP, guard[1], guard[2], guard[3], ntap=False)
    tap_strip(sheet, guard[0] + TAP, guard[3] - TAP, guard[2] - TAP, guard[3], ntap=False)

    # Pair tails: Mta on the left two fingers, Mtb on the right two, so that
    # the row is mirror-symmetric and ends on vss.
    nbias = ("nbias", 1.0)
    tails = Island(sheet, snap(guard[2] + 0.65), pair_y, 4,
                   *chain("vss", nbias, "sa", nbias, "vss", nbias, "sb", nbias, "vss"),
                   {"nbias": (1, 0)}, pmos=False)

    # TA pair as Mt2a Mt2b Mt1a Mt1b. Tied dummies need a tail strip at both
    # ends, and 4.5 um halves for a common centroid would leave the schematic's
    # model bin, so the row is mirror-symmetric instead: both devices see the
    # same diffusion ends, with their centroids 12.6 um apart.
    long = 6.0
    ta_y = 1.6
    ta = Island(sheet, snap(tails.right + 1.0), ta_y, 9,
                *chain("tail", ("tin", long), "o", ("tin", long), "tail", ("ref", long), "td",
                       ("ref", long), "tail"),
                {"tin": (1, 0), "ref": (1, 1)}, pmos=False, lvt=True, dummy_length=1.0)

    # Sleep pull-down and the pcas sink, left of the guard ring
    sleep_n = Island(sheet, LEFT, pair_y, 1, *chain("sleep", ("pdb", 0.5), "vss"),
                     {"pdb": (1, 0)}, pmos=False, dummies=0)
    pcas_sink = Island(sheet, snap(sleep_n.right + 0.9), pair_y, 1, *chain("pcas", nbias, "vss"),
                       {"nbias": (1, 0)}, pmos=False, dummies=0)

    # Spines

    # Long met3 lines keep left of the Cc plate, which sits over the X cascodes
    spines = {
        "sleep": sleep_n.strips[0].centre,
        "pdb": snap(sleep_n.right + 0.2),
        "pcas": pcas_sink.strips[0].centre,
        "sa": snap(low_row.x + 3.4),
        "sb": snap(low_row.x + 4.8),
        "na": snap(low_row.x + 6.2),
        "d": snap(low_row.x + 7.6),
        "td": snap(ta.x + 1.3),
        "o": snap(ta.x + 2.3),
        "tdm": snap(ta.x + 3.3),
        "tom": snap(ta.x + 4.3),
        "z": snap(ta.x + 5.3),
        "zc": snap(ta.x + 6.3),
        "xc": snap(ta.x + 7.3),
        "ref": snap(ta.right - 3.0),
    }

    # Upper N row

    ntop_y = snap(guard[3] + 0.2 + 0.51)

    # Buffer stacks A and D. Their sinks (three fingers each) interleave around
    # vss, and the row's mirror image swaps A and D. The odd sink count ends
    # the row on cb_a and cb_d.
    sink = ("nbias", 1.0)
    cascode = ("ref", 0.5)
    buffers = Island(sheet, LEFT, ntop_y, 4, *chain(
        "cb_a", cascode, "na", cascode, "cb_a", sink, "vss", sink, "cb_d", cascode, "d", cascode,
        "cb_d", sink, "vss", sink, "cb_a", cascode, "na", cascode, "cb_a", sink, "vss", sink,
        "cb_d", cascode, "d", cascode, "cb_d"),
        {"nbias": (-1, 0), "ref": (1, 0)}, pmos=False, dummy_length=0.5)

    # X and Z sinks with their cascodes: stacks X Z Z X Z X X Z, common-centroid
    # and mirror-symmetric with X and Z exchanged
    def stack(name):
        middle, out = ("xs_n", "x") if name == "X" else ("zs_n", "z")
        return [sink, middle, cascode, out, cascode, middle, sink, "vss"]

    outputs_n = Island(sheet, snap(buffers.right + 1.0), ntop_y, 4,
                       *chain("vss", *repeat("XZZXZXXZ", stack)),
                       {"nbias": (-1, 0), "ref": (1, 0)}, pmos=False)
    ntop_top = ntop_y + 4

    # Substrate bar under the well edge, then the well and its bottom tap
    mid_tap = snap(ntop_top + 0.51 + 0.45)
    well_bottom = snap(mid_tap + TAP + 0.5)
    well_tap = snap(well_bottom + 0.3)

    # Cascode row

    pcas = ("pcas", 0.75)
    pbot_y = snap(well_tap + TAP + 0.72)

    def cascodes(x, source, drain, fingers, width):
        items = [source]
        for _ in range(fingers // 2):
            items += [pcas, drain, pcas, source]
        return Island(sheet, x, pbot_y, width, *chain(*items), {"pcas": (-1, 0)}, pmos=True, lvt=True,
                      dummies=1, dummy_length=0.35, dummy_side=-1)

    # The X and Z cascodes share no net, so each group has a diffusion of its
    # own. A cascode's mismatch moves only its source and leaves Iz/Ix alone,
    # so these rows end in one short dummy: two full ones put 0.2 pF more on
    # xc and zc and cost 1.2 dB of the X loops' gain margin.
    ta_cascode_d = cascodes(LEFT, "tdm", "td", 4, 23)
    ta_cascode_o = cascodes(snap(ta_cascode_d.right + 1.0), "tom", "o", 4, 23)
    z_cascode = cascodes(snap(ta_cascode_o.right + 1.3), "zc", "z", 16, 25)
    # Cc sits over the X cascodes, and its met3 plate keeps 1.2 um from the spines
    x_width = 19 * STRIP + 16 * pcas[1] + 2 * 0.35
    x_cascode = cascodes(snap(max(z_cascode.right + 1.4, spines["xc"] + 4.4 + (23 - x_width) / 2)),
                         "xc", "x", 16, 25)
    spines["x"] = snap(x_cascode.x + 4.0)
    pbot_top = pbot_y + 25
    inner_tap = snap(pbot_top + 0.7)

    # Mirror and output row

    # Letters of two fingers around a drain: P for Mpd, N for Mpn, X and Z for
    # the outputs. Both patterns are common-centroid, and their mirror images
    # swap the two devices. Mpd and Mpn take 11 um fingers and Mpx and Mpz
    # 8.75 um, so the groups sit on separate islands.
    pmid_y = snap(inner_tap + TAP + 1.25)
    mirror_gate = ("d", 0.75)
    output_gate = ("na", 0.75)

    def branch(name):
        drain, gate = {"P": ("d", mirror_gate), "N": ("na", mirror_gate),
                       "X": ("xc", output_gate), "Z": ("zc", output_gate)}[name]
        return [gate, drain, gate, "vddi"]

    mirror = Island(sheet, LEFT, pmid_y, 11, *chain("vddi", *repeat("PNNPNPPN", branch)),
                    {"d": (-1, 0)}, pmos=True, lvt=True, dummy_side=-1)
    outputs_p = Island(sheet, snap(mirror.right + 1.0), pmid_y, 8.75,
                       *chain("vddi", *repeat("XZZXZXXZ" * 2, branch)),
                       {"na": (-1, 1)}, pmos=True, lvt=True, dummy_side=-1)
    pmid_top = pmid_y + 11
    upper_tap = snap(pmid_top + 0.7)

    # Header row, aligned at its bottom

    ptop_y = snap(upper_tap + TAP + 1.75)
    sleep_p = Island(sheet, LEFT, ptop_y, 1, *chain("sleep", ("pdb", 0.5), "vdd"),
                     {"pdb": (-1, 0)}, pmos=True, dummies=0)
    na_off = Island(sheet, snap(sleep_p.right + 1.0), ptop_y, 1, *chain("vddi", ("pdb", 0.5), "na"),
                    {"pdb": (-1, 0)}, pmos=True, dummies=0)
    copy = ("pcas", 0.75)
    r1 = Island(sheet, snap(na_off.right + 1.2), ptop_y, 0.7, *chain("vddi", copy, "r"),
                {"pcas": (-1, 1)}, pmos=True, lvt=True, dummies=0)
    r2 = Island(sheet, snap(r1.right + 0.5), ptop_y, 12.5, *chain("r", copy, "pcas"),
                {"pcas": (-1, 1)}, pmos=True, lvt=True, dummies=0)
    switch = ("sleep", 0.5)
    header = Island(sheet, snap(r2.right + 1.0), ptop_y, 10,
                    *chain("vdd", *repeat("H" * 8, lambda _: [switch, "vddi", switch, "vdd"])),
                    {"sleep": (-1, 2)}, pmos=True, dummies=1, dummy_side=-1)

    # TA load as letters D O D O, whose mirror image swaps Mtpd and Mtpo
    load = ("td", 1.5)

    def load_letter(name):
        return [load, "tdm" if name == "D" else "tom", load, "vddi"]

    ta_load = Island(sheet, snap(header.right + 1.5), ptop_y, 8,
                     *chain("vddi", *repeat("DODO", load_letter)),
                     {"td": (-1, 0)}, pmos=True, lvt=True, dummy_side=-1)
    ptop_top = ptop_y + 12.5

    # Substrate ring and well ring

    right = snap(max(part.right for part in (ta, outputs_n, x_cascode, outputs_p, ta_load)) + LEFT)
    top_tap = snap(ptop_top + 1.3)
    well_top = snap(top_tap + TAP + 0.3)
    height = snap(well_top + 0.8 + TAP)

    ring_left = (0, 0, RING_METAL, height)
    ring_right = (right - RING_METAL, 0, right, height)
    tap_strip(sheet, 0, 0, right, TAP, ntap=False, metal=(0, 0, right, RING_METAL))
    tap_strip(sheet, 0, height - TAP, right, height, ntap=False, metal=(0, height - RING_METAL, right, height))
    tap_strip(sheet, 0, TAP, TAP, height - TAP, ntap=False, metal=ring_left)
    tap_strip(sheet, right - TAP, TAP, right, height - TAP, ntap=False, metal=ring_right)
    tap_strip(sheet, TAP, mid_tap, right - TAP, mid_tap + TAP, ntap=False,
              metal=(TAP, mid_tap, right - TAP, mid_tap + TAP))

    sheet.box(kit.NWELL, WELL_EDGE, well_bottom, right - WELL_EDGE, well_top)
    well_left = (WELL_RING, WELL_RING + RING_METAL)
    well_right = (right - WELL_RING - RING_METAL, right - WELL_RING)
    tap_strip(sheet, WELL_RING, well_tap, right - WELL_RING, well_tap + TAP, ntap=True)
    tap_strip(sheet, WELL_RING, top_tap, right - WELL_RING, top_tap + TAP, ntap=True,
              metal=(WELL_RING, top_tap + TAP - RING_METAL, right - WELL_RING, top_tap + TAP))
    for y in (inner_tap, upper_tap):
        tap_strip(sheet, WELL_RING + TAP, y, right - WELL_RING - TAP, y + TAP, ntap=True)
    tap_strip(sheet, WELL_RING, well_tap + TAP, WELL_RING + TAP, top_tap, ntap=True,
              metal=(well_left[0], well_tap, well_left[1], top_tap + TAP))
    tap_strip(sheet, right - WELL_RING - TAP, well_tap + TAP, right - WELL_RING, top_tap, ntap=True,
              metal=(well_right[0], well_tap, well_right[1], top_tap + TAP))

    # Lower N row wiring

    # Pairs: tracks over both rows, spines between them
    pair_nets = ("sa", "sb", "na", "d")
    low_levels = levels_over(low_row, pair_nets, 0.45, 0.7)
    high_levels = levels_over(high_row, pair_nets, 0.45, 0.7)
    tracks(sheet, [low_row, tails], low_levels, {net: [spines[net]] for net in pair_nets})
    tracks(sheet, [high_row], high_levels, {net: [spines[net]] for net in pair_nets})
    for net in pair_nets:
        via2(sheet, spines[net], low_levels[net])
        via2(sheet, spines[net], high_levels[net])
    for net in ("sa", "sb"):
        spine(sheet, spines[net], low_levels[net], high_levels[net])

    # Tails, sleep pull-down and pcas sink: vss straight down to the ring
    for part in (tails, sleep_n, pcas_sink):
        for strip in part.net("vss"):
            sheet.box(kit.MET1, strip.x, 0.1, strip.x + STRIP, strip.y2)
    for strip in (sleep_n.strips[0], pcas_sink.strips[0]):
        drop(sheet, strip.centre, strip.y1 + 0.3)

    # TA pair
    ta_levels = levels_over(ta, ("tail", "o", "td"))
    tracks(sheet, [ta], ta_levels, {"o": [spines["o"]], "td": [spines["td"]]})
    via2(sheet, spines["o"], ta_levels["o"])
    via2(sheet, spines["td"], ta_levels["td"])
    bar_drop(sheet, ta.bars["ref"], spines["ref"])
    bar_drop(sheet, sleep_n.bars["pdb"], spines["pdb"])

    # Upper N row wiring

    ntop_levels = levels_over(buffers, ("vss", "cb_a", "cb_d", "na", "d"), 0.45, 0.7)
    ntop_levels.update({"xs_n": ntop_levels["cb_a"], "zs_n": ntop_levels["cb_d"],
                        "x": ntop_levels["na"], "z": ntop_levels["d"]})
    cb = snap(buffers.right + 0.5)
    tracks(sheet, [buffers, outputs_n], ntop_levels,
           {"na": [spines["na"]], "d": [spines["d"]], "x": [spines["x"]], "z": [spines["z"]],
            "cb_a": [cb]})
    for net in ("na", "d", "x", "z"):
        via2(sheet, spines[net], ntop_levels[net])

    # vss: one track from ring to ring, with a via array at each end
    y = ntop_levels["vss"]
    sheet.box(kit.MET2, 0, y - SUPPLY_TRACK / 2, right, y + SUPPLY_TRACK / 2)
    for x1, x2 in ((0, RING_METAL), (right - RING_METAL, right)):
        via1_array(sheet, x1, y - 0.4, x2, y + 0.4)

    # Gate lines of both N rows
    bars = [buffers.bars["nbias"], outputs_n.bars["nbias"]]
    widen(sheet, bars[0], x1=pcas_sink.gate_x[0][1] - 0.145, x2=bars[1][1])
    for x in (pcas_sink.gate_x[0][1], snap(tails.bars["nbias"][0] + 0.5)):
        bar = pcas_sink.bars["nbias"] if x < tails.x else tails.bars["nbias"]
        sheet.box(kit.MET1, x - 0.145, bar[2] - 0.145, x + 0.145, bars[0][2] + 0.145)
    ref_bar = (buffers.bars["ref"][0], outputs_n.bars["ref"][1], buffers.bars["ref"][2])
    widen(sheet, ref_bar)
    bar_drop(sheet, ref_bar, spines["ref"])

    # cb_a up to the top plate on met4
    via2(sheet, cb, ntop_levels["cb_a"])
    via3(sheet, cb, ntop_levels["cb_a"])

    # Cascode row wiring

    pbot_levels = {net: snap(pbot_y + 0.8 + 0.9 * index) for index, net in
                   enumerate(("x", "tdm", "td", "tom", "o", "z", "zc", "xc"))}
    tracks(sheet, [ta_cascode_d, ta_cascode_o, z_cascode, x_cascode], pbot_levels,
           {net: [spines[net]] for net in ("tdm", "td", "tom", "o", "z", "zc", "xc")})
    for net in ("tdm", "td", "tom", "o", "z", "zc", "xc"):
        via2(sheet, spines[net], pbot_levels[net])
    pcas_bars = [part.bars["pcas"] for part in (ta_cascode_d, ta_cascode_o, z_cascode, x_cascode)]
    pcas_bar = (pcas_bars[0][0], pcas_bars[-1][1], pcas_bars[0][2])
    widen(sheet, pcas_bar, x1=spines["pcas"] - 0.2)
    drop(sheet, spines["pcas"], pcas_bar[2])

    # Cc over the X cascodes: bottom plate x on met3, top plate cb_a on met4.
    # No via2 may sit under the capm, so the x track lands below its edge.
    mim_side = 23.0
    mim_x = snap((x_cascode.x + x_cascode.right - mim_side) / 2)
    mim_y = snap(pbot_y + 1.6)
    sheet.box(CAPM, mim_x, mim_y, mim_x + mim_side, mim_y + mim_side)
    sheet.box(MET3, mim_x - 0.3, pbot_levels["x"] - 0.3, mim_x + mim_side + 0.3, mim_y + mim_side + 0.3)
    sheet.box(MET4, mim_x + 0.3, mim_y + 0.3, mim_x + mim_side - 0.3, mim_y + mim_side - 0.3)
    for x in column(mim_x, mim_side, 0.2, 0.2, 0.5):
        for y in column(mim_y, mim_side, 0.2, 0.2, 0.5):
            sheet.box(VIA3, x, y, x + 0.2, y + 0.2)
    for x in (snap(x_cascode.x + 4.0), snap(x_cascode.right - 4.0)):
        via2(sheet, x, pbot_levels["x"])
    turn = snap(mim_y + mim_side / 2)
    sheet.box(MET4, cb - 0.25, ntop_levels["cb_a"] - 0.25, cb + 0.25, turn + 0.25)
    sheet.box(MET4, cb - 0.25, turn - 0.25, mim_x + 1.0, turn + 0.25)

    # Mirror and output row wiring

    pmid_levels = levels_over(mirror, ("vddi", "xc", "zc", "na", "d"))
    tracks(sheet, [mirror, outputs_p], pmid_levels,
           {"vddi": [well_left[0] + 0.1, well_right[1] - 0.1], "na": [spines["na"]],
            "d": [spines["d"]], "xc": [spines["xc"]], "zc": [spines["zc"]]})
    for net in ("na", "d", "xc", "zc"):
        via2(sheet, spines[net], pmid_levels[net])
    bar_drop(sheet, mirror.bars["d"], spines["d"])
    bar_drop(sheet, outputs_p.bars["na"], spines["na"])

    # Header row wiring

    above = {index: snap(ptop_y + 6.0 + 0.7 * index) for index in range(5)}
    ptop_levels = {"vddi": above[0], "na": above[1], "tdm": above[1], "vdd": above[2],
                   "pcas": above[3], "tom": above[3], "r": above[4]}
    tracks(sheet, (sleep_p, na_off, r1, r2, header, ta_load), ptop_levels,
           {"vddi": [well_left[0] + 0.1, well_right[1] - 0.1], "vdd": [0.1 + WELL_RING, right - WELL_RING - 0.1],
            "na": [spines["na"]], "pcas": [spines["pcas"]], "tdm": [spines["tdm"]],
            "tom": [spines["tom"]]})
    for net in ("na", "pcas", "tdm", "tom"):
        via2(sheet, spines[net], ptop_levels[net])
    for part in (header, sleep_p):
        for strip in part.net("vdd"):
            sheet.box(kit.MET1, strip.x, strip.y2, strip.x + STRIP, top_tap + TAP)
    drop(sheet, sleep_p.strips[0].centre, sleep_p.strips[0].y1 + 0.3)

    bar_drop(sheet, header.bars["sleep"], spines["sleep"])
    pdb_bar = (sleep_p.bars["pdb"][0], na_off.bars["pdb"][1], sleep_p.bars["pdb"][2])
    widen(sheet, pdb_bar)
    bar_drop(sheet, pdb_bar, spines["pdb"])
    widen(sheet, r1.bars["pcas"], x2=r2.bars["pcas"][1])
    bar_drop(sheet, r1.bars["pcas"], spines["pcas"])
    bar_drop(sheet, ta_load.bars["td"], spines["td"])

    # Supply ends: vdd lands on the well ring, vddi on two met3 straps
    y = ptop_levels["vdd"]
    for x1, x2 in (well_left, well_right):
        via1_array(sheet, x1, y - 0.4, x2, y + 0.4)
    for x1, x2 in (well_left, well_right):
        for y in (pmid_levels["vddi"], ptop_levels["vddi"]):
            via2_array(sheet, x1, y - 0.4, x2, y + 0.4)
        sheet.box(MET3, x1, pmid_levels["vddi"] - 0.4, x2, ptop_levels["vddi"] + 0.4)
    for x in VDDI_SPINES:
        for y in (pmid_levels["vddi"], ptop_levels["vddi"]):
            via2_array(sheet, x - 0.4, y - 0.3, x + 0.4, y + 0.3)
        sheet.box(MET3, x - 0.4, pmid_levels["vddi"] - 0.3, x + 0.4, ptop_levels["vddi"] + 0.3)

    # Long spines
    ends = {
        "sleep": (sleep_n.strips[0].y1 + 0.3, sleep_p.strips[0].y1 + 0.3),
        "pdb": (sleep_n.bars["pdb"][2], pdb_bar[2]),
        "pcas": (pcas_sink.strips[0].y1 + 0.3, ptop_levels["pcas"]),
        "na": (low_levels["na"], ptop_levels["na"]),
        "d": (low_levels["d"], pmid_levels["d"]),
        "td": (ta_levels["td"], ta_load.bars["td"][2]),
        "o": (ta_levels["o"], pbot_levels["o"]),
        "tdm": (pbot_levels["tdm"], ptop_levels["tdm"]),
        "tom": (pbot_levels["tom"], ptop_levels["tom"]),
        "z": (ntop_levels["z"], pbot_levels["z"]),
        "zc": (pbot_levels["zc"], pmid_levels["zc"]),
        "xc": (pbot_levels["xc"], pmid_levels["xc"]),
        "ref": (ta.bars["ref"][2], ref_bar[2]),
        "x": (ntop_levels["x"], mim_y),
    }
    for net, (low, high) in ends.items():
        spine(sheet, spines[net], low, high)

    # Ports
    label(sheet, kit.MET1, "vss", 3.0, TAP / 2)
    label(sheet, kit.MET1, "vdd", 3.0, top_tap + TAP / 2)
    label(sheet, kit.MET1, "pdb", pdb_bar[0] + 0.2, pdb_bar[2])
    for net in ("y1", "y2", "y3", "xs"):
        label(sheet, kit.MET1, net, sides[net], low_row.bars[net][2])
    label(sheet, kit.MET1, "ref", ref_bar[0] + 0.2, ref_bar[2])
    label(sheet, kit.MET1, "nbias", bars[0][0] + 0.2, bars[0][2])
    label(sheet, kit.MET1, "tin", ta.bars["tin"][0] + 0.2, ta.bars["tin"][2])
    for net, part, levels in (("x", outputs_n, ntop_levels), ("z", outputs_n, ntop_levels),
                              ("o", ta, ta_levels), ("tail", ta, ta_levels)):
        label(sheet, kit.MET2, net, part.net(net)[0].centre, levels[net])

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
