# Bias cell with the gm1 tail DAC (spice/bias.spice)

import os
import sys

import klayout.db as db

import kit
from kit import snap
from ddccta import (LEVEL, PAD, SUPPLIES, SUPPLY_TRACK, Island, Sheet, chain, column, drop, spine, tap_strip, tracks,
                    via2, via_array, widen)

MET3_PIN = (70, 16)
TAP = 0.29
RING_METAL = 1.0
WELL_EDGE = 1.2
WELL_RING = 1.5
RISER_PITCH = 0.8

# Supply vias, rated in the kit's technology LEF at 90 C (mA a cut). The
# extracted cell draws at most 23 uA from vdd and returns at most 56 uA to vss
# over the corners (gm1 code 31, tails at 0.45 V). Each supply via array is
# sized for twice 0.1 mA: three via1 cuts where a row's vss track lands on the
# ring, one via2 where vdd comes down its riser onto the upper row's track.
SUPPLY_CURRENT = 0.1
VIA1_RATING = 0.29
VIA2_RATING = 0.48

# Every DAC row ends in a dummy finger on the same diffusion. Magic extracts no
# length-of-diffusion stress, so an end unit simulates like any other once
# extracted, while in silicon it runs about 3% low 0.29 um from the diffusion
# end (1% behind one 4 um dummy, in the kit's model at 0.37 uA). A dummy on an
# island of its own would not help. The row ends hold diode and fixed units
# only, whose residual error moves every code alike and leaves the steps alone.
# A dummy takes the net of the row's end strip on its gate, so it is off and
# LVS drops it as shorted.
#
# gm1 DAC: units of w=0.5 l=4, seven rows, bottom row first. Letters of a
# pair of units around one drain: 0 to 4 for the bits, D for diodes and F for
# the fixed part; d and f are the single diode and fixed units at the ends of
# the middle row. Every bit is point-symmetric about the centre of the array,
# bit 0 on the centre itself; the odd diode and fixed counts are symmetric
# with each other (d opposite f, one D pair opposite one F pair).
DAC_ROWS = [
    "D42F34DF",
    "F43D414D",
    "D4F32D4F",
    "d4F303D4f",
    "F4D23F4D",
    "D414D34F",
    "FD43F24D",
]
DAC_NETS = {"D": "dac_gate", "F": "tail1", "0": "dac0", "1": "dac1", "2": "dac2", "3": "dac3", "4": "dac4"}
DAC_UNIT = ("dac_gate", 4.0)
DAC_WIDTH = 0.5
DAC_ROW_PITCH = 4.45
DAC_TRACKS = ("vss", "tail1", "dac4", "dac3", "dac2", "dac1", "dac0")
TRACK_FIRST = 0.4
TRACK_PITCH = 0.6

# Bit switches, w=1 fingers of l=0.15: source, gate, drain, fingers
SWITCHES = [
    ("dac0", "gm1_code0", "tail1", 1),  # XMsw0
    ("dac1", "gm1_code1", "tail1", 1),  # XMsw1
    ("dac2", "gm1_code2", "tail1", 1),  # XMsw2
    ("dac3", "gm1_code3", "tail1", 2),  # XMsw3
    ("dac4", "gm1_code4", "tail1", 4),  # XMsw4
]
SWITCH_TRACKS = ("tail1", "vss", "dac0", "dac1", "dac2", "dac3", "dac4")

# Power-down pull-downs, w=1 l=0.5, two devices on a shared vss strip:
# drain, gate, drain, gate
PULLDOWNS = [
    ("pdb", "pd", "iref_in", "pd"),     # XMpdb_n, XMiref_off
    ("nbias", "pd", "ncas", "pd"),      # XMnbias_off, XMncas_off
    ("dac_gate", "pd", "kick", "pd"),   # XMdac_off, XMkick_off
]

NMOS_TRACKS = ("vss", "tail2", "tail3", "kick", "ref_mid", "copy_mid", "nbias", "ncas", "pgate",
               "iref_in", "pdb", "dac_gate", "vdd")
PMOS_TRACKS = ("vdd", "vdd_sw", "pdb", "iref_in", "iref", "kick", "pgate", "dac_gate")

# Gate bars below every row: pd next to the diffusion, pdb one level down
GATE_SIDES = {"pd": (-1, 0), "pdb": (-1, 1)}

# res_high_po_0p35, drawn along x
RES_WIDTH = 0.35
RPM_WIDTH = 1.27


class Risers:
    """Met3 lines at fixed x, each from its lowest to its highest landing."""

    def __init__(self):
        self.points = {}

    def land(self, net, x, y):
        self.points.setdefault((net, snap(x)), []).append(snap(y))

    def draw(self, sheet):
        spans = []
        for (net, x), ys in self.points.items():
            spine(sheet, x, min(ys), max(ys))
            spans.append((net, x, min(ys) - 0.2, max(ys) + 0.2))
        for index, (net, x, low, high) in enumerate(spans):
            for other, x2, low2, high2 in spans[index + 1:]:
                clash = abs(x - x2) < 0.7 and low < high2 + 0.3 and low2 < high + 0.3
                assert net == other or not clash, f"risers {net} and {other} meet at x = {x}"


def levels_from(y, nets, first=TRACK_FIRST, pitch=TRACK_PITCH):
    """Track heights, with room for the wider supply tracks."""
    levels = {}
    y = y + first
    for net in nets:
        extra = (SUPPLY_TRACK - 0.37) / 2 if net in SUPPLIES else 0
        y += extra
        levels[net] = snap(y)
        y += pitch + extra
    return levels


def levels_top(levels):
    return max(y + (SUPPLY_TRACK / 2 if net in SUPPLIES else 0.185) for net, y in levels.items())


def substrate_tap(sheet, x1, y1, x2):
    """A p-tap strip under li alone, so that metal may cross it."""
    y2 = y1 + TAP
    sheet.box(kit.TAP, x1, y1, x2, y2)
    grow = kit.IMPLANT_ENCLOSE
    sheet.merge(kit.PSDM, x1 - grow, y1 - grow, x2 + grow, y2 + grow)
    for x in column(x1, x2 - x1, kit.LICON_SIZE, kit.LICON_SPACE, 0.12):
        sheet.box(kit.LICON, x, y1 + 0.06, x + 0.17, y1 + 0.23)
    sheet.box(kit.LI, x1, y1, x2, y2)


def supply_via1(sheet, x1, y, x2):
    """Via1 cuts from a supply track at y down to a ring's met1 between x1 and x2."""
    count = via_array(sheet, kit.VIA1, kit.VIA1_SIZE, 0.17, 0.085, kit.MET1, kit.MET2,
                      x1, y - 0.185, x2, y + 0.185)
    assert count * VIA1_RATING >= 2 * SUPPLY_CURRENT
    return count


def present(parts, nets):
    found = {strip.net for part in parts for strip in part.strips}
    return [net for net in nets if net in found]


def connect(sheet, risers, parts, levels, places, ends=None):
    """Tracks for the strips of parts, each reaching its net's risers and ends.

    places: net -> riser x list, where a via2 lands on the track.
    ends: net -> x list the track only reaches (a ring, a port).
    """
    reach = {}
    for net, xs in places.items():
        if net in levels:
            reach.setdefault(net, []).extend(xs)
    for net, xs in (ends or {}).items():
        if net in levels:
            reach.setdefault(net, []).extend(xs)
    nets = {strip.net for part in parts for strip in part.strips if strip.net in levels}
    tracks(sheet, parts, levels, {net: xs for net, xs in reach.items() if net in nets})
    for net, xs in places.items():
        if net in nets:
            for x in xs:
                via2(sheet, x, levels[net])
                risers.land(net, x, levels[net])


def bar_to_riser(sheet, risers, island, net, x):
    bar = island.bars[net]
    widen(sheet, bar, x - 0.2, x + 0.2)
    drop(sheet, x, bar[2])
    risers.land(net, x, bar[2])


def short_gates(sheet, island):
    """Poly and li bars under the contacts of gates too short for a contact of their own."""
    for x1, x2, pad in island.bars.values():
        sheet.box(kit.POLY, x1 + 0.04, pad - 0.185, x2 - 0.04, pad + 0.185)
        sheet.box(kit.LI, x1, pad - 0.085, x2, pad + 0.085)


def resistor(sheet, x, y, length):
    """One res_high_po_0p35 along x from x to x + length, heads beyond; returns the head centres."""
    head = kit.RES_HEAD
    slot_width, slot_length = kit.RES_SLOT
    top = y + RES_WIDTH
    sheet.box(kit.POLY, x - head, y, x + length + head, top)
    sheet.box(kit.POLY_RES, x, y, x + length, top)
    grow = kit.RES_NPC_ENCLOSE
    sheet.merge(kit.NPC, x - head - grow, y - grow, x + length + head + grow, top + grow)
    margin = snap((RES_WIDTH - slot_width) / 2)
    inside = kit.LI_ENCLOSE_LICON
    centres = []
    for x1, x2, li1, li2 in ((x - slot_length, x, x - head, x + inside),
                             (x + length, x + length + slot_length, x + length - inside, x + length + head)):
        sheet.box(kit.LICON, x1, y + margin, x2, y + margin + slot_width)
        sheet.box(kit.LI, li1, y, li2, top)
        m1, m2 = li1 + 0.06, li2 - 0.06
        sheet.box(kit.MET1, m1, y + 0.02, m2, top - 0.02)
        kit.mcons(sheet.cell, snap(m1 + 0.06), y + 0.09, snap(m2 - 0.06), top - 0.09)
        centres.append(snap((li1 + li2) / 2))
    return centres


def dac_row(sheet, x, y, letters):
    items = ["dac_gate", DAC_UNIT, "vss"] if letters[0] == "d" else ["vss"]
    for letter in letters.strip("df"):
        items += [DAC_UNIT, DAC_NETS[letter], DAC_UNIT, "vss"]
    if letters[-1] == "f":
        items += [DAC_UNIT, "tail1"]
    return Island(sheet, x, y, DAC_WIDTH, *chain(*items), {"dac_gate": (-1, 0)}, pmos=False,
                  dummies=1, dummy_side=-1)


def check_dac():
    """Units per net, and each bit point-symmetric about the array's centre."""
    counts = {}
    places = {}
    for row, letters in enumerate(DAC_ROWS):
        units = []
        for letter in letters:
            units += [letter.upper()] if letter in "df" else [letter, letter]
        for index, letter in enumerate(units):
            counts[letter] = counts.get(letter, 0) + 1
            places.setdefault(letter, []).append((row, index))
        assert len(units) == 16
    assert counts == {"D": 27, "F": 23, "0": 2, "1": 4, "2": 8, "3": 16, "4": 32}, counts
    for bit in "01234":
        mirrored = sorted((len(DAC_ROWS) - 1 - row, 15 - index) for row, index in places[bit])
        assert mirrored == sorted(places[bit]), bit


def draw(sheet):
    risers = Risers()

    # gm1 DAC array

    dac_x = 2.6
    dac_y = 2.2
    rows = [dac_row(sheet, dac_x, snap(dac_y + DAC_ROW_PITCH * index), letters)
            for index, letters in enumerate(DAC_ROWS)]
    dac_right = rows[0].right
    dac_risers = {net: snap(dac_right + 0.9 + RISER_PITCH * index)
                  for index, net in enumerate(("tail1", "dac0", "dac1", "dac2", "dac3", "dac4"))}
    gate_line = 1.6
    dac_top = 0
    for index, row in enumerate(rows):
        levels = levels_from(row.top, present([row], DAC_TRACKS), first=0.4)
        dac_top = levels_top(levels)
        # A p-tap under each row above the first keeps every unit within reach
        # of the substrate (LU.2); it lies 0.25 um clear of the row's gate contacts.
        if index:
            substrate_tap(sheet, TAP, snap(row.y - 0.99), snap(dac_right + 0.6))
        connect(sheet, risers, [row], levels, {net: [x] for net, x in dac_risers.items()},
                {"vss": [0.3]})
        supply_via1(sheet, 0, levels["vss"], RING_METAL)
        bar = row.bars["dac_gate"]
        widen(sheet, bar, x1=gate_line)
        for strip in row.net("dac_gate"):
            sheet.box(kit.MET1, strip.x, bar[2], strip.x + 0.29, strip.y1 + 0.05)
    # The row bars meet on a met1 line left of the array
    sheet.box(kit.MET1, gate_line, rows[0].bars["dac_gate"][2] - 0.145, gate_line + 0.4,
              rows[-1].bars["dac_gate"][2] + 0.145)
    dac_gate_x = snap(gate_line + 0.2)
    drop(sheet, dac_gate_x, rows[-1].bars["dac_gate"][2])
    risers.land("dac_gate", dac_gate_x, rows[-1].bars["dac_gate"][2])

    # Resistors above the array: Rref from nbias to iref_in, Rncas from iref_in to ncas

    res_y = snap(dac_top + 1.1)
    rref_x = 8.2
    rncas_x = snap(rref_x + 32 + 2 * kit.RES_HEAD + 1.0)
    rref = resistor(sheet, rref_x, res_y, 32)
    rncas = resistor(sheet, rncas_x, res_y, 10)
    res_mid = snap(res_y + RES_WIDTH / 2)
    # One RPM over both, as wide as rpm.1a asks
    grow = kit.RES_RPM_ENCLOSE
    x1, x2 = snap(rref_x - kit.RES_HEAD - grow), snap(rncas_x + 10 + kit.RES_HEAD + grow)
    sheet.box(kit.RPM, x1, res_mid - RPM_WIDTH / 2, x2, res_mid + RPM_WIDTH / 2)
    sheet.box(kit.PSDM, x1, res_mid - RPM_WIDTH / 2, x2, res_mid + RPM_WIDTH / 2)
    sheet.box(kit.MET1, rref[1], res_y + 0.02, rncas[0], res_y + RES_WIDTH - 0.02)
    res_risers = {"nbias": rref[0], "iref_in": snap((rref[1] + rncas[0]) / 2), "ncas": rncas[1]}
    for net, x in res_risers.items():
        drop(sheet, x, res_mid)
        risers.land(net, x, res_mid)

    # Bit switches right of the resistors. Their gate lines run below them, one
    # level apart, out to the right edge, the lowest 0.3 um over the array.

    switch_y = snap(dac_top + 0.3 + PAD + LEVEL * (len(SWITCHES) - 1) + 0.185 + 0.185)
    switch_x = snap(rncas_x + 10 + kit.RES_HEAD + 4.5)
    switches = []
    for index, (source, gate, drain, fingers) in enumerate(SWITCHES):
        items = [source]
        for finger in range(fingers):
            items += [(gate, 0.15), drain if finger % 2 == 0 else source]
        island = Island(sheet, switch_x, switch_y, 1.0, *chain(*items), {gate: (-1, index)},
                        pmos=False, dummies=0)
        short_gates(sheet, island)
        switches.append(island)
        switch_x = snap(island.right + 1.5)

    # Lower rows: pull-downs, kick, the nbias mirror and the cascodes

    n_y = snap(res_mid + RPM_WIDTH / 2 + 0.6 + 1.05)
    pulldowns = []
    x = 5.2
    for drain_a, gate_a, drain_b, gate_b in PULLDOWNS:
        island = Island(sheet, x, n_y, 1.0, *chain(drain_a, (gate_a, 0.5), "vss", (gate_b, 0.5), drain_b),
                        GATE_SIDES, pmos=False, dummies=0)
        pulldowns.append(island)
        x = snap(island.right + 1.0)
    kick = Island(sheet, snap(x + 0.1), n_y, 1.0, *chain("vdd", ("kick", 0.5), "nbias"),
                  {"kick": (-1, 0)}, pmos=False, dummies=0)

    # nbias mirror, fingers of w=1: S for XMsense, 2 and 3 for the follower
    # tails, A for XMref and B for XMcopy, whose fingers stand as AABBBBAA
    # about the middle; the row is mirror-symmetric and ends on vss.
    nbias = ("nbias", 1.0)
    drains = {"S": "kick", "2": "tail2", "3": "tail3", "A": "ref_mid", "B": "copy_mid"}
    items = ["vss"]
    for letter in "S2ABBA3S":
        items += [nbias, drains[letter], nbias, "vss"]
    mirror = Island(sheet, snap(kick.right + 1.2), n_y, 1.0, *chain(*items), {"nbias": (-1, 0)},
                    pmos=False, dummy_side=-1)

    # Cascodes, w=2 fingers. A cascode's mismatch moves only its own source, so
    # these carry no dummies.
    ncas = ("ncas", 1.0)
    ref_cas = Island(sheet, snap(mirror.right + 1.0), n_y, 2.0,
                     *chain("ref_mid", ncas, "nbias", ncas, "ref_mid", ncas, "nbias", ncas, "ref_mid"),
                     {"ncas": (-1, 0)}, pmos=False, dummies=0)
    copy_cas = Island(sheet, snap(ref_cas.right + 1.0), n_y, 2.0,
                      *chain("copy_mid", ncas, "pgate", ncas, "copy_mid", ncas, "pgate", ncas, "copy_mid"),
                      {"ncas": (-1, 0)}, pmos=False, dummies=0)
    nmos = pulldowns + [kick, mirror, ref_cas, copy_cas]

    # Substrate tap under the well's edge, the well, and the upper row in it:
    # pgate pull-up, reference switch, pdb driver with the head switch, the
    # fast-charge load, the lvt PMOS mirror

    n_levels = levels_from(n_y + 2.0, NMOS_TRACKS)
    n_top = snap(levels_top(n_levels))
    mid_tap = snap(n_top + 0.5)
    well_bottom = snap(mid_tap + TAP + 0.5)
    well_tap = snap(well_bottom + 0.3)
    p_y = snap(well_tap + TAP + 0.3 + 1.05)

    pgate_off = Island(sheet, 5.2, p_y, 1.0, *chain("pgate", ("pdb", 0.5), "vdd"), GATE_SIDES,
                       pmos=True, dummies=0)
    iref_sw = Island(sheet, snap(pgate_off.right + 1.0), p_y, 2.0,
                     *chain("iref_in", ("pd", 0.5), "iref", ("pd", 0.5), "iref_in"), GATE_SIDES,
                     pmos=True, dummies=0)
    pd_gate = ("pd", 0.5)
    head = Island(sheet, snap(iref_sw.right + 1.0), p_y, 2.0,
                  *chain("pdb", pd_gate, "vdd", pd_gate, "vdd_sw", pd_gate, "vdd", pd_gate, "vdd_sw",
                         pd_gate, "vdd"), GATE_SIDES, pmos=True, dummies=0)
    sense_load = Island(sheet, snap(head.right + 1.0), p_y, 0.42, *chain("kick", ("pd", 8.0), "vdd"),
                        GATE_SIDES, pmos=True, dummies=0)

    # XMp_diode (A) and XMp_dac (B) in w=4 fingers as AABBBBAA, one gate line
    pgate = ("pgate", 2.0)
    pdrains = {"A": "pgate", "B": "dac_gate"}
    items = ["vdd_sw"]
    for letter in "ABBA":
        items += [pgate, pdrains[letter], pgate, "vdd_sw"]
    pmirror = Island(sheet, snap(sense_load.right + 1.4), p_y, 4.0, *chain(*items), {"pgate": (-1, 0)},
                     pmos=True, lvt=True, dummy_side=-1)
    pmos = [pgate_off, iref_sw, head, sense_load, pmirror]

    p_levels = levels_from(p_y + 4.0, PMOS_TRACKS)
    p_top = snap(levels_top(p_levels))
    top_tap = snap(p_top + 0.5)
    well_top = snap(top_tap + TAP + 0.3)
    height = snap(well_top + 0.8 + TAP)
    right = snap(dac_risers["dac4"] + 0.8 + RING_METAL)

    # Risers of the lower and upper rows
    place = {
        "dac_gate": [dac_gate_x],
        "pdb": [3.4],
        "pd": [4.2],
        "nbias": [res_risers["nbias"]],
        "iref_in": [res_risers["iref_in"]],
        "ncas": [res_risers["ncas"]],
        "iref": [iref_sw.net("iref")[0].centre],
        "vdd": [snap(kick.x - 0.6)],
        "kick": [kick.gate_x[0][1]],
        "tail2": [snap(mirror.x + 8.0)],
        "tail3": [snap(mirror.x + 9.0)],
        "pgate": [snap(pmirror.x + 7.0)],
    }
    nbias_bar_x = snap(mirror.x + 6.0)

    # Switch wiring: strips to tracks, tracks to the DAC risers; tail1 leaves
    # at the right edge and vss would land on the right ring
    switch_levels = levels_from(switch_y + 1.0, SWITCH_TRACKS)
    connect(sheet, risers, switches, switch_levels, {net: [x] for net, x in dac_risers.items()},
            {"tail1": [right - 0.185], "vss": [right - 0.5]})
    vss_level = switch_levels["vss"]
    if any(strip.net == "vss" for part in switches for strip in part.strips):
        supply_via1(sheet, right - RING_METAL, vss_level, right)
    gate_ends = []
    for island, (_, gate, _, _) in zip(switches, SWITCHES):
        bar = island.bars[gate]
        widen(sheet, bar, x2=right)
        gate_ends.append((gate, bar[2]))

    # Lower rows wiring
    n_place = dict(place, nbias=place["nbias"] + [nbias_bar_x])
    connect(sheet, risers, nmos, n_levels, n_place, {"vss": [0.3]})
    supply_via1(sheet, 0, n_levels["vss"], RING_METAL)
    pd_bars = [island.bars["pd"] for island in pulldowns if "pd" in island.bars]
    widen(sheet, (place["pd"][0] - 0.2, max(bar[1] for bar in pd_bars), pd_bars[0][2]))
    drop(sheet, place["pd"][0], pd_bars[0][2])
    risers.land("pd", place["pd"][0], pd_bars[0][2])
    pdb_bars = [island.bars["pdb"] for island in pulldowns if "pdb" in island.bars]
    if pdb_bars:
        widen(sheet, (place["pdb"][0] - 0.2, max(bar[1] for bar in pdb_bars), pdb_bars[0][2]))
        drop(sheet, place["pdb"][0], pdb_bars[0][2])
        risers.land("pdb", place["pdb"][0], pdb_bars[0][2])
    bar_to_riser(sheet, risers, kick, "kick", place["kick"][0])
    bar_to_riser(sheet, risers, mirror, "nbias", nbias_bar_x)
    widen(sheet, ref_cas.bars["ncas"], x2=copy_cas.bars["ncas"][1])
    bar_to_riser(sheet, risers, copy_cas, "ncas", place["ncas"][0])

    # Upper row wiring
    well_left = (WELL_RING, WELL_RING + RING_METAL)
    well_right = (right - WELL_RING - RING_METAL, right - WELL_RING)
    connect(sheet, risers, pmos, p_levels, place, {"vdd": [well_left[0] + 0.1, well_right[1] - 0.1]})
    pd_bars = [island.bars["pd"] for island in pmos if "pd" in island.bars]
    widen(sheet, (place["pd"][0] - 0.2, max(bar[1] for bar in pd_bars), pd_bars[0][2]))
    drop(sheet, place["pd"][0], pd_bars[0][2])
    risers.land("pd", place["pd"][0], pd_bars[0][2])
    pdb_bar = pgate_off.bars["pdb"]
    widen(sheet, pdb_bar, x1=place["pdb"][0] - 0.2)
    drop(sheet, place["pdb"][0], pdb_bar[2])
    risers.land("pdb", place["pdb"][0], pdb_bar[2])
    bar_to_riser(sheet, risers, pmirror, "pgate", place["pgate"][0])

    for x1, x2 in (well_left, well_right):
        supply_via1(sheet, x1, p_levels["vdd"], x2)

    # Substrate ring, the tap under the well's edge, the well and its ring.
    # The right ring's metal stops short of the switch gate lines, which leave
    # over its tap and li.
    gap = (snap(min(y for _, y in gate_ends) - 0.5), snap(max(y for _, y in gate_ends) + 0.5))
    tap_strip(sheet, 0, 0, right, TAP, ntap=False, metal=(0, 0, right, RING_METAL))
    tap_strip(sheet, 0, height - TAP, right, height, ntap=False, metal=(0, height - RING_METAL, right, height))
    tap_strip(sheet, 0, TAP, TAP, height - TAP, ntap=False, metal=(0, 0, RING_METAL, height))
    tap_strip(sheet, right - TAP, TAP, right, gap[0], ntap=False, metal=(right - RING_METAL, 0, right, gap[0]))
    tap_strip(sheet, right - TAP, gap[1], right, height - TAP, ntap=False,
              metal=(right - RING_METAL, gap[1], right, height))
    sheet.box(kit.TAP, right - TAP, gap[0], right, gap[1])
    sheet.merge(kit.PSDM, right - TAP - kit.IMPLANT_ENCLOSE, gap[0], right + kit.IMPLANT_ENCLOSE, gap[1])
    tap_strip(sheet, TAP, mid_tap, right - TAP, mid_tap + TAP, ntap=False)

    sheet.box(kit.NWELL, WELL_EDGE, well_bottom, right - WELL_EDGE, well_top)
    tap_strip(sheet, WELL_RING, well_tap, right - WELL_RING, well_tap + TAP, ntap=True)
    tap_strip(sheet, WELL_RING, top_tap, right - WELL_RING, top_tap + TAP, ntap=True)
    tap_strip(sheet, WELL_RING, well_tap + TAP, WELL_RING + TAP, top_tap, ntap=True,
              metal=(well_left[0], well_tap, well_left[1], top_tap + TAP))
    tap_strip(sheet, right - WELL_RING - TAP, well_tap + TAP, right - WELL_RING, top_tap, ntap=True,
              metal=(well_right[0], well_tap, well_right[1], top_tap + TAP))

    # Ports at the cell's edge: supplies on their rings, the switch gates and
    # tail1 at the right, the rest up their risers to the top
    label(sheet, kit.MET1, "vss", 10.0, 0, RING_METAL)
    for gate, y in gate_ends:
        kit.label(sheet.cell, kit.MET1, gate, right - 0.3, y - 0.145, right, y + 0.145)
    y = switch_levels["tail1"]
    kit.label(sheet.cell, kit.MET2, "tail1", right - 0.3, y - 0.185, right, y + 0.185)
    for net in ("pdb", "pd", "nbias", "iref", "vdd", "tail2", "tail3", "ncas"):
        x = place[net][0]
        risers.land(net, x, height - 0.2)
        pin = sheet.cell.layout().layer(*MET3_PIN)
        box = db.DBox(x - 0.2, height - 0.4, x + 0.2, height)
        sheet.cell.shapes(pin).insert(box)
        sheet.cell.shapes(pin).insert(db.DText(net, db.DTrans(x, height - 0.2)))
    # vdd reaches the upper row through the one via2 of its riser
    assert VIA2_RATING >= 2 * SUPPLY_CURRENT

    risers.draw(sheet)
    sheet.box(kit.BOUNDARY, 0, 0, right, height)


def label(sheet, layer, text, x, y1, y2):
    kit.label(sheet.cell, layer, text, snap(x - 0.3), y1, snap(x + 0.3), y2)


def main():
    check_dac()
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/bias.gds"
    layout = kit.new_layout()
    cell = layout.create_cell("bias")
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
