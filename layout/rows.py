import gdstk

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# WIRE SIZES
GRID = 0.005
STRIP = 0.26         # met1 on every terminal, wide enough to land a via1
TRACK = 0.28         # met2 track, tall enough to land a via2
TRACK_PITCH = 0.42
TRACK_END = 0.19     # track beyond its outermost via
COLUMN = 0.33        # met3 column over a via2
COLUMN_PITCH = 0.63
TAP_SIZE = 0.48      # an ntap's well is then exactly the minimum 0.84
SAME_GAP = 0.27      # diffusion to diffusion inside one well type
WELL_GAP = 0.75      # across an n-well edge or an lvtn edge


def read_netlist(path):
    """Every transistor of a subcircuit file: name to (model, w, l, drain, gate, source)."""
    devices = {}
    for line in open(path):
        words = line.split("$")[0].split()
        if len(words) < 6 or not words[0].startswith("x") or "fet" not in words[5]:
            continue
        sizes = dict(word.split("=") for word in words[6:])
        drain, gate, source = words[1:4]
        devices[words[0]] = (words[5], float(sizes["w"]), float(sizes["l"]), drain, gate, source)
    return devices


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def stack(cell, x, y, low, high, pad=0.6):
    """Vias with square pads from met(low) up to met(high), stacked at one point."""
    metals = {2: MET2, 3: MET3, 4: MET4}
    cuts = {2: VIA2, 3: VIA3}
    for level in range(low, high):
        rect(cell, cuts[level], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    for level in range(low, high + 1):
        rect(cell, metals[level], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def square(cell, layer, x, y, half):
    rect(cell, layer, x - half, y - half, x + half, y + half)


class Terminal:
    """A met1 strip centred on x from y0 to y1."""

    def __init__(self, x, y0, y1):
        self.x, self.y0, self.y1 = snap(x), snap(y0), snap(y1)


class Device:
    def __init__(self, model, box, terminals, well, implant, lvt=False):
        self.model = model
        self.box = box                  # diffusion or tap outline
        self.terminals = terminals      # {"d", "g", "s"} or {"b"}
        self.well = well                # True inside the n-well
        self.implant = implant          # NSDM or PSDM
        self.lvt = lvt
        self.nets = {}


# CONTACTS
def via1(cell, x, y):
    square(cell, VIA1, x, y, 0.075)


def via2(cell, x, y):
    square(cell, VIA2, x, y, 0.1)


def _contact_column(cell, x, y0, y1):
    height = y1 - y0
    count = max(1, int((height - 0.16 + 0.17) / 0.34 + 1e-6))
    start = snap(y0 + (height - (count * 0.34 - 0.17)) / 2)
    for i in range(count):
        rect(cell, LICON, x - 0.085, start + i * 0.34, x + 0.085, start + i * 0.34 + 0.17)
    rect(cell, LI, x - 0.085, y0, x + 0.085, y1)
    count = max(1, int((height - 0.12 - 0.17) / 0.36 + 1e-6) + 1)
    start = snap(y0 + (height - (count * 0.36 - 0.19)) / 2)
    for i in range(count):
        rect(cell, MCON, x - 0.085, start + i * 0.36, x + 0.085, start + i * 0.36 + 0.17)
    rect(cell, MET1, x - STRIP / 2, y0, x + STRIP / 2, y1)
    return Terminal(x, y0, y1)


# TRANSISTORS
def mos(cell, x, y, model, w, l, pad="north"):
    """Diffusion lower-left at (x, y), source left, drain right, gate pad north or south."""
    pfet = "pfet" in model
    gap = max(0.055, 0.315 - l / 2)  # room for a gate strip between source and drain strips
    length = 0.46 + 2 * gap + l
    rect(cell, DIFF, x, y, x + length, y + w)
    source = _contact_column(cell, x + 0.145, y, y + w)
    drain = _contact_column(cell, x + length - 0.145, y, y + w)

    # gate and its pad
    gate_x = x + 0.23 + gap + l / 2
    if pad == "north":
        pad_y = y + w + 0.35
        rect(cell, POLY, gate_x - l / 2, y - 0.13, gate_x + l / 2, pad_y)
    else:
        pad_y = y - 0.35
        rect(cell, POLY, gate_x - l / 2, pad_y, gate_x + l / 2, y + w + 0.13)
    rect(cell, POLY, gate_x - max(0.165, l / 2), pad_y - 0.165, gate_x + max(0.165, l / 2), pad_y + 0.165)
    square(cell, LICON, gate_x, pad_y, 0.085)
    square(cell, NPC, gate_x, pad_y, 0.185)
    square(cell, LI, gate_x, pad_y, 0.165)
    square(cell, MCON, gate_x, pad_y, 0.085)
    rect(cell, MET1, gate_x - STRIP / 2, pad_y - 0.165, gate_x + STRIP / 2, pad_y + 0.165)
    gate = Terminal(gate_x, pad_y - 0.165, pad_y + 0.165)

    # implants and well
    # 0.14 at the ends, so neighbours at SAME_GAP share one implant
    rect(cell, PSDM if pfet else NSDM, x - 0.14, y - 0.125, x + length + 0.14, y + w + 0.125)
    if "lvt" in model:
        rect(cell, LVTN, x - 0.18, y - 0.18, x + length + 0.18, y + w + 0.18)
    if pfet:
        rect(cell, NWELL, x - 0.18, y - 0.18, x + length + 0.18, y + w + 0.18)
    return Device(model, (x, y, x + length, y + w), {"s": source, "g": gate, "d": drain}, pfet,
                  PSDM if pfet else NSDM, "lvt" in model)


def nmos(cell, x, y, model="sky130_fd_pr__nfet_01v8", w=0.42, l=0.15, pad="north"):
    return mos(cell, x, y, model, w, l, pad)


def pmos(cell, x, y, model="sky130_fd_pr__pfet_01v8", w=0.84, l=0.35, pad="north"):
    return mos(cell, x, y, model, w, l, pad)


# TAPS
def tap(cell, x, y, kind):
    """A TAP_SIZE square of ptap or ntap, lower-left at (x, y), brought up to met1."""
    x1, y1 = x + TAP_SIZE, y + TAP_SIZE
    centre_x, centre_y = x + TAP_SIZE / 2, y + TAP_SIZE / 2
    rect(cell, TAP, x, y, x1, y1)
    square(cell, LICON, centre_x, centre_y, 0.085)
    square(cell, LI, centre_x, centre_y, 0.165)
    square(cell, MCON, centre_x, centre_y, 0.085)
    rect(cell, MET1, centre_x - STRIP / 2, centre_y - 0.165, centre_x + STRIP / 2, centre_y + 0.165)
    ntap = kind == "ntap"
    rect(cell, NSDM if ntap else PSDM, x - 0.125, y - 0.125, x1 + 0.125, y1 + 0.125)
    if ntap:
        rect(cell, NWELL, x - 0.18, y - 0.18, x1 + 0.18, y1 + 0.18)
    terminal = Terminal(centre_x, centre_y - 0.165, centre_y + 0.165)
    return Device(kind, (x, y, x1, y1), {"b": terminal}, ntap, NSDM if ntap else PSDM)


def ptap(cell, x, y):
    return tap(cell, x, y, "ptap")


def ntap(cell, x, y):
    return tap(cell, x, y, "ntap")


# ROWS
class Row:
    def __init__(self, devices, side):
        self.devices = devices
        self.side = side
        self.tracks = {}

    def box(self):
        shapes = [device.box for device in self.devices]
        x0 = min(box[0] for box in shapes)
        x1 = max(box[2] for box in shapes)
        # gate pads reach 0.535 beyond the diffusion (npc)
        y0 = min(box[1] for box in shapes) - 0.535
        y1 = max(box[3] for box in shapes) + 0.535
        return x0, y0, x1, y1

    def terminals(self, net):
        return [device.terminals[key] for device in self.devices
                for key, name in device.nets.items() if name == net]

    def nets(self):
        found = []
        for device in self.devices:
            for name in device.nets.values():
                if name is not None and name not in found:
                    found.append(name)
        return found


def row(cell, x, y, devices, side="north", align="bottom"):
    """Place devices left to right with diffusion bottoms (or tops, with align="top") at y.

    Each entry is (model, w, l, drain, gate, source) or ("ptap" | "ntap", net).
    Gate pads face side, where tracks() puts the row's tracks. A net of None gets no stub.
    """
    placed = []
    cursor = x
    previous = None
    for entry in devices:
        kind = entry[0]
        well = kind == "ntap" or "pfet" in kind
        lvt = "lvt" in kind
        if previous is not None:
            alike = well == previous.well and (kind in ("ptap", "ntap") or previous.model in ("ptap", "ntap")
                                                or lvt == previous.lvt)
            cursor += SAME_GAP if alike else WELL_GAP
        if kind in ("ptap", "ntap"):
            device = tap(cell, cursor, y - TAP_SIZE if align == "top" else y, kind)
            device.nets = {"b": entry[1]}
        else:
            model, w, l, drain, gate, source = entry
            device = mos(cell, cursor, y - w if align == "top" else y, model, w, l, side)
            device.nets = {"d": drain, "g": gate, "s": source}
        placed.append(device)
        cursor = device.box[2]
        previous = device

    # one outline per run of alike neighbours, so that no notch is left between unequal heights
    _cover(cell, placed, lambda device: device.implant, lambda device: device.implant, 0.125)
    _cover(cell, placed, lambda device: device.lvt, lambda device: LVTN if device.lvt else None, 0.18)
    _cover(cell, placed, lambda device: device.well, lambda device: NWELL if device.well else None, 0.18)
    return Row(placed, side)


def _cover(cell, devices, key, layer_of, margin):
    runs = []
    for device in devices:
        if runs and key(runs[-1][-1]) == key(device):
            runs[-1].append(device)
        else:
            runs.append([device])
    for run in runs:
        layer = layer_of(run[0])
        if layer is not None and len(run) > 1:
            rect(cell, layer, min(d.box[0] for d in run) - margin, min(d.box[1] for d in run) - margin,
                 max(d.box[2] for d in run) + margin, max(d.box[3] for d in run) + margin)


def stub(cell, terminal, y):
    """met1 from a terminal's strip to y, with a via1 at (terminal.x, y)."""
    half = STRIP / 2
    rect(cell, MET1, terminal.x - half, min(terminal.y0, y - 0.16),
         terminal.x + half, max(terminal.y1, y + 0.16))
    via1(cell, terminal.x, y)


def tracks(cell, row, nets=None, extra=None, pack=True, clearance=0.3):
    """One met2 track per net beside the row, and a stub from each terminal on it.

    extra adds x positions (a column, a pin) that a net's track must reach.
    With pack, nets whose spans do not overlap share a lane.
    Returns {net: (y, x0, x1)}, also kept in row.tracks.
    """
    nets = row.nets() if nets is None else nets
    extra = extra or {}
    spans = {}
    for net in nets:
        xs = [terminal.x for terminal in row.terminals(net)] + list(extra.get(net, []))
        spans[net] = (snap(min(xs) - TRACK_END), snap(max(xs) + TRACK_END))

    lanes = []
    lane_of = {}
    for net in (sorted(nets, key=lambda name: spans[name][0]) if pack else nets):
        start, end = spans[net]
        for index, last in enumerate(lanes):
            if pack and last + 0.14 <= start:
                lanes[index] = end
                lane_of[net] = index
                break
        else:
            lane_of[net] = len(lanes)
            lanes.append(end)

    x0, y0, x1, y1 = row.box()
    for net in nets:
        offset = clearance + TRACK / 2 + lane_of[net] * TRACK_PITCH
        y = snap(y1 + offset if row.side == "north" else y0 - offset)
        start, end = spans[net]
        rect(cell, MET2, start, y - TRACK / 2, end, y + TRACK / 2)
        for terminal in row.terminals(net):
            stub(cell, terminal, y)
        row.tracks[net] = (y, start, end)
    return {net: row.tracks[net] for net in nets}


def channel_edge(row):
    """The outer edge of a row's track channel."""
    x0, y0, x1, y1 = row.box()
    ys = [track[0] for track in row.tracks.values()]
    if row.side == "north":
        return max(ys + [y1]) + TRACK / 2
    return min(ys + [y0]) - TRACK / 2


# COLUMNS AND PINS
def column(cell, x, ys, reach=None):
    """met3 at x with a via2 at each y in ys; reach extends it to a further y."""
    low, high = min(ys) - 0.165, max(ys) + 0.165
    if reach is not None:
        low, high = min(low, reach), max(high, reach)
    if high - low < 0.75:  # met3 minimum area
        low, high = (low + high) / 2 - 0.375, (low + high) / 2 + 0.375
    rect(cell, MET3, x - COLUMN / 2, low, x + COLUMN / 2, high)
    for y in ys:
        via2(cell, x, y)


def pin(cell, layer, name, x0, y0, x1, y1):
    """A port: metal rectangle plus its label, returned as (layer, datatype, rectangle)."""
    rect(cell, layer, x0, y0, x1, y1)
    label = LABEL[layer]
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=label[0], texttype=label[1]))
    return (layer[0], layer[1], (snap(x0), snap(y0), snap(x1), snap(y1)))


def entries(names, devices, body):
    """Row entries from instance names: "~" swaps source and drain, "/N" draws one of N equal fingers."""
    result = []
    for name in names:
        if name in body:
            result.append((name, body[name]))
            continue
        swap = name.startswith("~")
        name, _, fingers = name.lstrip("~").partition("/")
        model, w, l, drain, gate, source = devices[name]
        if swap:
            drain, source = source, drain
        result.append((model, snap(w / int(fingers or 1)), l, drain, gate, source))
    return result


def main(draw, pins, path):
    """Draw a cell into its own library, write it to path, and print its size and pins."""
    import os

    library = gdstk.Library()
    cell = draw(library)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    library.write_gds(path)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print("%s %.3f x %.3f um" % (cell.name, x1 - x0, y1 - y0))
    for net, (layer, datatype, box) in pins(cell).items():
        print("%-6s %d/%d %s" % (net, layer, datatype, box))
# MULTI-FINGER TRANSISTORS
def fingers(cell, x, y, model, w, l, strips, gates, pads=None):
    """Fingers of width w on one diffusion, lower-left at (x, y).

    strips names the net of each source or drain strip west to east, and gates the net of each
    finger between them. pads gives each gate's pad side, "north" or "south" (all north by
    default). Neighbouring gates on one net and one side share a poly and li bar. Terminals are
    s0, s1, ... for the strips and g0, g1, ... for the gates, already keyed to their nets.
    """
    assert len(strips) == len(gates) + 1 and l >= 0.36  # narrower gates crowd their pads' npc
    pads = pads or ["north"] * len(gates)
    pfet = "pfet" in model
    pitch = l + 0.28
    length = 0.29 + len(gates) * pitch
    rect(cell, DIFF, x, y, x + length, y + w)
    terminals, nets = {}, {}
    for index, net in enumerate(strips):
        terminals["s%d" % index] = _contact_column(cell, x + 0.145 + index * pitch, y, y + w)
        nets["s%d" % index] = net

    # gates and their pads
    half = max(0.165, l / 2)
    for index, net in enumerate(gates):
        gate_x = x + 0.285 + index * pitch + l / 2
        pad_y = y + w + 0.35 if pads[index] == "north" else y - 0.35
        rect(cell, POLY, gate_x - l / 2, min(y - 0.13, pad_y), gate_x + l / 2, max(y + w + 0.13, pad_y))
        rect(cell, POLY, gate_x - half, pad_y - 0.165, gate_x + half, pad_y + 0.165)
        square(cell, LICON, gate_x, pad_y, 0.085)
        square(cell, NPC, gate_x, pad_y, 0.185)
        square(cell, LI, gate_x, pad_y, 0.165)
        square(cell, MCON, gate_x, pad_y, 0.085)
        rect(cell, MET1, gate_x - STRIP / 2, pad_y - 0.165, gate_x + STRIP / 2, pad_y + 0.165)
        terminals["g%d" % index] = Terminal(gate_x, pad_y - 0.165, pad_y + 0.165)
        nets["g%d" % index] = net
        if index and gates[index - 1] == net and pads[index - 1] == pads[index]:
            rect(cell, POLY, gate_x - pitch, pad_y - 0.165, gate_x, pad_y + 0.165)
            rect(cell, LI, gate_x - pitch, pad_y - 0.165, gate_x, pad_y + 0.165)
            rect(cell, NPC, gate_x - pitch, pad_y - 0.185, gate_x, pad_y + 0.185)

    # implants and well
    rect(cell, PSDM if pfet else NSDM, x - 0.14, y - 0.125, x + length + 0.14, y + w + 0.125)
    if "lvt" in model:
        rect(cell, LVTN, x - 0.18, y - 0.18, x + length + 0.18, y + w + 0.18)
    if pfet:
        rect(cell, NWELL, x - 0.18, y - 0.18, x + length + 0.18, y + w + 0.18)
    device = Device(model, (x, y, x + length, y + w), terminals, pfet, PSDM if pfet else NSDM, "lvt" in model)
    device.nets = nets
    return device


def to_origin(cell, pins):
    """Move a cell's shapes and labels so that its bounding box starts at (0, 0); returns the moved pins."""
    (x0, y0), _ = cell.bounding_box()
    for polygon in cell.polygons:
        polygon.translate(-x0, -y0)
    for label in cell.labels:
        label.origin = (label.origin[0] - x0, label.origin[1] - y0)
    return {net: (layer, datatype, (snap(a - x0), snap(b - y0), snap(c - x0), snap(d - y0)))
            for net, (layer, datatype, (a, b, c, d)) in pins.items()}
