import gdstk

from rows import CAPM, MET3, MET4, VIA3, rect, snap

ENCLOSURE = 0.2  # met3 bottom plate beyond capm
INSET = 0.195  # met4 top plate inside capm
STRAP_WIDTH = 1.0
PLATE_WIDTH = 0.5  # met4 over the capm, one via3 column wide
STRAP_REACH = 0.8  # strap end beyond the bottom plate

VIA_SIZE = 0.2
VIA_PITCH = 0.4
VIA_MARGIN = 0.065  # met4 around each via3


def strap_end(w, l):
    """Met4 rectangle where wiring joins the top plate, in the unit's coordinates."""
    return (INSET, -ENCLOSURE - STRAP_REACH, INSET + STRAP_WIDTH, -ENCLOSURE)


def mim_unit(lib, w, l):
    """Cell of one sky130_fd_pr__cap_mim_m3_1 of w x l um, capm lower-left at the origin.

    The cell is made once per library and shared by every caller.
    """
    name = "cradig_mim_%sx%s" % (("%g" % w).replace(".", "p"), ("%g" % l).replace(".", "p"))
    for cell in lib.cells:
        if cell.name == name:
            return cell
    cell = lib.new_cell(name)

    # PLATES
    rect(cell, CAPM, 0, 0, w, l)
    rect(cell, MET3, -ENCLOSURE, -ENCLOSURE, w + ENCLOSURE, l + ENCLOSURE)
    # Magic counts met4 over met3 inside the capm as wiring in parallel with the device, which
    # the MiM model already holds: 5.4 fF on a 7.75 um unit under a full met4 plate. The top
    # plate is therefore one narrow met4 strip over a single via3 column.
    rect(cell, MET4, INSET, INSET, INSET + PLATE_WIDTH, l - INSET)

    # VIA3 COLUMN ON THE CAPM
    columns = int((PLATE_WIDTH - 2 * VIA_MARGIN - VIA_SIZE) / VIA_PITCH) + 1
    rows = int((l - 2 * (INSET + VIA_MARGIN) - VIA_SIZE) / VIA_PITCH) + 1
    x0 = snap(INSET + (PLATE_WIDTH - (columns - 1) * VIA_PITCH - VIA_SIZE) / 2)
    y0 = snap((l - (rows - 1) * VIA_PITCH - VIA_SIZE) / 2)
    via = gdstk.rectangle((x0, y0), (x0 + VIA_SIZE, y0 + VIA_SIZE), layer=VIA3[0], datatype=VIA3[1])
    via.repetition = gdstk.Repetition(columns, rows, spacing=(VIA_PITCH, VIA_PITCH))
    cell.add(via)

    # TOP-PLATE STRAP
    # Every unit carries the same strap across its bottom-plate edge, because the
    # met4 over met3 there adds to the unit and matched units must all see it.
    x0, y0, x1, y1 = strap_end(w, l)
    rect(cell, MET4, x0, y0, x1, INSET)
    return cell


if __name__ == "__main__":
    import os

    lib = gdstk.Library()
    unit = mim_unit(lib, 7.64, 7.64)
    top = lib.new_cell("cradig_mim_test")
    top.add(gdstk.Reference(unit, (0.2, 1.0)))
    x0, y0, x1, y1 = strap_end(7.64, 7.64)
    top.add(gdstk.Label("top", (0.2 + (x0 + x1) / 2, 1.0 + (y0 + y1) / 2), layer=71, texttype=5))
    top.add(gdstk.Label("bottom", (0.2 + 4.0, 1.0 + 7.74), layer=70, texttype=5))
    os.makedirs("build/scratch/bank", exist_ok=True)
    lib.write_gds("build/scratch/bank/cradig_mim_test.gds")
