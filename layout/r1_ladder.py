# R1 trim ladder: one res_high_po array and its PMOS bypass switches

import math
import os
import sys

import kit
from kit import rect, snap

UNIT_LENGTH = 9.4
FIXED_UNITS = 5

RES_WIDTH = 2.85
RES_PITCH = RES_WIDTH + kit.RES_SPACE

# Switch: pfet_01v8_lvt w=40 l=0.35 nf=4, drawn as four 10 um fingers
FINGERS = 4
FINGER_WIDTH = 10.0
GATE_LENGTH = 0.35
STRIP = 0.29
DEVICE_WIDTH = (FINGERS + 1) * STRIP + FINGERS * GATE_LENGTH
DEVICE_PITCH = DEVICE_WIDTH + 0.6

TAP_WIDTH = 0.29
RING_GAP = 0.6
RING_GAP_BELOW = 0.91
WELL_OVER_TAP = 0.2
WELL_MARGIN = RING_GAP + TAP_WIDTH + WELL_OVER_TAP
WELL_MARGIN_BELOW = RING_GAP_BELOW + TAP_WIDTH + WELL_OVER_TAP
TRACK_WIDTH = 0.3
TRACK_SPACE = 0.3
WIRE = 0.29

# Bit 0's eight switches give only 29 ohm, so the wiring in series with them
# is wide: a 2.5 um foot and riser from the array to a 4 um t0 track, a 2 um
# b track, and a column of vias on every strip. From the array's t0 foot to
# the bit-0 switches it adds about 3 ohm; 0.3 um tracks added about 28.
T0_WIRE = 2.5
TRACK_WIDTHS = {"b": 2.0, "t0": 4.0}


def string_columns():
    """Bottom and top node of every array column, folded as a serpentine, dummies at both ends.

    The string starts at the bottom for an odd fixed count and at the top for an even one,
    so that t3, t2 and t1 always come out at the top and t0 at the bottom.
    """
    nodes = ["a"] + [f"f{unit}" for unit in range(1, FIXED_UNITS)]
    nodes += ["t3", "m3a", "m3b", "m3c", "t2", "m2a", "t1", "t0"]
    flip = 1 - FIXED_UNITS % 2
    columns = [None]
    for unit in range(len(nodes) - 1):
        low, high = nodes[unit], nodes[unit + 1]
        columns.append((low, high) if (unit + flip) % 2 == 0 else (high, low))
    columns += [("t0", "b"), ("t0", "b"), None]
    return columns


COLUMNS = string_columns()

# Switches from the array outwards: bit, inner strips (drain), outer strips (source)
SWITCHES = [(3, "t3", "t2")] + [(2, "t2", "t1")] * 2 + [(1, "t1", "t0")] * 4 + [(0, "t0", "b")] * 8

# Met2 tracks above the cell, lowest first
TRACKS = ["b", "t0", "t1", "t2", "t3"]


def column_x(column):
    return column * RES_PITCH


def resistor(cell, x, dummy):
    top = UNIT_LENGTH
    head = kit.RES_HEAD
    slot_width, slot_length = kit.RES_SLOT
    rect(cell, kit.POLY, x, -head, x + RES_WIDTH, top + head)
    rect(cell, kit.POLY_RES, x, 0, x + RES_WIDTH, top)

    # End slots and head metal: as many as fit inside the border, so that the
    # poly and the npc enclose every slot (four at 2.85 um)
    inner = RES_WIDTH - 2 * kit.RES_SLOT_BORDER - slot_width
    slots = math.floor(inner / kit.RES_SLOT_PITCH + 1e-9) + 1
    margin = snap((RES_WIDTH - (slots - 1) * kit.RES_SLOT_PITCH - slot_width) / 2)
    inside = kit.LI_ENCLOSE_LICON
    for y1, y2, li1, li2 in ((-slot_length, 0, -head, inside), (top, top + slot_length, top - inside, top + head)):
        for slot in range(slots):
            x1 = x + margin + slot * kit.RES_SLOT_PITCH
            rect(cell, kit.LICON, x1, y1, x1 + slot_width, y2)
        rect(cell, kit.LI, x, li1, x + RES_WIDTH, li2)
        if not dummy:
            m1, m2 = li1 + 0.06, li2 - 0.06
            rect(cell, kit.MET1, x + 0.02, m1, x + RES_WIDTH - 0.02, m2)
            enclose = kit.MET1_ENCLOSE_MCON
            kit.mcons(cell, x + 0.02 + enclose, m1 + 0.03, x + RES_WIDTH - 0.02 - enclose, m2 - 0.03)


def switch(cell, x, y):
    """One four-finger device, source strips outside; returns the strip x of (inner, outer)."""
    rect(cell, kit.DIFF, x, y, x + DEVICE_WIDTH, y + FINGER_WIDTH)
    inner, outer = [], []
    for strip in range(FINGERS + 1):
        xs = x + strip * (STRIP + GATE_LENGTH)
        kit.licons(cell, xs, y + 0.1, xs + STRIP, y + FINGER_WIDTH - 0.1)
        rect(cell, kit.LI, xs + 0.06, y + 0.075, xs + STRIP - 0.06, y + FINGER_WIDTH - 0.075)
        kit.mcons(cell, xs + 0.06, y + 0.1, xs + STRIP - 0.06, y + FINGER_WIDTH - 0.1)
        (outer if strip % 2 == 0 else inner).append(xs)

    # Gates, joined by a contacted poly bar below the diffusion
    for finger in range(FINGERS):
        xg = x + STRIP + finger * (STRIP + GATE_LENGTH)
        rect(cell, kit.POLY, xg, y - 0.55, xg + GATE_LENGTH, y + FINGER_WIDTH + 0.13)
        centre = xg + GATE_LENGTH / 2
        half = kit.LICON_SIZE / 2
        rect(cell, kit.LICON, centre - half, y - 0.45, centre + half, y - 0.28)
        rect(cell, kit.MCON, centre - half, y - 0.45, centre + half, y - 0.28)
    rect(cell, kit.POLY, x + STRIP, y - 0.55, x + DEVICE_WIDTH - STRIP, y - 0.18)
    rect(cell, kit.LI, x + STRIP, y - 0.45, x + DEVICE_WIDTH - STRIP, y - 0.28)
    return inner, outer


def tap_ring(cell, x1, y1, x2, y2, implant):
    kit.ring(cell, kit.TAP, x1, y1, x2, y2, TAP_WIDTH)
    kit.ring(cell, kit.LI, x1, y1, x2, y2, TAP_WIDTH)
    grow = kit.IMPLANT_ENCLOSE
    kit.ring(cell, implant, x1 - grow, y1 - grow, x2 + grow, y2 + grow, TAP_WIDTH + 2 * grow)
    edge = kit.DIFF_ENCLOSE_LICON
    end = kit.TAP_ENCLOSE_LICON
    clear = TAP_WIDTH + kit.LICON_SPACE
    kit.licons(cell, x1 + end, y1 + edge, x2 - end, y1 + TAP_WIDTH - edge)
    kit.licons(cell, x1 + end, y2 - TAP_WIDTH + edge, x2 - end, y2 - edge)
    kit.licons(cell, x1 + edge, y1 + clear, x1 + TAP_WIDTH - edge, y2 - clear)
    kit.licons(cell, x2 - TAP_WIDTH + edge, y1 + clear, x2 - edge, y2 - clear)


def draw(cell):
    top = UNIT_LENGTH
    head = kit.RES_HEAD
    last = len(COLUMNS) - 1

    # Resistor array
    for column, nodes in enumerate(COLUMNS):
        resistor(cell, column_x(column), nodes is None)
    array_left = column_x(0)
    array_right = column_x(last) + RES_WIDTH
    rect(cell, kit.RPM, array_left - kit.RES_RPM_ENCLOSE, -head - kit.RES_RPM_ENCLOSE,
         array_right + kit.RES_RPM_ENCLOSE, top + head + kit.RES_RPM_ENCLOSE)
    rect(cell, kit.NPC, array_left - kit.RES_NPC_ENCLOSE, -head - kit.RES_NPC_ENCLOSE,
         array_right + kit.RES_NPC_ENCLOSE, top + head + kit.RES_NPC_ENCLOSE)

    # Head links between neighbours on the same node
    taps = {}
    for column in range(1, last - 1):
        for end, (y1, y2) in enumerate(((-head + 0.06, 0.02), (top - 0.02, top + head - 0.06))):
            if COLUMNS[column][end] == COLUMNS[column + 1][end]:
                x = column_x(column) + RES_WIDTH
                rect(cell, kit.MET1, x - 0.1, y1, x + kit.RES_SPACE + 0.1, y2)
                rect(cell, kit.LI, x, y1, x + kit.RES_SPACE, y2)
                taps.setdefault((COLUMNS[column][end], end), x + kit.RES_SPACE / 2)

    # Switch row, centred on the array
    gap_wire = array_right + kit.RES_TO_TAP + 0.6
    well_left = gap_wire + T0_WIRE + 0.6
    x0 = well_left + WELL_MARGIN
    y0 = snap(top / 2 - (FINGER_WIDTH + WELL_MARGIN - WELL_MARGIN_BELOW) / 2)
    straps = []
    gates = {}
    for index, (bit, drain, source) in enumerate(SWITCHES):
        x = x0 + index * DEVICE_PITCH
        inner, outer = switch(cell, x, y0)
        straps += [(xs, drain) for xs in inner] + [(xs, source) for xs in outer]
        gates.setdefault(bit, [x, x])[1] = x + DEVICE_WIDTH
    row_right = x0 + (len(SWITCHES) - 1) * DEVICE_PITCH + DEVICE_WIDTH
    row_top = y0 + FINGER_WIDTH
    rect(cell, kit.NPC, x0 + 0.19, y0 - 0.6, row_right - 0.19, y0 - 0.13)
    grow = kit.IMPLANT_ENCLOSE
    rect(cell, kit.PSDM, x0 - grow, y0 - grow, row_right + grow, row_top + grow)
    grow = kit.LVTN_ENCLOSE_GATE
    rect(cell, kit.LVTN, x0 - grow, y0 - grow, row_right + grow, row_top + grow)

    # Gate lines, one per bit
    for bit, (x1, x2) in gates.items():
        rect(cell, kit.MET1, x1 + STRIP - 0.06, y0 - 0.51, x2 - STRIP + 0.06, y0 - 0.22)
        kit.label(cell, kit.MET1, f"r1_code{bit}", x1 + STRIP, y0 - 0.45, x2 - STRIP, y0 - 0.28)

    # N-well and its tap ring on b
    well = (x0 - WELL_MARGIN, y0 - WELL_MARGIN_BELOW, row_right + WELL_MARGIN, row_top + WELL_MARGIN)
    rect(cell, kit.NWELL, *well)
    ring = RING_GAP + TAP_WIDTH
    tap_ring(cell, x0 - ring, y0 - RING_GAP_BELOW - TAP_WIDTH, row_right + ring, row_top + ring, kit.NSDM)

    # Substrate ring on vss around the whole cell
    ring_left = array_left - kit.RES_TO_TAP - TAP_WIDTH
    ring_bottom = min(-head - kit.RES_TO_TAP, well[1] - 0.5) - TAP_WIDTH
    ring_right = well[2] + 0.5 + TAP_WIDTH
    ring_top = max(top + head + kit.RES_TO_TAP, well[3] + 0.5) + TAP_WIDTH
    tap_ring(cell, ring_left, ring_bottom, ring_right, ring_top, kit.PSDM)
    grow = kit.IMPLANT_ENCLOSE
    rect(cell, kit.PSDM, ring_left - grow, ring_bottom - grow, array_right + kit.RES_TO_TAP, ring_top + grow)
    # Both ends of each dummy go to the ring, so LVS drops the dummies as shorted
    for column in (0, last):
        x = column_x(column)
        rect(cell, kit.LI, x, ring_bottom, x + RES_WIDTH, 0.08)
        rect(cell, kit.LI, x, top - 0.08, x + RES_WIDTH, ring_top)
    rect(cell, kit.MET1, ring_left, ring_bottom + TAP_WIDTH, ring_left + TAP_WIDTH, ring_top - TAP_WIDTH)
    kit.mcons(cell, ring_left + 0.06, ring_bottom + 0.5, ring_left + TAP_WIDTH - 0.06, ring_top - 0.5)
    kit.label(cell, kit.MET1, "vss", ring_left, -head, ring_left + TAP_WIDTH, top + head)

    # Met2 tracks
    track_y, width = {}, {}
    y = ring_top + 0.4
    for net in TRACKS:
        width[net] = TRACK_WIDTHS.get(net, TRACK_WIDTH)
        track_y[net] = y + width[net] / 2
        y += width[net] + TRACK_SPACE

    def cuts_across(net):
        """Via centres down the width of a track."""
        pitch = kit.VIA1_SIZE + 0.17
        count = int((width[net] - 0.26) / pitch + 1e-6) + 1
        first = track_y[net] - (count - 1) * pitch / 2
        return [snap(first + index * pitch) for index in range(count)]

    def drop(x, y, net):
        centres = cuts_across(net)
        rect(cell, kit.MET1, x - WIRE / 2, y, x + WIRE / 2, centres[-1] + 0.16)
        for yc in centres:
            kit.via1_at(cell, x, yc)

    # Array taps up to their tracks
    track_left = {}
    for (net, end), x in taps.items():
        if end == 1 and net in TRACKS:
            drop(x, top + head - 0.06, net)
            track_left[net] = x

    # t0 leaves the array at the bottom and comes up in the gap to the switch row
    t0_x = taps[("t0", 0)]
    low = ring_bottom - 0.45 - T0_WIRE
    foot = (kit.RES_SPACE + 0.2) / 2
    rect(cell, kit.MET1, t0_x - foot, low, t0_x + foot, -head + 0.06)
    rect(cell, kit.MET1, t0_x - foot, low, gap_wire + T0_WIRE, low + T0_WIRE)
    y1, y2 = track_y["t0"] - width["t0"] / 2, track_y["t0"] + width["t0"] / 2
    rect(cell, kit.MET1, gap_wire, low, gap_wire + T0_WIRE, y2)
    kit.cuts(cell, kit.VIA1, gap_wire + 0.085, y1 + 0.085, gap_wire + T0_WIRE - 0.085, y2 - 0.085,
             kit.VIA1_SIZE, 0.17)
    track_left["t0"] = gap_wire + 0.2

    # Switch strips and the well ring up to their tracks
    for xs, net in straps:
        drop(xs + STRIP / 2, y0 + 0.175, net)
    for x in (x0 - RING_GAP - TAP_WIDTH / 2, row_right + RING_GAP + TAP_WIDTH / 2):
        kit.mcons(cell, x - 0.085, row_top + RING_GAP + 0.05, x + 0.085, row_top + ring - 0.05)
        drop(x, row_top + RING_GAP, "b")

    for net, y in track_y.items():
        rect(cell, kit.MET2, track_left[net] - 0.2, y - width[net] / 2, row_right + ring + 0.2, y + width[net] / 2)

    # Ports
    y = track_y["b"]
    kit.label(cell, kit.MET2, "b", row_right - 1, y - width["b"] / 2, row_right, y + width["b"] / 2)
    x = column_x(1)
    y = -head if COLUMNS[1][0] == "a" else top
    kit.label(cell, kit.MET1, "a", x + 0.1, y + 0.1, x + RES_WIDTH - 0.1, y + head - 0.1)

    # Nothing here uses vdd. It gets a pin of its own so that the ports match the schematic.
    rect(cell, kit.MET1, ring_left, low, ring_left + 1, low + WIRE)
    kit.label(cell, kit.MET1, "vdd", ring_left, low, ring_left + 1, low + WIRE)

    box = cell.dbbox()
    rect(cell, kit.BOUNDARY, box.left, box.bottom, box.right, box.top)


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/r1_ladder.gds"
    layout = kit.new_layout()
    cell = layout.create_cell("r1_ladder")
    draw(cell)
    os.makedirs(os.path.dirname(output), exist_ok=True)
    options = kit.db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(output, options)
    box = cell.dbbox()
    print(f"{output}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
