"""Transfer bench: one whole-channel frame a run, reconstructed with dark and flat-field frames.

Run by signoff as a command bench at each corner; prints error_pct_fs and inl_hg_pct_fs.
"""

import dataclasses
import re
import sys

import numpy as np

from . import frames, runner, waves

FULL_SCALE = {0: frames.UNIT_CAPACITOR * frames.STEP, 1: frames.RATIO * frames.UNIT_CAPACITOR * frames.STEP}
GAIN = {0: 1, 1: frames.RATIO}
CURRENTS = list(np.geomspace(20e-12, 30e-9, 12))   # total input current, A
FLAT_FIELD = {0: 5, 1: 10}                         # index into CURRENTS of each gain's flat-field frame
VTH, VTH_LOW = 1.25, 0.6
LAST_STROBE = 47.875e-6                            # after rst falls
PROBE_CURRENT = 1.6e-9


class TransferError(Exception):
    """Points that can't be reconstructed."""


@dataclasses.dataclass
class Point:
    name: str
    current: float        # total input current, A
    charge: float         # photocharge over the integration, C
    col: float            # held sample, V
    gain: int             # 1 = low gain


def dark_current(temp):
    """The bench photodiode's dark current, A."""
    return 20e-15 * 2 ** ((temp - 25) / 8)


def reconstruct(points, dark, flat):
    """Charge read from each point, with the dark level and flat-field gain of the gain it was read in."""
    for gain in (0, 1):
        if dark[gain].gain != gain or flat[gain].gain != gain:
            raise TransferError(f"the dark or flat-field frame of gain {gain} was read in the other gain")
        if flat[gain].col - dark[gain].col <= 0:
            raise TransferError(f"the flat-field frame of gain {gain} does not rise above its dark frame")
    scale = {gain: flat[gain].charge / ((flat[gain].col - dark[gain].col) * GAIN[gain]) for gain in (0, 1)}
    return [(point, (point.col - dark[point.gain].col) * scale[point.gain] * GAIN[point.gain]) for point in points]


def errors_pct_fs(points, dark, flat):
    """Error of each point against its photocharge, in % of the full scale of the gain in use."""
    return [(point, (read - point.charge) / FULL_SCALE[point.gain] * 100) for point, read in reconstruct(points, dark, flat)]


def inl_high_gain(points, dark_high):
    """Endpoint-fit INL of the high-gain points, from the dark frame to the highest, in % of high-gain full scale."""
    high = sorted([dark_high] + [point for point in points if point.gain == 0], key=lambda point: point.charge)
    if len(high) < 3:
        raise TransferError("fewer than two lit high-gain points for an endpoint fit")
    first, last = high[0], high[-1]
    slope = (last.col - first.col) / (last.charge - first.charge)
    if slope <= 0:
        raise TransferError("the high-gain transfer does not rise")
    deviations = [((point.col - first.col) / slope - (point.charge - first.charge)) / FULL_SCALE[0] * 100 for point in high]
    return max(deviations, key=abs)


def figures(points, dark, flat):
    found = errors_pct_fs(points, dark, flat)
    worst = max(found, key=lambda pair: abs(pair[1]))
    return {
        "error_pct_fs": abs(worst[1]),
        "inl_hg_pct_fs": abs(inl_high_gain(points, dark[0])),
        "worst_point_na": worst[0].current * 1e9,
    }, found


# FRAME RUNS
DECK = """* CRADIG transfer frame {name}
.include {header}
.include {netlist}
.include {root}/netlist/cradig.spice
.include {root}/netlist/cradig_channel.spice
.include {root}/bench/photodiode.spice
.include {root}/bench/supplies.spice
.include {root}/bench/frame_controls.spice
vvth vth_source 0 {vth}
vlight light 0 {light_na}
xdut iin vref vth col latched_gain clk rst rld az win smp pd vdda 0 cradig
xphotodiode iin 0 light photodiode
* Four times the default truncation tolerance: a sixth less CPU than twice, samples within 26 uV.
* reltol 5e-4 in place of the configuration's 1e-4 takes about a third less CPU and moved held
* samples by under 50 uV at tt and slow. The co-simulated benches can't follow, because the
* Icarus shim then sees time reversals.
.option trtol=28 reltol=5e-4
.control
set wr_singlescale
set wr_vecnames
save v(col) v(smp) v(rst) v(clk) v(light) v(latched_gain)
tran 50n 54.1u
wrdata frame.txt v(col) v(smp) v(rst) v(clk) v(light) v(latched_gain)
rusage time
.endc
.end
"""


def frame_jobs(setting, frames_wanted):
    """(folder, deck, result) for frames given as (name, total current, vth)."""
    dark = dark_current(setting["temp"])
    return [(setting["folder"] / "frames" / name,
             DECK.format(name=name, header=setting["header"], netlist=setting["netlist"], root=runner.ROOT,
                         vth=vth, light_na=max(current - dark, 0.0) * 1e9),
             "frame.txt") for name, current, vth in frames_wanted]


def read_point(name, current, path):
    data = waves.read(path)
    found = frames.find(data, waves.logic_level(data), gain_name="latched_gain")
    if len(found) != 1:
        raise TransferError(f"frame {name}: {len(found)} frames in one run")
    frame = found[0]
    return Point(name, current, frame.charge, frame.col, frame.gain)


def trip_charge(path):
    return trip_charge_of(waves.read(path))


def trip_charge_of(data):
    """Photocharge at which the comparator tripped: half a strobe before the strobe that set the gain latch."""
    time, level = waves.signal(data, "time"), waves.logic_level(data)
    start = waves.crossings(time, waves.signal(data, "rst"), level, "fall")[0]
    sets = waves.crossings(time, waves.signal(data, "latched_gain"), level, "rise")
    strobes = [edge for edge in waves.crossings(time, waves.signal(data, "clk"), level, "fall") if edge > start]
    if not sets:
        raise TransferError("the probe frame never switched gain")
    setting_strobe = [edge for edge in strobes if edge <= sets[-1]][-1]
    light = waves.signal(data, "light")
    return waves.integral(time, light, start, setting_strobe - 125e-9) * 1e-9


def analysis_seconds(log):
    """The analysis time that ngspice's rusage reported in a run's log."""
    found = re.search(r"Total analysis time \(seconds\) = (\S+)", log.read_text())
    if not found:
        raise TransferError(f"{log} reports no analysis time")
    return float(found[1])


def plan(trip):
    """Frames of the transfer bench once the corner's trip charge is known: (name, total current, vth)."""
    wanted = [("dark_hg", 0.0, VTH), ("dark_lg", 0.0, VTH_LOW)]
    wanted += [(f"i{index:02d}", current, VTH) for index, current in enumerate(CURRENTS)]
    last = trip / LAST_STROBE
    wanted += [
        ("below_trip", 0.99 * trip / frames.INTEGRATION, VTH),    # ends just under the threshold
        ("after_window", 0.985 * last, VTH),                      # crosses after the window closes
        ("last_strobe", 1.002 * last, VTH),                       # crosses at the last strobe
    ]
    return wanted


def main():
    setting = runner.settings()
    probe = runner.run_all(frame_jobs(setting, [("probe", PROBE_CURRENT, VTH)]))[0]
    trip = trip_charge(probe)
    print(f"trip_fc = {trip * 1e15:.5g}")
    wanted = plan(trip)
    paths = runner.run_all(frame_jobs(setting, wanted))
    points = {name: read_point(name, current, path) for (name, current, _), path in zip(wanted, paths)}
    dark = {0: points.pop("dark_hg"), 1: points.pop("dark_lg")}
    flat = {gain: points[f"i{index:02d}"] for gain, index in FLAT_FIELD.items()}
    result, found = figures(list(points.values()), dark, flat)
    for point, error in found:
        print(f"{point.name}: {point.current * 1e9:.4g} nA gain {point.gain} col {point.col:.5f} V error {error:+.4f} % FS")
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    print(f"frame_cpu_s = {max(analysis_seconds(path.parent / 'run.log') for path in paths):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (runner.RunError, waves.WaveError, frames.FrameError, TransferError) as error:
        print(f"error: transfer: {error}")
        sys.exit(1)
