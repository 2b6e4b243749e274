"""Noise estimate at high gain in the dark: circuit noise from .noise in reset and in integration, and the hold's kT/C from the model.

Run by signoff as a command bench; prints input_e_rms. ngspice devices are silent in a transient, so
this is an estimate from small-signal noise, and is labelled so wherever it is quoted.
"""

import math
import re
import sys
from pathlib import Path

from model import cradig_model

from . import runner

ELECTRON = 1.602176634e-19
HOLD = 1e-12
PROBE_FREQUENCY = 10e3
LOW_FREQUENCY = 1e3                  # noise slower than 50 frames is left to the dark frame

COMMON = """.include {header}
.include {netlist}
.include {root}/bench/photodiode.spice
vvdda vdda 0 {{vdd}}
vpd pd 0 0
vvref vref 0 dc 0.75 ac 1
vvth vth 0 1.25
xbias vdda 0 pd nb pb cradig_bias
xota vref vg vout vdda 0 nb pb cradig_ota
xcore vg vout vref vth 0 rst 0 0 pd latched_gain vdda 0 nb cradig_core
xphotodiode vg 0 0 photodiode
xload vg vout rld vdda 0 cradig_load
xsh vout col 0 pd vdda 0 nb cradig_sh
ccol col 0 2p
.nodeset v({low_gain})=0 v({high_gain})={{vdd}}
vlatch latch_low 0 0
lhold latch_low {low_gain} 1e12
"""

# The gain latch is bistable at a DC operating point, so it is set by .nodeset and its two
# nodes are written out for the check in latch(). ngspice drops nodesets when it falls back to
# gmin stepping, so low_gain is also held for DC alone through 1e12 H.
LATCH = """op
print v({low_gain}) v({high_gain}) > latch.txt
"""

RESET = """* CRADIG noise in reset, high gain, reset-only load connected
{common}
vrst rst 0 {{vdd}}
vrld rld 0 {{vdd}}
.control
{latch}
noise v(vg) vvref dec 20 {low} 10G
setplot noise2
print onoise_total > noise.txt
.endc
.end
"""

# While integrating, the loop is closed for DC only, through 1e12 H, with vout 0.5 V above vg.
INTEGRATION = """* CRADIG noise in integration, high gain
{common}
vrst rst 0 0
vrld rld 0 0
vdc vout dc 0.5
ldc dc vg 1e12
.control
{latch}
noise v(vout) vvref dec 20 {low} 10G
setplot noise2
print onoise_total > noise.txt
.endc
.end
"""


# Each of vg and vout is driven in turn while the other is held by its source. The current that
# vg draws is its whole capacitance, and the current that vout drives into the held vg is the
# feedback capacitance alone, which the OTA's own output current does not reach. vref, the noise
# analyses' input, is held still.
CAPACITANCE = """* CRADIG capacitance on vg, high gain, integrating
{common}
vrst rst 0 0
vrld rld 0 0
vvout vout_drive 0 dc 1.25 ac 0
rvout vout_drive vout 1
vvg vg_drive 0 dc 0.75 ac 1
rvg vg_drive vg 1
.control
{latch}
alter vvref acmag=0
ac lin 1 {frequency} {frequency}
let total = -imag(i(vvg))/(2*pi*{frequency})
alter vvg acmag=0
alter vvout acmag=1
ac lin 1 {frequency} {frequency}
let feedback = imag(i(vvg))/(2*pi*{frequency})
print ac1.total ac2.feedback > capacitance.txt
.endc
.end
"""


def latch_nodes(netlist):
    """The gain latch's nodes: flat names in an extracted core, which labels them, else hierarchical."""
    separator = "_" if "xswitches_low_gain" in Path(netlist).read_text() else "."
    return tuple(f"xcore.xswitches{separator}{name}" for name in ("low_gain", "high_gain"))


class NoiseError(Exception):
    pass


def printed(path, patterns):
    """The finite numbers that ngspice printed, one for each name, each found by its pattern."""
    text = path.read_text()
    values = {}
    for name, pattern in patterns.items():
        found = re.search(pattern + r"\s*=\s*(\S+)", text, re.M)
        if not found:
            raise NoiseError(f"{path} holds no {name}")
        try:
            values[name] = float(found[1])
        except ValueError:
            raise NoiseError(f"{path}: {name} is {found[1]}") from None
        if not math.isfinite(values[name]):
            raise NoiseError(f"{path}: {name} is {values[name]}")
    return values


def total(path):
    value = printed(path, {"onoise_total": "onoise_total"})["onoise_total"]
    if value <= 0:
        raise NoiseError(f"{path}: onoise_total is {value}")
    return value


def latch(path, vdd):
    """The gain latch's two nodes from an operating point, and whether both sit at high gain."""
    values = printed(path, {name: rf"^v\([^)]*[._]{name}\)" for name in ("low_gain", "high_gain")})
    held = values["low_gain"] < 0.1 * vdd and values["high_gain"] > 0.9 * vdd
    return values, held


def capacitances(path):
    """Input capacitance on vg (to ground) and feedback capacitance (vg to vout), farad."""
    values = printed(path, {name: rf"^(?:ac\d+\.)*{name}" for name in ("total", "feedback")})
    feedback, total_capacitance = values["feedback"], values["total"]
    if not 0 < feedback < total_capacitance:
        raise NoiseError(f"{path}: capacitances {total_capacitance} and {feedback} F do not fit a CTIA")
    return total_capacitance - feedback, feedback


def electrons(reset_volts, integration_volts, temp, input_capacitance, feedback_capacitance):
    """Input-referred charge noise in electrons rms: reset sample, integration and hold kT/C.

    The reset noise on vg is left on the input capacitance when the reset switch opens (Bechen et al.,
    Noise Considerations of Integrators for Current Readout Circuits, Sect. 2.1, Eq. 9), and the
    output noise of integration and of the hold is referred back through the feedback capacitance.
    """
    parts = {
        "reset_e_rms": input_capacitance * reset_volts / ELECTRON,
        "integration_e_rms": feedback_capacitance * integration_volts / ELECTRON,
        "hold_e_rms": cradig_model.hold_e_rms(feedback_capacitance, HOLD, temp),
    }
    parts["input_e_rms"] = math.sqrt(sum(value**2 for value in parts.values()))
    return parts


def main():
    setting = runner.settings()
    low_gain, high_gain = latch_nodes(setting["netlist"])
    common = COMMON.format(header=setting["header"], netlist=setting["netlist"], root=runner.ROOT,
                           low_gain=low_gain, high_gain=high_gain)
    control = LATCH.format(low_gain=low_gain, high_gain=high_gain)
    jobs = [(setting["folder"] / name, deck.format(common=common, latch=control, low=LOW_FREQUENCY), "noise.txt")
            for name, deck in (("reset", RESET), ("integration", INTEGRATION))]
    jobs.append((setting["folder"] / "capacitance", CAPACITANCE.format(common=common, latch=control, frequency=PROBE_FREQUENCY),
                 "capacitance.txt"))
    noise_paths = runner.run_all(jobs, workers=3)
    reset, integration = (total(path) for path in noise_paths[:2])
    input_capacitance, feedback_capacitance = capacitances(noise_paths[2])
    errors = 0
    for name in ("reset", "integration", "capacitance"):
        values, held = latch(setting["folder"] / name / "latch.txt", setting["vdd"])
        print(f"{name}_latch_low_gain_v = {values['low_gain']:.4g}")
        print(f"{name}_latch_high_gain_v = {values['high_gain']:.4g}")
        errors += not held
    print(f"latch_errors = {errors}")
    if errors:
        print("error: noise: the gain latch is not at high gain at the operating point")
        return 1
    print(f"reset_vg_uv_rms = {reset * 1e6:.5g}")
    print(f"integration_vout_uv_rms = {integration * 1e6:.5g}")
    print(f"input_capacitance_ff = {input_capacitance * 1e15:.5g}")
    print(f"feedback_capacitance_ff = {feedback_capacitance * 1e15:.5g}")
    for key, value in electrons(reset, integration, setting["temp"], input_capacitance, feedback_capacitance).items():
        print(f"{key} = {value:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (runner.RunError, NoiseError) as error:
        print(f"error: noise: {error}")
        sys.exit(1)
