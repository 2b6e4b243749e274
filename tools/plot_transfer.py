#!/usr/bin/env python3
"""Plot the transfer bench's held samples and errors against input current at each corner.

    python3 tools/plot_transfer.py SPEC_FOLDER TARGET.png "TITLE"

SPEC_FOLDER is the spec folder of a `signoff run`, whose transfer/CORNER/command.log lines
'NAME: CURRENT nA gain G col V V error E % FS' are read.
"""

import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

POINT = re.compile(r"^(\w+): (\S+) nA gain ([01]) col (\S+) V error (\S+) % FS$", re.M)
CORNERS = ("tt", "slow", "fast")


def points(log):
    """(current in nA, gain, col in V, error in % FS) of every point, sorted by current."""
    found = [(float(current), int(gain), float(col), float(error))
             for _, current, gain, col, error in POINT.findall(Path(log).read_text())]
    if not found:
        raise ValueError(f"{log} holds no transfer points")
    return sorted(found)


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    folder, target, title = Path(argv[1]), Path(argv[2]), argv[3]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.5, 4.6), sharex=True)
    for corner in CORNERS:
        data = points(folder / "transfer" / corner / "command.log")
        current = [point[0] for point in data]
        top.semilogx(current, [point[2] for point in data], "o-", markersize=3, linewidth=0.8, label=corner)
        bottom.semilogx(current, [point[3] for point in data], "o-", markersize=3, linewidth=0.8, label=corner)
    top.set_ylabel("col (V)")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.axhline(1.0, color="grey", linewidth=0.6)
    bottom.axhline(-1.0, color="grey", linewidth=0.6)
    bottom.set_ylabel("error (% of FS)")
    bottom.set_xlabel("total input current (nA)")
    bottom.grid(alpha=0.3)
    top.set_title(textwrap.fill(title, 90), fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
