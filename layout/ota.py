import os
import sys

import gdstk

import rows
from rows import LABEL, MET1, MET2, MET3, NWELL, TRACK, TRACK_PITCH, rect, snap

HERE = os.path.dirname(os.path.abspath(__file__))
NETLIST = os.path.join(HERE, "..", "netlist", "cradig_ota.spice")
CELL = "cradig_ota"

# FLOORPLAN
# Bands of devices from south to north, each with met2 tracks in the channel to its north:
# the mirror and its cascodes, the output cascodes, the folding sources, the tail with the
# cascode-bias NMOS, and the input pair at the north edge, so that vinn only rises to its pin.
AXIS = 25.3           # centre of the pair, the folding sources, the cascodes and the mirror
GAP = rows.SAME_GAP
CLEAR = 0.3           # terminal reach to the first track
REACH = 0.535         # gate pads beyond the diffusion
NORTH_MARGIN = 1.0    # pair diffusion to the north edge
WEST = 1.0            # west end of the tail band

# DEVICES
# Finger lists west to east. A leading "~" puts the drain on the west side.
PAIR = ["~xm1", "xm2", "~xm2", "xm1"]
PAIR_PADS = ["south", "north", "north", "south"]
CASCODE_P = ["xm11", "~xm11", "xm11", "~xm11"]    # fold_p on the inner strips
CASCODE_N = ["~xm12", "xm12", "~xm12", "xm12"]
TAIL = ["xm0", "~xm0"] * 4
FOLDING = ["xm3", "~xm3", "xm4", "~xm4", "xm4", "~xm4", "xm3", "~xm3"] * 2
OUTPUT_P = ["~xm5", "xm5", "~xm5", "xm5"]
OUTPUT_N = ["~xm6", "xm6", "~xm6", "xm6"]
MIRROR_NORTH = (["xm9", "~xm9"], ["xm10", "~xm10"])   # a ptap between the halves
MIRROR_SOUTH = (["xm10", "~xm10"], ["xm9", "~xm9"])
LOWER_P = ["xm7", "~xm7"]          # drains on the inner strip
LOWER_N = ["xm8", "~xm8"]

# CHANNELS
# Lanes from south to north. A terminal below the channel lands on the lowest lane of its
# net, one above on the highest.
LOWER_LANES = ["vssa", "source_n", "source_p"]
MIRROR_LANES = ["mirror"]
DRAIN_LANES = ["vssa", "source_n", "source_p", "ncas", "out", "mirror"]
FOLD_LANES = ["vdda", "pcas", "fold_n", "fold_p"]
BIAS_LANES = ["vdda", "pb", "ncas", "nb", "vssa", "pcas"]
PAIR_LANES = ["tail", "ncas", "vinp", "vssa", "drain_p", "drain_n", "fold_p", "fold_n"]

# COLUMNS
# met3 columns join a net's tracks; those in PIN_NETS run on to the north edge.
COLUMNS = {
    "vssa": 0.9, "vdda": 3.4, "nb": 5.65, "pb": 7.65, "vinp": 9.65, "ncas": 11.5, "mirror": 13.3,
    "fold_p": 15.0, "source_p": AXIS - 1.6, "source_n": AXIS + 1.6, "fold_n": 35.5, "pcas": 36.8,
    "out": 45.0,
}
PIN_NETS = ("vssa", "vdda", "nb", "pb", "vinp", "out")
PINS = {}
WIDE = ("vssa", "vdda")


def finger_counts(path):
    counts = {}
    for line in open(path):
        words = line.split("$")[0].split()
        if words and words[0].startswith("x"):
            sizes = dict(word.split("=") for word in words[6:])
            counts[words[0]] = int(sizes.get("nf", 1))
    return counts


class Drawing:
    def __init__(self, cell):
        self.cell = cell
        self.devices = rows.read_netlist(NETLIST)
        self.counts = finger_counts(NETLIST)
        self.tracks = []   # (net, y, x0, x1)
        self.stubs = []    # (net, x, y0, y1)

    def size(self, order):
        model, w, l = self.devices[order[0].lstrip("~")][:3]
        return model, snap(w / self.counts[order[0].lstrip("~")]), l

    def width(self, order):
        return snap(0.29 + len(order) * (self.size(order)[2] + 0.28))

    def fingers(self, x, y, order, pads="north"):
        strips, gates = [], []
        for name in order:
            _, _, _, drain, gate, source = self.devices[name.lstrip("~")]
            west, east = (drain, source) if name.startswith("~") else (source, drain)
            if not strips:
                strips.append(west)
            assert strips[-1] == west, (order, name)
            strips.append(east)
            gates.append(gate)
        model, w, l = self.size(order)
        pads = pads if isinstance(pads, list) else [pads] * len(order)
        return rows.fingers(self.cell, x, y, model, w, l, strips, gates, pads)

    def band(self, x, y, items, align="bottom"):
        """Place items west to east from x with GAP between them.

        An item is a finger list, (finger list, pads), "ptap" or "ntap", or a number of
        microns to skip. Taps sit at the band's bottom or top edge (align).
        """
        placed, taps = [], []
        for item in items:
            if isinstance(item, float):
                x += item
                continue
            if item in ("ptap", "ntap"):
                taps.append((item, x))
                x += rows.TAP_SIZE + GAP
                continue
            if item == "dummy":
                model, w, l = self.size(PAIR)
                device = rows.fingers(self.cell, x, y, model, w, l, ["vssa", "vssa"], ["vssa"], ["south"])
            else:
                order, pads = item if isinstance(item, tuple) else (item, "north")
                device = self.fingers(x, y, order, pads)
            placed.append(device)
            x = device.box[2] + GAP
        height = max(device.box[3] for device in placed) - y
        for kind, x in taps:
            device = rows.tap(self.cell, x, y + height - rows.TAP_SIZE if align == "top" else y, kind)
            device.nets = {"b": "vssa" if kind == "ptap" else "vdda"}
            placed.append(device)
        return sorted(placed, key=lambda device: device.box[0])

    def channel(self, bottom, lanes, south, north):
        """Tracks in lanes from bottom up, and a stub from each terminal of the bands beside it.

        south and north list (devices, nets) for the bands below and above.
        """
        ys = [snap(bottom + CLEAR + TRACK / 2 + index * TRACK_PITCH) for index in range(len(lanes))]
        landing = {index: [] for index in range(len(lanes))}
        for groups, pick in ((south, min), (north, max)):
            for devices, nets in groups:
                for device in devices:
                    for key, net in device.nets.items():
                        if net not in nets:
                            continue
                        index = pick(i for i, name in enumerate(lanes) if name == net)
                        landing[index].append(device.terminals[key])
        for index, net in enumerate(lanes):
            xs = [terminal.x for terminal in landing[index]] + ([COLUMNS[net]] if net in COLUMNS else [])
            assert landing[index], (net, "no terminal")
            x0, x1 = snap(min(xs) - rows.TRACK_END), snap(max(xs) + rows.TRACK_END)
            rect(self.cell, MET2, x0, ys[index] - TRACK / 2, x1, ys[index] + TRACK / 2)
            self.tracks.append((net, ys[index], x0, x1))
            vias = []
            for terminal in landing[index]:
                # A terminal beside another's via shares it, since two vias would merge.
                if any(abs(terminal.x - x) < 0.32 for x in vias):
                    rect(self.cell, MET1, terminal.x - rows.STRIP / 2, min(terminal.y0, ys[index] - 0.16),
                         terminal.x + rows.STRIP / 2, max(terminal.y1, ys[index] + 0.16))
                else:
                    rows.stub(self.cell, terminal, ys[index])
                    vias.append(terminal.x)
                self.stubs.append((net, terminal.x, min(terminal.y0, ys[index] - 0.16),
                                   max(terminal.y1, ys[index] + 0.16)))

    def check_stubs(self):
        """No two met1 stubs of different nets may run side by side."""
        for index, (net, x, y0, y1) in enumerate(self.stubs):
            for other, x_other, y0_other, y1_other in self.stubs[index + 1:]:
                if other != net and abs(x - x_other) < rows.STRIP + 0.14 and y0 < y1_other + 0.14 \
                        and y0_other < y1 + 0.14:
                    raise AssertionError("stubs of %s and %s meet at x %.2f" % (net, other, x))


def span(lanes):
    return 2 * CLEAR + TRACK + (len(lanes) - 1) * TRACK_PITCH


def top(devices):
    return max(device.box[3] for device in devices)


def draw(lib):
    cell = lib.new_cell(CELL)
    drawing = Drawing(cell)
    width = drawing.width

    # MIRROR AND LOWER CASCODES
    # The mirror's two rows form a common centroid, their gate pads facing the mirror track.
    south_y = snap(span(LOWER_LANES))
    mirror_width = 2 * (width(MIRROR_SOUTH[0]) + GAP) + rows.TAP_SIZE
    group = width(LOWER_P) + GAP + mirror_width + GAP + width(LOWER_N)
    x = snap(AXIS - group / 2)
    lower = drawing.band(x - GAP - rows.TAP_SIZE, south_y,
                         ["ptap", LOWER_P, mirror_width + GAP, LOWER_N, "ptap"])
    taps, cascodes = [lower[0], lower[3]], [lower[1], lower[2]]
    mirror_x = snap(x + width(LOWER_P) + GAP)
    mirror_south = drawing.band(mirror_x, south_y,
                                [(MIRROR_SOUTH[0], "north"), "ptap", (MIRROR_SOUTH[1], "north")])
    mirror_y = snap(top(mirror_south) + REACH)
    north_y = snap(mirror_y + span(MIRROR_LANES) + REACH)
    mirror_north = drawing.band(mirror_x, north_y,
                                [(MIRROR_NORTH[0], "south"), "ptap", (MIRROR_NORTH[1], "south")], align="top")
    drawing.channel(0, LOWER_LANES, [], [(mirror_south, {"vssa", "source_p", "source_n"}),
                                          (cascodes, {"source_p", "source_n"}), (taps, {"vssa"})])
    drawing.channel(mirror_y, MIRROR_LANES, [(mirror_south, {"mirror"})], [(mirror_north, {"mirror"})])

    # OUTPUT CASCODES
    # Placed so that the fold_p strips of xm5 fall on source strips of the folding row above,
    # which keeps the two fold lanes free of crossing stubs.
    drain_y = snap(top(cascodes) + REACH)
    output_y = snap(drain_y + span(DRAIN_LANES) + REACH)
    folding_x = snap(AXIS - width(FOLDING) / 2)
    pitch = drawing.size(FOLDING)[2] + 0.28
    nominal = AXIS - GAP / 2 - width(OUTPUT_P)
    output_x = snap(nominal - ((nominal + pitch - folding_x) % (2 * pitch)))
    output = drawing.band(output_x - GAP - rows.TAP_SIZE, output_y,
                          ["ntap", (OUTPUT_P, "north"), (OUTPUT_N, "north"), pitch / 2, (["xm16"], "north"), "ntap"],
                          align="top")
    drawing.channel(drain_y, DRAIN_LANES, [(mirror_north, {"vssa", "source_p", "source_n"}),
                                           (cascodes, {"ncas", "mirror", "out"})],
                    [(output[1:3], {"mirror", "out"})])

    # FOLDING SOURCES AND THE PCAS BRANCH'S PMOS
    fold_y = snap(top(output) + REACH)
    folding_y = snap(fold_y + span(FOLD_LANES) + REACH)
    folding = drawing.band(folding_x - 2 * GAP - rows.TAP_SIZE - width(["xm13"]), folding_y,
                           ["ntap", (["xm13"], "north"), (FOLDING, "north"), "ntap"], align="top")
    drawing.channel(fold_y, FOLD_LANES, [(output, {"fold_p", "fold_n", "pcas", "vdda"})],
                    [(folding, {"fold_p", "fold_n"})])
    wells = output + folding
    rect(cell, NWELL, min(d.box[0] for d in wells) - 0.18, output_y - 0.18,
         max(d.box[2] for d in wells) + 0.18, top(folding) + 0.18)

    # TAIL AND THE CASCODE-BIAS NMOS
    bias_y = snap(top(folding) + REACH)
    tail_y = snap(bias_y + span(BIAS_LANES) + REACH)
    tail = drawing.band(WEST, tail_y, ["ptap", (["xm14"], "north"), (TAIL, "south"), (["xm15"], "south"), "ptap"])
    drawing.channel(bias_y, BIAS_LANES, [(folding, {"vdda", "pb", "ncas"})],
                    [(tail, {"nb", "vssa", "pcas"})])

    # INPUT PAIR AND ITS CASCODES
    # Dummies with every terminal on vssa, so LVS drops them, keep the pair's outer gates
    # among equal neighbours. vinp's gate pads face south and vinn's north.
    pair_y = snap(top(tail) + REACH)
    input_y = snap(pair_y + span(PAIR_LANES) + REACH)
    group = 2 * (width(CASCODE_P) + GAP + width(["xm1"]) + GAP) + width(PAIR)
    x = snap(AXIS - group / 2 - GAP - rows.TAP_SIZE)
    inputs = drawing.band(x, input_y, ["ptap", (CASCODE_P, "south"), "dummy", (PAIR, PAIR_PADS), "dummy",
                                       (CASCODE_N, "south"), "ptap"])
    drawing.channel(pair_y, PAIR_LANES, [(tail, {"tail", "ncas"})],
                    [(inputs, {"vinp", "vssa", "ncas", "tail", "drain_p", "drain_n", "fold_p", "fold_n"})])
    drawing.check_stubs()

    # VINN
    # The two inner gates' pads are joined on met1 and rise straight to the pin.
    pair = inputs[3]
    north = snap(top(inputs) + NORTH_MARGIN)
    first, second = [pair.terminals[key] for key, net in sorted(pair.nets.items()) if net == "vinn"]
    pad_y = (first.y0 + first.y1) / 2
    rect(cell, MET1, first.x - rows.STRIP / 2, first.y0, second.x + rows.STRIP / 2, first.y1)
    rows.via1(cell, AXIS, pad_y)
    rows.square(cell, MET2, AXIS, pad_y, 0.2)
    rows.via2(cell, AXIS, pad_y)
    pins = {"vinn": rows.pin(cell, MET3, "vinn", AXIS - 0.25, pad_y - 0.25, AXIS + 0.25, north)}

    # COLUMNS AND PINS
    for net, x in COLUMNS.items():
        ys = [y for name, y, x0, x1 in drawing.tracks if name == net and x0 <= x <= x1]
        assert ys, net
        rows.column(cell, x, ys, reach=north if net in PIN_NETS else None)
        if net in PIN_NETS:
            half = 0.5 if net in WIDE else 0.25
            pins[net] = rows.pin(cell, MET3, net, x - half, north - 1.0, x + half, north)

    # The column bench probes both cascode gates.
    for net in ("ncas", "pcas"):
        y, x0, x1 = next((y, x0, x1) for name, y, x0, x1 in drawing.tracks if name == net)
        cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), y), layer=LABEL[MET2][0], texttype=LABEL[MET2][1]))

    PINS.clear()
    PINS.update(rows.to_origin(cell, pins))
    return cell


def pins(cell=None):
    return dict(PINS)


def main(path):
    lib = gdstk.Library()
    draw(lib)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    lib.write_gds(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(HERE, "..", "build", "gds", CELL + ".gds"))
