import math
import os
import sys

import gdstk

import mim
import rows
from rows import MET3, MET4, NWELL, VIA3, rect, snap

HERE = os.path.dirname(os.path.abspath(__file__))
NETLIST = os.path.join(HERE, "..", "netlist", "cradig_sh.spice")
CELL = "cradig_sh"
DNWELL = (64, 18)

# FLOORPLAN
# The hold capacitor fills the west. East of it the follower's deep n-well and the sink share
# one row, and the logic row with the sample switch at its east end runs along the north edge.
CAP = 22.2                       # one MiM unit, 1 pF
CAP_EAST = mim.ENCLOSURE + CAP   # capm edges, the unit's met3 plate starting at the origin
CAP_NORTH = mim.ENCLOSURE + CAP
PLATE_EAST = CAP_EAST + mim.ENCLOSURE
CAP_CLEAR = 1.5                  # capm to unrelated met3 (capm.2b_a and capm.11 ask 1.34)
RING_WEST = PLATE_EAST + 0.5
ROW_GAP = 0.3
PIN_HEIGHT = 0.6

# DEEP N-WELL
# The n-well ring overlaps the deep n-well's edge by 1.03 inside and 0.4 outside (nwell.5a, nwell.7).
RING_INSIDE = 1.03
RING_OUTSIDE = 0.4
RING = RING_INSIDE + RING_OUTSIDE
PWELL_MARGIN = 0.34              # n+ diffusion to the ring
PAD_MARGIN = 0.2                 # gate pads to the ring
WELL_SPACE = 4.5                 # other n-wells to the deep n-well (nwell.7)

# ROW CONTENTS
# Instance names from the netlist, west to east; "/3" draws one of three equal fingers.
# The follower's p-well is tied to its source through this tap.
WELL_TAP = ("ptap", "col")
FOLLOWER_ROW = [WELL_TAP, "xm15/3", "xm15/3", "xm15/3", WELL_TAP]
SINK_ROW = ["xm16", "ptap"]
LOGIC_ROW = [
    "ptap", "xm1", "xm3", "xm5", "xm8", "xm7", "xm11",
    "ntap", "xm2", "xm4", "xm6", "xm9", "xm10", "xm12", "xm14",
    "xm13", "ptap",
]
BODY = {"ptap": "vssa", "ntap": "vdda"}
FOLLOWER_LANES = ["hold", "col", "vdda", "vssa", "nb"]

# COLUMNS
# met3 from the north edge to the tracks of its net; hold has no pin.
PIN_WIDTH = {"vdda": 1.0, "vssa": 1.0}
PIN_PITCH = 2.0                  # two 0.5 um pins 1.5 um apart
VSSA_X = PLATE_EAST + 0.1        # against the capacitor's met3 plate, which it grounds
HOLD_X = CAP_EAST + CAP_CLEAR + rows.COLUMN / 2
VOUT_X = VSSA_X - 2.5
COL_X = HOLD_X + 1.5
VDDA_X = COL_X + 2.25
PINS = {}


def entries(names, devices):
    result = []
    for name in names:
        if isinstance(name, tuple):
            result.append(name)
            continue
        if name in BODY:
            result.append((name, BODY[name]))
            continue
        name, _, fingers = name.partition("/")
        model, w, l, drain, gate, source = devices[name]
        result.append((model, snap(w / int(fingers or 1)), l, drain, gate, source))
    return result


def ring(cell, box):
    """Deep n-well under the p-well box, inside an n-well ring. Returns both outlines."""
    x0, y0, x1, y1 = box
    deep = (x0 - RING_INSIDE, y0 - RING_INSIDE, x1 + RING_INSIDE, y1 + RING_INSIDE)
    rect(cell, DNWELL, *deep)
    outer = (x0 - RING, y0 - RING, x1 + RING, y1 + RING)
    rect(cell, NWELL, outer[0], outer[1], outer[2], y0)
    rect(cell, NWELL, outer[0], y1, outer[2], outer[3])
    rect(cell, NWELL, outer[0], y0, x0, y1)
    rect(cell, NWELL, x1, y0, outer[2], y1)
    return deep, outer


def terminals_by_net(row):
    found = {}
    for device in row.devices:
        for key, net in device.nets.items():
            found.setdefault(net, []).append(device.terminals[key].x)
    return found


def hold_drop(cell, y):
    """The capacitor's top-plate strap, carried east on met4 to the hold column at track y."""
    x0, _, x1, _ = mim.strap_end(CAP, CAP)
    strap_south, strap_north = CAP_NORTH - x1, CAP_NORTH - x0
    rect(cell, MET4, PLATE_EAST, strap_south, HOLD_X + 0.3, strap_north)
    rect(cell, MET4, HOLD_X - 0.3, y - 0.3, HOLD_X + 0.3, strap_north)
    rect(cell, VIA3, HOLD_X - 0.1, y - 0.1, HOLD_X + 0.1, y + 0.1)
    rect(cell, MET3, HOLD_X - 0.25, y - 0.25, HOLD_X + 0.25, y + 0.25)


def draw(lib):
    devices = rows.read_netlist(NETLIST)
    cell = lib.new_cell(CELL)
    PINS.clear()

    # HOLD CAPACITOR
    # Reflected across its diagonal, the unit has its top-plate strip along the north edge
    # and its strap pointing east, towards the follower and the switch.
    unit = mim.mim_unit(lib, CAP, CAP)
    cell.add(gdstk.Reference(unit, (CAP_EAST, CAP_NORTH), rotation=-math.pi / 2, x_reflection=True))

    # FOLLOWER IN ITS DEEP N-WELL
    follower_entries = entries(FOLLOWER_ROW, devices)
    scratch = rows.row(gdstk.Cell("scratch"), 0, 0, follower_entries, align="top")
    x0, y0, x1, y1 = scratch.box()
    west = RING_WEST + RING + PWELL_MARGIN
    follower = rows.row(cell, west, RING + PAD_MARGIN - y0, follower_entries, align="top")
    top = max(device.box[3] for device in follower.devices)
    bottom = min(device.box[1] for device in follower.devices)

    # The taps repeat at the fingers' south end, because no n-diffusion in a deep n-well may
    # lie 15 um or more from a p-tap (LU.2.1).
    south_taps = []
    for device in follower.devices:
        if device.model == "ptap":
            tap = rows.ptap(cell, device.box[0], bottom)
            tap.nets = dict(device.nets)
            south_taps.append(tap)
    x0, y0, x1, y1 = follower.box()
    pwell = (x0 - PWELL_MARGIN, y0 - PAD_MARGIN, x1 + PWELL_MARGIN, y1 + PAD_MARGIN)
    deep, outer = ring(cell, pwell)

    # ring taps on the west and east sides, level with the follower's top
    ring_taps = []
    for x in (outer[0], pwell[2]):
        tap = rows.ntap(cell, x + (RING - rows.TAP_SIZE) / 2, top - rows.TAP_SIZE)
        tap.nets = {"b": "vdda"}
        ring_taps.append(tap)

    # SINK
    sink = rows.row(cell, outer[2] + PWELL_MARGIN, top, entries(SINK_ROW, devices), align="top")
    east = rows.Row(follower.devices + south_taps + ring_taps + sink.devices, "north")

    # LOGIC ROW, trial
    logic_entries = entries(LOGIC_ROW, devices)
    trial = rows.row(gdstk.Cell("scratch"), 0, 0, logic_entries)
    logic_at = terminals_by_net(trial)

    # COLUMNS
    logic_x = 0.4
    smp_x = snap(logic_x + sum(logic_at["smp"]) / len(logic_at["smp"]))
    pd_x = max(snap(logic_x + sum(logic_at["pd"]) / len(logic_at["pd"])), smp_x + PIN_PITCH)
    nb_x = snap(max(terminals_by_net(east)["nb"]))
    columns = {"smp": smp_x, "pd": pd_x, "vout": VOUT_X, "vssa": VSSA_X, "hold": HOLD_X,
               "col": COL_X, "vdda": VDDA_X, "nb": nb_x}

    # FOLLOWER CHANNEL
    extra = {net: [columns[net]] for net in FOLLOWER_LANES}
    rows.tracks(cell, east, nets=FOLLOWER_LANES, extra=extra, pack=False)
    hold_drop(cell, east.tracks["hold"][0])

    # LOGIC ROW AND CHANNEL
    # The row clears the follower channel and the capacitor, and its n-well keeps 4.5 um from
    # the deep n-well's corner.
    logic_y = max(rows.channel_edge(east), CAP_NORTH + mim.ENCLOSURE) + ROW_GAP + 0.535
    wells = [device.box for device in trial.devices if device.well]
    dx = deep[0] - (logic_x + max(box[2] for box in wells) + 0.18)
    if dx < WELL_SPACE:
        logic_y = max(logic_y, deep[3] + math.sqrt(WELL_SPACE ** 2 - dx ** 2) + 0.18 + 0.05)
    logic = rows.row(cell, logic_x, logic_y, logic_entries)
    extra = {net: [x] for net, x in columns.items() if net in logic.nets()}
    rows.tracks(cell, logic, extra=extra)

    # COLUMNS AND PINS
    north = snap(rows.channel_edge(logic) + 0.3 + PIN_HEIGHT)
    for net, x in columns.items():
        stops = [row.tracks[net][0] for row in (east, logic) if net in row.tracks]
        if net == "hold":
            rows.column(cell, x, stops)
            continue
        rows.column(cell, x, stops, reach=north)
        half = PIN_WIDTH.get(net, 0.5) / 2
        PINS[net] = rows.pin(cell, MET3, net, x - half, north - PIN_HEIGHT, x + half, north)
    # the vssa column runs down onto the capacitor's plate
    rect(cell, MET3, VSSA_X - 0.5, CAP_NORTH - 1.0, VSSA_X + 0.5, north)

    # hold, probed by the benches, on its column
    y = (east.tracks["hold"][0] + logic.tracks["hold"][0]) / 2
    cell.add(gdstk.Label("hold", (HOLD_X, snap(y)), layer=rows.LABEL[MET3][0], texttype=rows.LABEL[MET3][1]))
    return cell


def pins(cell=None):
    return dict(PINS)


def main(path):
    lib = gdstk.Library()
    cell = draw(lib)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    lib.write_gds(path)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print("%s %.2f x %.2f um" % (CELL, x1 - x0, y1 - y0))
    for net, (layer, datatype, box) in PINS.items():
        print("%-5s %d/%d %s" % (net, layer, datatype, box))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(HERE, "..", "build", "gds", CELL + ".gds"))
