# SKY130 layers, a few rules and contact helpers for the drawn cells

import math

import klayout.db as db

GRID = 0.005

# Layers (sky130A.lyp)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
RPM = (86, 20)
NPC = (95, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
BOUNDARY = (235, 4)
PIN = {LI: (67, 16), MET1: (68, 16), MET2: (69, 16)}

# Cuts
LICON_SIZE = 0.17
LICON_SPACE = 0.17
MCON_SIZE = 0.17
MCON_SPACE = 0.19
VIA1_SIZE = 0.15

# Spacings and enclosures
DIFF_ENCLOSE_LICON = 0.06
TAP_ENCLOSE_LICON = 0.12
LI_ENCLOSE_LICON = 0.08
MET1_ENCLOSE_MCON = 0.06
VIA1_ENCLOSE = 0.055
VIA1_ENCLOSE_END = 0.085
IMPLANT_ENCLOSE = 0.125
LVTN_ENCLOSE_GATE = 0.18

# res_high_po: contact head beyond the poly.res marker, end slots, spacing in an array
RES_HEAD = 2.08
RES_SLOT = (0.19, 2.0)
RES_SLOT_PITCH = 0.71
RES_SLOT_BORDER = 0.08           # poly beyond the outer slots, as Magic draws xpc
RES_SPACE = 0.48
RES_RPM_ENCLOSE = 0.2
RES_NPC_ENCLOSE = 0.095
RES_TO_TAP = 0.48


def snap(value):
    return round(value / GRID) * GRID


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def rect(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def ring(cell, layer, x1, y1, x2, y2, width):
    rect(cell, layer, x1, y1, x2, y1 + width)
    rect(cell, layer, x1, y2 - width, x2, y2)
    rect(cell, layer, x1, y1, x1 + width, y2)
    rect(cell, layer, x2 - width, y1, x2, y2)


def cuts(cell, layer, x1, y1, x2, y2, size, space):
    """Fill a box with as many square cuts as fit, centred on the grid."""
    pitch = size + space
    columns = max(1, math.floor((x2 - x1 - size) / pitch + 1e-9) + 1)
    rows = max(1, math.floor((y2 - y1 - size) / pitch + 1e-9) + 1)
    x0 = x1 + math.floor((x2 - x1 - (columns - 1) * pitch - size) / 2 / GRID + 1e-6) * GRID
    y0 = y1 + math.floor((y2 - y1 - (rows - 1) * pitch - size) / 2 / GRID + 1e-6) * GRID
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            rect(cell, layer, x, y, x + size, y + size)


def licons(cell, x1, y1, x2, y2):
    cuts(cell, LICON, x1, y1, x2, y2, LICON_SIZE, LICON_SPACE)


def mcons(cell, x1, y1, x2, y2):
    cuts(cell, MCON, x1, y1, x2, y2, MCON_SIZE, MCON_SPACE)


def via1_at(cell, x, y):
    """One via1 centred on (x, y), landing on a vertical met1 and a horizontal met2."""
    half = VIA1_SIZE / 2
    side = half + VIA1_ENCLOSE
    end = half + VIA1_ENCLOSE_END
    rect(cell, VIA1, x - half, y - half, x + half, y + half)
    rect(cell, MET1, x - side, y - end, x + side, y + end)
    rect(cell, MET2, x - end, y - side, x + end, y + side)


def label(cell, metal, text, x1, y1, x2, y2):
    """Port: a pin shape and its text on the metal's pin layer, over drawn metal."""
    pin = cell.layout().layer(*PIN[metal])
    box = db.DBox(x1, y1, x2, y2)
    cell.shapes(pin).insert(box)
    cell.shapes(pin).insert(db.DText(text, db.DTrans(box.center().x, box.center().y)))


# Upper metals and the MIM capacitor

VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
PIN[MET3] = (70, 16)
PIN[MET4] = (71, 16)

VIA2_SIZE = 0.2
VIA2_SPACE = 0.2
VIA3_SIZE = 0.2
VIA3_SPACE = 0.2
MET2_ENCLOSE_VIA2 = 0.04
MET2_ENCLOSE_VIA2_END = 0.085
MET3_ENCLOSE_VIA2 = 0.065
MET3_ENCLOSE_VIA3 = 0.06
MET3_ENCLOSE_VIA3_END = 0.09
MET4_ENCLOSE_VIA3 = 0.065
MET3_WIDTH = 0.3
MET4_WIDTH = 0.3
MET3_SPACE = 0.3
MET4_SPACE = 0.3
WIDE_METAL_SPACE = 0.4          # met3 and met4 beside a shape over 3 um wide

CAPM_WIDTH = 1.0
CAPM_SPACE = 0.84
MET3_ENCLOSE_CAPM = 0.14
CAPM_ENCLOSE_VIA3 = 0.14
CAPM_TO_VIA3 = 0.14             # a via3 that lands on met3 outside the capm
CAPM_TO_VIA2 = 0.14
BOTTOM_PLATE_SPACE = 1.2        # bottom plates apart, unless one met3 joins them
