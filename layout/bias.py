import os
import sys

import gdstk

import rows
from rows import LI, LICON, MCON, MET1, MET2, MET3, NPC, POLY, PSDM, rect, snap

HERE = os.path.dirname(os.path.abspath(__file__))
NETLIST = os.path.join(HERE, "..", "netlist", "cradig_bias.spice")
CELL = "cradig_bias"

POLY_RES = (66, 13)   # resistor body marker
RPM = (86, 20)        # p+ poly resistor implant

# RESISTOR
# Bars as the kit's res_poly generator draws res_high_po without a guard ring: a licon slot of
# 0.19 x 2.0 in each head, 2.1 um of poly beyond the body, implants around it all. The body
# marker is exactly l long, so that Magic extracts the schematic's l.
HEAD = 2.1
SLOT = (0.02, 2.02)          # licon slot, measured outwards from the body's end
HEAD_LI = (-0.06, 2.1)
HEAD_MET1 = (-0.035, 2.07)
HEAD_MCON = (0.12, 0.36, 6)  # first centre, pitch, count
MARGINS = {PSDM: (2.21, 0.11), NPC: (2.195, 0.095), RPM: (2.3, 0.29)}  # beyond the ends, beside the bars
BAR_PITCH = 1.0
# South to north. Each bar has its first terminal west, "~" puts it east. The dummies copy the
# first bar and sit at vssa at both ends.
BARS = ["dummy", "xr1a", "~xr1b", "dummy"]
FRAME = 1.0                  # met1 frame line beyond the rpm, carrying vssa and two ptaps
FRAME_WIDTH = 0.33

# ROWS
# Instance names from the netlist, west to east. A leading "~" swaps source and drain, "/8" draws
# one of eight equal fingers, and "dummy:NAME" a copy of NAME with every terminal at its body.
# The 1:8 pair has xm1 in the middle of xm2's fingers, which face it from both sides.
PAIR_ROW = ["ptap", "dummy:xm1", "~xm2/8", "~xm2/8", "~xm2/8", "~xm2/8", "xm1",
            "xm2/8", "xm2/8", "xm2/8", "xm2/8", "dummy:xm1", "ptap"]
MIRROR_ROW = ["ptap", "xm8", "ptap", "ntap", "dummy:xm4", "~xm3", "xm4", "xm7", "dummy:xm4", "ntap"]
# Start-up, power-down buffer and clamps, a row and a channel away from the core
STARTUP_ROW = ["ptap", "xmi1n", "xmi2n", "xm15", "xm16", "xm18", "xm6", "xm19", "ptap",
               "ntap", "xmi1p", "xmi2p", "xm13", "xm5", "xm20", "ntap"]
BODY = {"ptap": "vssa", "ntap": "vdda"}
ROW_GAP = 1.0         # resistor frame to the pair's diffusion
CHANNEL_GAP = 0.6     # a channel's outer track to the next row's diffusion

# COLUMNS AND PINS
PIN_WIDTH = {"vdda": 1.0, "vssa": 1.0, "pd": 0.5, "nb": 0.5, "pb": 0.5}
PIN_SPACE = 1.5
COLUMN_SPACE = 0.5
PIN_HEIGHT = 0.6
PINS = {}


def read_resistors(path):
    """Every res_high_po of the subcircuit: name to (first, second, body, w, l)."""
    found = {}
    for line in open(path):
        words = line.split("$")[0].split()
        if len(words) >= 7 and words[0].startswith("x") and words[4] == "sky130_fd_pr__res_high_po":
            sizes = dict(word.split("=") for word in words[5:])
            found[words[0]] = (words[1], words[2], words[3], float(sizes["w"]), float(sizes["l"]))
    return found


def entries(names, devices):
    dummies = {}
    for name in names:
        if name.startswith("dummy:"):
            model, w, l, _, _, _ = devices[name[6:]]
            body = "vdda" if "pfet" in model else "vssa"
            dummies[name] = (model, w, l, body, body, body)
    return rows.entries(names, {**devices, **dummies}, BODY)


def bar_heads(cell, x, y, w, l):
    """One resistor bar of body l along x from (x, y), y at its centre line; the met1 heads' x ranges."""
    rect(cell, POLY_RES, x, y - w / 2, x + l, y + w / 2)
    rect(cell, POLY, x - HEAD, y - w / 2, x + l + HEAD, y + w / 2)
    heads = []
    for end, sign in ((x, -1), (x + l, 1)):
        def span(near, far):
            return sorted((end + sign * near, end + sign * far))
        a, b = span(*SLOT)
        rect(cell, LICON, a, y - 0.095, b, y + 0.095)
        a, b = span(*HEAD_LI)
        rect(cell, LI, a, y - w / 2, b, y + w / 2)
        a, b = span(*HEAD_MET1)
        rect(cell, MET1, a, y - 0.125, b, y + 0.125)
        heads.append((a, b))
        first, pitch, count = HEAD_MCON
        for index in range(count):
            centre = end + sign * (first + index * pitch)
            rect(cell, MCON, centre - 0.085, y - 0.085, centre + 0.085, y + 0.085)
    return heads


def landing(cell, x, y):
    """A met3 column at x lands on met1 at (x + 0.45, y): via2, a met2 pad, via1."""
    rows.via2(cell, x, y)
    rect(cell, MET2, x - 0.24, y - 0.16, x + 0.69, y + 0.16)
    rows.via1(cell, x + 0.45, y)
    rect(cell, MET1, x + 0.29, y - 0.16, x + 0.61, y + 0.16)


def resistor(cell, x, y):
    """The bars with their frame, frame's outer lower-left at (x, y).

    Returns the frame's outer box and {net: [(x, y)]} of the met1 points where a column lands.
    """
    found = read_resistors(NETLIST)
    first = next(name for name in BARS if name != "dummy")
    w, l = found[first][3], found[first][4]
    assert all(size[3:] == (w, l) for size in found.values()), found
    rpm_x, rpm_y = MARGINS[RPM]
    outer = FRAME + FRAME_WIDTH / 2
    start = snap(x + outer + rpm_x)
    base = snap(y + outer + rpm_y + w / 2)
    ends = {}
    for index, name in enumerate(BARS):
        centre = snap(base + index * BAR_PITCH)
        west, east = bar_heads(cell, start, centre, w, l)
        if name == "dummy":
            nets = ("vssa", "vssa")
        else:
            first_net, second_net = found[name.lstrip("~")][:2]
            nets = (second_net, first_net) if name.startswith("~") else (first_net, second_net)
        ends[index] = [(nets[0], west, centre), (nets[1], east, centre)]
    top = base + (len(BARS) - 1) * BAR_PITCH

    # IMPLANTS
    for layer, (along, beside) in MARGINS.items():
        rect(cell, layer, start - along, base - w / 2 - beside, start + l + along, top + w / 2 + beside)

    # FRAME
    x0, y0 = snap(start - rpm_x - FRAME), snap(base - w / 2 - rpm_y - FRAME)
    x1, y1 = snap(start + l + rpm_x + FRAME), snap(top + w / 2 + rpm_y + FRAME)
    half = FRAME_WIDTH / 2
    rect(cell, MET1, x0 - half, y0 - half, x1 + half, y0 + half)
    rect(cell, MET1, x0 - half, y1 - half, x1 + half, y1 + half)
    rect(cell, MET1, x0 - half, y0 - half, x0 + half, y1 + half)
    rect(cell, MET1, x1 - half, y0 - half, x1 + half, y1 + half)
    middle = snap((y0 + y1) / 2 - rows.TAP_SIZE / 2)
    for side in (x0, x1):
        rows.ptap(cell, side - rows.TAP_SIZE / 2, middle)

    # HEADS
    # vssa heads run out to the frame, and two heads of one net at one end join across.
    landings = {"vssa": []}
    for index in ends:
        for side, (net, (a, b), centre) in enumerate(ends[index]):
            if net == "vssa":
                if side == 0:
                    rect(cell, MET1, x0, centre - 0.125, b, centre + 0.125)
                else:
                    rect(cell, MET1, a, centre - 0.125, x1, centre + 0.125)
                continue
            partner = ends.get(index + 1, [None, None])[side]
            if partner is not None and partner[0] == net:
                rect(cell, MET1, a, centre, b, partner[2])
            joined = any(ends.get(other, [None, None])[side] is not None
                         and ends[other][side][0] == net for other in (index - 1, index + 1))
            if not joined:
                landings.setdefault(net, []).append((snap(a + 0.5), centre))
    return (snap(x0 - half), snap(y0 - half), snap(x1 + half), snap(y1 + half)), landings


def spread(wanted):
    """Column centres near where they are wanted, kept apart west to east."""
    placed = {}
    last = None
    for net in sorted(wanted, key=lambda name: wanted[name]):
        half = PIN_WIDTH.get(net, rows.COLUMN) / 2
        x = wanted[net]
        if last is not None:
            other, edge = last
            gap = PIN_SPACE if net in PIN_WIDTH and other in PIN_WIDTH else COLUMN_SPACE
            x = max(x, edge + gap + half)
        placed[net] = snap(x)
        last = (net, placed[net] + half)
    return placed


def draw(lib):
    cell = lib.new_cell(CELL)
    devices = rows.read_netlist(NETLIST)

    # RESISTOR
    frame, landings = resistor(cell, 0, 0)
    centre = (frame[0] + frame[2]) / 2

    # ROWS
    # Each row is centred over the resistor with its channel north of it. A trial placement
    # gives the terminals' x, from which the columns are placed before the channels are drawn.
    lists = [entries(names, devices) for names in (PAIR_ROW, MIRROR_ROW, STARTUP_ROW)]
    scratch = gdstk.Cell("scratch")
    starts = []
    for row_entries in lists:
        x0, _, x1, _ = rows.row(scratch, 0, 0, row_entries).box()
        starts.append(snap(centre - (x1 - x0) / 2))
    trial = [rows.row(scratch, x, 0, row_entries) for x, row_entries in zip(starts, lists)]
    channels = [set(row.nets()) for row in trial]
    spans = [net for net in set().union(*channels)
             if sum(net in nets for nets in channels) > 1 or net in PIN_WIDTH]
    spans += [net for net in landings if net not in spans]
    wanted = {}
    for net in spans:
        xs = [t.x for row in trial for t in row.terminals(net)] + [x for x, _ in landings.get(net, [])]
        wanted[net] = sum(xs) / len(xs)
    for net, points in landings.items():
        if net != "vssa":
            wanted[net] = points[0][0]  # straight up from its only head
    columns = spread(wanted)
    assert all(columns[net] == points[0][0] for net, points in landings.items() if points), columns

    placed = []
    y = frame[3] + ROW_GAP
    for x, row_entries, nets in zip(starts, lists, channels):
        row = rows.row(cell, x, y, row_entries)
        rows.tracks(cell, row, extra={net: [columns[net]] for net in nets if net in columns})
        placed.append(row)
        y = rows.channel_edge(row) + CHANNEL_GAP

    # COLUMNS AND PINS
    north = snap(rows.channel_edge(placed[-1]) + 0.6 + PIN_HEIGHT)
    for net, x in columns.items():
        half = PIN_WIDTH.get(net, rows.COLUMN) / 2
        stops = [row.tracks[net][0] for row in placed if net in row.tracks]
        for row_y in stops:
            rows.via2(cell, x, row_y)
        drops = []
        if net == "vssa":
            drops = [(x, frame[3] - FRAME_WIDTH / 2)]
        elif net in landings:
            drops = [(x, landings[net][0][1])]
        for drop_x, drop_y in drops:
            landing(cell, drop_x, drop_y)
        ys = stops + [drop_y for _, drop_y in drops]
        top = north if net in PIN_WIDTH else max(ys) + 0.165
        rect(cell, MET3, x - half, min(ys) - 0.165, x + half, top)
        if net in PIN_WIDTH:
            PINS[net] = rows.pin(cell, MET3, net, x - half, north - PIN_HEIGHT, x + half, north)

    # ORIGIN AT LOWER LEFT
    (x0, y0), _ = cell.bounding_box()
    for polygon in cell.polygons:
        polygon.translate(-x0, -y0)
    for label in cell.labels:
        label.origin = (label.origin[0] - x0, label.origin[1] - y0)
    for net, (layer, datatype, (a, b, c, d)) in PINS.items():
        PINS[net] = (layer, datatype, (snap(a - x0), snap(b - y0), snap(c - x0), snap(d - y0)))
    return cell


def pins(cell=None):
    return dict(PINS)


if __name__ == "__main__":
    rows.main(draw, pins, sys.argv[1] if len(sys.argv) > 1 else os.path.join(HERE, "..", "build", "gds", CELL + ".gds"))
