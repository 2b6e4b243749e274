import os
import sys

import gdstk

import rows
from rows import LABEL, MET1, MET2, MET3, NWELL, TRACK, TRACK_PITCH, rect, snap

HERE = os.path.dirname(os.path.abspath(__file__))
NETLIST = os.path.join(HERE, "..", "netlist", "cradig_ota.spice")
CELL = "cradig_ota"

# FLOORPLAN
# Bands of devices from south to north with met2 tracks between them: the mirror and its
# cascodes, the folding sources, the tail with the cascode-bias NMOS, and at the north edge the
# input pair between the pair and output cascodes, so that vinn only rises to its pin.
AXIS = 25.3           # centre of the pair, the folding sources and the mirror
GAP = rows.SAME_GAP
WELL_SKIP = 0.5       # added to GAP where an n-well edge runs between two devices
CLEAR = 0.3           # terminal reach to the first track
REACH = 0.535         # gate pads beyond the diffusion
NORTH_MARGIN = 1.0    # pair diffusion to the north edge
HEIGHT = 43.645       # outline height, kept so that the channel and its LEF keep theirs
WEST = 1.0            # west end of the tail band

# DEVICES
# Finger lists west to east. A leading "~" puts the drain on the west side.
PAIR = ["~xm1", "xm2", "~xm2", "xm1"]
PAIR_PADS = ["south", "north", "north", "south"]
CASCODE_P = ["xm11", "~xm11"]      # fold_p on the inner strip
CASCODE_N = ["xm12", "~xm12"]
OUTPUT_P = ["xm5", "~xm5"]         # mirror and out on the inner strips
OUTPUT_N = ["xm6", "~xm6"]
TAIL = ["xm0", "~xm0"] * 4
FOLDING = ["xm3", "~xm3", "xm4", "~xm4", "xm4", "~xm4", "xm3", "~xm3"]   # one of two halves, an ntap between
MIRROR = (["~xm9", "xm10"], ["~xm10", "xm9"])   # ABBA, a ptap between the halves
LOWER_P = ["xm7", "~xm7"]          # drains on the inner strip
LOWER_N = ["xm8", "~xm8"]

# CHANNELS
# Lanes from south to north. A terminal below the channel lands on the lowest lane of its
# net, one above on the highest.
LOWER_LANES = ["vssa", "source_n", "source_p"]
DRAIN_LANES = ["ncas", "mirror", "out"]
BIAS_LANES = ["vdda", "pb", "fold_p", "fold_n", "ncas", "pcas", "nb", "vssa"]
PAIR_LANES = ["tail", "ncas", "vinp", "vssa", "vdda", "drain_p", "drain_n", "fold_p", "fold_n", "pcas",
              "mirror", "out"]

# COLUMNS
# met3 columns join a net's tracks; those in PIN_NETS run on to the north edge.
COLUMNS = {
    "vssa": 0.9, "vdda": 3.4, "nb": 5.65, "pb": 7.65, "vinp": 9.65, "ncas": 11.5, "mirror": 13.3,
    "fold_p": 15.0, "fold_n": 35.5, "pcas": 36.8, "out": 45.0,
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

        An item is a finger list, (finger list or "dummy", pads), "ptap" or "ntap", or a number
        of microns to skip. Taps sit at the band's bottom or top edge (align), or at both
        joined on met1, which keeps a tall band's devices within latch-up reach of a tap. A device
        shorter than the band sits at its bottom, or at its top with a third entry "top".
        """
        height = self.height(items)
        placed, taps = [], []
        for item in items:
            if isinstance(item, float):
                x += item
                continue
            if item in ("ptap", "ntap"):
                taps.append((item, x))
                x += rows.TAP_SIZE + GAP
                continue
            if isinstance(item, tuple):
                what, pads, flush = (item + ("bottom",))[:3]
            else:
                what, pads, flush = item, "north", "bottom"
            model, w, l = self.size(self.order(item))
            bottom = snap(y + height - w) if flush == "top" else y
            if what == "dummy":
                device = rows.fingers(self.cell, x, bottom, model, w, l, ["vssa", "vssa"], ["vssa"], [pads])
            else:
                device = self.fingers(x, bottom, what, pads)
            placed.append(device)
            x = device.box[2] + GAP
        for kind, x in taps:
            device = rows.tap(self.cell, x, y + height - rows.TAP_SIZE if align == "top" else y, kind)
            device.nets = {"b": "vssa" if kind == "ptap" else "vdda"}
            placed.append(device)
            if align == "both":
                far = rows.tap(self.cell, x, y + height - rows.TAP_SIZE, kind).terminals["b"]
                near = device.terminals["b"]
                rect(self.cell, MET1, near.x - rows.STRIP / 2, near.y0, near.x + rows.STRIP / 2, far.y1)
        return sorted(placed, key=lambda device: device.box[0])

    @staticmethod
    def order(item):
        """The finger list of a band item, a dummy's being one finger of the pair, or None."""
        if isinstance(item, float) or item in ("ptap", "ntap"):
            return None
        order = item[0] if isinstance(item, tuple) else item
        return PAIR[:1] if order == "dummy" else order

    def height(self, items):
        return max(self.size(self.order(item))[1] for item in items if self.order(item))

    def lead(self, items, stop):
        """Distance from a band's west end to the west end of items[stop]."""
        total = 0.0
        for item in items[:stop]:
            if isinstance(item, float):
                total += item
            elif item in ("ptap", "ntap"):
                total += rows.TAP_SIZE + GAP
            else:
                total += self.width(self.order(item)) + GAP
        return total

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


def well(cell, devices):
    rect(cell, NWELL, min(d.box[0] for d in devices) - 0.18, min(d.box[1] for d in devices) - 0.18,
         max(d.box[2] for d in devices) + 0.18, max(d.box[3] for d in devices) + 0.18)


def draw(lib):
    cell = lib.new_cell(CELL)
    drawing = Drawing(cell)
    width = drawing.width

    # MIRROR AND LOWER CASCODES
    # The mirror is one row between its cascodes, its gate pads facing the mirror track.
    lower_y = snap(span(LOWER_LANES))
    items = ["ptap", LOWER_P, MIRROR[0], "ptap", MIRROR[1], LOWER_N, "ptap"]
    lower = drawing.band(snap(AXIS - rows.TAP_SIZE / 2 - drawing.lead(items, 3)), lower_y, items)
    drawing.channel(0, LOWER_LANES, [], [(lower, {"vssa", "source_p", "source_n"})])
    drain_y = snap(top(lower) + REACH)
    drawing.channel(drain_y, DRAIN_LANES, [(lower, {"ncas", "mirror", "out"})], [])

    # OUTLINE
    # The bands from the folding sources up hang from the north edge, so that the spare height
    # lies above the drain tracks, where only columns cross it.
    (_, bottom), _ = cell.bounding_box()
    bottom = min(bottom, min(y for _, y, _, _ in drawing.tracks) - 0.165)   # a column's end below its via
    north = snap(bottom + HEIGHT)
    folding_items = ["ntap", (["xm13"], "north"), (FOLDING, "north"), "ntap", (FOLDING, "north"), "ntap"]
    tail_items = ["ptap", (["xm14"], "north"), (TAIL, "south"), (["xm15"], "south"), "ptap"]
    input_items = [(["xm16"], "south"), "ntap", (OUTPUT_P, "south"), WELL_SKIP, "ptap", (CASCODE_P, "south"),
                   ("dummy", "south", "top"), (PAIR, PAIR_PADS, "top"), ("dummy", "south", "top"),
                   (CASCODE_N, "south"), "ptap", WELL_SKIP, (OUTPUT_N, "south"), "ntap"]
    stack = sum(drawing.height(items) + REACH for items in (folding_items, tail_items, input_items))
    stack += span(BIAS_LANES) + span(PAIR_LANES) + 2 * REACH
    folding_y = snap(north - NORTH_MARGIN - stack)
    assert folding_y >= drain_y + span(DRAIN_LANES) + REACH, "the bands overrun the outline"

    # FOLDING SOURCES AND THE NCAS BRANCH'S PMOS
    x = AXIS - rows.TAP_SIZE / 2 - drawing.lead(folding_items, 3)
    folding = drawing.band(snap(x), folding_y, folding_items, align="top")
    well(cell, folding)

    # TAIL AND THE CASCODE-BIAS NMOS
    bias_y = snap(top(folding) + REACH)
    tail = drawing.band(WEST, snap(bias_y + span(BIAS_LANES) + REACH), tail_items)
    drawing.channel(bias_y, BIAS_LANES, [(folding, {"vdda", "pb", "ncas", "fold_p", "fold_n"})],
                    [(tail, {"nb", "vssa", "pcas"})])

    # INPUT PAIR AND THE CASCODES
    # Dummies with every terminal on vssa, so LVS drops them, keep the pair's outer gates
    # among equal neighbours. vinp's gate pads face south and vinn's north, and the pair sits
    # at the band's top, next to the north edge. The output cascodes take the band's ends in
    # n-wells of their own, with the pcas diode beside xm5.
    pair_y = snap(top(tail) + REACH)
    x = AXIS - width(PAIR) / 2 - drawing.lead(input_items, 7)
    inputs = drawing.band(snap(x), snap(pair_y + span(PAIR_LANES) + REACH), input_items, align="both")
    well(cell, [device for device in inputs if device.well and device.box[0] < AXIS])
    well(cell, [device for device in inputs if device.well and device.box[0] > AXIS])
    drawing.channel(pair_y, PAIR_LANES, [(tail, {"tail", "ncas"})],
                    [(inputs, {"vinp", "vssa", "vdda", "ncas", "tail", "drain_p", "drain_n", "fold_p",
                               "fold_n", "pcas", "mirror", "out"})])
    drawing.check_stubs()

    # VINN
    # The two inner gates' pads are joined on met1 and rise straight to the pin.
    pair = next(device for device in inputs if "vinn" in device.nets.values())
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
