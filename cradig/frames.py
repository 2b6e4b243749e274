"""Frames found in a whole-channel run, and the figures of the frame bench."""

import dataclasses

from . import waves

UNIT_CAPACITOR = 125e-15       # nominal unit, farad
RATIO = 32                     # nominal low-to-high gain ratio
STEP = 0.5                     # nominal threshold step vth - vref, volt
INTEGRATION = 50e-6            # rst falling to smp falling
CYCLE = 250e-9
SETTLE = 2e-6                  # col is read this long after smp falls


class FrameError(Exception):
    """The run does not hold the frames that a bench expects."""


@dataclasses.dataclass
class Frame:
    start: float               # rst falling
    sample: float              # smp falling
    charge: float              # photocharge over the integration, coulomb
    col: float                 # held sample on the column, volt
    gain: int                  # registered gain bit, 1 = low gain


def find(data, level, settle=SETTLE, gain_name="gain"):
    """Every complete frame of a run: an rst fall followed by an smp fall 50 us later."""
    time = waves.signal(data, "time")
    rst, smp = waves.signal(data, "rst"), waves.signal(data, "smp")
    light, col, gain = waves.signal(data, "light"), waves.signal(data, "col"), waves.signal(data, gain_name)
    starts = waves.crossings(time, rst, level, "fall")
    found = []
    for sample in waves.crossings(time, smp, level, "fall"):
        before = [start for start in starts if start < sample]
        if not before:
            raise FrameError(f"smp falls at {sample * 1e6:.3f} us with no rst fall before it")
        start = before[-1]
        if abs(sample - start - INTEGRATION) > 0.02 * CYCLE:
            raise FrameError(f"integration from {start * 1e6:.3f} to {sample * 1e6:.3f} us is not {INTEGRATION * 1e6:g} us")
        if sample + settle > time[-1]:
            continue
        charge = waves.integral(time, light, start, sample) * 1e-9
        found.append(Frame(start, sample, charge, waves.at(time, col, sample + settle),
                           int(waves.at(time, gain, sample + CYCLE / 2) > level)))
    return found


def charge(frame, dark, gain_bit, unit=UNIT_CAPACITOR):
    """Photocharge read from the column with the nominal unit and ratio, after the dark frame."""
    return (frame.col - dark.col) * unit * (RATIO if gain_bit else 1)


def frame_figures(frames, expected_gains):
    """Figures of the frame bench from its frames: dark HG, dark LG, lit HG, lit LG."""
    if len(frames) != len(expected_gains):
        raise FrameError(f"{len(frames)} frames where the bench runs {len(expected_gains)}")
    dark_high, dark_low, high, low = frames[:4]
    if high.charge <= 0 or low.charge <= 0:
        raise FrameError("a lit frame has no photocharge")
    high_read = charge(high, dark_high, 0) / high.charge
    low_read = charge(low, dark_low, 1) / low.charge
    return {
        "charge_error_hg_pct": (high_read - 1) * 100,
        "charge_error_lg_pct": (low_read - 1) * 100,
        "charge_error_pct": max(abs(high_read - 1), abs(low_read - 1)) * 100,
        "switch_error_pct": abs(low_read / high_read - 1) * 100,
        "gain_errors": sum(frame.gain != expected for frame, expected in zip(frames, expected_gains)),
    }

