import os

import gdstk

import rows

HERE = os.path.dirname(os.path.abspath(__file__))
NETLIST = os.path.join(HERE, "..", "netlist", "cradig_switches.spice")
CELL = "cradig_switches"

# ROW CONTENTS
# Instance names from the netlist, west to east. A leading "~" swaps source and drain.
NMOS_ROW = [
    "ptap", "xrstbuf1n", "xrstbuf2n", "xazbufn", "xpdbuf1n", "xpdbuf2n", "xwinbufn", "xcmpbufn",
    "ptap", "xclearn1", "xclearn2", "xsetn1", "xsetn2", "xsetn3",
    "xlatchlown1", "xlatchlown2", "xlatchhighn1", "xlatchhighn2", "xgainoutn",
    "ptap", "xbankonn1", "xbankonn2", "xbankdelay1n", "xbankdelay2n", "xbankdelay3n", "xbankdelay4n",
    "xrefonn1", "xrefonn2", "xrefdelay1n", "xrefdelay2n",
    "ptap", "xs34bufn", "xs34driven", "xs1orn1", "xs1orn2", "xs1driven",
    "xs2orn1", "xs2orn2", "xs2driven", "xs2drive_nn", "ptap",
]
PMOS_ROW = [
    "ntap", "xrstbuf1p", "xrstbuf2p", "xazbufp", "xpdbuf1p", "xpdbuf2p", "xwinbufp", "xcmpbufp",
    "ntap", "xclearp1", "xclearp2", "xsetp1", "xsetp2", "xsetp3",
    "xlatchlowp1", "xlatchlowp2", "xlatchhighp1", "xlatchhighp2", "xgainoutp",
    "ntap", "xbankonp1", "xbankonp2", "xbankdelay1p", "xbankdelay2p", "xbankdelay3p", "xbankdelay4p",
    "xrefonp1", "xrefonp2", "xrefdelay1p", "xrefdelay2p",
    "ntap", "xs34bufp", "xs34drivep", "xs1orp1", "xs1orp2", "xs1drivep",
    "xs2orp1", "xs2orp2", "xs2drivep", "xs2drive_np", "ntap",
]
# S3 | S1 dummy | S1 | reset | S2 | S4, so pa, vg and vout each sit on adjacent strips
SWITCH_ROW = [
    "ptap", "xs3", "xs1dummy", "~xs1", "xreset", "~xs2n", "ntap", "xs2p", "~xs4", "ptap",
]
SWITCH_TRACKS = ["vref", "pb", "s34_gate", "s1_off", "s1_gate", "rst_on", "s2_gate", "s2_gate_n",
                 "vdda", "vssa"]
SOUTH_PINS = ["vssa", "rst", "az", "pd", "win", "cmp", "latched_gain", "vdda"]

PINS = {}
LATCH_NODES = ("low_gain", "high_gain")
INNER = {}  # a met2 point on each gain latch node


def entries(names, devices, body):
    result = []
    for name in names:
        if name in ("ptap", "ntap"):
            result.append((name, body[name]))
        elif name.startswith("~"):
            model, w, l, drain, gate, source = devices[name[1:]]
            result.append((model, w, l, source, gate, drain))
        else:
            result.append(devices[name])
    return result


def part(entries_, side, extra, nets=None, align="bottom"):
    """A row and its channel drawn alone at y = 0, to be stacked later."""
    cell = gdstk.Cell("part")
    row = rows.row(cell, 0, 0, entries_, side, align)
    rows.tracks(cell, row, nets=nets, extra=extra)
    return cell, row


def stack(cell, piece, row, dx, dy):
    for polygon in piece.polygons:
        cell.add(polygon.copy().translate(dx, dy))
    row.tracks = {net: (y + dy, x0 + dx, x1 + dx) for net, (y, x0, x1) in row.tracks.items()}
    for device in row.devices:
        for terminal in device.terminals.values():
            terminal.x += dx
            terminal.y0 += dy
            terminal.y1 += dy


def place_columns(wanted, pinned):
    """Spread the met3 columns apart, each near where it is wanted.

    Columns that end in a south pin are kept a pin width plus a spacing apart.
    """
    placed = {}
    for net in sorted(wanted, key=lambda name: (wanted[name], name)):
        x = rows.snap(wanted[net])
        step = 0
        while any(abs(x - other) < (0.9 if net in pinned and name in pinned else rows.COLUMN_PITCH)
                  for name, other in placed.items()):
            step += 1
            x = rows.snap(wanted[net] + (step // 2 + 1) * 0.05 * (1 if step % 2 else -1))
        placed[net] = x
    return placed


def draw(lib):
    cell = lib.new_cell(CELL)
    devices = rows.read_netlist(NETLIST)
    glue_n = entries(NMOS_ROW, devices, {"ptap": "vssa"})
    glue_p = entries(PMOS_ROW, devices, {"ntap": "vdda"})
    switch = entries(SWITCH_ROW, devices, {"ptap": "vssa", "ntap": "vdda"})

    # TRIAL PLACEMENT
    # Rows are placed once without tracks to learn where each net's terminals fall in x.
    scratch = gdstk.Cell("scratch")
    trial = [rows.row(scratch, 0, 0, glue_n, "north"), rows.row(scratch, 0, 0, glue_p, "south"),
             rows.row(scratch, 0, 0, switch, "south", "top")]
    glue_width = max(row.box()[2] for row in trial[:2])
    switch_x = rows.snap((glue_width - trial[2].box()[2]) / 2)
    channels = [set(trial[0].nets()), set(trial[1].nets()), set(SWITCH_TRACKS)]
    where = {}
    for index, row in enumerate(trial):
        shift = switch_x if index == 2 else 0
        for net in sorted(channels[index]):
            where.setdefault(net, []).extend(t.x + shift for t in row.terminals(net))

    # COLUMNS
    shared = [net for net in where
              if sum(net in nets for nets in channels) > 1 or net in SOUTH_PINS]
    columns = place_columns({net: sum(where[net]) / len(where[net]) for net in shared}, SOUTH_PINS)

    def extra(index, shift=0):
        return {net: [x - shift] for net, x in columns.items() if net in channels[index]}

    # ROWS AND CHANNELS
    nmos_part, nmos_row = part(glue_n, "north", extra(0))
    pmos_part, pmos_row = part(glue_p, "south", extra(1))
    # The switches hang from a common top edge, so the pa, vg and vout strips stay short.
    switch_part, switch_row = part(switch, "south", extra(2, switch_x), SWITCH_TRACKS, "top")

    y = 1.2 - nmos_part.bounding_box()[0][1]
    stack(cell, nmos_part, nmos_row, 0, y)
    y = nmos_part.bounding_box()[1][1] + y + 0.6 - pmos_part.bounding_box()[0][1]
    stack(cell, pmos_part, pmos_row, 0, y)
    switch_top = pmos_part.bounding_box()[1][1] + y + 0.6 - switch_part.bounding_box()[0][1]
    stack(cell, switch_part, switch_row, switch_x, switch_top)

    pins = {}
    placed = [nmos_row, pmos_row, switch_row]
    for net, x in columns.items():
        stops = [row.tracks[net][0] for row in placed if net in row.tracks]
        if net in SOUTH_PINS:
            rows.column(cell, x, stops, reach=0)
            pins[net] = rows.pin(cell, rows.MET3, net, x - 0.3, 0, x + 0.3, 0.6)
        else:
            rows.column(cell, x, stops)

    # ANALOG NETS NORTH OF THE SWITCHES
    strips = [(device.nets[key], device.terminals[key])
              for device in switch_row.devices for key in ("s", "d") if key in device.nets]
    pin_y = switch_top + 0.6
    half = rows.STRIP / 2
    bars = {"pa": (1, 4), "vg": (5, 6), "vout": (8, 11)}
    for net, (first, last) in bars.items():
        for name, terminal in strips[first:last + 1]:
            if name == net:
                rows.rect(cell, rows.MET1, terminal.x - half, terminal.y1 - 0.1, terminal.x + half, pin_y + half)
        rows.rect(cell, rows.MET1, strips[first][1].x - half, pin_y - half, strips[last][1].x + half, pin_y + half)

    # The reset drain joins S2n below the reset diffusion, so no vout bar runs beside the vg bar.
    (name, drain), (other, source) = strips[7], strips[8]
    assert name == other == "vout"
    link_y = drain.y0 - 0.2
    rows.rect(cell, rows.MET1, drain.x - half, link_y - half, drain.x + half, drain.y0 + 0.1)
    rows.rect(cell, rows.MET1, drain.x - half, link_y - half, source.x + half, link_y + half)

    # vg and vout pins are kept two strips apart, on S1 and on S2n
    pin_strips = {"vref": 0, "pa": 3, "vg": 5, "vout": 8, "pb": 12}
    for net, index in pin_strips.items():
        name, terminal = strips[index]
        assert name == net, (net, name)
        rows.stub(cell, terminal, pin_y)
        pins[net] = rows.pin(cell, rows.MET2, net, terminal.x - 0.3, pin_y - 0.3,
                             terminal.x + 0.3, pin_y + 0.3)

    # The gain latch's nodes are labelled in the top cell, so a point on each track is kept.
    latch = {net: ((row.tracks[net][1] + row.tracks[net][2]) / 2, row.tracks[net][0])
             for row in placed for net in LATCH_NODES if net in row.tracks}

    # ORIGIN AT LOWER LEFT
    (x0, y0), _ = cell.bounding_box()
    for polygon in cell.polygons:
        polygon.translate(-x0, -y0)
    for label in cell.labels:
        label.origin = (label.origin[0] - x0, label.origin[1] - y0)
    INNER.clear()
    for net, (x, y) in latch.items():
        INNER[net] = (rows.snap(x - x0), rows.snap(y - y0))
    PINS.clear()
    for net, (layer, datatype, (a, b, c, d)) in pins.items():
        PINS[net] = (layer, datatype, (rows.snap(a - x0), rows.snap(b - y0), rows.snap(c - x0), rows.snap(d - y0)))
    return cell


def pins(cell=None):
    return dict(PINS)


if __name__ == "__main__":
    library = gdstk.Library()
    block = draw(library)
    folder = os.path.join(HERE, "..", "build", "scratch", "switches")
    os.makedirs(folder, exist_ok=True)
    library.write_gds(os.path.join(folder, CELL + ".gds"))
    (x0, y0), (x1, y1) = block.bounding_box()
    print(f"{CELL}: {x1 - x0:.3f} x {y1 - y0:.3f} um")
    for net, (layer, datatype, box) in sorted(PINS.items()):
        print(f"{net:14s} {layer}/{datatype} {box}")
