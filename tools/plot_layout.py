"""Draws a GDS cell's main layers as a small PNG, for the README."""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# LAYERS, bottom to top
LAYERS = [
    ((64, 20), "nwell", "#d8d8a0"),
    ((65, 20), "diff", "#40a040"),
    ((66, 20), "poly", "#d04040"),
    ((67, 20), "li", "#a060c0"),
    ((68, 20), "met1", "#4060e0"),
    ((69, 20), "met2", "#e08020"),
    ((70, 20), "met3", "#20a0a0"),
    ((89, 44), "capm", "#808080"),
    ((71, 20), "met4", "#c0c020"),
]


def main(gds, cell_name, png):
    library = gdstk.read_gds(gds)
    cell = next(cell for cell in library.cells if cell.name == cell_name)
    polygons = cell.get_polygons()
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(6, 6 * (y1 - y0) / (x1 - x0)), dpi=110)
    for (layer, datatype), name, colour in LAYERS:
        shapes = [polygon.points for polygon in polygons if polygon.layer == layer and polygon.datatype == datatype]
        axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=0.45, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    axes.set_title(f"{cell_name}, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main(*sys.argv[1:4])
