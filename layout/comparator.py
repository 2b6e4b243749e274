import math
import os

import gdstk

import mim
import rows
from rows import MET1, MET2, MET3, MET4, VIA3, rect, snap

HERE = os.path.dirname(os.path.abspath(__file__))
NETLIST = os.path.join(HERE, "..", "netlist", "cradig_comparator.spice")
CELL = "cradig_comparator"

# FLOORPLAN
# The preamp, the offset caps and the latch are mirrored about x = AXIS.
CAP = 8.5
CAP_WEST = 4.0        # xc1 capm edge, 1.34 from the az_d column
CAP_GAP = 2.0
AXIS = CAP_WEST + CAP + CAP_GAP / 2
CAP_CLEAR = 1.5       # unrelated met3 below a capm (capm.11 is 1.34 in Magic)
PLATE_STRAP = 1.45    # bottom-plate extension north of each cap
ROW_GAP = 0.5
SHIELD_GAP = 0.4      # met4 spacing beside a wide plate
SHIELD_WIDTH = 0.5
EAST = 24.8

# ROW CONTENTS
# Instance names from the netlist, west to east. A leading "~" swaps source and
# drain, and "/2" draws one of two equal fingers.
INPUT_ROW = [
    "ptap", "xm1", "xm3", "xm5", "xm7", "xm9", "xm15", "xm16", "xm19",
    "ntap", "xm2", "xm4", "xm6", "xm8", "xm10", "xm17", "xm18", "xm20",
]
DELAY_ROW = [
    "ptap", "xm11", "xm13", "xm21", "xm22",
    "ntap", "xm12", "xm14", "xm23", "xm24",
]
# The set_n and reset_n gates sit side by side in both halves, so their tracks
# see alike neighbours.
OUTPUT_ROW = [
    "ptap", "xm63", "xm62", "xm61", "xm56", "xm57", "xm64",
    "ntap", "xm55", "xm54", "xm58", "xm59", "xm60", "xm65",
]
LATCH_NMOS_ROW = [
    "xm50", "xm48", "xm46", "xm44", "ptap", "~xm45", "~xm47", "~xm49", "~xm52",
]
LATCH_PMOS_ROW = [
    "xm51", "~xm42", "~xm40", "~xm39/2", "ntap", "xm39/2", "xm41", "xm43", "~xm53",
]
BIAS_ROW = ["xm33", "xm34", "ptap"]
LOAD_ROW = ["xm36", "~xm35/2", "ntap", "xm35/2", "~xm37"]
PULLUP_ROW = ["ntap", "xm38"]
# Common centroid: xm31 takes the outer fingers and xm32 the inner ones. Each
# output strip faces the other output, and the taps keep the auto-zero switches
# away from the outer fingers. The middle tap gives every finger one tap beside
# it, so both gates see the same ground.
PAIR_ROW = ["xm29", "ptap", "xm31/2", "~xm32/2", "ptap", "xm32/2", "~xm31/2", "ptap", "~xm30"]
INPUT_SWITCH_ROW = ["ptap", "xm25", "xm27", "ntap", "xm26", "xm28"]

BODY = {"ptap": "vssa", "ntap": "vdda"}

# LANES
# Mirrored channels list their tracks from the devices outwards, nested so that
# each net and its mirror have mirror neighbours out to the third lane. A common
# net sits in the middle or at both ends. A shield repeats a net's track without
# stubs, so that the outermost nets get the same neighbour as the innermost.
def shield(net, index=0):
    return (net, "shield", index)


MIRROR_NETS = [("gate_in", "gate_ref"), ("out_in", "out_ref"), ("set", "reset"),
               ("node_set", "node_reset"), ("set_n", "reset_n")]
PARTNER = dict(MIRROR_NETS + [(b, a) for a, b in MIRROR_NETS])
OUTPUT_LANES = ["cmp", "vssa", "vdda", "q_mid", "qn_mid1", "qn_mid2", "clear_n", "q", "q_n", shield("vdda"),
                "set_n", shield("vssa"), "reset_n", shield("vdda", 1)]
LATCH_NMOS_LANES = ["vssa", "set_n", "node_set", "set", "strobe_n", "reset", "node_reset", "reset_n",
                    shield("vssa")]
LATCH_PMOS_LANES = ["strobe_n", "vdda", "set_n", "node_set", "set", "out_in", "latch_tail", "out_ref",
                    "reset", "node_reset", "reset_n", shield("vdda"), shield("strobe_n")]
LOAD_LANES = ["mirror", "pd_n", "nb", "vssa", "vdda", "out_in", "out_ref", shield("vdda"), shield("vssa"),
              "tail"]
PAIR_LANES = ["az_p", "vssa", "out_in", "gate_in", "gate_ref", "out_ref", shield("vssa"), shield("az_p")]

# COLUMNS
# A met3 column (net, x, edge) joins every track of its net and runs on to the
# south or north edge for a pin. Mirror nets sit at equal distances from the axis.
SOUTH_PINS = {"vssa": 0.25, "vdda": 1.15, "az": 3.9, "pd": 4.8, "win": 5.7, "clk": 6.6,
              "nb": 8.3, "vth": 24.55}
# A grounded column between clk and nb, continued by the core down to its edge. Without it the
# two columns couple 1.5 fF, and every clock edge kicks the shared bias of a column.
NB_SHIELD = 7.45
COLUMNS = [(net, x, "south") for net, x in SOUTH_PINS.items()] + [
    ("az_dn", 1.8, None),
    ("az_d", 2.43, None),
    ("az_p", 3.06, None),
    ("pd_p", 9.1, None),
    ("clear_n", 9.9, None),
    ("pd_n", 18.7, None),  # mirror of nb
    ("strobe_n", AXIS, None),
    ("set", AXIS - 0.7, None),
    ("reset", AXIS + 0.7, None),
    ("node_set", AXIS - 1.4, None),
    ("node_reset", AXIS + 1.4, None),
    ("set_n", AXIS - 2.1, None),
    ("reset_n", AXIS + 2.1, None),
    ("out_in", AXIS - 2.8, None),
    ("out_ref", AXIS + 2.8, None),
    ("vin", 6.0, "north"),
]
# Magic extracts fringe coupling out to 8 um, so grounded columns on either side
# of the latch and preamp keep the west columns off the mirror nets.
SHIELD_COLUMNS = [4.5, 2 * AXIS - 4.5]
PINS = {}


def entries(names, devices):
    result = []
    for name in names:
        if name in BODY:
            result.append((name, BODY[name]))
            continue
        swap = name.startswith("~")
        name, _, fingers = name.lstrip("~").partition("/")
        model, w, l, drain, gate, source = devices[name]
        w = snap(w / int(fingers or 1))
        if swap:
            drain, source = source, drain
        result.append((model, w, l, drain, gate, source))
    return result


def width(row_entries):
    scratch = rows.row(gdstk.Cell("scratch"), 0, 0, row_entries)
    x0, _, x1, _ = scratch.box()
    return x1 - x0


def mirror(x):
    return snap(2 * AXIS - x)


def above(row):
    return rows.channel_edge(row) + ROW_GAP + 0.535


def channel(cell, row, symmetric=(), extra=None, order=None, elsewhere=()):
    """Tracks that reach their columns and, for symmetric nets, span their own mirror image."""
    nets = [net for net in order or row.nets() if isinstance(net, str)]
    assert order is None or sorted(nets + list(elsewhere)) == sorted(row.nets()), row.nets()
    reach = {}
    for net in nets:
        xs = [x for name, x, _ in COLUMNS if name == net] + (extra or {}).get(net, [])
        if symmetric == "all" or net in symmetric:
            xs += [terminal.x for terminal in row.terminals(net)]
            xs += [min(max(mirror(x), 0.25), EAST - 0.25) for x in xs]  # kept inside the cell
        reach[net] = xs

    # Both nets of a mirror pair get one span.
    for pair in MIRROR_NETS:
        if all(net in reach for net in pair):
            xs = [x for net in pair for x in reach[net] + [terminal.x for terminal in row.terminals(net)]]
            for net in pair:
                reach[net] = xs

    # A shield spans its net's track and every mirror pair of the row.
    paired = [x for pair in MIRROR_NETS if pair[0] in reach for x in reach[pair[0]]]
    for key in order or []:
        if not isinstance(key, str):
            reach[key] = reach[key[0]] + [terminal.x for terminal in row.terminals(key[0])] + paired
    tracks = rows.tracks(cell, row, nets=order, extra=reach, pack=order is None)

    # Stubs that cross one track of a mirror pair run on across the other.
    lanes = lanes_of([row])
    for net in nets:
        y = tracks[net][0]
        for terminal in row.terminals(net):
            _, top = balance(terminal.x, terminal.y1, y, lanes)
            if top > y:
                rect(cell, MET1, terminal.x - rows.STRIP / 2, y, terminal.x + rows.STRIP / 2, top + 0.16)
    return tracks


def lanes_of(placed):
    """Every track of the rows as (net, row index, y, x0, x1)."""
    lanes = []
    for index, row in enumerate(placed):
        for key, (y, x0, x1) in row.tracks.items():
            lanes.append((key if isinstance(key, str) else key[0], index, y, x0, x1))
    return lanes


def balance(x, low, high, lanes):
    """Stretch a vertical wire at x until it crosses both tracks of a mirror pair or neither."""
    moved = True
    while moved:
        moved = False
        for net, index, y, x0, x1 in lanes:
            if net not in PARTNER or not (x0 <= x <= x1 and low <= y <= high):
                continue
            for other, other_index, other_y, start, end in lanes:
                if other == PARTNER[net] and other_index == index and start <= x <= end:
                    if other_y > high or other_y < low:
                        low, high = min(low, other_y), max(high, other_y)
                        moved = True
    return low, high


def top_plate_drop(cell, x, y, low, strap_bottom):
    """Top-plate met4 down to a met2 track at (x, y) through via3 and via2.

    Both drops reach down to the same track, so they cross the same tracks.
    """
    rows.via2(cell, x, y)
    rect(cell, MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    rect(cell, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, MET4, x - 0.5, low - 0.25, x + 0.5, strap_bottom + 0.1)


def draw(lib):
    devices = rows.read_netlist(NETLIST)
    cell = lib.new_cell(CELL)
    placed = []

    # LOGIC
    # Each row is NMOS then PMOS with one met2 track a net on its north side.
    y = 0.6
    for names, order in ((INPUT_ROW, None), (DELAY_ROW, None), (OUTPUT_ROW, OUTPUT_LANES)):
        row = rows.row(cell, 0.75, y, entries(names, devices))
        channel(cell, row, extra={"cmp": [EAST - 0.25]}, order=order)
        placed.append(row)
        y = above(row)

    # LATCH
    latch_y = y
    for names, order in ((LATCH_NMOS_ROW, LATCH_NMOS_LANES), (LATCH_PMOS_ROW, LATCH_PMOS_LANES)):
        row_entries = entries(names, devices)
        row = rows.row(cell, AXIS - width(row_entries) / 2, y, row_entries)
        channel(cell, row, symmetric="all", order=order)
        placed.append(row)
        y = above(row)

    # PREAMP LOADS AND BIAS
    # The pull-up sits in its own well, so xm36 and xm37 see equal well edges.
    load_entries = entries(LOAD_ROW, devices)
    loads = rows.row(cell, AXIS - width(load_entries) / 2, y, load_entries)
    x0, _, x1, _ = loads.box()
    bias_entries = entries(BIAS_ROW, devices)
    bias = rows.row(cell, x0 - rows.WELL_GAP - width(bias_entries), y, bias_entries)
    pullup = rows.row(cell, x1 + 0.18 + 1.27 + 0.18, y, entries(PULLUP_ROW, devices))  # n-well spacing
    row = rows.Row(bias.devices + loads.devices + pullup.devices, "north")
    channel(cell, row, symmetric=("out_in", "out_ref", "vssa", "vdda", "tail"), order=LOAD_LANES)
    placed.append(row)
    tail_y = row.tracks["tail"][0]
    y = above(row)

    # PREAMP PAIR AND AUTO-ZERO SWITCHES
    xc1_strap = snap(CAP_WEST + CAP - mim.INSET - mim.STRAP_WIDTH / 2)
    xc2_strap = mirror(xc1_strap)
    pair_entries = entries(PAIR_ROW, devices)
    pair = rows.row(cell, AXIS - width(pair_entries) / 2, y, pair_entries)
    gates = [xc1_strap, xc2_strap]
    channel(cell, pair, symmetric="all", extra={"gate_in": gates, "gate_ref": gates}, order=PAIR_LANES,
            elsewhere=["tail"])
    placed.append(pair)

    # The tail drops straight to the outermost load track, so it crosses no
    # track of the pair.
    for terminal in pair.terminals("tail"):
        rows.stub(cell, terminal, tail_y)

    # OFFSET STORAGE
    # xc1 is the mirror image of xc2, so both top-plate straps face the axis.
    unit = mim.mim_unit(lib, CAP, CAP)
    cap_y = snap(rows.channel_edge(pair) + CAP_CLEAR)
    cell.add(gdstk.Reference(unit, (CAP_WEST + CAP, cap_y), rotation=math.pi, x_reflection=True))
    cell.add(gdstk.Reference(unit, (mirror(CAP_WEST + CAP), cap_y)))
    strap_bottom = cap_y - mim.ENCLOSURE - mim.STRAP_REACH
    low = min(balance(x, pair.tracks["gate_in"][0], strap_bottom, lanes_of([pair]))[0]
              for x in (xc1_strap, xc2_strap))
    top_plate_drop(cell, xc1_strap, pair.tracks["gate_in"][0], low, strap_bottom)
    top_plate_drop(cell, xc2_strap, pair.tracks["gate_ref"][0], low, strap_bottom)
    plate_top = cap_y + CAP + mim.ENCLOSURE
    strap_top = plate_top + PLATE_STRAP
    for west in (CAP_WEST, mirror(CAP_WEST + CAP)):
        rect(cell, MET3, west - mim.ENCLOSURE, plate_top - 0.1, west + CAP + mim.ENCLOSURE, strap_top)

    # TOP-PLATE SHIELD
    # A grounded met4 comb runs at minimum spacing west, east and north of both
    # top plates and between them, because the az_d and az_dn columns and the
    # switch tracks otherwise reach xc1 alone. It lands on the vssa column.
    south = cap_y - mim.ENCLOSURE
    north = cap_y + CAP - mim.INSET + SHIELD_GAP
    west_edge = CAP_WEST + mim.INSET - SHIELD_GAP
    inner_edge = CAP_WEST + CAP - mim.INSET + SHIELD_GAP
    for x0, x1 in ((0, west_edge), (inner_edge, mirror(inner_edge)), (mirror(west_edge), EAST)):
        rect(cell, MET4, x0, south, x1, north + SHIELD_WIDTH)
    rect(cell, MET4, 0, north, EAST, north + SHIELD_WIDTH)
    vssa_x = SOUTH_PINS["vssa"]
    for y in (south + 0.3, north + SHIELD_WIDTH / 2):
        rect(cell, VIA3, vssa_x - 0.1, y - 0.1, vssa_x + 0.1, y + 0.1)

    # INPUT SWITCHES
    # Gate pads face south, so the plate and vth tracks lie just north of the caps.
    plate_x = snap(CAP_WEST + CAP / 2)
    strap_columns = {"plate": [plate_x], "vth": [mirror(plate_x)]}
    switch_entries = entries(INPUT_SWITCH_ROW, devices)
    trial = rows.row(gdstk.Cell("scratch"), 0, 0, switch_entries, side="south")
    channel(gdstk.Cell("scratch"), trial, extra=strap_columns)
    depth = -rows.channel_edge(trial)
    switches = rows.row(cell, CAP_WEST + 0.5, snap(strap_top + 0.5 + depth), switch_entries, side="south")
    channel(cell, switches, extra=strap_columns)
    placed.append(switches)
    for net, (x,) in strap_columns.items():
        rows.column(cell, x, [switches.tracks[net][0]], reach=strap_top - 0.5)

    # COLUMNS AND PINS
    north = snap(cell.bounding_box()[1][1] + 0.3)
    # A mirror pair's columns run equally far, and every column crosses both
    # tracks of a pair or neither, as the stubs do.
    lanes = lanes_of(placed)
    for net, x, edge in COLUMNS:
        ys = [y for name, _, y, x0, x1 in lanes if name == net and x0 <= x <= x1]
        span = ys + [y for name, _, y, _, _ in lanes if name == PARTNER.get(net)]
        low, high = balance(x, min(span), max(span), lanes)
        rect(cell, MET3, x - rows.COLUMN / 2, low - 0.165, x + rows.COLUMN / 2, high + 0.165)
        reach = {"south": 0, "north": north}.get(edge)
        rows.column(cell, x, ys, reach=reach)
        if net == "nb":
            nb_top = high

    # NB SHIELD
    # As tall as the nb column, on every vssa track it crosses.
    ys = [y for name, _, y, x0, x1 in lanes if name == "vssa" and x0 <= NB_SHIELD <= x1 and y <= nb_top]
    rows.column(cell, NB_SHIELD, ys, reach=0)
    rect(cell, MET3, NB_SHIELD - rows.COLUMN / 2, 0, NB_SHIELD + rows.COLUMN / 2, nb_top + 0.165)
    ceiling = pair.tracks[shield("vssa")][0]
    for x in SHIELD_COLUMNS:
        rows.column(cell, x, [y for net, _, y, x0, x1 in lanes if net == "vssa" and latch_y < y <= ceiling])
    for net, x in SOUTH_PINS.items():
        PINS[net] = rows.pin(cell, MET3, net, x - 0.25, 0, x + 0.25, 0.5)
    vin_x = next(x for net, x, _ in COLUMNS if net == "vin")
    PINS["vin"] = rows.pin(cell, MET3, "vin", vin_x - 0.25, north - 0.5, vin_x + 0.25, north)
    cmp_y = next(row.tracks["cmp"][0] for row in placed if "cmp" in row.tracks)
    PINS["cmp"] = rows.pin(cell, MET2, "cmp", EAST - 0.5, cmp_y - 0.25, EAST, cmp_y + 0.25)

    (x0, y0), (x1, y1) = cell.bounding_box()
    assert abs(x0) < 1e-6 and abs(y0) < 1e-6 and abs(x1 - EAST) < 1e-6, cell.bounding_box()
    return cell


def pins(cell):
    return dict(PINS)


if __name__ == "__main__":
    lib = gdstk.Library()
    cell = draw(lib)
    os.makedirs("build/scratch/comparator", exist_ok=True)
    lib.write_gds("build/scratch/comparator/%s.gds" % CELL)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print("%s %.2f x %.2f um" % (CELL, x1 - x0, y1 - y0))
    for port, (layer, datatype, box) in PINS.items():
        print("%-6s %d/%d %s" % (port, layer, datatype, box))
