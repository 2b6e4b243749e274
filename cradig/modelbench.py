"""Model benches: block simulations for the model's parameters, then the model against transistor frames.

    python3 -m cradig.modelbench frames    bench model: prints agreement_pct_fs
    python3 -m cradig.modelbench curve     bench modelcurve: prints the model's hg_inl_pct_fs and error_pct_fs,
                                           and the same of the low-noise mode

Both run under signoff at one corner and write the parameters to model_parameters.json in $SIGNOFF_DIR.
"""

import dataclasses
import json
import math
import shutil
import sys
import time
from pathlib import Path

import numpy as np

from model import cradig_model as model

from . import frames, runner, transfer, waves

PARAMETER_FILE = "model_parameters.json"
VREF = 0.75
GAIN_LEVELS = [round(0.70 + 0.05 * step, 2) for step in range(15)]       # OTA output, V
SH_LEVELS = [round(0.70 + 0.05 * step, 2) for step in range(14)]         # S/H input, V
SH_PERIOD = 3.3e-6
AC_FREQUENCY = 100e3
LOAD_VOUT = 1.0
HIGH_GAIN_PARTS = (0.3, 0.85)      # of the model's trip current at the end of the frame
LOW_GAIN_CURRENTS = (6e-9, 25e-9)  # total input current, A


class ModelBenchError(Exception):
    """A block simulation or comparison that can't give a parameter or figure."""


# BLOCK DECKS
OTA_DECK = """* CRADIG model block: OTA open-loop gain over the output range
.include {header}
.include {netlist}

* SUPPLIES
vvdda vdda 0 {{vdd}}
vpd pd 0 0

* STIMULUS
vref ref 0 dc 0.75 ac 1
rref ref vinp 100
vbase base 0 0.75
vtarget target 0 0.75

* DUT
xbias vdda 0 pd nb pb cradig_bias
xota vinp vinn out vdda 0 nb pb cradig_ota

* LOADS
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* DC SERVO
* vinn is set so that out sits at the target. The 1e9 Ohm, 1 F low-pass leaves the loop open at 1 Hz.
rservo out filtered 1e9
cservo filtered 0 1
eservo vinn base filtered target 1

* MEASURES
.control
foreach level {levels}
  alter vtarget dc=$level
  op
  let level_out = v(out)
  set vout_level = "$&level_out"
  ac lin 1 1 1
  let gain = mag(v(out)/(v(vinp) - v(vinn)))
  echo "$vout_level $&gain" >> gain.txt
end
rusage time
.endc
.end
"""

LOADS_DECK = """* CRADIG model block: capacitance on vg and vout, OTA transconductance and leakage into vg
.include {header}
.include {netlist}
.include {root}/bench/photodiode.spice

* SUPPLIES
vvdda vdda 0 {{vdd}}
vvccd vccd 0 {{vdig}}
vpd pd 0 0
vvref vref 0 0.75
vvth vth 0 1.25

* CONTROLS
* az held high clears the gain latch, so the bank is off vg and vout at the operating point.
* rld is raised for the last case alone.
vaz az 0 {{vdig}}
vrst rst 0 0
vrld rld 0 0
vclk clk 0 0
vwin win 0 0
vsmp smp 0 0

* DUT
* The channel whole, so that its wiring between the blocks loads vg and vout as in a frame.
xbias vdda 0 pd nb pb cradig_bias
xchannel vg vref vth col latched_gain clk rst rld az win smp pd vdda 0 nb pb cradig_channel
xphotodiode vg 0 0 photodiode
ccol col 0 2p

* STIMULUS
vvg vg 0 dc 0.75 ac 0
vvout xchannel.vout 0 dc {vout} ac 0

* MEASURES
* Each case writes the complex currents of both sources, flowing into their positive terminals.
.control
op
let leak = i(vvg)
echo "dc $&leak 0 0 0" >> loads.txt
alter @vvg[acmag] = 1
ac lin 1 {frequency} {frequency}
let a = real(i(vvg))
let b = imag(i(vvg))
let c = real(i(vvout))
let d = imag(i(vvout))
echo "drive_vg $&a $&b $&c $&d" >> loads.txt
alter @vvg[acmag] = 0
alter @vvout[acmag] = 1
ac lin 1 {frequency} {frequency}
let a = real(i(vvg))
let b = imag(i(vvg))
let c = real(i(vvout))
let d = imag(i(vvout))
echo "drive_vout $&a $&b $&c $&d" >> loads.txt
op
let level = v(vccd)
alter vsmp dc = $&level
ac lin 1 {frequency} {frequency}
let a = real(i(vvg))
let b = imag(i(vvg))
let c = real(i(vvout))
let d = imag(i(vvout))
echo "drive_vout_hold $&a $&b $&c $&d" >> loads.txt
op
let level = v(vccd)
alter vsmp dc = 0
alter vrld dc = $&level
ac lin 1 {frequency} {frequency}
let a = real(i(vvg))
let b = imag(i(vvg))
let c = real(i(vvout))
let d = imag(i(vvout))
echo "drive_vout_rld $&a $&b $&c $&d" >> loads.txt
rusage time
.endc
.end
"""

# The core alone, with vg held at vref and vout driven. The gain switches once at vout = vref
# (as in a dark low-gain frame) and once at vout = 1.28 V (as in a lit one), and a 0.2 V step of
# vout is taken at each gain. Each switch comes long after the last move of vout, because S3 and
# S4 take several hundred ns at slow to bring the plates back to vref after a step couples into them.
BANK_DECK = """* CRADIG model block: feedback unit, bank and the charge of the gain switch
.include {header}
.include {netlist}

* SUPPLIES
vvdda vdda 0 {{vdd}}
vvccd vccd 0 {{vdig}}
xbias vdda 0 pd nb pb cradig_bias

* STIMULUS
vvg vg_source 0 0.75
rvg vg_source vg 100
vvref vref_source 0 0.75
rvref vref_source vref 100
vvth vth_source 0 pwl(0 0.6 2.4u 0.6 2.45u 1.25)
rvth vth_source vth 1k
vvout vout_source 0 pwl(0 0.75 2u 0.75 2.02u 0.95 2.3u 0.95 2.32u 0.75 3.5u 0.75 3.52u 0.95
+ 3.8u 0.95 3.85u 1.28)
rvout vout_source vout 1k
vclk clk_source 0 pulse(0 {{vdig}} 0 0.15n 0.15n 124.85n 250n)
rclk clk_source clk 200
vaz az_source 0 pwl(0 0 250.4n 0 250.5n {{vdig}} 750.4n {{vdig}} 750.5n 0
+ 2750.4n 0 2750.5n {{vdig}} 3250.4n {{vdig}} 3250.5n 0)
raz az_source az 1k
vwin win_source 0 pwl(0 0 1500.4n 0 1500.5n {{vdig}} 2250.4n {{vdig}} 2250.5n 0
+ 4500.4n 0 4500.5n {{vdig}} 5250.4n {{vdig}} 5250.5n 0)
rwin win_source win 1k
vrst rst_source 0 0
rrst rst_source rst 1k
vpd pd_source 0 0
rpd pd_source pd 1k

* DUT
xdut vg vout vref vth clk rst az win pd latched_gain vdda 0 nb cradig_core

* LOADS
cgain latched_gain 0 5f

* CONTROL
.control
set wr_singlescale
set wr_vecnames
save v(vout) v(latched_gain) v(vccd) i(vvg)
tran 1n 5.3u
wrdata bank.txt v(vout) v(latched_gain) v(vccd) i(vvg)
rusage time
.endc
.end
"""
BANK_WINDOWS = {                   # s, in BANK_DECK's timing
    "switch_low": (1.55e-6, 1.95e-6),
    "step_low": (1.95e-6, 2.25e-6),
    "step_high": (3.45e-6, 3.70e-6),
    "switch_high": (4.55e-6, 5.20e-6),
}
BANK_STEP = 0.2
BANK_SWITCH_VOUT = (0.75, 1.28)
BANK_GAINS = {1.9e-6: 1, 3.4e-6: 0, 5.2e-6: 1}   # gain bit expected at these times

# The comparator ramps 0.25 mV a strobe from 4 mV below vth to 4 mV above it.
COMPARATOR_DECK = """* CRADIG model block: comparator offset and decision delay
.include {header}
.include {netlist}

* SUPPLIES
vvdda vdda 0 {{vdd}}
vvccd vccd 0 {{vdig}}
xbias vdda 0 pd nb pb cradig_bias

* STIMULUS
vclk clk_source 0 pulse(0 {{vdig}} 0 0.15n 0.15n 124.85n 250n)
rclk clk_source clk 200
vaz az_source 0 pwl(0 0 500.4n 0 500.5n {{vdig}} 1500.4n {{vdig}} 1500.5n 0)
raz az_source az 1k
vwin win_source 0 pwl(0 0 2000.4n 0 2000.5n {{vdig}})
rwin win_source win 1k
vpd pd_source 0 0
rpd pd_source pd 1k
vrst rst_source 0 0
rrst rst_source rst 1k
vvout vout_source 0 pwl(0 0.75 2u 0.75 2.5u 1.246 10.5u 1.254)
rvout vout_source vout 1k
vvth vth_source 0 1.25
rvth vth_source vth 1k
cvth vth 0 5p
vvref vref 0 0.75
rvg vref vg 1k

* DUT
xdut vg vout vref vth clk rst az win pd latched_gain vdda 0 nb cradig_core

* LOADS
cgain latched_gain 0 5f

* CONTROL
.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vth) v(clk) v(latched_gain) v(vccd)
tran 1n 10.6u
wrdata comparator.txt v(vout) v(vth) v(clk) v(latched_gain) v(vccd)
rusage time
.endc
.end
"""
COMPARATOR_START = 2.6e-6          # decisions before this are the latches' power-up state
COMPARATOR_RAMP = (2.5e-6, 10.5e-6)

# smp starts high, so the operating points of the resistance sweep have the sample switch on.
SH_DECK = """* CRADIG model block: S/H transfer from vout to col, sample-switch resistance and hold droop
.include {header}
.include {netlist}

* SUPPLIES
vvdda vdda 0 {{vdd}}
vvccd vccd 0 {{vdig}}
vpd pd 0 0
xbias vdda 0 pd nb pb cradig_bias

* STIMULUS
* vout moves to a new level after each read of col, then is sampled for 1 us. smp moves
* 0.4 ns after a rising clk edge with a 0.1 ns edge behind 1 kOhm, as in the frames.
vvout vout_source 0 pwl({vout_pwl})
rvout vout_source vout 10k
vsmp smp_source 0 pwl({smp_pwl})
rsmp smp_source smp 1k
iprobe 0 xdut.hold dc 0

* DUT
xdut vout col smp pd vdda 0 nb cradig_sh

* LOADS
xload vout 0 vdda 0 cradig_load
ccol col 0 2p

* CONTROL
.control
set wr_singlescale
set wr_vecnames
save v(vout) v(col) v(smp) v(xdut.hold) v(vccd)
alter iprobe dc = 10n
foreach level {levels}
  alter vvout dc = $level
  op
  let ron = (v(xdut.hold) - v(vout))/10n
  echo "$level $&ron" >> ron.txt
end
alter iprobe dc = 0
tran 1n {stop} 0 10n
wrdata sh.txt v(vout) v(col) v(smp) v(xdut.hold) v(vccd)
rusage time
.endc
.end
"""
SH_SAMPLE = (0.25e-6, 1.25e-6)    # smp high within each period
SH_DROOP = (0.2e-6, frames.SETTLE)


def sh_stimulus(levels=SH_LEVELS, period=SH_PERIOD):
    """PWL points of vout and smp for the S/H deck."""
    vout, smp = [(0.0, levels[0])], [(0.0, "vdig")]
    for index, level in enumerate(levels):
        start = index * period
        rise, fall = start + SH_SAMPLE[0] + 0.4e-9, start + SH_SAMPLE[1] + 0.4e-9
        if index:
            vout += [(start, levels[index - 1]), (start + 20e-9, level)]
            smp += [(rise, 0.0), (rise + 0.1e-9, "vdig")]
        smp += [(fall, "vdig"), (fall + 0.1e-9, 0.0)]

    def text(points):
        return " ".join(f"{when * 1e9:.4f}n {value if isinstance(value, float) else '{vdig}'}" for when, value in points)
    return text(vout), text(smp), len(levels) * period


def levels(values):
    return " ".join(f"{value:.2f}" for value in values)


def block_jobs(setting):
    """(folder, deck, result) of every block simulation of one corner."""
    folder = setting["folder"] / "blocks"
    common = {"header": setting["header"], "netlist": setting["netlist"], "root": runner.ROOT}
    vout_pwl, smp_pwl, stop = sh_stimulus()
    return [
        (folder / "ota", OTA_DECK.format(levels=levels(GAIN_LEVELS), **common), "gain.txt"),
        (folder / "loads", LOADS_DECK.format(vout=LOAD_VOUT, frequency=AC_FREQUENCY, **common), "loads.txt"),
        (folder / "bank", BANK_DECK.format(**common), "bank.txt"),
        (folder / "comparator", COMPARATOR_DECK.format(**common), "comparator.txt"),
        (folder / "sh", SH_DECK.format(vout_pwl=vout_pwl, smp_pwl=smp_pwl, levels=levels(SH_LEVELS), stop=stop, **common),
         "sh.txt"),
    ]


# BLOCK MEASUREMENTS
def numbers(path, columns):
    """Rows of a file of numbers, each with the given count of columns after an optional name."""
    path = Path(path)
    if not path.is_file():
        raise ModelBenchError(f"no result file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words[-columns:]]
        except ValueError:
            raise ModelBenchError(f"{path}:{number}: a value that is not a number") from None
        if len(words) not in (columns, columns + 1) or not all(math.isfinite(value) for value in values):
            raise ModelBenchError(f"{path}:{number}: expected {columns} finite numbers, found {line!r}")
        rows.append((words[0] if len(words) > columns else None, values))
    if not rows:
        raise ModelBenchError(f"{path} holds no results")
    return rows


def ota_gain(path):
    """OTA open-loop gain against its output level, from the servo'd AC runs."""
    rows = [values for _, values in numbers(path, 2)]
    if len(rows) != len(GAIN_LEVELS):
        raise ModelBenchError(f"{path}: {len(rows)} output levels where the deck sweeps {len(GAIN_LEVELS)}")
    rows.sort()
    vout = [row[0] for row in rows]
    gain = [row[1] for row in rows]
    if min(gain) <= 1 or any(abs(found - wanted) > 2e-3 for found, wanted in zip(vout, GAIN_LEVELS)):
        raise ModelBenchError(f"{path}: the servo missed its output levels or the gain is below 1")
    return {"gain_vout": vout, "gain": gain}


def loads(path, temp, frequency=AC_FREQUENCY):
    """Capacitances on vg and vout, OTA gm and the leakage out of vg, from the AC and DC currents.

    The currents flow into the positive terminals of the sources that hold vg and vout.
    """
    found = {name: values for name, values in numbers(path, 4)}
    for name in ("dc", "drive_vg", "drive_vout", "drive_vout_hold", "drive_vout_rld"):
        if name not in found:
            raise ModelBenchError(f"{path} holds no {name} case")
    omega = 2 * math.pi * frequency
    unit = found["drive_vout"][1] / omega                     # vout drives vg's source through C_f
    load = -found["drive_vout"][3] / omega - unit
    load_hold = -found["drive_vout_hold"][3] / omega - unit
    load_rld = -found["drive_vout_rld"][3] / omega - unit
    input_capacitance = -found["drive_vg"][1] / omega - unit
    gm = -found["drive_vg"][2]
    result = {
        "ac_unit": unit,
        "input": input_capacitance,
        "load": load,
        "load_hold": load_hold,
        "load_rld": load_rld,
        "gm": gm,
        "vg_leak": -found["dc"][0] - transfer.dark_current(temp),
    }
    for name in ("ac_unit", "input", "load", "gm"):
        if result[name] <= 0:
            raise ModelBenchError(f"{path}: {name} comes out at {result[name]:.4g}, not positive")
    if load_hold <= load:
        raise ModelBenchError(f"{path}: the hold adds no load to vout")
    if load_rld <= load:
        raise ModelBenchError(f"{path}: the reset-only load adds no load to vout")
    return result


def bank(path, vg_level=VREF):
    """Feedback unit and bank from 0.2 V steps at each gain, and the charge that the gain switch puts into vg."""
    data = waves.read(path)
    time_axis, current = waves.signal(data, "time"), waves.signal(data, "i(vvg)")
    level = max(waves.signal(data, "vccd")) / 2
    gain = waves.signal(data, "latched_gain")
    for when, expected in BANK_GAINS.items():
        if int(waves.at(time_axis, gain, when) > level) != expected:
            raise ModelBenchError(f"{path}: the gain latch is not at {expected} at {when * 1e6:.2f} us")
    charge = {name: waves.integral(time_axis, current, *window) for name, window in BANK_WINDOWS.items()}
    unit = charge["step_high"] / BANK_STEP
    bank_capacitance = charge["step_low"] / BANK_STEP - unit
    if unit <= 0 or bank_capacitance <= 0:
        raise ModelBenchError(f"{path}: the output steps move no charge")
    injected = [charge["switch_low"] - bank_capacitance * (BANK_SWITCH_VOUT[0] - vg_level),
                charge["switch_high"] - bank_capacitance * (BANK_SWITCH_VOUT[1] - vg_level)]
    return {"unit": unit, "bank": bank_capacitance, "switch_vout": list(BANK_SWITCH_VOUT), "switch_charge": injected}


def comparator(path, start=COMPARATOR_START):
    """Offset at the strobe that first sets the gain latch, and the delay from that strobe to latched_gain."""
    data = waves.read(path)
    time_axis = waves.signal(data, "time")
    level = max(waves.signal(data, "vccd")) / 2
    sets = [edge for edge in waves.crossings(time_axis, waves.signal(data, "latched_gain"), level, "rise") if edge > start]
    if not sets:
        raise ModelBenchError(f"{path}: the comparator never set the gain latch")
    strobes = [edge for edge in waves.crossings(time_axis, waves.signal(data, "clk"), level, "fall") if start < edge < sets[0]]
    if not strobes:
        raise ModelBenchError(f"{path}: no strobe before the gain latch set")
    strobe = strobes[-1]
    if strobe < COMPARATOR_RAMP[0] + frames.CYCLE:
        raise ModelBenchError(f"{path}: the comparator set at the ramp's start, so its offset lies below the ramp")
    vout, vth = waves.signal(data, "vout"), waves.signal(data, "vth")
    return {"offset": waves.at(time_axis, vout, strobe) - waves.at(time_axis, vth, strobe), "delay": sets[0] - strobe}


def sample_and_hold(path, ron_path):
    """col against vout, read SETTLE after each smp fall, with the droop of the hold and the switch resistance."""
    data = waves.read(path)
    time_axis = waves.signal(data, "time")
    level = max(waves.signal(data, "vccd")) / 2
    falls = waves.crossings(time_axis, waves.signal(data, "smp"), level, "fall")
    if len(falls) != len(SH_LEVELS):
        raise ModelBenchError(f"{path}: {len(falls)} samples where the deck takes {len(SH_LEVELS)}")
    vout, col, hold = waves.signal(data, "vout"), waves.signal(data, "col"), waves.signal(data, "xdut.hold")
    sampled = [waves.at(time_axis, vout, fall) for fall in falls]
    read = [waves.at(time_axis, col, fall + frames.SETTLE) for fall in falls]
    droop = [(waves.at(time_axis, hold, fall + SH_DROOP[1]) - waves.at(time_axis, hold, fall + SH_DROOP[0]))
             / (SH_DROOP[1] - SH_DROOP[0]) for fall in falls]
    if np.any(np.diff(read) <= 0):
        raise ModelBenchError(f"{path}: col does not rise with vout")
    ron = [values for _, values in numbers(ron_path, 2)]
    if len(ron) != len(SH_LEVELS) or min(resistance for _, resistance in ron) <= 0:
        raise ModelBenchError(f"{ron_path}: the sample switch's resistance is missing or not positive")
    return {"sh_vout": sampled, "sh_col": read, "hold_droop": float(np.mean(droop)),
            "ron_vout": [level for level, _ in ron], "ron": [resistance for _, resistance in ron]}


def measure_blocks(paths, setting):
    """Parameters of the model from the block results of one corner."""
    ota_path, loads_path, bank_path, comparator_path, sh_path = paths
    found = {"corner": setting["corner"], "temp": setting["temp"], "vdd": setting["vdd"], "vref": VREF}
    found.update(ota_gain(ota_path))
    found.update(loads(loads_path, setting["temp"]))
    found.update(bank(bank_path))
    found.update(comparator(comparator_path))
    found.update(sample_and_hold(sh_path, sh_path.parent / "ron.txt"))
    found["hold"] = found["load_hold"] - found["load"]
    return model.Parameters.from_dict(found)


def write_parameters(parameters, folder):
    path = Path(folder) / PARAMETER_FILE
    path.write_text(json.dumps(parameters.to_dict(), indent=1) + "\n")
    return path


def read_parameters(path):
    """Parameters written by a model bench; a missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise ModelBenchError(f"no parameter file {path}")
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelBenchError(f"{path}: not a parameter file ({error})") from None
    try:
        return model.Parameters.from_dict(found)
    except model.ModelError as error:
        raise ModelBenchError(f"{path}: {error}") from None


def parameter_figures(parameters):
    """The parameters as figures with their units in their names."""
    gain_db = 20 * np.log10(parameters.gain)
    return {
        "unit_ff": parameters.unit * 1e15,
        "bank_ff": parameters.bank * 1e15,
        "ac_unit_ff": parameters.ac_unit * 1e15,
        "input_ff": parameters.input * 1e15,
        "load_ff": parameters.load * 1e15,
        "load_hold_ff": parameters.load_hold * 1e15,
        "load_rld_ff": parameters.load_rld * 1e15,
        "gm_us": parameters.gm * 1e6,
        "a0_min_db": float(min(gain_db[np.array(parameters.gain_vout) <= 1.35])),
        "a0_vref_db": float(np.interp(parameters.vref, parameters.gain_vout, gain_db)),
        "tau_hg_ns": model.lag(parameters, 0, hold=False) * 1e9,
        "tau_hg_hold_ns": model.lag(parameters, 0, hold=True) * 1e9,
        "tau_lg_hold_ns": model.lag(parameters, 1, hold=True) * 1e9,
        "tau_hg_rld_hold_ns": model.lag(parameters, 0, hold=True, reset_load=True) * 1e9,
        "tau_lg_rld_hold_ns": model.lag(parameters, 1, hold=True, reset_load=True) * 1e9,
        "offset_mv": parameters.offset * 1e3,
        "delay_ns": parameters.delay * 1e9,
        "vg_leak_pa": parameters.vg_leak * 1e12,
        "hold_droop_uv_per_us": parameters.hold_droop,
        "switch_charge_vref_fc": parameters.switch_charge[0] * 1e15,
        "switch_charge_high_fc": parameters.switch_charge[1] * 1e15,
        "sh_col_at_vref_v": float(np.interp(parameters.vref, parameters.sh_vout, parameters.sh_col)),
        "sh_slope": (parameters.sh_col[-2] - parameters.sh_col[1]) / (parameters.sh_vout[-2] - parameters.sh_vout[1]),
        "ron_max_kohm": max(parameters.ron) / 1e3,
        "ratio": model.gain_ratio(parameters),
        "trip_fc": model.trip_charge(parameters, transfer.VTH) * 1e15,
    }


def block_parameters(setting):
    # The decks append to their result files, so every run starts from empty folders.
    shutil.rmtree(setting["folder"] / "blocks", ignore_errors=True)
    paths = runner.run_all(block_jobs(setting))
    parameters = measure_blocks(paths, setting)
    write_parameters(parameters, setting["folder"])
    return parameters


# AGREEMENT
def agreement(model_points, transistor_points, model_dark, transistor_dark):
    """Worst difference of the two transfers after each side's own dark frame, in % of the gain's full scale.

    Points are transfer.Point, matched by name; a gain bit that differs raises.
    """
    differences = []
    for name, found in transistor_points.items():
        if name not in model_points:
            raise ModelBenchError(f"the model has no point {name}")
        expected = model_points[name]
        if expected.gain != found.gain:
            raise ModelBenchError(f"point {name} at {found.current * 1e9:.4g} nA: the model reads gain bit "
                                  f"{expected.gain}, the transistors {found.gain}")
        for dark in (model_dark, transistor_dark):
            if dark[found.gain].gain != found.gain:
                raise ModelBenchError(f"the dark frame of gain {found.gain} was read in the other gain")
        step_model = expected.col - model_dark[found.gain].col
        step_transistors = found.col - transistor_dark[found.gain].col
        full_scale = transfer.FULL_SCALE[found.gain] / (frames.UNIT_CAPACITOR * transfer.GAIN[found.gain])
        differences.append((name, (step_model - step_transistors) / full_scale * 100))
    if not differences:
        raise ModelBenchError("no lit points to compare")
    return max(differences, key=lambda pair: abs(pair[1])), differences


def frame_plan(parameters):
    """(name, total current, vth) of the compared frames, from the model's trip charge."""
    trip_current = model.trip_charge(parameters, transfer.VTH) / frames.INTEGRATION
    wanted = [("dark_hg", 0.0, transfer.VTH), ("dark_lg", 0.0, transfer.VTH_LOW)]
    wanted += [(f"hg{index}", part * trip_current, transfer.VTH) for index, part in enumerate(HIGH_GAIN_PARTS)]
    wanted += [(f"lg{index}", current, transfer.VTH) for index, current in enumerate(LOW_GAIN_CURRENTS)]
    return wanted


def model_point(parameters, name, current, vth, dark):
    """A frame of the model at a total input current; a current below the dark current is a dark frame."""
    found = model.frame(parameters, max(current, dark), vth, dark=dark)
    return transfer.Point(name, current, found.charge, found.col, found.gain)


def frames_main():
    setting = runner.settings()
    started = time.process_time()
    parameters = block_parameters(setting)
    for key, value in parameter_figures(parameters).items():
        print(f"{key} = {value:.6g}")
    print(f"block_cpu_s = {block_seconds(setting['folder'] / 'blocks'):.4g}")

    wanted = frame_plan(parameters)
    dark = transfer.dark_current(setting["temp"])
    expected = {name: model_point(parameters, name, current, vth, dark) for name, current, vth in wanted}
    paths = runner.run_all(transfer.frame_jobs(setting, wanted))
    found = {name: transfer.read_point(name, current, path) for (name, current, _), path in zip(wanted, paths)}
    model_dark = {0: expected.pop("dark_hg"), 1: expected.pop("dark_lg")}
    transistor_dark = {0: found.pop("dark_hg"), 1: found.pop("dark_lg")}
    for name in ("dark_hg", "dark_lg"):
        gain = int(name == "dark_lg")
        print(f"{name}: model col {model_dark[gain].col:.5f} V, transistors {transistor_dark[gain].col:.5f} V")
    for name, point in found.items():
        print(f"{name}: {point.current * 1e9:.4g} nA gain {point.gain} (model {expected[name].gain}) "
              f"col {point.col:.5f} V (model {expected[name].col:.5f} V)")
    worst, differences = agreement(expected, found, model_dark, transistor_dark)
    for name, difference in differences:
        print(f"{name}: model against transistors {difference:+.4f} % FS")
    print(f"agreement_pct_fs = {abs(worst[1]):.6g}")
    print(f"worst_point_na = {found[worst[0]].current * 1e9:.6g}")
    print(f"frame_cpu_s = {max(transfer.analysis_seconds(path.parent / 'run.log') for path in paths):.4g}")
    print(f"python_cpu_s = {time.process_time() - started:.4g}")
    return 0


# MODEL CURVE
CURVE_CURRENTS = list(np.geomspace(20e-12, 30e-9, 200))


def curve_points(parameters, dark, currents=CURVE_CURRENTS):
    """The model's transfer over currents, with its dark and flat-field frames as the transfer bench takes them."""
    found = model.frames(parameters, currents, transfer.VTH)
    points = [transfer.Point(f"c{index:03d}", current, max(current - dark, 0.0) * frames.INTEGRATION, float(col), int(gain))
              for index, (current, col, gain) in enumerate(zip(currents, found.col, found.gain))]
    dark_frames = {0: model_point(parameters, "dark_hg", dark, transfer.VTH, dark),
                   1: model_point(parameters, "dark_lg", dark, transfer.VTH_LOW, dark)}
    flat = {gain: model_point(parameters, f"flat{gain}", transfer.CURRENTS[index], transfer.VTH, dark)
            for gain, index in transfer.FLAT_FIELD.items()}
    return points, dark_frames, flat


def curve_figures(parameters, dark):
    points, dark_frames, flat = curve_points(parameters, dark)
    result, found = transfer.figures(points + list(flat.values()), dark_frames, flat)
    return {"hg_inl_pct_fs": result["inl_hg_pct_fs"], "error_pct_fs": result["error_pct_fs"],
            "worst_point_na": result["worst_point_na"]}, found


# LOW-NOISE CURVE
def lownoise_points(names, currents, found, dark):
    """Low-noise frames as transfer points, each col being col_s - col_r / N_g.

    With the dark frame of its gain taken away and times N_g, such a col is N_g dVs - dVr, so the
    transfer bench's reconstruction gives Q = Cu G_g (N_g dVs - dVr) and its INL and error apply as
    they are. The charge is the photocharge between the two samples.
    """
    return [transfer.Point(name, current, max(current - dark, 0.0) * model.DOUBLE_SAMPLE,
                           float(col - col_reset / transfer.GAIN[int(gain)]), int(gain))
            for name, current, col, col_reset, gain in zip(names, currents, found.col, found.col_reset, found.gain)]


def lownoise_frame(parameters, name, current, vth, dark):
    """One low-noise frame as a transfer point; a current below the dark current is a dark frame."""
    found = model.lownoise_frames(parameters, [max(current, dark)], vth)
    return lownoise_points([name], [current], found, dark)[0]


def lownoise_curve_points(parameters, dark, currents=CURVE_CURRENTS):
    """The model's low-noise transfer over currents, with dark and flat-field frames of the mode."""
    names = [f"c{index:03d}" for index in range(len(currents))]
    points = lownoise_points(names, currents, model.lownoise_frames(parameters, currents, transfer.VTH), dark)
    dark_frames = {0: lownoise_frame(parameters, "dark_hg", dark, transfer.VTH, dark),
                   1: lownoise_frame(parameters, "dark_lg", dark, transfer.VTH_LOW, dark)}
    flat = {gain: lownoise_frame(parameters, f"flat{gain}", transfer.CURRENTS[index], transfer.VTH, dark)
            for gain, index in transfer.FLAT_FIELD.items()}
    return points, dark_frames, flat


def lownoise_reading(parameters, current, dark, kick=True):
    """Charge read from one low-noise frame with the nominal unit and no flat-field."""
    dark_frames = {gain: model.lownoise_frames(parameters, [dark], vth) for gain, vth in ((0, transfer.VTH), (1, transfer.VTH_LOW))}
    found = model.lownoise_frames(parameters, [current], transfer.VTH, kick)
    return float(model.double_sample_charge(found, dark_frames, frames.UNIT_CAPACITOR)[0]), int(found.gain[0])


def lownoise_gain_errors(parameters, dark):
    """Gain errors that flat-field removes, in % of the reading at each gain's flat-field current.

    The kick is the reading with the hold joining at the reset sample's level against the same at
    vout's own level. The lag is the reading against one with gm large enough for no lag.
    """
    fast = dataclasses.replace(parameters, gm=1e3)
    result = {}
    for gain, name in ((0, "hg"), (1, "lg")):
        current = transfer.CURRENTS[transfer.FLAT_FIELD[gain]]
        read, found_gain = lownoise_reading(parameters, current, dark)
        if found_gain != gain:
            raise ModelBenchError(f"the low-noise flat-field frame of gain {gain} was read in the other gain")
        if gain == 0:
            unkicked, _ = lownoise_reading(parameters, current, dark, kick=False)
            result["lownoise_kick_pct"] = (read / unkicked - 1) * 100
        without_lag, _ = lownoise_reading(fast, current, dark)
        result[f"lownoise_{name}_lag_pct"] = (read / without_lag - 1) * 100
    return result


def lownoise_curve_figures(parameters, dark):
    points, dark_frames, flat = lownoise_curve_points(parameters, dark)
    result, found = transfer.figures(points + list(flat.values()), dark_frames, flat)
    return {"lownoise_hg_inl_pct_fs": result["inl_hg_pct_fs"], "lownoise_error_pct_fs": result["error_pct_fs"],
            "lownoise_worst_point_na": result["worst_point_na"], **lownoise_gain_errors(parameters, dark)}, found


def curve_main():
    setting = runner.settings()
    parameters = block_parameters(setting)
    for key, value in parameter_figures(parameters).items():
        print(f"{key} = {value:.6g}")
    print(f"block_cpu_s = {block_seconds(setting['folder'] / 'blocks'):.4g}")
    dark = transfer.dark_current(setting["temp"])
    result, _ = curve_figures(parameters, dark)
    lownoise, _ = lownoise_curve_figures(parameters, dark)
    for key, value in {**result, **lownoise}.items():
        print(f"{key} = {value:.6g}")
    return 0


def block_seconds(folder):
    """Analysis seconds of all block runs, from ngspice's rusage."""
    logs = sorted(Path(folder).glob("*/run.log"))
    if not logs:
        raise ModelBenchError(f"no block runs in {folder}")
    return sum(transfer.analysis_seconds(log) for log in logs)


ERRORS = (runner.RunError, waves.WaveError, frames.FrameError, transfer.TransferError, ModelBenchError, model.ModelError)
COMMANDS = {"frames": frames_main, "curve": curve_main}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in COMMANDS:
        print(f"usage: python3 -m cradig.modelbench {{{','.join(COMMANDS)}}}", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(COMMANDS[sys.argv[1]]())
    except ERRORS as error:
        print(f"error: model: {error}")
        sys.exit(1)
