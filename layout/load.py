import os
import sys

import gdstk

import mim
import rows
from rows import MET2, MET3, MET4, VIA3, rect, snap

HERE = os.path.dirname(os.path.abspath(__file__))
NETLIST = os.path.join(HERE, "..", "netlist", "cradig_load.spice")
CELL = "cradig_load"

# ARRAY
# Four rows of five sites, the vout units in the west column and the reset-only load in the
# other four. Every unit's strap points south into the gap below its row, where a met4 bus joins
# the straps of one net and runs to that net's lane, vout west of the array and reset_load east.
COLUMNS, ROWS = 5, 4
LANE = 0.6            # met4 lane width
LANE_GAP = 0.3        # lane to capm
GAP_X = 1.0           # capm to capm, no met4 between them
GAP_Y = 1.2           # holds a strap and clears the top-plate strip of the row below
CAPM_CLEAR = 1.34     # unrelated met3 to capm (capm.11 in Magic)

# DEVICE ROW
# Instance names from the netlist, west to east; "/4" draws one of four equal fingers.
DEVICE_ROW = [
    "ptap", "xrld1", "xrld3", "xrlswn", "ptap",
    "ntap", "xrlswp/4", "xrlswp/4", "xrlswp/4", "xrlswp/4", "xrld4", "xrld2", "ntap",
]
BODY = {"ptap": "vssa", "ntap": "vdda"}
ROW_X = 2.0
ROW_CLEAR = 0.8       # capm top to the device diffusion
PIN_HEIGHT = 0.6
PIN_WIDTH = {"vout": 0.5, "rld": 0.5, "vdda": 1.0, "vssa": 1.0}
PIN_SPACE = 1.5
PINS = {}


def read_capacitors(path):
    """Every MiM of the subcircuit as (name, top, bottom, w, l)."""
    found = []
    for line in open(path):
        words = line.split("$")[0].split()
        if len(words) >= 6 and words[0].startswith("x") and words[3] == "sky130_fd_pr__cap_mim_m3_1":
            sizes = dict(word.split("=") for word in words[4:])
            found.append((words[0], words[1], words[2], float(sizes["w"]), float(sizes["l"])))
    return found


def spread(wanted):
    """Pin centres near where they are wanted, each pin PIN_SPACE clear of the last."""
    placed = {}
    edge = None
    for net in sorted(wanted, key=lambda name: wanted[name]):
        half = PIN_WIDTH[net] / 2
        x = wanted[net] if edge is None else max(wanted[net], edge + PIN_SPACE + half)
        placed[net] = snap(x)
        edge = x + half
    return placed


def draw(lib):
    cell = lib.new_cell(CELL)
    devices = rows.read_netlist(NETLIST)
    capacitors = read_capacitors(NETLIST)
    units = {net: [(w, l) for _, top, _, w, l in capacitors if top == net] for net in ("vout", "reset_load")}
    assert len(units["vout"]) == ROWS and len(units["reset_load"]) == ROWS * (COLUMNS - 1), units
    assert all(bottom == "vssa" for _, _, bottom, _, _ in capacitors)
    size = {net: units[net][0][0] for net in units}
    assert all(w == l == size[net] for net in units for w, l in units[net])
    pitch_x = size["reset_load"] + GAP_X
    pitch_y = max(size.values()) + GAP_Y
    west = LANE + LANE_GAP
    south = -mim.strap_end(1, 1)[1]

    def site(column, row):
        return snap(west + column * pitch_x), snap(south + row * pitch_y)

    # UNITS
    for column in range(COLUMNS):
        net = "vout" if column == 0 else "reset_load"
        unit = mim.mim_unit(lib, size[net], size[net])
        for row in range(ROWS):
            cell.add(gdstk.Reference(unit, site(column, row)))

    # BOTTOM PLATE
    # One met3 sheet at vssa under every unit, so no other met3 runs between them.
    east_capm = site(COLUMNS - 1, 0)[0] + size["reset_load"]
    top_capm = site(0, ROWS - 1)[1] + max(size.values())
    rect(cell, MET3, west - mim.ENCLOSURE, south - mim.ENCLOSURE, east_capm + mim.ENCLOSURE, top_capm + mim.ENCLOSURE)

    # TOP-PLATE BUSES AND LANES
    east_lane = snap(east_capm + LANE_GAP)
    x0, y0, x1, y1 = mim.strap_end(1, 1)
    for row in range(ROWS):
        _, y = site(0, row)
        rect(cell, MET4, 0, y + y0, site(0, row)[0] + x1, y + y1)
        rect(cell, MET4, site(1, row)[0] + x0, y + y0, east_lane + LANE, y + y1)

    # DEVICES
    device_y = snap(top_capm + ROW_CLEAR)
    row_entries = rows.entries(DEVICE_ROW, devices, BODY)
    trial = rows.row(gdstk.Cell("trial"), ROW_X, device_y, row_entries)
    lanes = {"vout": snap(LANE / 2), "reset_load": snap(east_lane + LANE / 2)}
    wanted = {net: sum(t.x for t in trial.terminals(net)) / len(trial.terminals(net))
              for net in ("rld", "vdda", "vssa")}
    wanted["vout"] = lanes["vout"]
    columns = spread(wanted)
    assert columns["vout"] == lanes["vout"], columns
    device_row = rows.row(cell, ROW_X, device_y, row_entries)
    extra = {net: [x] for net, x in columns.items()}
    extra["reset_load"] = [lanes["reset_load"]]
    tracks = rows.tracks(cell, device_row, extra=extra)
    lowest = min(y for y, _, _ in tracks.values()) - rows.TRACK / 2
    assert lowest - top_capm >= CAPM_CLEAR, (lowest, top_capm)

    # COLUMNS AND PINS
    north = snap(rows.channel_edge(device_row) + 0.6 + PIN_HEIGHT)
    for net, x in columns.items():
        half = PIN_WIDTH[net] / 2
        y = tracks[net][0]
        floor = top_capm if net == "vssa" else y - rows.COLUMN / 2 - 0.04
        rect(cell, MET3, x - half, floor, x + half, north)
        rows.via2(cell, x, y)
        PINS[net] = rows.pin(cell, MET3, net, x - half, north - PIN_HEIGHT, x + half, north)

    # The lanes rise to their tracks and drop onto them through met3.
    for net, x in lanes.items():
        y = tracks[net][0]
        lane_x = 0 if net == "vout" else east_lane
        rect(cell, MET4, lane_x, 0, lane_x + LANE, y + 0.3)
        rect(cell, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        if net == "reset_load":
            rows.column(cell, x, [y])
    y, start, end = tracks["reset_load"]
    cell.add(gdstk.Label("reset_load", (snap((start + end) / 2), y), layer=rows.LABEL[MET2][0],
                         texttype=rows.LABEL[MET2][1]))

    (x0, y0), (x1, y1) = cell.bounding_box()
    assert abs(x0) < 1e-6 and abs(y0) < 1e-6 and abs(y1 - north) < 1e-6, cell.bounding_box()
    return cell


def pins(cell=None):
    return dict(PINS)


if __name__ == "__main__":
    rows.main(draw, pins, sys.argv[1] if len(sys.argv) > 1 else os.path.join(HERE, "..", "build", "gds", CELL + ".gds"))
