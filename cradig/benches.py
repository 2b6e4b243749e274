"""Figures of the deck benches, from the waveforms that each deck writes."""

import numpy as np

from . import frames, transfer, waves

LOW_GAIN_FULL_SCALE = frames.RATIO * frames.UNIT_CAPACITOR * frames.STEP
WINDOW = 48e-6                     # rst falling to win falling
VOUT = "xdut.xchannel.vout"        # integrator output inside the top cell


class BenchError(Exception):
    """A run that does not hold what its bench expects."""


# FRAME
STANDARD_GAINS = [0, 1, 0, 1]
LOWNOISE_GAINS = [0, 0, 0, 1, 0, 1]


def frame(data):
    """Figures of the standard frames, then of the low-noise frames that follow them in the same run."""
    found = frames.find(data, waves.logic_level(data), vout_name=VOUT)
    standard = [item for item in found if not item.lownoise]
    lownoise = [item for item in found if item.lownoise]
    if found != standard + lownoise:
        raise BenchError("a standard frame follows the low-noise frames")
    if len(lownoise) != len(LOWNOISE_GAINS):
        raise BenchError(f"{len(lownoise)} low-noise frames where the bench runs {len(LOWNOISE_GAINS)}")
    result = frames.frame_figures(standard, STANDARD_GAINS)
    result.update(frames.lownoise_figures(standard, lownoise))
    result["gain_errors"] += sum(item.gain != expected for item, expected in zip(lownoise, LOWNOISE_GAINS))
    return result


# FULL SCALE
def full_scale_high(data):
    """Photocharge at which the gain bit sets, fC."""
    return transfer.trip_charge_of(data) * 1e15


def full_scale_low(data, tolerance=0.01, settle=2e-6, fit_to=0.8e-12):
    """Largest photocharge that low gain holds within tolerance of its full scale from a straight line, pC.

    The line is fitted to vout against photocharge from settle after the gain switch up to fit_to.
    """
    time, vout = waves.signal(data, "time"), waves.signal(data, VOUT)
    light = waves.signal(data, "light")
    mark = waves.logic_level(data)
    start = waves.crossings(time, waves.signal(data, "rst"), mark, "fall")
    switched = waves.crossings(time, waves.signal(data, "latched_gain"), mark, "rise")
    if not start or not switched:
        raise BenchError("the low-gain frame has no rst fall or no gain switch")
    start, switched = start[0], switched[-1]
    inside = (time >= switched + settle) & (time <= start + WINDOW)
    if inside.sum() < 10:
        raise BenchError("the low-gain frame switched too late to be fitted")
    charge = np.array([waves.integral(time, light, start, when) * 1e-9 for when in time[inside]])
    volts = vout[inside]
    fitted = charge <= fit_to
    if fitted.sum() < 5:
        raise BenchError("too few low-gain points below the fit limit")
    slope, offset = np.polyfit(charge[fitted], volts[fitted], 1)
    if slope <= 0:
        raise BenchError("low-gain output does not rise")
    error = np.abs((volts - offset) / slope - charge)
    outside = np.nonzero(error > tolerance * LOW_GAIN_FULL_SCALE)[0]
    last = charge[outside[0] - 1] if len(outside) and outside[0] > 0 else charge[-1]
    if len(outside) and outside[0] == 0:
        raise BenchError("low gain is outside the tolerance from its first point")
    return last * 1e12


# SUPPLY
def supply(data, powerdown_window=(10e-6, 20e-6)):
    """Mean analog supply current in power-down and over the frame, from the supply source's current."""
    time, current = waves.signal(data, "time"), -waves.signal(data, "i(vvdda)")
    mark = waves.logic_level(data)
    pd_falls = waves.crossings(time, waves.signal(data, "pd"), mark, "fall")
    if not pd_falls or pd_falls[0] < powerdown_window[1]:
        raise BenchError("power-down ends before its measuring window")
    starts = waves.crossings(time, waves.signal(data, "rst"), mark, "fall")
    starts = [start for start in starts if start > pd_falls[0]]
    if not starts:
        raise BenchError("no frame follows the power-down")
    begin = starts[0] - 8 * frames.CYCLE
    end = begin + 209 * frames.CYCLE
    low, high = powerdown_window
    return {
        "powerdown_na": waves.integral(time, current, low, high) / (high - low) * 1e9,
        "active_ua": waves.integral(time, current, begin, end) / (end - begin) * 1e6,
    }


# WAKE-UP
def wakeup(data, limit_pct=1.0):
    """Time from the power-down release to the start of the first frame within the transfer limit of a settled frame."""
    time = waves.signal(data, "time")
    mark = waves.logic_level(data)
    release = waves.crossings(time, waves.signal(data, "pd_req"), mark, "fall")
    if not release:
        raise BenchError("pd_req never falls")
    release = release[0]
    found = frames.find(data, mark)
    if len(found) < 2:
        raise BenchError(f"{len(found)} frames after the release, where the bench needs two or more")
    settled = found[-1]
    tolerance = limit_pct / 100 * frames.STEP
    first = next((frame for frame in found[:-1] if abs(frame.col - settled.col) <= tolerance and frame.gain == settled.gain), settled)
    before = (time > 5e-6) & (time < release)
    shift = np.max(np.abs(waves.signal(data, "iin")[before] - waves.signal(data, "vref")[before]))
    return {
        "time_us": (first.start - 8 * frames.CYCLE - release) * 1e6,
        "first_frame_error_pct_fs": abs(found[0].col - settled.col) / frames.STEP * 100,
        "vg_pd_shift_mv": shift * 1e3,
    }


# GAIN RATIO
def ratio(data, read_after=1.95e-6, threshold_na=1.0):
    """Low-to-high gain ratio from the second packet at each gain, against the first."""
    time, col, light = waves.signal(data, "time"), waves.signal(data, "col"), waves.signal(data, "light")
    gain = waves.signal(data, "latched_gain")
    mark = waves.logic_level(data)
    rises = waves.crossings(time, light, threshold_na, "rise")
    falls = waves.crossings(time, light, threshold_na, "fall")
    if len(rises) != 4 or len(falls) != 4:
        raise BenchError(f"{len(rises)} charge packets where the bench gives four")
    reads = [waves.at(time, col, fall + read_after) for fall in falls]
    charges = [waves.integral(time, light, rise - 50e-9, fall + 50e-9) * 1e-9 for rise, fall in zip(rises, falls)]
    gains = [int(waves.at(time, gain, fall + read_after) > mark) for fall in falls]
    if gains != [0, 0, 1, 1]:
        raise BenchError(f"packets read at gains {gains}, where the bench forces 0, 0, 1, 1")
    high = (reads[1] - reads[0]) / charges[1]
    low = (reads[3] - reads[2]) / charges[3]
    if low <= 0 or high <= 0:
        raise BenchError("a packet did not raise the output")
    return {"ratio": high / low}
