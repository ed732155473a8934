# gable-biquad macro (spice/gable_biquad.spice): the drawn cells, Rz, the wiring between them and the supply ring

import math
import os
import sys

import klayout.db as db

import cap_array
import kit
from kit import snap

LEAVES = ("ddccta", "bias", "r1_ladder", "cap_array")

# Supply ring: vss outside, vdd inside, both on met4
RING = 3.0
RING_GAP = 1.0
CLEAR = 3.0
MARGIN = 2 * RING + RING_GAP + CLEAR

# Electromigration ratings of the kit's technology LEF at 90 C, in mA a cut and
# mA per um of width. Every supply wire and via array carries twice its current,
# for 125 C. The macro may draw 1 mA awake (the idd_awake limit; signoff sim of
# the supply bench reads 0.94 mA at tt), a DDCCTA 0.30 mA and the bias cell 0.1 mA.
VIA_RATING = {1: 0.29, 2: 0.48, 3: 0.48}
METAL_RATING = {1: 2.8, 2: 2.8, 3: 6.8, 4: 6.8}
MACRO_CURRENT = 1.0
DDCCTA_CURRENT = 0.30
BIAS_CURRENT = 0.1

METALS = {1: kit.MET1, 2: kit.MET2, 3: kit.MET3, 4: kit.MET4}
CUTS = {1: (kit.VIA1, 0.15, 0.17), 2: (kit.VIA2, 0.2, 0.2), 3: (kit.VIA3, 0.2, 0.2)}
CUT_MARGIN = 0.1
PADS = {2: 0.37, 3: 0.5}

STRAP = 2.0
WIRE = 0.5
TRACK_PITCH = 1.2

# Placement: instance, cell, origin of the cell, mirrored about x
DDCCTA_Y = 153.0
PLACES = {
    "XU2": ("ddccta", 10.0, DDCCTA_Y, False),
    "XU1": ("ddccta", 83.0, DDCCTA_Y, False),
    "XU3": ("ddccta", 156.0, DDCCTA_Y, False),
    "XBIAS": ("bias", 229.0, DDCCTA_Y, False),
    "XC": ("cap_array", 11.0, 129.5, True),
    "XR1": ("r1_ladder", 209.395, 113.74, False),
}

# Where the wiring lands in each cell, in the cell's own um: metal and place.
# A landing takes a via stack up to met4 and must leave every other net of the
# cell its spacing on the metals of the stack.
LANDINGS = {
    "ddccta": {
        "pdb": (3, 4.28, 6.0), "nbias": (1, 5.9, 14.85), "y1": (1, 7.9, 1.45), "y2": (1, 9.5, 1.95),
        "xs": (1, 14.95, 2.95), "y3": (1, 19.5, 2.45), "x": (2, 26.55, 17.75), "z": (2, 30.55, 18.45),
        "tail": (1, 33.85, 1.85), "o": (3, 36.0, 3.0), "tin": (1, 39.6, 10.95), "ref": (1, 52.15, 11.45),
    },
    # bias outputs on the lower ends of their met3 risers
    "bias": {
        "pdb": (3, 3.4, 45.0), "nbias": (3, 7.2, 34.0), "tail2": (3, 24.19, 39.6), "tail3": (3, 25.19, 40.2),
        "tail1": (3, 81.01, 4.1),
    },
    "r1_ladder": {"a": (1, 4.55, -1.85), "b": (2, 60.55, 13.65)},
}

CONNECTIONS = {
    "XU1": {"pdb": "pdb", "nbias": "nbias", "y1": "in", "y2": "bpi", "y3": "lpi", "xs": "hp", "x": "hp",
            "z": "bpi", "tail": "tail1", "o": "lpi", "tin": "bp", "ref": "vcm"},
    "XU2": {"pdb": "pdb", "nbias": "nbias", "y1": "bpi", "y2": "bp", "y3": "bp", "xs": "bp", "x": "bp",
            "z": "z2", "tail": "tail2", "o": "z2", "tin": "z2", "ref": "vcm"},
    "XU3": {"pdb": "pdb", "nbias": "nbias", "y1": "lpi", "y2": "lp", "y3": "lp", "xs": "lp", "x": "lp",
            "z": "z3", "tail": "tail3", "o": "z3", "tin": "z3", "ref": "vcm"},
    "XBIAS": {net: net for net in ("pdb", "nbias", "tail1", "tail2", "tail3")},
    "XR1": {"a": "hp", "b": "vcm"},
}

# Channel between the DDCCTA row and the capacitor array: one met3 track a net,
# bottom first. bpi and lpi sit either side of vcm, and the bias and sleep
# lines run at the top, next to the cells.
TRACKS = [["bpi"], ["vcm"], ["lpi"], ["in"], ["hp"], ["bp"], ["lp"], ["tail1"], ["tail2"], ["tail3"],
          ["nbias"], ["pdb"], ["z2", "z3"]]
TRACK_FIRST = 136.5
SIDE_PINS = {"in": "left", "vcm": "left", "bp": "left", "lp": "right"}

# Capacitor array: outer edges of its bpi and lpc buses, and its met3 plate (vss)
CAP_PORTS = {"bpi": (cap_array.WIDTH / 2, cap_array.FRAME.bottom), "lpc": (cap_array.WIDTH / 2, cap_array.FRAME.top)}
CAP_PLATE = (cap_array.PLATE.left, cap_array.PLATE.bottom, cap_array.PLATE.right, cap_array.PLATE.top)

# Rz, res_high_po_1p41 l=3, upright in the gap between the array and the ladder
RZ_WIDTH = 1.41
RZ_LENGTH = 3.0
RZ_X = 204.5
RZ_Y = 126.0
LPC_LANE = 9.0

# Ladder supplies: vdd on its own stub, vss on the ring's left side
LADDER_VDD = (-0.3, -5.655)
LADDER_VSS = (-0.625, 5.0)

# Trim codes straight down to the bottom edge, gm1 codes out of the bias cell's right side
R1_CODES = {"r1_code3": 59.0, "r1_code2": 64.25, "r1_code1": 74.7, "r1_code0": 95.6}
R1_CODE_Y = -0.51
GM1_CODES = {f"gm1_code{bit}": 35.285 - 0.5 * bit for bit in range(5)}
GM1_CODE_WIDTH = 0.29

# Supply landings in the cells, in their own um
DDCCTA_VDD = (76.44, 77.24)
DDCCTA_VSS = (77.83, 78.63)
DDCCTA_STRAPS = {"vdd": (8.0, 61.0), "vss": (12.5, 56.5)}
BIAS_VSS = (59.945, 60.745)
BIAS_VSS_STRAPS = (65.0, 80.0)
BIAS_VDD = (13.31, (60.2, 60.6))
BIAS_TOP_PINS = {"pd": 4.2, "iref": 8.215}
PIN_WIDTH = 0.4

# Pins of the supplies on the top edge
VDD_PIN = 40.0
VSS_PIN = 46.0


class Macro:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("gable_biquad")
        self.instances = {}

    def box(self, layer, x1, y1, x2, y2):
        kit.rect(self.cell, layer, snap(x1), snap(y1), snap(x2), snap(y2))

    def place(self, name, cell_name, x, y, mirror):
        cell = self.layout.cell(cell_name)
        trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        self.instances[name] = (cell, trans)

    def point(self, instance, x, y):
        cell, trans = self.instances[instance]
        moved = trans * db.DPoint(x, y)
        return snap(moved.x), snap(moved.y)

    def check_landing(self, instance, metal, x, y):
        cell, _ = self.instances[instance]
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*METALS[metal])))
        spot = db.DBox(x - 0.01, y - 0.01, x + 0.01, y + 0.01).to_itype(self.layout.dbu)
        assert not region.interacting(db.Region(spot)).is_empty(), f"{instance}: no metal {metal} at {x}, {y}"

    def stack(self, x, y, low, high=4):
        """One cut a level from metal low to metal high at (x, y), with pads between."""
        for level in range(low, high):
            layer, size, _ = CUTS[level]
            half = size / 2
            self.box(layer, x - half, y - half, x + half, y + half)
            if level + 1 < high:
                half = PADS[level + 1] / 2
                self.box(METALS[level + 1], x - half, y - half, x + half, y + half)

    def via_array(self, level, x1, y1, x2, y2):
        """Both metals over the box and as many cuts as fit; returns the count."""
        layer, size, space = CUTS[level]
        self.box(METALS[level], x1, y1, x2, y2)
        self.box(METALS[level + 1], x1, y1, x2, y2)
        pitch = size + space
        inner = (x1 + CUT_MARGIN, y1 + CUT_MARGIN, x2 - CUT_MARGIN, y2 - CUT_MARGIN)
        columns = math.floor((inner[2] - inner[0] - size) / pitch + 1e-9) + 1
        rows = math.floor((inner[3] - inner[1] - size) / pitch + 1e-9) + 1
        kit.cuts(self.cell, layer, *inner, size, space)
        return columns * rows

    def supply_vias(self, levels, x1, y1, x2, y2, current):
        for level in levels:
            count = self.via_array(level, x1, y1, x2, y2)
            assert count * VIA_RATING[level] >= 2 * current, (level, count, current)

    def wire(self, metal, x1, y1, x2, y2, current=0.0):
        width = min(abs(x2 - x1), abs(y2 - y1))
        assert width * METAL_RATING[metal] >= 2 * current, (metal, width, current)
        self.box(METALS[metal], x1, y1, x2, y2)

    def vertical(self, x, y1, y2, metal=4):
        low, high = min(y1, y2), max(y1, y2)
        self.box(METALS[metal], x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2)

    def horizontal(self, y, x1, x2, metal=3):
        low, high = min(x1, x2), max(x1, x2)
        self.box(METALS[metal], low - WIRE / 2, y - WIRE / 2, high + WIRE / 2, y + WIRE / 2)


def boundary(cell):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*kit.BOUNDARY))).bbox().to_dtype(cell.layout().dbu)


def read_leaves(layout, folder):
    for name in LEAVES:
        layout.read(os.path.join(folder, f"{name}.gds"))
        assert layout.cell(name) is not None, name


def draw(macro, width, height):
    # Landings of every cell port on the channel, as net: [(x, y, metal)]
    landings = {}
    for instance, ports in CONNECTIONS.items():
        cell = PLACES[instance][0]
        for port, net in ports.items():
            metal, x, y = LANDINGS[cell][port]
            macro.check_landing(instance, metal, x, y)
            landings.setdefault(net, []).append((*macro.point(instance, x, y), metal))

    # Rz, its lpi end up to the channel and its lpc end down to the lane
    lpi_end, lpc_end = resistor(macro, RZ_X, RZ_Y)
    landings["lpi"].append((*lpi_end, 1))
    landings["bpi"].append((*macro.point("XC", *CAP_PORTS["bpi"]), 4))

    # Channel tracks, with a stub from every landing
    levels = {}
    for index, nets in enumerate(TRACKS):
        for net in nets:
            levels[net] = snap(TRACK_FIRST + index * TRACK_PITCH)
    for net, points in landings.items():
        y = levels[net]
        xs = [x for x, _, _ in points]
        low, high = min(xs), max(xs)
        macro.horizontal(y, low, high)
        side = SIDE_PINS.get(net)
        if side:
            low, high = (0, low) if side == "left" else (high, width)
            macro.box(kit.MET3, low, y - WIRE / 2, high, y + WIRE / 2)
        for x, landing_y, metal in points:
            if metal < 4:
                macro.stack(x, landing_y, metal)
            macro.vertical(x, landing_y, y)
            macro.stack(x, y, 3)
        if side:
            edge = 0 if side == "left" else width - 1
            kit.label(macro.cell, kit.MET3, net, edge, y - WIRE / 2, edge + 1, y + WIRE / 2)

    # lpc: from the array's bottom bus along a lane above the ring, then up the gap to Rz
    x, y = macro.point("XC", *CAP_PORTS["lpc"])
    macro.vertical(x, LPC_LANE, y + WIRE / 2)
    macro.horizontal(LPC_LANE, x, lpc_end[0], metal=4)
    macro.stack(*lpc_end, 1)
    macro.vertical(lpc_end[0], LPC_LANE, lpc_end[1])

    supplies(macro, width, height)
    control_pins(macro, width, height)


def resistor(macro, x, y):
    """res_high_po_1p41 along y, body from y to y + RZ_LENGTH; returns the head centres, lower end last."""
    head = kit.RES_HEAD
    slot_width, slot_length = kit.RES_SLOT
    top = y + RZ_LENGTH
    right = x + RZ_WIDTH
    macro.box(kit.POLY, x, y - head, right, top + head)
    macro.box(kit.POLY_RES, x, y, right, top)
    grow = kit.RES_RPM_ENCLOSE
    macro.box(kit.RPM, x - grow, y - head - grow, right + grow, top + head + grow)
    macro.box(kit.PSDM, x - grow, y - head - grow, right + grow, top + head + grow)
    grow = kit.RES_NPC_ENCLOSE
    macro.box(kit.NPC, x - grow, y - head - grow, right + grow, top + head + grow)

    slots = math.floor((RZ_WIDTH - slot_width) / kit.RES_SLOT_PITCH) + 1
    margin = snap((RZ_WIDTH - (slots - 1) * kit.RES_SLOT_PITCH - slot_width) / 2)
    inside = kit.LI_ENCLOSE_LICON
    centres = []
    for y1, y2, li1, li2 in ((top, top + slot_length, top - inside, top + head),
                             (y - slot_length, y, y - head, y + inside)):
        for slot in range(slots):
            x1 = x + margin + slot * kit.RES_SLOT_PITCH
            macro.box(kit.LICON, x1, y1, x1 + slot_width, y2)
        macro.box(kit.LI, x, li1, right, li2)
        m1, m2 = li1 + 0.06, li2 - 0.06
        macro.box(kit.MET1, x + 0.02, m1, right - 0.02, m2)
        kit.mcons(macro.cell, snap(x + 0.02 + kit.MET1_ENCLOSE_MCON), snap(m1 + 0.03),
                  snap(right - 0.02 - kit.MET1_ENCLOSE_MCON), snap(m2 - 0.03))
        centres.append((snap(x + RZ_WIDTH / 2), snap((m1 + m2) / 2)))
    return centres


def supplies(macro, width, height):
    inner = RING + RING_GAP
    assert RING * METAL_RATING[4] >= 2 * MACRO_CURRENT
    kit.ring(macro.cell, kit.MET4, 0, 0, width, height, RING)
    kit.ring(macro.cell, kit.MET4, inner, inner, width - inner, height - inner, RING)
    vss_ring = (height - RING + 0.2, height - 0.2)
    vdd_ring = (height - inner - RING, height - inner)
    half = STRAP / 2

    # DDCCTAs from the top: vdd down a met4 strap, vss down a met3 strap under the vdd ring
    for instance in ("XU2", "XU1", "XU3"):
        for x in DDCCTA_STRAPS["vdd"]:
            x, y1 = macro.point(instance, x, DDCCTA_VDD[0])
            _, y2 = macro.point(instance, x, DDCCTA_VDD[1])
            macro.wire(4, x - half, y1, x + half, vdd_ring[1], DDCCTA_CURRENT)
            macro.supply_vias((1, 2, 3), x - half, y1, x + half, y2, DDCCTA_CURRENT)
        for x in DDCCTA_STRAPS["vss"]:
            x, y1 = macro.point(instance, x, DDCCTA_VSS[0])
            _, y2 = macro.point(instance, x, DDCCTA_VSS[1])
            macro.wire(3, x - half, y1, x + half, vss_ring[1], DDCCTA_CURRENT)
            macro.supply_vias((1, 2), x - half, y1, x + half, y2, DDCCTA_CURRENT)
            macro.supply_vias((3,), x - half, vss_ring[0], x + half, vss_ring[1], DDCCTA_CURRENT)

    # Bias cell: vss onto its top ring, vdd through via3 onto the top of its vdd riser
    for x in BIAS_VSS_STRAPS:
        x, y1 = macro.point("XBIAS", x, BIAS_VSS[0])
        _, y2 = macro.point("XBIAS", x, BIAS_VSS[1])
        macro.wire(3, x - half, y1, x + half, vss_ring[1], BIAS_CURRENT)
        macro.supply_vias((1, 2), x - half, y1, x + half, y2, BIAS_CURRENT)
        macro.supply_vias((3,), x - half, vss_ring[0], x + half, vss_ring[1], BIAS_CURRENT)
    riser, heights = BIAS_VDD
    cuts = [macro.point("XBIAS", riser, y) for y in heights]
    for x, y in cuts:
        macro.stack(x, y, 3)
    bottom = min(y for _, y in cuts)
    macro.wire(4, x - WIRE, bottom - 0.2, x + WIRE, vdd_ring[1], BIAS_CURRENT)
    assert len(cuts) * VIA_RATING[3] >= 2 * BIAS_CURRENT

    # Capacitor array: its met3 plate is vss, reached under the vdd ring from the
    # left. The array and the ladder draw no supply current.
    plate_left, plate_bottom = macro.point("XC", *CAP_PLATE[:2])
    plate_right, plate_top = macro.point("XC", *CAP_PLATE[2:])
    middle = snap((plate_bottom + plate_top) / 2)
    macro.wire(3, 0.2, middle - half, plate_left + 0.5, middle + half)
    macro.supply_vias((3,), 0.2, middle - half, RING - 0.2, middle + half, 0)

    # Ladder: vss from the plate's right edge across the gap, vdd up from the bottom ring
    x, y = macro.point("XR1", *LADDER_VSS)
    macro.horizontal(y, plate_right - 0.5, x)
    macro.stack(x, y, 1, 3)
    x, y = macro.point("XR1", *LADDER_VDD)
    macro.stack(x, y, 1)
    macro.vertical(x, inner + RING - 0.5, y)

    # Supply pins on the top edge: vss on its ring, vdd on a met3 tab from its ring under the vss ring
    kit.label(macro.cell, kit.MET4, "vss", VSS_PIN, height - RING, VSS_PIN + RING, height)
    macro.wire(3, VDD_PIN, vdd_ring[0], VDD_PIN + RING, height, MACRO_CURRENT)
    macro.supply_vias((3,), VDD_PIN, vdd_ring[0] + 0.2, VDD_PIN + RING, vdd_ring[1] - 0.2, MACRO_CURRENT)
    kit.label(macro.cell, kit.MET3, "vdd", VDD_PIN, height - 1, VDD_PIN + RING, height)


def control_pins(macro, width, height):
    bias = boundary(macro.instances["XBIAS"][0])

    # pd and iref straight up from the bias cell's top edge
    for net, x in BIAS_TOP_PINS.items():
        x, y = macro.point("XBIAS", x, bias.top)
        macro.box(kit.MET3, x - PIN_WIDTH / 2, y - 0.2, x + PIN_WIDTH / 2, height)
        kit.label(macro.cell, kit.MET3, net, x - PIN_WIDTH / 2, height - 1, x + PIN_WIDTH / 2, height)

    # gm1 codes: the bias cell's gate lines continue on met1 to the right edge
    for net, y in GM1_CODES.items():
        x, y = macro.point("XBIAS", bias.right, y)
        half = GM1_CODE_WIDTH / 2
        macro.box(kit.MET1, x - 0.1, y - half, width, y + half)
        kit.label(macro.cell, kit.MET1, net, width - 1, y - half, width, y + half)

    # r1 codes: via1 on each gate line of the ladder, met2 down to the bottom edge
    for net, x in R1_CODES.items():
        macro.check_landing("XR1", 1, x, R1_CODE_Y)
        x, y = macro.point("XR1", x, R1_CODE_Y)
        macro.stack(x, y, 1, 2)
        pad = PADS[2] / 2
        macro.box(kit.MET2, x - pad, y - pad, x + pad, y + pad)
        macro.box(kit.MET2, x - PIN_WIDTH / 2, 0, x + PIN_WIDTH / 2, y)
        kit.label(macro.cell, kit.MET2, net, x - PIN_WIDTH / 2, 0, x + PIN_WIDTH / 2, 1)


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/gable_biquad.gds"
    layout = kit.new_layout()
    read_leaves(layout, os.path.dirname(output))
    macro = Macro(layout)

    for name, (cell, x, y, mirror) in PLACES.items():
        macro.place(name, cell, x, y, mirror)
    placed = db.DBox()
    for cell, trans in macro.instances.values():
        placed += trans * boundary(cell)
    assert placed.left >= MARGIN and placed.bottom >= MARGIN, placed
    width, height = snap(placed.right + MARGIN), snap(placed.top + MARGIN)

    draw(macro, width, height)
    kit.rect(macro.cell, kit.BOUNDARY, 0, 0, width, height)

    os.makedirs(os.path.dirname(output), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(output, options)
    box = macro.cell.dbbox()
    print(f"{output}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
