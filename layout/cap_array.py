# C1 and C2 MIM array with a ring of dummies (spice/cap_array.spice)

import os
import sys

import klayout.db as db

import kit

DBU = 0.001
UNIT = 17.13
GAP = 2.0
PITCH = UNIT + GAP

# C1 (A) and C2 (B) take whole columns in the order A B B A A B B A over four
# rows, so the centroid of each capacitor falls on the centre of the array in
# both directions. One ring of dummy units surrounds the 32.
PATTERN = "ABBAABBA"
ROWS = 4
NETS = {"A": "bpi", "B": "lpc"}
COLUMNS = len(PATTERN) + 2
RINGED_ROWS = ROWS + 2

# Magic books met4 over a capm plate as wiring to the met3 below it, although
# the plate screens that met3 in silicon, so every met4 over a unit is kept to
# one narrow strap down its middle.
STRAP = 2.0
FEED = 1.0
SHIELD = 1.0
BUS = 2.0
BUS_GAP = 2.0
EDGE = 1.0
STRAP_INSET = 0.3
VIA_MARGIN = 0.5
VIA_PITCH = 0.8

WIDTH = COLUMNS * UNIT + (COLUMNS - 1) * GAP
HEIGHT = RINGED_ROWS * UNIT + (RINGED_ROWS - 1) * GAP
PLATE = db.DBox(-EDGE, -EDGE, WIDTH + EDGE, HEIGHT + EDGE)
FRAME = db.DBox(-EDGE, -EDGE - BUS_GAP - BUS, WIDTH + EDGE, HEIGHT + EDGE + BUS_GAP + BUS)


def unit_box(column, row):
    x = column * PITCH
    y = row * PITCH
    return db.DBox(x, y, x + UNIT, y + UNIT)


def column_centre(column):
    return column * PITCH + UNIT / 2


def gap_centre(column):
    """Centre of the gap on the left of a column."""
    return column * PITCH - GAP / 2


def row_gap_centre(row):
    """Centre of the gap below a row, or of the margin for row 0."""
    if row == 0:
        return -EDGE / 2
    if row == RINGED_ROWS:
        return HEIGHT + EDGE / 2
    return row * PITCH - GAP / 2


def region(boxes):
    result = db.Region()
    for box in boxes:
        result.insert(box.to_itype(DBU))
    return result.merged()


def line(low, high, pitch, margin):
    """Via3 centres, pitch apart and centred between low and high."""
    size = kit.VIA3_SIZE
    count = int((high - low - 2 * margin - size) / pitch + 1e-6) + 1
    offset = kit.snap((high - low - (count - 1) * pitch) / 2)
    return [low + offset + i * pitch for i in range(count)]


def via(x, y):
    half = kit.VIA3_SIZE / 2
    return db.DBox(x - half, y - half, x + half, y + half)


def strap_vias(column, row):
    """Via3 grid under a strap, inside one unit's capm."""
    centre = column_centre(column)
    box = unit_box(column, row)
    margin = kit.MET4_ENCLOSE_VIA3 + 0.1
    return [via(x, y)
            for x in line(centre - STRAP / 2, centre + STRAP / 2, VIA_PITCH, margin)
            for y in line(box.bottom, box.top, VIA_PITCH, VIA_MARGIN)]


def exits():
    """Gap that each column feeds out through, next to a column of its own net or else next to the dummies."""
    result = {}
    for index, letter in enumerate(PATTERN):
        column = index + 1
        left = PATTERN[index - 1] if index > 0 else None
        right = PATTERN[index + 1] if index + 1 < len(PATTERN) else None
        if right == letter or (left != letter and right is None):
            result[column] = column + 1
        else:
            result[column] = column
    return result


def signal_shapes(letter, span):
    """Straps over one capacitor's units, the jogs and feeds out of the array and the bus."""
    bottom = letter == "A"
    low = unit_box(1, 1).bottom + STRAP_INSET
    high = unit_box(1, ROWS).top - STRAP_INSET
    y = low if bottom else high - FEED
    shapes = []
    feeds = set()
    for column, gap in exits().items():
        if PATTERN[column - 1] != letter:
            continue
        centre = column_centre(column)
        shapes.append(db.DBox(centre - STRAP / 2, low, centre + STRAP / 2, high))

        # Jog over the end unit of the column to its feed gap
        x = gap_centre(gap)
        shapes.append(db.DBox(min(centre, x - FEED / 2), y, max(centre, x + FEED / 2), y + FEED))
        feeds.add(x)

    # Feeds down (or up) the gaps between the dummies, then the bus. The bus
    # lies beyond the met3 plate, where it loads its net least.
    for x in feeds:
        if bottom:
            shapes.append(db.DBox(x - FEED / 2, FRAME.bottom + BUS, x + FEED / 2, y + FEED))
        else:
            shapes.append(db.DBox(x - FEED / 2, y, x + FEED / 2, FRAME.top - BUS))
    if bottom:
        shapes.append(db.DBox(span[0], FRAME.bottom, span[1], FRAME.bottom + BUS))
    else:
        shapes.append(db.DBox(span[0], FRAME.top - BUS, span[1], FRAME.top))
    return shapes


def draw(cell):
    layout = cell.layout()

    def put(layer, shapes):
        cell.shapes(layout.layer(*layer)).insert(shapes)

    # Units, dummies included, on one met3 bottom plate
    units = [(column, row) for column in range(COLUMNS) for row in range(RINGED_ROWS)]
    put(kit.CAPM, region(unit_box(column, row) for column, row in units))
    put(kit.MET3, region([PLATE]))

    # Signal straps, one via3 grid on every unit of C1 and C2. Both buses
    # span the same gaps, so that their wiring loads match.
    gaps = [gap_centre(gap) for gap in exits().values()]
    span = (min(gaps) - FEED / 2, max(gaps) + FEED / 2)
    for letter in NETS:
        put(kit.MET4, region(signal_shapes(letter, span)))
    for index in range(len(PATTERN)):
        for row in range(1, ROWS + 1):
            put(kit.VIA3, region(strap_vias(index + 1, row)))

    # Dummy straps, out past the ring onto the plate margin
    vss = []
    vias = []
    reach = EDGE / 2 + kit.VIA3_SIZE / 2 + kit.MET4_ENCLOSE_VIA3 + 0.1
    for column in range(COLUMNS):
        centre = column_centre(column)
        last = RINGED_ROWS - 1
        spans = [(0, last)] if column in (0, COLUMNS - 1) else [(0, 0), (last, last)]
        for low, high in spans:
            for row in range(low, high + 1):
                vias += strap_vias(column, row)
            bottom = unit_box(column, low).bottom + STRAP_INSET
            top = unit_box(column, high).top - STRAP_INSET
            if low == 0:
                bottom = -reach
                vias.append(via(centre, row_gap_centre(0)))
            if high == last:
                top = HEIGHT + reach
                vias.append(via(centre, row_gap_centre(RINGED_ROWS)))
            vias += [via(centre, row_gap_centre(row)) for row in range(low + 1, high + 1)]
            vss.append(db.DBox(centre - STRAP / 2, bottom, centre + STRAP / 2, top))

    # vss shields in the gaps between C1 and C2 columns, tied to the plate
    for index in range(len(PATTERN) - 1):
        if PATTERN[index] == PATTERN[index + 1]:
            continue
        x = gap_centre(index + 2)
        vss.append(db.DBox(x - SHIELD / 2, PLATE.bottom, x + SHIELD / 2, PLATE.top))
        vias += [via(x, y) for y in line(PLATE.bottom, PLATE.top, VIA_PITCH * 2, 0.2)]

    # vss port tab from the left dummy strap to the cell's edge
    middle = row_gap_centre(RINGED_ROWS // 2)
    vss.append(db.DBox(PLATE.left, middle - 1, column_centre(0), middle + 1))
    put(kit.MET4, region(vss))
    put(kit.VIA3, region(vias))

    # Ports on met4 at the cell's edges
    centre = WIDTH / 2
    kit.label(cell, kit.MET4, "bpi", centre - 1, FRAME.bottom, centre + 1, FRAME.bottom + BUS)
    kit.label(cell, kit.MET4, "lpc", centre - 1, FRAME.top - BUS, centre + 1, FRAME.top)
    kit.label(cell, kit.MET4, "vss", PLATE.left, middle - 1, PLATE.left + EDGE, middle + 1)

    kit.rect(cell, kit.BOUNDARY, FRAME.left, FRAME.bottom, FRAME.right, FRAME.top)


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/cap_array.gds"
    layout = kit.new_layout()
    cell = layout.create_cell("cap_array")
    draw(cell)
    os.makedirs(os.path.dirname(output), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(output, options)
    box = cell.dbbox()
    print(f"{output}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
