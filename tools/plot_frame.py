#!/usr/bin/env python3
"""Plot vout, col and the gain bit of a frame-bench run into a small PNG."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cradig import waves  # noqa: E402


def main(source, target, run="make main"):
    data = waves.read(source)
    time = data["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time, data["xdut.xchannel.vout"], label="vout", linewidth=0.8)
    top.plot(time, data["col"], label="col", linewidth=0.8)
    top.set_ylabel("V")
    top.legend(loc="upper left", fontsize=8)
    top.grid(alpha=0.3)
    bottom.plot(time, data["latched_gain"], label="gain latch", linewidth=0.8)
    bottom.plot(time, data["smp"], label="smp", linewidth=0.8)
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper left", fontsize=8)
    bottom.grid(alpha=0.3)
    top.set_title(f"Frame bench at tt, extracted core ({run})\nstandard: dark HG, dark LG, 0.5 nA HG, 20 nA; "
                  "low-noise: 1.1 nA, dark HG twice, dark LG, 0.5 nA HG, 20 nA", fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:4]))
