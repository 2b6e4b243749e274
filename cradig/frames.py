"""Frames found in a whole-channel run, and the figures of the frame bench."""

import dataclasses
import math

from . import waves

UNIT_CAPACITOR = 125e-15       # nominal unit, farad
RATIO = 32                     # nominal low-to-high gain ratio
STEP = 0.5                     # nominal threshold step vth - vref, volt
INTEGRATION = 50e-6            # rst falling to smp falling
RESET_SAMPLE = 2.5e-6          # rst falling to the reset sample of a low-noise frame
LOWNOISE_INTEGRATION = INTEGRATION - RESET_SAMPLE
CYCLE = 250e-9
SETTLE = 2e-6                  # col is read this long after smp falls


class FrameError(Exception):
    """The run does not hold the frames that a bench expects."""


@dataclasses.dataclass
class Frame:
    start: float               # rst falling
    sample: float              # smp falling
    charge: float              # photocharge from rst falling, or from the reset sample, coulomb
    col: float                 # held sample on the column, volt
    gain: int                  # registered gain bit, 1 = low gain
    vout: float = math.nan     # integrator output when smp falls, volt, where the run holds it
    reset_sample: float = math.nan   # smp falling on the reset level, low-noise frames alone
    reset_col: float = math.nan
    reset_vout: float = math.nan

    @property
    def lownoise(self):
        return not math.isnan(self.reset_sample)


def find(data, level, settle=SETTLE, gain_name="gain", vout_name=None):
    """Every complete frame of a run: an rst fall followed by an smp fall 50 us later.

    A low-noise frame has a second smp fall, on the reset level, 2.5 us after rst falls.
    """
    time = waves.signal(data, "time")
    rst, smp = waves.signal(data, "rst"), waves.signal(data, "smp")
    light, col, gain = waves.signal(data, "light"), waves.signal(data, "col"), waves.signal(data, gain_name)
    vout = waves.signal(data, vout_name) if vout_name else None
    starts = waves.crossings(time, rst, level, "fall")
    resets = {}
    found = []
    for sample in waves.crossings(time, smp, level, "fall"):
        before = [start for start in starts if start < sample]
        if not before:
            raise FrameError(f"smp falls at {sample * 1e6:.3f} us with no rst fall before it")
        start = before[-1]
        if abs(sample - start - RESET_SAMPLE) <= 0.02 * CYCLE:
            resets[start] = sample
            continue
        if abs(sample - start - INTEGRATION) > 0.02 * CYCLE:
            raise FrameError(f"integration from {start * 1e6:.3f} to {sample * 1e6:.3f} us is not {INTEGRATION * 1e6:g} us")
        if sample + settle > time[-1]:
            continue
        reset = resets.get(start, math.nan)
        charge = waves.integral(time, light, start if math.isnan(reset) else reset, sample) * 1e-9
        frame = Frame(start, sample, charge, waves.at(time, col, sample + settle),
                      int(waves.at(time, gain, sample + CYCLE / 2) > level))
        if vout is not None:
            frame.vout = waves.at(time, vout, sample)
        if not math.isnan(reset):
            frame.reset_sample = reset
            frame.reset_col = waves.at(time, col, reset + settle)
            if vout is not None:
                frame.reset_vout = waves.at(time, vout, reset)
        found.append(frame)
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


# LOW-NOISE FRAMES
def lownoise_charge(frame, dark, gain_bit, unit=UNIT_CAPACITOR):
    """Photocharge between the two samples with the nominal unit and ratio: Cu (N dVs - dVr).

    dVs and dVr are each sample's change from the low-noise dark frame of that gain.
    """
    if not (frame.lownoise and dark.lownoise):
        raise FrameError("a low-noise reading needs two low-noise frames")
    return charge(frame, dark, gain_bit, unit) - (frame.reset_col - dark.reset_col) * unit


def lownoise_figures(standard, lownoise):
    """Figures of the low-noise frames against their own dark frames and the standard frames of the run.

    standard: dark HG, dark LG, 0.5 nA HG, 20 nA LG. lownoise: near HG full scale, dark HG after it,
    dark HG after a dark frame, dark LG, 0.5 nA HG, 20 nA gain-switched. Each reading is taken
    against its own photocharge, which is the current times 47.5 us or 50 us, so the comparison
    with the standard frame is scaled by 47.5/50.
    """
    if len(standard) != 4 or len(lownoise) != 6:
        raise FrameError(f"{len(standard)} standard and {len(lownoise)} low-noise frames where the bench runs 4 and 6")
    if any(frame.lownoise for frame in standard) or not all(frame.lownoise for frame in lownoise):
        raise FrameError("the frames do not run in the modes the bench sets")
    dark_high, dark_low, high, low = standard
    full, after_full, dark, dark_switched, lit, switched = lownoise
    for frame in (high, low, full, lit, switched):
        if frame.charge <= 0:
            raise FrameError("a lit frame has no photocharge")
    standard_read = {0: charge(high, dark_high, 0) / high.charge, 1: charge(low, dark_low, 1) / low.charge}
    darks = {0: dark, 1: dark_switched}
    result = {}
    for name, frame, gain_bit in (("full", full, 0), ("hg", lit, 0), ("lg", switched, 1)):
        read = lownoise_charge(frame, darks[gain_bit], gain_bit) / frame.charge
        result[f"lownoise_{name}_error_pct"] = (read - 1) * 100
        result[f"lownoise_{name}_vs_standard_pct"] = (read / standard_read[gain_bit] - 1) * 100
    result["lownoise_charge_pct"] = max(abs(result[f"lownoise_{name}_error_pct"]) for name in ("full", "hg", "lg"))
    result["lownoise_vs_standard_pct"] = max(abs(result[f"lownoise_{name}_vs_standard_pct"]) for name in ("full", "hg", "lg"))
    result["lownoise_memory_mv"] = abs((after_full.vout - after_full.reset_vout) - (dark.vout - dark.reset_vout)) * 1e3
    result["lownoise_memory_col_mv"] = abs((after_full.col - after_full.reset_col) - (dark.col - dark.reset_col)) * 1e3
    return result
