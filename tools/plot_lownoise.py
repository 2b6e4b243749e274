#!/usr/bin/env python3
"""Plot the last two low-noise frames of a frame-bench run, with both samples on col, into a small PNG."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from cradig import benches, frames, waves  # noqa: E402


def main(source, target, run="make lownoise-plot"):
    data = waves.read(source)
    found = [frame for frame in frames.find(data, waves.logic_level(data), vout_name=benches.VOUT) if frame.lownoise]
    if len(found) < 2:
        print(f"error: plot: {len(found)} low-noise frames in {source}", file=sys.stderr)
        return 1
    first, last = found[-2], found[-1]
    begin, end = first.start - 5e-6, last.sample + frames.SETTLE + 0.5e-6
    inside = (data["time"] >= begin) & (data["time"] <= end)
    time = data["time"][inside] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time, data[benches.VOUT][inside], label="vout", linewidth=0.8)
    top.plot(time, data["col"][inside], label="col", linewidth=0.8)
    for frame in (first, last):
        top.plot([frame.reset_sample * 1e6 + 2], [frame.reset_col], "v", color="C2", markersize=5)
        top.plot([frame.sample * 1e6 + 2], [frame.col], "^", color="C3", markersize=5)
    top.plot([], [], "v", color="C2", label="reset sample read")
    top.plot([], [], "^", color="C3", label="signal sample read")
    top.set_ylabel("V")
    top.legend(loc="upper left", fontsize=7)
    top.grid(alpha=0.3)
    for name, label in (("smp", "smp"), ("rvalid", "rvalid"), ("latched_gain", "gain latch")):
        if name in data:
            bottom.plot(time, data[name][inside], label=label, linewidth=0.8)
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper left", fontsize=7)
    bottom.grid(alpha=0.3)
    top.set_title(f"Low-noise frames at tt, extracted core ({run})\n0.5 nA at high gain, then 20 nA with a gain switch",
                  fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:4]))
