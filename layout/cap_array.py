# C1 and C2 MIM array with a ring of dummies (spice/cap_array.spice)

import os
import sys

import klayout.db as db

import kit

DBU = 0.001
UNIT = 17.25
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

PLATE_INSET = 0.3
VIA_MARGIN = 0.5
VIA_PITCH = 1.0
FEED = 2.0
BUS = 2.0
BUS_GAP = 2.0
EDGE = 1.0

# Signal met4 keeps this far from the vss met4 that fills the rest of the
# cell, so every gap between columns carries a 1 um vss shield.
CLEAR = 0.8

WIDTH = COLUMNS * UNIT + (COLUMNS - 1) * GAP
HEIGHT = RINGED_ROWS * UNIT + (RINGED_ROWS - 1) * GAP
FRAME = db.DBox(-EDGE, -BUS_GAP - BUS, WIDTH + EDGE, HEIGHT + BUS_GAP + BUS)


def unit_box(column, row):
    x = column * PITCH
    y = row * PITCH
    return db.DBox(x, y, x + UNIT, y + UNIT)


def region(boxes):
    result = db.Region()
    for box in boxes:
        result.insert(box.to_itype(DBU))
    return result.merged()


def via_grid(box, pitch, margin):
    """Via3 boxes on a square grid centred in a box."""
    size = kit.VIA3_SIZE
    count = int((box.width() - 2 * margin - size) / pitch + 1e-6) + 1
    offset = kit.snap((box.width() - (count - 1) * pitch - size) / 2)
    return [db.DBox(box.left + offset + i * pitch, box.bottom + offset + j * pitch,
                    box.left + offset + i * pitch + size, box.bottom + offset + j * pitch + size)
            for i in range(count) for j in range(count)]


def signal_shapes(letter):
    """Top plates of one capacitor, their feeds through the dummy row and the bus."""
    bottom = letter == "A"
    shapes = []
    for index, name in enumerate(PATTERN):
        if name != letter:
            continue
        column = index + 1
        low = unit_box(column, 1)
        high = unit_box(column, ROWS)
        shapes.append(db.DBox(low.left + PLATE_INSET, low.bottom + PLATE_INSET,
                              high.right - PLATE_INSET, high.top - PLATE_INSET))
        centre = low.center().x
        if bottom:
            shapes.append(db.DBox(centre - FEED / 2, -BUS_GAP, centre + FEED / 2, low.bottom + PLATE_INSET))
        else:
            shapes.append(db.DBox(centre - FEED / 2, high.top - PLATE_INSET, centre + FEED / 2, HEIGHT + BUS_GAP))

    # Both buses span the same columns, so that their wiring loads match
    left = unit_box(1, 0).left + PLATE_INSET
    right = unit_box(len(PATTERN), 0).right - PLATE_INSET
    if bottom:
        shapes.append(db.DBox(left, -BUS_GAP - BUS, right, -BUS_GAP))
    else:
        shapes.append(db.DBox(left, HEIGHT + BUS_GAP, right, HEIGHT + BUS_GAP + BUS))
    return shapes


def draw(cell):
    layout = cell.layout()

    def put(layer, shapes):
        cell.shapes(layout.layer(*layer)).insert(shapes)

    # Units, dummies included, on one met3 bottom plate
    units = [(column, row) for column in range(COLUMNS) for row in range(RINGED_ROWS)]
    capm = region(unit_box(column, row) for column, row in units)
    put(kit.CAPM, capm)
    put(kit.MET3, region([FRAME]))

    # Top plates and their via3 arrays. Magic books every met4 plate over the
    # met3 under its capm as 23 fF of wiring (84 aF/um2), which the capm top
    # plate screens in silicon, so extracted C1 and C2 read about 4% high.
    signals = {}
    for letter, net in NETS.items():
        signals[net] = signal_shapes(letter)
        put(kit.MET4, region(signals[net]))
    active = set()
    for index, name in enumerate(PATTERN):
        for row in range(1, ROWS + 1):
            active.add((index + 1, row))
            put(kit.VIA3, region(via_grid(unit_box(index + 1, row), VIA_PITCH, VIA_MARGIN)))

    # vss met4 fills what the signals leave, over the dummies and every gap
    keep_out = region(box.enlarged(db.DVector(CLEAR, CLEAR)) for shapes in signals.values() for box in shapes)
    vss = region([FRAME]) - keep_out
    put(kit.MET4, vss)
    inner = vss.sized(-round(kit.MET4_ENCLOSE_VIA3 / DBU))

    # vss via3 onto the dummy top plates, then down to met3 along every gap
    dummies = [unit for unit in units if unit not in active]
    on_dummies = region(box for column, row in dummies
                        for box in via_grid(unit_box(column, row), VIA_PITCH, VIA_MARGIN))
    put(kit.VIA3, on_dummies.inside(inner))
    clear_of_capm = capm.sized(round((kit.CAPM_TO_VIA3 + 0.05) / DBU))
    half = kit.VIA3_SIZE / 2
    lines = [-EDGE / 2] + [column * PITCH + UNIT + GAP / 2 for column in range(COLUMNS - 1)] + [WIDTH + EDGE / 2]
    steps = int(FRAME.height() / VIA_PITCH)
    in_gaps = []
    for x in lines:
        for step in range(steps):
            y = FRAME.bottom + (step + 0.5) * VIA_PITCH
            in_gaps.append(db.DBox(x - half, y - half, x + half, y + half))
    put(kit.VIA3, region(in_gaps).inside(inner).not_interacting(clear_of_capm))

    # Ports on met4 at the cell's edges
    centre = WIDTH / 2
    kit.label(cell, kit.MET4, "bpi", centre - 1, FRAME.bottom, centre + 1, FRAME.bottom + BUS)
    kit.label(cell, kit.MET4, "lpc", centre - 1, FRAME.top - BUS, centre + 1, FRAME.top)
    middle = HEIGHT / 2
    kit.label(cell, kit.MET4, "vss", FRAME.left, middle - 1, FRAME.left + EDGE, middle + 1)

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
