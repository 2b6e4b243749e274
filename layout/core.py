import os
import sys

import gdstk

import bank
import comparator
import switches
from rows import LABEL, MET2, MET3, MET4, rect, snap, stack

HERE = os.path.dirname(os.path.abspath(__file__))
CELL = "cradig_core"

WIRE = 0.5
RAIL = 0.8
PAD = 0.6

# BUSES
# Horizontal met2 buses under the blocks, the first nearest the bottom edge.
BUSES = ["vssa", "vdda", "pd", "win", "az", "cmp"]
BUS_FIRST = 1.5
BUS_PITCH = 1.3
PORTS_BELOW = ["rst", "latched_gain", "az", "win", "pd", "vdda", "vssa", "clk", "nb", "vth"]

# CHANNEL
# Between the bank and the switches: vout and vref turn on met3 at the lower level, pa on
# met4 and pb on met2 at the upper one, so no two nets cross on one layer and vout stays
# east of vg.
LOWER = 1.5
UPPER = 3.0
CHANNEL = 4.5


def vertical(cell, layer, x, y0, y1, width=WIRE):
    rect(cell, layer, x - width / 2, y0, x + width / 2, y1)


def horizontal(cell, layer, y, x0, x1, width=WIRE):
    rect(cell, layer, x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2)


def via(cell, x, y, low, high):
    stack(cell, x, y, low, high, PAD)


def label(cell, layer, name, x, y):
    cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def place(pins, dx, dy):
    """Pin centres, pin tops and bottoms of a placed block."""
    placed = {}
    for net, (_, _, (x0, y0, x1, y1)) in pins.items():
        placed[net] = ((x0 + x1) / 2 + dx, (y0 + y1) / 2 + dy, y0 + dy, y1 + dy)
    return placed


def draw(lib):
    bank_cell = bank.draw(lib)
    switch_cell = switches.draw(lib)
    comparator_cell = comparator.draw(lib)
    (_, _), (switch_width, switch_height) = switch_cell.bounding_box()
    (_, _), (_, comparator_height) = comparator_cell.bounding_box()
    cell = lib.new_cell(CELL)

    # FLOORPLAN
    # The switches sit under the bank with their vg pin straight below the bank's, and the
    # comparator sits east of the switches, tops aligned, with its clocked latch far from vg.
    bank_pins = bank.PINS
    switch_pins = switches.pins(switch_cell)
    comparator_pins = comparator.pins(comparator_cell)
    comparator_y = BUS_FIRST + BUS_PITCH * len(BUSES)
    top = snap(comparator_y + comparator_height)
    switch_y = snap(top - switch_height)
    bank_y = snap(top + CHANNEL)
    at_bank = place(bank_pins, 0, bank_y)
    switch_x = snap(at_bank["vg"][0] - place(switch_pins, 0, 0)["vg"][0])
    comparator_x = snap(switch_x + switch_width + 2.0)
    cell.add(gdstk.Reference(bank_cell, (0, bank_y)))
    cell.add(gdstk.Reference(switch_cell, (switch_x, switch_y)))
    cell.add(gdstk.Reference(comparator_cell, (comparator_x, comparator_y)))
    at_switch = place(switch_pins, switch_x, switch_y)
    at_comparator = place(comparator_pins, comparator_x, comparator_y)

    # VG
    x, y = at_switch["vg"][:2]
    vertical(cell, MET4, x, top - PAD / 2, bank_y + 0.6)
    via(cell, x, y, 2, 4)
    label(cell, MET4, "vg", x, top + LOWER)

    # PLATE A
    bank_x = at_bank["pa"][0]
    x, y = at_switch["pa"][:2]
    vertical(cell, MET4, bank_x, top + UPPER - WIRE / 2, bank_y + 0.6)
    horizontal(cell, MET4, top + UPPER, bank_x, x)
    vertical(cell, MET4, x, y, top + UPPER)
    via(cell, x, y, 2, 4)

    # VOUT
    # From the bank east to the comparator input, dropping to the switches on the way.
    bank_x = at_bank["vout"][0]
    x, y = at_switch["vout"][:2]
    vin_x, vin_y = at_comparator["vin"][:2]
    vertical(cell, MET3, bank_x, top + LOWER, bank_y + 0.6)
    horizontal(cell, MET3, top + LOWER, x, vin_x)
    vertical(cell, MET3, x, y, top + LOWER)
    via(cell, x, y, 2, 3)
    vertical(cell, MET3, vin_x, vin_y, top + LOWER)
    label(cell, MET3, "vout", vin_x, top + LOWER)

    # PLATE B
    bank_x = at_bank["pb"][0]
    x, y = at_switch["pb"][:2]
    vertical(cell, MET3, bank_x, top + UPPER, bank_y + 0.6)
    via(cell, bank_x, top + UPPER, 2, 3)
    horizontal(cell, MET2, top + UPPER, x, bank_x)
    vertical(cell, MET2, x, y, top + UPPER)

    # VREF
    x, y = at_switch["vref"][:2]
    via(cell, x, y, 2, 3)
    vertical(cell, MET3, x, y, top + LOWER)
    horizontal(cell, MET3, top + LOWER, 0.0, x)
    label(cell, MET3, "vref", 0.3, top + LOWER)

    # BANK GROUND
    bank_ground = at_bank["vssa"][0]
    vssa_bus = BUS_FIRST + BUS_PITCH * BUSES.index("vssa")
    vertical(cell, MET2, bank_ground, vssa_bus, bank_y + 0.6, PAD)

    # GAIN LATCH NODES
    # Labelled here with their flattened schematic names, so that benches can set and probe
    # them on any extraction of this cell.
    for net, (x, y) in switches.INNER.items():
        label(cell, MET2, "xswitches_" + net, switch_x + x, switch_y + y)

    # BUSES AND PORTS
    # Every south pin of the switches runs down on met3 to the bottom edge, where it is a
    # port; the comparator's shared pins stop at their bus.
    spans = {net: [] for net in BUSES}
    spans["vssa"].append(bank_ground)
    for net, (x, _, bottom, _) in at_switch.items():
        if bottom > switch_y + 1.0:
            continue
        low = 0.0
        if net == "cmp":
            low = BUS_FIRST + BUS_PITCH * BUSES.index(net)
        vertical(cell, MET3, x, low, bottom + 0.6)
        if net in spans:
            spans[net].append(x)
    for net, (x, _, bottom, _) in at_comparator.items():
        if bottom > comparator_y + 1.0:
            continue
        low = 0.0 if net not in spans else BUS_FIRST + BUS_PITCH * BUSES.index(net)
        vertical(cell, MET3, x, low, bottom + 0.5)
        if net in spans:
            spans[net].append(x)

    # The comparator's grounded column between clk and nb runs on down beside them.
    shield_x = comparator_x + comparator.NB_SHIELD
    vertical(cell, MET3, shield_x, 0.0, comparator_y + 0.5)
    spans["vssa"].append(shield_x)

    # COMPARATOR OUTPUT
    # cmp leaves the comparator's east side and turns down to its bus.
    x, y = at_comparator["cmp"][:2]
    cmp_bus = BUS_FIRST + BUS_PITCH * BUSES.index("cmp")
    cmp_drop = x + 1.2
    horizontal(cell, MET2, y, x, cmp_drop)
    vertical(cell, MET2, cmp_drop, cmp_bus, y)
    spans["cmp"].append(cmp_drop)

    # The bank ground and the cmp drop are met2 already, so they join their bus with no via.
    on_met2 = {("vssa", bank_ground), ("cmp", cmp_drop)}

    for index, net in enumerate(BUSES):
        y = BUS_FIRST + BUS_PITCH * index
        width = RAIL if net in ("vdda", "vssa") else WIRE
        horizontal(cell, MET2, y, min(spans[net]), max(spans[net]), width)
        for x in spans[net]:
            if (net, x) not in on_met2:
                via(cell, x, y, 2, 3)

    for net in PORTS_BELOW:
        x = at_switch[net][0] if net in at_switch else at_comparator[net][0]
        label(cell, MET3, net, x, 0.3)
    return cell


def main(path):
    lib = gdstk.Library()
    draw(lib)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    lib.write_gds(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(HERE, "..", "build", "gds", CELL + ".gds"))
