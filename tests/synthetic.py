"""Piecewise-linear waveforms with known answers, written as ngspice's wrdata would."""

import numpy as np

VDIG = 1.8
EDGE = 0.2e-9


class Builder:
    """Signals given as (time, value) corners; sampled on a shared time axis."""

    def __init__(self, stop):
        self.stop = stop
        self.corners = {}

    def level(self, name, start_value=0.0):
        self.corners.setdefault(name, [(0.0, start_value)])
        return self

    def step(self, name, when, value):
        points = self.corners.setdefault(name, [(0.0, 0.0)])
        points += [(when, points[-1][1]), (when + EDGE, value)]
        return self

    def ramp(self, name, start, stop, first, last):
        points = self.corners.setdefault(name, [(0.0, 0.0)])
        points += [(start, first), (stop, last)]
        return self

    def table(self):
        times = sorted({0.0, self.stop, *(time for points in self.corners.values() for time, _ in points)})
        times = np.unique(np.concatenate([times, np.linspace(0, self.stop, 2001)]))
        data = {"time": times}
        for name, points in self.corners.items():
            points = sorted(points + [(self.stop, points[-1][1])], key=lambda point: point[0])
            data[name] = np.interp(times, [time for time, _ in points], [value for _, value in points])
        return data

    def write(self, path, names=None):
        data = self.table()
        names = names or list(data)
        lines = [" ".join("time" if name == "time" else f"v({name})" for name in names)]
        lines += [" ".join(f"{data[name][row]:.12e}" for name in names) for row in range(len(data["time"]))]
        path.write_text("\n".join(lines) + "\n")
        return path


def frame_run(frames, gap_after=None, stop=None):
    """A run of frames. Each frame is (cycle-0 time, light in nA, col in volts, gain bit)."""
    last = frames[-1][0]
    build = Builder(stop or last + 56e-6)
    for name in ("rst", "smp", "gain", "light", "col"):
        build.level(name)
    build.step("rst", 0.0, VDIG)
    for start, light, col, gain in frames:
        build.step("light", start + 0.1e-6, light)
        build.step("rst", start + 2e-6, 0.0)
        build.step("smp", start + 50e-6, VDIG)
        build.step("smp", start + 52e-6, 0.0)
        build.step("gain", start + 52e-6, VDIG * gain)
        build.step("col", start + 52.05e-6, col)
        build.step("rst", start + 52.25e-6, VDIG)
    return build


def mixed_run(standard, lownoise, vout_name="xdut.xchannel.vout"):
    """Standard frames as frame_run takes them, then low-noise frames back to back.

    Each low-noise frame is (cycle-0 time, light in nA, reset col, signal col, gain bit, reset vout,
    signal vout). rst falls at cycle 16, the reset sample at cycle 26 and the signal at cycle 216.
    """
    last = lownoise[-1][0]
    build = frame_run(standard, stop=last + 57e-6)
    build.level(vout_name, 0.75)
    build.level("rvalid")
    for start, light, reset_col, signal_col, gain, reset_vout, signal_vout in lownoise:
        build.step("light", start + 0.1e-6, light)
        build.step("smp", start + 3e-6, VDIG)
        build.step(vout_name, start + 3.5e-6, reset_vout)
        build.step("rst", start + 4e-6, 0.0)
        build.step("smp", start + 6.5e-6, 0.0)
        build.step("col", start + 6.55e-6, reset_col)
        build.step("rvalid", start + 6.5e-6, VDIG)
        build.step(vout_name, start + 7e-6, signal_vout)
        build.step("smp", start + 52e-6, VDIG)
        build.step("rvalid", start + 52e-6, 0.0)
        build.step("smp", start + 54e-6, 0.0)
        build.step("gain", start + 54e-6, VDIG * gain)
        build.step("col", start + 54.05e-6, signal_col)
        build.step("rst", start + 54.25e-6, VDIG)
        build.step(vout_name, start + 54.25e-6, 0.75)
    return build
