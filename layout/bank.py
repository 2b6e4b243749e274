import os

import gdstk

import mim
import rows
from rows import LI, LICON, MCON, MET1, MET2, MET3, MET4, PSDM, TAP, VIA1, VIA2, VIA3, rect


UNIT = 7.64  # 122.9 fF with its wiring, for 125 fF of conversion gain through the S/H
GAP = 3.41  # capm to capm, so a 0.5 um met3 wire in a channel clears Magic's 1.34 um capm spacing
PITCH = UNIT + GAP
COLUMNS, ROWS = 9, 7
X0, Y0 = mim.ENCLOSURE, 1.5  # capm corner of the south-west unit

# ARRAY
# Sites are (column, row) from the south-west corner, row and column 0 and the last
# ones being the dummy ring. The inner dummies sit at (-3, 1), (3, 1) and (0, -2)
# from the feedback unit, which sum to zero, so the 31 bank units have their
# centroid exactly on the feedback unit.
CENTRE = (4, 3)
INNER_DUMMIES = [(1, 4), (7, 4), (4, 1)]

# Wires in a channel run in one lane, given from the capm edge east of the channel.
LANE = (-1.9, -1.4)
BUS = (-1.85, -1.45)  # top-plate bus in the channel below a row
STRAP = mim.strap_end(UNIT, UNIT)
TIE = (0.445, -0.85, 0.945, -0.35)  # met2 under a dummy's strap end

# PLATE A BUSES
# Each row's bus runs below that row. vg and vout leave the centre southwards
# through channels 3|4 and 4|5, which split the buses of rows 1 to 3 in two.
PA_BUSES = {
    1: [(1, 3), (5, 7)],
    2: [(1, 3), (4, 7)],
    3: [(1, 3), (5, 7)],
    4: [(1, 7)],
    5: [(1, 7)],
}

# PLATE B BRIDGES
# Bottom plates join by met3 bridges, never across the vg and vout channels.
PB_ACROSS = [(1, 1), (2, 1), (5, 1), (6, 1),
             (1, 2), (2, 2), (5, 2), (6, 2),
             (1, 3), (2, 3), (5, 3), (6, 3),
             (2, 4), (3, 4), (4, 4), (5, 4),
             (1, 5), (2, 5), (3, 5), (4, 5), (5, 5), (6, 5)]  # site and its east neighbour
PB_UP = [(2, 1), (2, 2), (2, 3), (2, 4), (6, 1), (6, 2), (6, 3), (6, 4)]  # site and its north neighbour


def site(column, row):
    return X0 + column * PITCH, Y0 + row * PITCH


# PINS
# Every pin sits on the south edge, vg and vout a full pitch apart.
EDGE = {column: site(column, 0)[0] for column in range(COLUMNS)}
PINS = {
    "vg": (71, 20, (EDGE[4] + LANE[0], 0.0, EDGE[4] + LANE[1], 0.6)),
    "vout": (70, 20, (EDGE[5] + LANE[0], 0.0, EDGE[5] + LANE[1], 0.6)),
    "pa": (71, 20, (EDGE[3] + LANE[0], 0.0, EDGE[3] + LANE[1], 0.6)),
    "pb": (70, 20, (EDGE[6] + LANE[0], 0.0, EDGE[6] + LANE[1], 0.6)),
    "vssa": (69, 20, (EDGE[1] + 3.575, 0.0, EDGE[1] + 4.175, 0.6)),
}


def role(column, row):
    if (column, row) == CENTRE:
        return "feedback"
    if column in (0, COLUMNS - 1) or row in (0, ROWS - 1) or (column, row) in INNER_DUMMIES:
        return "dummy"
    return "bank"


def lane(cell, layer, column, y0, y1):
    x, _ = site(column, 0)
    rect(cell, layer, x + LANE[0], y0, x + LANE[1], y1)


def square(cell, layer, cx, cy, size):
    rows.square(cell, layer, cx, cy, size / 2)


def draw(lib):
    cell = lib.new_cell("cradig_capbank")
    unit = mim.mim_unit(lib, UNIT, UNIT)

    # UNITS
    for column in range(COLUMNS):
        for row in range(ROWS):
            x, y = site(column, row)
            cell.add(gdstk.Reference(unit, (x, y)))

    # DUMMY TIES
    # A dummy's top plate drops to its own bottom plate and on to met2 at the strap end.
    for column in range(COLUMNS):
        for row in range(ROWS):
            if role(column, row) != "dummy":
                continue
            x, y = site(column, row)
            rect(cell, MET3, x + STRAP[0], y + STRAP[1], x + STRAP[2], y - 0.1)
            cx, cy = x + (STRAP[0] + STRAP[2]) / 2, y + (STRAP[1] + STRAP[3]) / 2
            square(cell, VIA3, cx, cy, 0.2)
            square(cell, VIA2, cx, cy, 0.2)
            rect(cell, MET2, x + TIE[0], y + TIE[1], x + TIE[2], y + TIE[3])

    # VSSA ON MET2
    west, south = site(0, 0)
    east, north = site(COLUMNS - 1, ROWS - 1)
    for y in (south, north):
        rect(cell, MET2, west + TIE[0], y + TIE[1], east + TIE[2], y + TIE[3])
    for x in (west, east):
        rect(cell, MET2, x + TIE[0], south + TIE[1], x + TIE[2], north + TIE[3])
    x0, _, x1, _ = PINS["vssa"][2]
    rect(cell, MET2, x0, 0.0, x1, south + TIE[3])
    for column, row in INNER_DUMMIES:
        x, y = site(column, row)
        if row == 1:
            rect(cell, MET2, x + TIE[0], south + TIE[1], x + TIE[2], y + TIE[3])
        else:
            outer = site(0 if column == 1 else COLUMNS - 1, row)[0]
            rect(cell, MET2, min(x, outer) + TIE[0], y + TIE[1], max(x, outer) + TIE[2], y + TIE[3])

    # SUBSTRATE TAP
    cx, cy = west + 4.0, south + (TIE[1] + TIE[3]) / 2
    square(cell, TAP, cx, cy, 0.6)
    square(cell, PSDM, cx, cy, 0.85)
    square(cell, LICON, cx, cy, 0.17)
    square(cell, LI, cx, cy, 0.6)
    square(cell, MCON, cx, cy, 0.17)
    square(cell, MET1, cx, cy, 0.6)
    square(cell, VIA1, cx, cy, 0.15)
    square(cell, MET2, cx, cy, 0.6)

    # PLATE A
    for column in range(COLUMNS):
        for row in range(ROWS):
            if role(column, row) == "bank":
                x, y = site(column, row)
                rect(cell, MET4, x + STRAP[0], y + BUS[0], x + STRAP[2], y + STRAP[3])
    for row, spans in PA_BUSES.items():
        _, y = site(0, row)
        for first, last in spans:
            x0 = site(first, row)[0] + (LANE[0] if first == 1 else STRAP[0])
            x1 = site(last + 1, row)[0] + LANE[1] if last == COLUMNS - 2 else site(last, row)[0] + STRAP[2]
            rect(cell, MET4, x0, y + BUS[0], x1, y + BUS[1])
    for column in (1, COLUMNS - 1):
        lane(cell, MET4, column, site(0, 1)[1] + BUS[0], site(0, 5)[1] + BUS[1])
    lane(cell, MET4, 3, 0.0, site(0, 1)[1] + BUS[1])

    # PLATE B
    for column, row in PB_ACROSS:
        x, y = site(column, row)
        rect(cell, MET3, x + UNIT + 0.1, y + 3.625, x + PITCH - 0.1, y + 4.125)
    for column, row in PB_UP:
        x, y = site(column, row)
        rect(cell, MET3, x + 3.625, y + UNIT + 0.1, x + 4.125, y + PITCH - 0.1)
    lane(cell, MET3, 6, 0.0, site(0, 1)[1] + 3.875)

    # Unit (4, 2) is boxed in by the vg and vout channels, so its bottom plate
    # passes under vout on met2 to its east neighbour.
    x, y = site(4, 2)
    rect(cell, MET3, x + UNIT + 0.1, y + 3.625, x + UNIT + 0.9, y + 4.125)
    rect(cell, MET3, x + PITCH - 0.9, y + 3.625, x + PITCH - 0.1, y + 4.125)
    for cx in (x + UNIT + 0.65, x + PITCH - 0.65):
        square(cell, VIA2, cx, y + 3.875, 0.2)
    rect(cell, MET2, x + UNIT + 0.465, y + 3.675, x + PITCH - 0.465, y + 4.075)

    # VG
    # The feedback strap turns west below its own plate and drops down channel 3|4,
    # well away from the vout lane in channel 4|5.
    x, y = site(*CENTRE)
    rect(cell, MET4, x + LANE[0], y + STRAP[1], x + STRAP[2], y - 0.5)
    lane(cell, MET4, 4, 0.0, y - 0.5)

    # VOUT
    rect(cell, MET3, x + UNIT + 0.1, y + 0.3, x + PITCH + LANE[1], y + 1.3)
    lane(cell, MET3, 5, 0.0, y + 1.3)

    # PINS
    for port, (layer, datatype, (x0, y0, x1, y1)) in PINS.items():
        rect(cell, (layer, datatype), x0, y0, x1, y1)
        cell.add(gdstk.Label(port, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=5))
    return cell


if __name__ == "__main__":
    lib = gdstk.Library()
    draw(lib)
    os.makedirs("build/scratch/bank", exist_ok=True)
    lib.write_gds("build/scratch/bank/cradig_capbank.gds")
