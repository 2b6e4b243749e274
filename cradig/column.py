"""Figures of the column benches: eight channels on one bias beside a lone dark channel.

    python3 -m cradig.column [FOLDER]

The waveforms are read from FOLDER/column.txt, by default in $SIGNOFF_DIR (or the current folder),
and hold one frame (bench column) or two (bench column_long). Figures are printed as
name = number, and each channel's frames and settle times as plain lines.
"""

import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

from . import frames, waves

HIGH_GAIN_FULL_SCALE = frames.UNIT_CAPACITOR * frames.STEP   # 62.5 fC
RESET_CYCLES = 8               # cycle 0 of a frame to its rst fall
DARK_NA = 1e-3                 # a channel whose light stays below this is dark
TRANSFER_LIMIT_PCT = 1.0       # of the full scale of the gain in use
SETTLE_BAND = 1e-3             # volt
HELD_CYCLES = 4                # the held sample is col averaged over these clk cycles
TRIP_MARGIN = 0.1              # of high-gain full scale, kept between a channel's charge and the trip point


class ColumnError(Exception):
    """A column run that does not hold what the bench expects."""


@dataclasses.dataclass
class Channel:
    name: str
    dark: bool
    frames: list

    @property
    def first(self):
        return self.frames[0]

    @property
    def last(self):
        return self.frames[-1]


# READING
def channel_count(data):
    count = 0
    while f"col{count}" in data:
        count += 1
    if count == 0:
        raise ColumnError("the waveforms hold no column channel (col0 is missing)")
    return count


def view(data, col, light, gain):
    """The shared controls with one channel's own col, light and gain bit, as frames.find reads them."""
    names = {"time": "time", "rst": "rst", "smp": "smp", "col": col, "light": light, "gain": gain}
    return {key: waves.signal(data, name) for key, name in names.items()}


def cycle_mean(time, value, end, cycles):
    """Mean of value over whole clk cycles ending at end."""
    start = end - cycles * frames.CYCLE
    return waves.integral(time, value, start, end) / (end - start)


def held(own, frame):
    """A frame with its held sample taken as the mean of col over whole clk cycles up to the read time.

    The clock couples into nb inside every core, so col carries a ripple at 4 MHz, and a single point
    of it would depend on where the 10 ns grid of the run falls.
    """
    level = cycle_mean(own["time"], own["col"], frame.sample + frames.SETTLE, HELD_CYCLES)
    return dataclasses.replace(frame, col=level)


def frames_of(name, own, level):
    found = frames.find(own, level)
    if len(found) not in (1, 2):
        raise ColumnError(f"{name}: {len(found)} frames where the benches run one or two")
    return [held(own, frame) for frame in found]


def channels(data, level):
    """The lone channel and the column's channels, each with its frames."""
    lone_view = view(data, "col", "light", "lone_gain")
    if np.max(np.abs(lone_view["light"])) > DARK_NA:
        raise ColumnError("the lone channel is lit, where it must be the dark reference")
    lone = Channel("lone", True, frames_of("lone", lone_view, level))
    column = []
    for index in range(channel_count(data)):
        own = view(data, f"col{index}", f"light{index}", f"gain{index}")
        dark = bool(np.max(np.abs(own["light"])) <= DARK_NA)
        column.append(Channel(f"channel {index}", dark, frames_of(f"channel {index}", own, level)))
    if len({len(channel.frames) for channel in [lone] + column}) != 1:
        raise ColumnError("the channels hold different numbers of frames")
    return lone, column


# DARK CHANNELS
def full_scale_volts(lone, column):
    """High-gain full scale at col, from the lit high-gain channel with the most charge against the lone dark channel.

    The last frame is used, so the follower's gain is included.
    """
    lit = [channel for channel in column if not channel.dark and not any(frame.gain for frame in channel.frames)]
    if not lit:
        raise ColumnError("no lit channel stays at high gain, so the column has no volts per coulomb")
    brightest = max(lit, key=lambda channel: channel.last.charge)
    charge = brightest.last.charge - lone.last.charge
    slope = (brightest.last.col - lone.last.col) / charge if charge > 0 else 0.0
    if slope <= 0:
        raise ColumnError(f"{brightest.name} does not read above the lone dark channel")
    return slope * HIGH_GAIN_FULL_SCALE, brightest


def dark_errors(lone, column, full_scale):
    """(channel, frame number, error in % of high-gain full scale) of every dark channel in every frame."""
    for channel in [lone] + column:
        if channel.dark and any(frame.gain for frame in channel.frames):
            raise ColumnError(f"{channel.name} is dark and reads low gain")
    dark = [channel for channel in column if channel.dark]
    if not dark:
        raise ColumnError("the column has no dark channel")
    return [(channel, number, (mine.col - reference.col) / full_scale * 100)
            for channel in dark
            for number, (mine, reference) in enumerate(zip(channel.frames, lone.frames), 1)]


# WAKE-UP
def first_frame_errors(column, full_scale):
    """Each channel's first frame against its settled second frame, in % of the full scale of the gain in use.

    Both gains put their full scale on the same swing at vout, so one full scale in volts serves both.
    """
    return [(channel, abs(channel.first.col - channel.last.col) / full_scale * 100) for channel in column]


def expected_gain(channel):
    """The gain bit that a channel's photocharge calls for; a charge near the trip point fails the run."""
    charge = channel.first.charge
    if abs(charge - HIGH_GAIN_FULL_SCALE) < TRIP_MARGIN * HIGH_GAIN_FULL_SCALE:
        raise ColumnError(f"{channel.name} integrates {charge * 1e15:.3g} fC, too near the trip point to judge its gain bit")
    return int(charge > HIGH_GAIN_FULL_SCALE)


def first_frame_good(column, dark, full_scale):
    """Whether the first frame meets the transfer row, and the error that decided it in % of FS.

    With two frames, every channel's first frame is held to its settled second frame and keeps its
    gain bit. With one, the dark channels are held to the lone channel, whose own bias has long
    settled, and every channel's gain bit to the one its charge calls for.
    """
    gains_right = all(channel.first.gain == expected_gain(channel) for channel in column)
    if len(column[0].frames) == 2:
        errors = first_frame_errors(column, full_scale)
        gains_right = gains_right and all(channel.first.gain == channel.last.gain for channel in column)
        worst = max(error for _, error in errors)
    else:
        worst = max(abs(error) for _, number, error in dark if number == 1)
    return gains_right and worst <= TRANSFER_LIMIT_PCT, worst


def frame_start(frame):
    """Cycle 0 of a frame, where ready rises for the first frame after the wake-up count.

    The reset cycles belong to the frame, and the lone channel's wakeup row counts the same way.
    """
    return frame.start - RESET_CYCLES * frames.CYCLE


def wakeup(column, dark, full_scale, release):
    """Time from the release to the start of the first frame in which every channel meets the transfer row.

    The second frame of a two-frame run is the settled reference, so it counts as met. A one-frame
    run whose frame misses has no frame to show, and fails.
    """
    if frame_start(column[0].first) < release:
        raise ColumnError("the first frame starts before the power-down release")
    good, worst = first_frame_good(column, dark, full_scale)
    if not good and len(column[0].frames) == 1:
        raise ColumnError(f"the only frame misses the transfer row ({worst:.3g} % of FS or a gain bit), so no wake-up time is shown")
    frame = column[0].first if good else column[0].last
    return frame_start(frame) - release, worst


# SETTLING
def settle_time(time, value, start, stop, band=SETTLE_BAND):
    """Time after start at which value last enters the band about its value at stop, never leaving it again."""
    if not time[0] <= start < stop <= time[-1]:
        raise ColumnError(f"a settling window from {start * 1e6:.4g} to {stop * 1e6:.4g} us lies outside the run")
    final = waves.at(time, value, stop)
    inside = np.nonzero((time > start) & (time < stop))[0]
    points = np.concatenate(([start], time[inside], [stop]))
    error = np.abs(np.interp(points, time, value) - final)
    outside = np.nonzero(error > band)[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    share = (error[last] - band) / (error[last] - error[last + 1])
    return float(points[last] + share * (points[last + 1] - points[last]) - start)


def area_at(time, value, area, when):
    """Integral of the piecewise-linear value from the start of the run to each of when."""
    index = np.clip(np.searchsorted(time, when, side="right") - 1, 0, len(time) - 2)
    width = time[index + 1] - time[index]
    step = when - time[index]
    slope = np.divide(value[index + 1] - value[index], width, out=np.zeros_like(step), where=width > 0)
    return area[index] + value[index] * step + slope * step ** 2 / 2


def cycle_average(time, value):
    """(time, mean of value over the clk cycle ending at each time) from one cycle into the run."""
    area = np.concatenate(([0.0], np.cumsum((value[1:] + value[:-1]) / 2 * np.diff(time))))
    grid = np.arange(time[0] + frames.CYCLE, time[-1], frames.CYCLE / 25)
    points = np.union1d(np.union1d(time, time + frames.CYCLE), grid)
    points = points[(points >= time[0] + frames.CYCLE) & (points <= time[-1])]
    mean = (area_at(time, value, area, points) - area_at(time, value, area, points - frames.CYCLE)) / frames.CYCLE
    return points, mean


def ripple(time, value, end, cycles):
    """Peak-to-peak of value over whole clk cycles ending at end."""
    start = end - cycles * frames.CYCLE
    inside = (time > start) & (time < end)
    points = np.concatenate(([waves.at(time, value, start)], value[inside], [waves.at(time, value, end)]))
    return float(np.max(points) - np.min(points))


def settling(data, count, release, stop):
    """Settle times of nb and pb and of every channel's ncas, pcas and vout, from the bias release.

    Each node is averaged over one clk cycle first, because the clock ripple on nb alone is wider
    than the band. The average lags by up to a cycle, which keeps the times on the safe side.
    """
    time = waves.signal(data, "time")

    def settle(name):
        return settle_time(*cycle_average(time, waves.signal(data, name)), release, stop)

    found = {name: settle(name) for name in ("nb", "pb")}
    for node in ("ncas", "pcas", "vout"):
        found[node] = [settle(f"{node}{index}") for index in range(count)]
    return found


# FIGURES
def measure(data):
    """Figures and log lines of a column run."""
    time = waves.signal(data, "time")
    level = waves.logic_level(data)
    requests = waves.crossings(time, waves.signal(data, "pd_req"), level, "fall")
    if not requests:
        raise ColumnError("pd_req never falls")
    release = requests[0]
    lone, column = channels(data, level)
    pd_falls = [when for when in waves.crossings(time, waves.signal(data, "pd"), level, "fall") if when >= release]
    first_start = frame_start(column[0].first)
    if not pd_falls or pd_falls[0] >= first_start:
        raise ColumnError("pd does not fall between the power-down release and the first frame")
    bias_release = pd_falls[0]

    full_scale, brightest = full_scale_volts(lone, column)
    dark = dark_errors(lone, column, full_scale)
    wake, first_error = wakeup(column, dark, full_scale, release)
    settle = settling(data, len(column), bias_release, first_start)
    col_ripple = [ripple(time, waves.signal(data, f"col{index}"), frame.sample + frames.SETTLE, HELD_CYCLES)
                  for index, channel in enumerate(column) if channel.dark for frame in channel.frames]
    lone_ripple = [ripple(time, waves.signal(data, "col"), frame.sample + frames.SETTLE, HELD_CYCLES)
                   for frame in lone.frames]
    vout_errors = [cycle_mean(time, waves.signal(data, f"vout{index}"), frame.sample, 1)
                   - cycle_mean(time, waves.signal(data, "lone_vout"), frame.sample, 1)
                   for index, channel in enumerate(column) if channel.dark for frame in channel.frames]
    frame_time = time >= first_start
    vref_shift = waves.signal(data, "vref")[frame_time] - waves.signal(data, "lone_vref")[frame_time]

    figures = {
        "dark_error_pct_fs": max(abs(error) for _, _, error in dark),
        "wakeup_us": wake * 1e6,
        "hg_full_scale_mv": full_scale * 1e3,
        "bias_release_us": (bias_release - release) * 1e6,
        "settle_nb_us": settle["nb"] * 1e6,
        "settle_pb_us": settle["pb"] * 1e6,
        "settle_ncas_max_us": max(settle["ncas"]) * 1e6,
        "settle_pcas_max_us": max(settle["pcas"]) * 1e6,
        "settle_vout_max_us": max(settle["vout"]) * 1e6,
        "vref_shift_max_uv": float(np.max(np.abs(vref_shift))) * 1e6,
        "dark_vout_error_mv": max(vout_errors, key=abs) * 1e3,
        "nb_ripple_mv": ripple(time, waves.signal(data, "nb"), first_start, HELD_CYCLES) * 1e3,
        "lone_nb_ripple_mv": ripple(time, waves.signal(data, "lone_nb"), first_start, HELD_CYCLES) * 1e3,
        "pb_ripple_mv": ripple(time, waves.signal(data, "pb"), first_start, HELD_CYCLES) * 1e3,
        "dark_col_ripple_max_mv": max(col_ripple) * 1e3,
        "lone_col_ripple_mv": max(lone_ripple) * 1e3,
    }
    if len(lone.frames) == 2:
        figures["first_frame_error_pct_fs"] = first_error
    lines = [f"full scale from {brightest.name}, {brightest.last.charge * 1e15:.3f} fC in the last frame"]
    for channel in [lone] + column:
        kind = "dark" if channel.dark else f"{channel.last.charge / frames.INTEGRATION * 1e9:.4g} nA"
        read = ", ".join(f"frame {number} gain {frame.gain} col {frame.col:.6f} V"
                         for number, frame in enumerate(channel.frames, 1))
        lines.append(f"{channel.name} ({kind}): {read}")
    for channel, number, error in dark:
        lines.append(f"{channel.name} frame {number}: {error:+.4f} % of HG FS against the lone channel")
    for index in range(len(column)):
        lines.append(f"channel {index} settles after the bias release: ncas {settle['ncas'][index] * 1e6:.3f} us, "
                     f"pcas {settle['pcas'][index] * 1e6:.3f} us, vout {settle['vout'][index] * 1e6:.3f} us")
    return figures, lines


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures, lines = measure(waves.read(folder / "column.txt"))
    except (waves.WaveError, frames.FrameError, ColumnError) as error:
        print(f"error: column: {error}")
        return 1
    for line in lines:
        print(line)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
