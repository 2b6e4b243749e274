import math
import os
import sys

import gdstk

import core
import load
import ota
import sh
from rows import LABEL, MET2, MET3, MET4, rect, snap, stack

CELL = "cradig_channel"

# CORRIDOR
# Every port but iin runs down the west edge on met3 to its pin on the south edge. vssa lies
# next to the vg lane, so that no signal runs beside vg. In a column nb, pb, vref and vth are
# shared and col is read, so each of them has only a rail, a static line (pd) or another bias
# beside it, and a grounded shield (SHIELD) parts nb from the control lines. With nb between
# rld and smp, their edges kicked nb through 15 fF and moved every dark channel of a column.
SHIELD = "shield"
CORRIDOR = ["vref", "vth", "pd", "clk", "rst", "az", "win", "smp", "rld", "latched_gain", SHIELD,
            "nb", "pb", "vdda", "col", "vssa"]
POWER = ("vdda", "vssa")
WIRE = 0.4            # met3 corridor wire
RAIL = 1.0            # vdda and vssa
GAP = 0.35            # met3 spacing in the corridor
CORRIDOR_START = 0.35

# TRACKS
TRACK_GAP = 0.55       # via pads of two nets on neighbouring tracks stay 0.35 apart
PAD = 0.6             # via pads
DROP = 0.5            # met3 from a pin to its track
LANE = 0.5            # met4 lanes of vg and vout

# FLOORPLAN
CORE_X = 0.25         # the core's own west edge is at -0.25
LEAF_GAP = 2.5        # between leaves in a row, room for the vout lane
BAND_EDGE = 1.2       # between a track band and the cells above and below it
VG_JOG = 1.5          # vg's met4 jog to the OTA, above the OTA's top edge
SHIELD_GAP = 0.4      # vg lane to its vssa shield on met4

# Band A under the core: nets that only drop from the core on top, so that their drops pass
# no track that a leaf's pin rises to; then shared nets; then the leaves' own. Band B feeds
# the loads.
BAND_A = ["rst", "az", "win", "clk", "smp", "latched_gain", "pd", "vssa", "nb", "pb", "vdda", "vth",
          "vref", "col", "vout"]
BAND_B = ["vssa", "vdda", "rld", "vout"]

# Core nets, in the core's own coordinates: vg leaves the switches' via stack downwards and
# turns west below the switches, where the core has no met4; vout drops from the end of its
# met3 run in the gap between the switches and the comparator. The heights of the vout and
# vref runs are read from the core's labels, because they move whenever the comparator grows.
CORE_VG = (42.75, 77.86)
CORE_VG_TURN = 49.5
CORE_VOUT_X = 72.9

# LEF
LEF_LAYERS = ["li1", "met1", "met2", "met3", "met4", "met5"]
LEF_NAME = {(70, 20): "met3", (71, 20): "met4"}
DIRECTION = {"col": "OUTPUT", "latched_gain": "OUTPUT", "vdda": "INOUT", "vssa": "INOUT", "iin": "INOUT"}
USE = {"vdda": "POWER", "vssa": "GROUND", "iin": "ANALOG", "vref": "ANALOG", "vth": "ANALOG",
       "nb": "ANALOG", "pb": "ANALOG", "col": "ANALOG"}
PIN_HEIGHT = 1.0


def vertical(cell, layer, x, y0, y1, width):
    rect(cell, layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def horizontal(cell, layer, y, x0, x1, width):
    rect(cell, layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)



def label(cell, layer, name, x, y):
    cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def width_of(net):
    return RAIL if net in POWER else WIRE


def corridor_x():
    xs = {}
    edge = CORRIDOR_START
    for net in CORRIDOR:
        xs[net] = snap(edge + width_of(net) / 2)
        edge = xs[net] + width_of(net) / 2 + GAP
    return xs


def placed_pins(block_pins, dx, dy, rename=None, mirrored=False):
    """{net: (x, top)} of a placed block's north-edge pins, in the channel's coordinates."""
    rename = rename or {}
    found = {}
    for net, (_, _, (x0, y0, x1, y1)) in block_pins.items():
        x = dx - (x0 + x1) / 2 if mirrored else dx + (x0 + x1) / 2
        found.setdefault(rename.get(net, net), []).append((snap(x), snap(y1 + dy)))
    return found


class Band:
    """Horizontal met2 tracks between two rows of cells, one net a track.

    Drops from above come down on met3 from the upper edge to their track, drops from below
    rise on met3 from a pin's top to theirs, and a corridor wire takes a via where its track
    starts. Nets are stacked in the order given, and no two drops of different nets may meet
    at one x.
    """

    def __init__(self, nets):
        self.top = None
        self.nets = list(nets)
        self.above = {net: [] for net in nets}
        self.below = {net: [] for net in nets}
        self.corridor = {}

    def add(self, net, above=(), below=()):
        self.above[net] += list(above)
        self.below[net] += list(below)

    def height(self):
        total = 2 * BAND_EDGE
        for net in self.nets:
            total += width_of(net) + TRACK_GAP
        return total

    def order(self):
        """The nets top to bottom: the given order, except that a net whose drop from above
        passes where another net's pin rises goes above that net."""
        after = {net: set() for net in self.nets}
        for net in self.nets:
            for other in self.nets:
                if net != other and any(abs(x - x_below) < PAD + 0.3 for x, _ in self.above[net]
                                        for x_below, _ in self.below[other]):
                    after[other].add(net)
        ordered = []
        while len(ordered) < len(self.nets):
            ready = [net for net in self.nets if net not in ordered and after[net] <= set(ordered)]
            if not ready:
                raise ValueError("drops from above and below cross on every order of the tracks")
            ordered.append(ready[0])
        return ordered

    def draw(self, cell):
        ys = {}
        y = self.top - BAND_EDGE
        for net in self.order():
            ys[net] = snap(y - width_of(net) / 2)
            y -= width_of(net) + TRACK_GAP
        bottom = self.top - self.height()

        for net in self.nets:
            y = ys[net]
            xs = [x for x, _ in self.above[net] + self.below[net]] + ([self.corridor[net]] if net in self.corridor else [])
            horizontal(cell, MET2, y, min(xs), max(xs), width_of(net))
            for x, top in self.above[net]:
                vertical(cell, MET3, x, top, y, DROP)
                stack(cell, x, y, 2, 3)
            for x, pin_top in self.below[net]:
                vertical(cell, MET3, x, pin_top - 0.5, y, DROP)
                stack(cell, x, y, 2, 3)
            if net in self.corridor:
                stack(cell, self.corridor[net], y, 2, 3, min(PAD, width_of(net)))
        return ys, bottom


def draw(lib):
    core_cell = core.draw(lib)
    ota_cell = ota.draw(lib)
    sh_cell = sh.draw(lib)
    load_cell = load.draw(lib)
    cell = lib.new_cell(CELL)
    (_, _), (core_right, core_height) = core_cell.bounding_box()
    width = snap(core_right + CORE_X)
    sizes = {}
    for name, block in (("ota", ota_cell), ("sh", sh_cell), ("load", load_cell)):
        (x0, y0), (x1, y1) = block.bounding_box()
        sizes[name] = (x0, y0, x1, y1)
    columns = corridor_x()
    corridor_edge = max(columns[net] + width_of(net) / 2 for net in CORRIDOR)
    vg_x = snap(corridor_edge + GAP + LANE / 2 + 0.1)
    shield_x = snap(vg_x + LANE + SHIELD_GAP)
    leaf_x = snap(shield_x + LANE / 2 + 0.6)

    # ROWS
    # Row A under the core: the OTA beside the vg lane, the S/H at the east edge. Row B: the loads.
    ota_x = snap(leaf_x - sizes["ota"][0])
    sh_x = snap(width - sizes["sh"][2])
    if ota_x + sizes["ota"][2] + LEAF_GAP > sh_x + sizes["sh"][0]:
        raise ValueError("the OTA and the S/H do not fit side by side")
    vout_lane = snap((ota_x + sizes["ota"][2] + sh_x + sizes["sh"][0]) / 2)
    # The loads are mirrored, so that their vout lane runs down the east edge, away from vg.
    load_x = snap(leaf_x + sizes["load"][2])
    if load_x - sizes["load"][0] > width:
        raise ValueError("the loads are wider than the channel beside its corridor")

    # Heights, from the bottom: pins, row B, band B, row A, band A, core.
    row_b_y = snap(PIN_HEIGHT + 1.0 - sizes["load"][1])
    row_b_top = row_b_y + sizes["load"][3]
    load_pins = placed_pins(load.pins(load_cell), load_x, row_b_y, mirrored=True)
    band_b = Band(BAND_B)
    for net in BAND_B:
        band_b.add(net, below=load_pins.get(net, []))
    band_b.top = snap(row_b_top + band_b.height())
    row_a_top = snap(band_b.top + max(sizes["ota"][3] - sizes["ota"][1], sizes["sh"][3] - sizes["sh"][1]))
    ota_y = snap(row_a_top - sizes["ota"][3])
    sh_y = snap(row_a_top - sizes["sh"][3])
    ota_pins = placed_pins(ota.pins(ota_cell), ota_x, ota_y, {"vinp": "vref", "out": "vout", "vinn": "vg"})
    sh_pins = placed_pins(sh.pins(sh_cell), sh_x, sh_y)

    band_a = Band(BAND_A)
    for net in BAND_A:
        band_a.add(net, below=ota_pins.get(net, []) + sh_pins.get(net, []))
    band_a_bottom = snap(row_a_top + VG_JOG + LANE)
    band_a.top = snap(band_a_bottom + band_a.height())
    core_y = snap(band_a.top)
    core_pins = _core_ports(core_cell)
    for net, (x, _) in core_pins.items():
        band_a.add(net, above=[(snap(CORE_X + x), core_y + 0.5)])

    # CORRIDOR
    for band in (band_a, band_b):
        band.corridor = {net: columns[net] for net in CORRIDOR if net in band.nets and net != SHIELD}
    runs = _core_runs(core_cell)
    vout_x = snap(CORE_X + CORE_VOUT_X)
    band_b.add("vout", above=[(vout_lane, band_b.top + 0.5)])
    band_a.add("vout", above=[(vout_x, core_y)], below=[(vout_lane, band_a_bottom - 0.5)])

    cell.add(gdstk.Reference(core_cell, (CORE_X, core_y)))
    cell.add(gdstk.Reference(ota_cell, (ota_x, ota_y)))
    cell.add(gdstk.Reference(sh_cell, (sh_x, sh_y)))
    cell.add(gdstk.Reference(load_cell, (load_x, row_b_y), rotation=math.pi, x_reflection=True))

    ys_a, _ = band_a.draw(cell)
    ys_b, _ = band_b.draw(cell)

    # Each port's met3 runs from its pin up to its highest track. vref goes on up to the core's
    # vref run, which ends at the core's west edge.
    for net in CORRIDOR:
        if net == SHIELD:
            continue
        top = ys_a.get(net, ys_b.get(net))
        if net == "vref":
            top = core_y + runs["vref"]
        vertical(cell, MET3, columns[net], 0.0, top, width_of(net))
        label(cell, MET3, net, columns[net], PIN_HEIGHT / 2)

    # The corridor's shield rises from above the pins to band A's vssa track, which runs on
    # west to it under the corridor wires between them.
    shield_top = max(ys_a[net] for net in ("nb", "latched_gain", "vssa"))
    vertical(cell, MET3, columns[SHIELD], PIN_HEIGHT + 0.5, shield_top, WIRE)
    horizontal(cell, MET2, ys_a["vssa"], columns[SHIELD], columns["vssa"], width_of("vssa"))
    stack(cell, columns[SHIELD], ys_a["vssa"], 2, 3, min(PAD, WIRE))

    # VOUT
    # From the core's met3 run down a met4 lane to band A, and from band A down between the
    # OTA and the S/H to band B.
    top = core_y + runs["vout"]
    stack(cell, vout_x, top, 3, 4)
    vertical(cell, MET4, vout_x, top, core_y, LANE)
    stack(cell, vout_x, core_y, 3, 4)
    label(cell, MET4, "vout", vout_x, (top + core_y) / 2)   # names the net for probes, as LVS would
    vertical(cell, MET3, vout_lane, band_a_bottom - 0.5, band_b.top + 0.5, WIRE)

    # VG
    # Down from the switches, west under them, down the lane beside the corridor to the iin pin,
    # with one jog east to the OTA's input just above the OTA.
    x, y = CORE_X + CORE_VG[0], core_y + CORE_VG[1]
    turn = core_y + CORE_VG_TURN
    vertical(cell, MET4, x, y + 0.3, turn - LANE / 2, LANE)
    horizontal(cell, MET4, turn, vg_x, x, LANE)
    vertical(cell, MET4, vg_x, 0.0, turn, LANE)
    jog = snap(row_a_top + VG_JOG)
    for pin_x, pin_top in ota_pins["vg"]:
        horizontal(cell, MET4, jog, vg_x, pin_x, LANE)
        vertical(cell, MET3, pin_x, pin_top - 0.5, jog, WIRE)
        stack(cell, pin_x, jog, 3, 4)
    label(cell, MET4, "iin", vg_x, PIN_HEIGHT / 2)

    # A vssa shield on met4 between the vg lane and the cells east of it, broken where vg turns
    # to the OTA. The loads' and the OTA's wiring would otherwise couple to vg along the lane.
    pieces = ((PIN_HEIGHT + 0.5, jog - LANE - SHIELD_GAP, ys_b["vssa"]),
              (jog + LANE + SHIELD_GAP, core_y - 0.5, ys_a["vssa"]))
    for low, high, tie in pieces:
        vertical(cell, MET4, shield_x, low, high, LANE)
        stack(cell, shield_x, tie, 2, 4)

    return cell


def _core_labels(core_cell, south):
    """The core's met3 labels on its south edge (south) or inside it, as (net, (x, y))."""
    return [(label.text, label.origin) for label in core_cell.labels
            if (label.layer, label.texttype) == LABEL[MET3] and (label.origin[1] < 1.0) == south]


def _core_ports(core_cell):
    """The core's south-edge ports on met3: {net: (x, y)} in the core's coordinates."""
    return dict(_core_labels(core_cell, south=True))


def _core_runs(core_cell):
    """Heights of the core's met3 runs of vout and vref, {net: y} in the core's coordinates."""
    found = [(net, y) for net, (_, y) in _core_labels(core_cell, south=False) if net in ("vout", "vref")]
    if sorted(net for net, _ in found) != ["vout", "vref"]:
        raise ValueError(f"the core needs one met3 label each of vout and vref inside it, found {sorted(found)}")
    return dict(found)


def pins(cell):
    """The channel's ports on its south edge, {net: (layer, datatype, box)}."""
    found = {}
    for text in cell.labels:
        if text.origin[1] < PIN_HEIGHT:
            x = text.origin[0]
            half = LANE / 2 if text.text == "iin" else width_of(text.text) / 2
            found[text.text] = (text.layer, 20, (snap(x - half), 0.0, snap(x + half), PIN_HEIGHT))
    return found


def write_lef(cell, path):
    (_, _), (width, height) = cell.bounding_box()
    ports = {net: ((layer, datatype), box) for net, (layer, datatype, box) in pins(cell).items()}
    lines = ["# Written by layout/channel.py from the drawn channel, with make layout.",
             "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {CELL}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {CELL} 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;"]
    for net, (layer, (x0, y0, x1, y1)) in sorted(ports.items()):
        lines += [f"  PIN {net}", f"    DIRECTION {DIRECTION.get(net, 'INPUT')} ;",
                  f"    USE {USE.get(net, 'SIGNAL')} ;", "    PORT",
                  f"      LAYER {LEF_NAME[layer]} ;", f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;",
                  "    END", f"  END {net}"]

    # Every routing layer is blocked over the whole macro, the MiM arrays included, apart from
    # the pins' own stubs at the south edge.
    lines.append("  OBS")
    for name in LEF_LAYERS:
        lines.append(f"    LAYER {name} ;")
        stubs = sorted(box for layer, box in ports.values() if LEF_NAME[layer] == name)
        if not stubs:
            lines.append(f"      RECT 0.000 0.000 {width:.3f} {height:.3f} ;")
            continue
        lines.append(f"      RECT 0.000 {PIN_HEIGHT:.3f} {width:.3f} {height:.3f} ;")
        left = 0.0
        for x0, _, x1, _ in stubs:
            if x0 - 0.3 > left:
                lines.append(f"      RECT {left:.3f} 0.000 {x0 - 0.3:.3f} {PIN_HEIGHT:.3f} ;")
            left = x1 + 0.3
        if left < width:
            lines.append(f"      RECT {left:.3f} 0.000 {width:.3f} {PIN_HEIGHT:.3f} ;")
    lines += ["  END", f"END {CELL}", "", "END LIBRARY", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def main(path):
    lib = gdstk.Library()
    cell = draw(lib)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    lib.write_gds(path)
    lef = os.path.join(os.path.dirname(os.path.dirname(path)), "lef", CELL + ".lef")
    os.makedirs(os.path.dirname(lef), exist_ok=True)
    write_lef(cell, lef)


if __name__ == "__main__":
    main(sys.argv[1])
