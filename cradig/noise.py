"""Noise estimate at high gain in the dark: circuit noise from .noise in reset and in integration, and the hold's kT/C from the model.

Run by signoff as a command bench; prints input_e_rms for the standard mode and lownoise_e_rms for the
low-noise mode, whose two samples are subtracted in the column. ngspice devices are silent in a
transient, so both are estimates from small-signal noise, and are labelled so wherever they are quoted.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from model import cradig_model

from . import runner

ELECTRON = 1.602176634e-19
HOLD = 1e-12
PROBE_FREQUENCY = 10e3
LOW_FREQUENCY = 1e3                  # noise slower than 50 frames is left to the dark frame

# LOW-NOISE MODE
SAMPLE_INTERVAL = 47.5e-6            # reset sample to signal sample
RESET_SAMPLE_DELAY = 2.5e-6          # rst falling to reset sample
CYCLE_STEPS = 16                     # weighting resolved to 1/16 of its period
DENSE_CYCLES = 1000                  # above 1000/T the weighting is taken at its mean of 2
START_CYCLES = 0.01                  # a spectrum must start below 1/(100 T), where the weighting is under 4e-3
RESPONSE_LOW = 1e3
RESPONSE_HIGH = 100e6

# The spectrum starts at 1 Hz, where 4 sin^2(pi f T) is below 1e-7, so the weighting and not the
# start sets the low end. Near 1 Hz the DC path through 1e12 H still shapes the spectrum by about
# 20%, which that weight hides.
SPECTRUM_LOW = 1.0

COMMON = """.include {header}
.include {netlist}
.include {root}/bench/photodiode.spice
vvdda vdda 0 {{vdd}}
vpd pd 0 0
vvref vref 0 dc 0.75 ac 1
vvth vth 0 1.25
xbias vdda 0 pd nb pb cradig_bias
xchannel vg vref vth col latched_gain 0 rst rld 0 0 0 pd vdda 0 nb pb cradig_channel
xphotodiode vg 0 0 photodiode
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
vdc xchannel.vout dc 0.5
ldc dc vg 1e12
.control
{latch}
noise v(xchannel.vout) vvref dec 20 {low} 10G
setplot noise2
print onoise_total > noise.txt
.endc
.end
"""

# Low-noise integration: the reset-only load stays on vout through the frame, so rld is held
# high, and the loop is closed for DC alone as in INTEGRATION. The noise and settling decks share it.
LOWNOISE_CIRCUIT = """vrst rst 0 0
vrld rld 0 {vdd}
vdc xchannel.vout dc 0.5
ldc dc vg 1e12"""

LOWNOISE = """* CRADIG noise in low-noise integration, high gain, reset-only load connected
{common}
{circuit}
.control
{latch}
noise v(xchannel.vout) vvref dec 20 {low} 10G
setplot noise1
wrdata spectrum.txt onoise_spectrum
setplot noise2
print onoise_total > noise.txt
.endc
.end
"""

# The same circuit driven from vref. Its closed-loop pole sets how far the reset step has settled
# at the reset sample.
SETTLING = """* CRADIG closed-loop response in low-noise integration, high gain, reset-only load connected
{common}
{circuit}
.control
{latch}
ac dec 50 {low} {high}
let gain = mag(v(xchannel.vout))
wrdata response.txt gain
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
rvout vout_drive xchannel.vout 1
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
    """The gain latch's nodes in the channel: flat names in an extracted channel or core, which
    label them, else hierarchical."""
    text = Path(netlist).read_text()
    if "xcore_xswitches_low_gain" in text:
        path = "xchannel.xcore_xswitches_"
    elif "xswitches_low_gain" in text:
        path = "xchannel.xcore.xswitches_"
    else:
        path = "xchannel.xcore.xswitches."
    return tuple(path + name for name in ("low_gain", "high_gain"))


class NoiseError(Exception):
    pass


def printed(path, patterns):
    """The finite numbers that ngspice printed, one for each name, each found by its pattern."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror}") from None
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


def columns(path):
    """Frequency and value from a two-column wrdata file, both checked, as numpy arrays."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise NoiseError(f"{path}:{number}: not numbers: {line.strip()}") from None
        if len(row) != 2 or not all(math.isfinite(value) for value in row):
            raise NoiseError(f"{path}:{number}: not a frequency and a finite value: {line.strip()}")
        rows.append(row)
    if len(rows) < 8:
        raise NoiseError(f"{path} holds {len(rows)} points")
    frequency, value = np.array(rows).T
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequencies are not positive and rising")
    if np.any(value <= 0):
        raise NoiseError(f"{path}: a value is zero or negative")
    return frequency, value


def spectrum(path):
    """Frequency and power density (V^2/Hz) from the wrdata of onoise_spectrum, which ngspice gives in V/sqrt(Hz)."""
    frequency, density = columns(path)
    return frequency, density**2


def band_powers(frequency, power):
    """Power in each interval between points, the density taken as a power law between them, as ngspice does."""
    ratio = np.log(frequency[1:] / frequency[:-1])
    exponent = np.log(power[1:] / power[:-1]) / ratio + 1
    scaled = exponent * ratio
    safe = np.where(np.abs(scaled) < 1e-12, 1.0, scaled)
    growth = np.where(np.abs(scaled) < 1e-12, 1.0, np.expm1(scaled) / safe)
    return power[:-1] * frequency[:-1] * ratio * growth


def double_sampled_power(frequency, power, interval=SAMPLE_INTERVAL):
    """Power left in the difference of two samples taken interval apart, V^2: the estimate's integration term.

    The one-sided density is weighted by |1 - exp(-j 2 pi f T)|^2 = 4 sin^2(pi f T) and integrated
    (Notes on correlated double sampling and pixel leakage current in SOI integration-type pixels,
    Sect. 3). White noise comes out doubled, flicker noise below about 1/T is filtered, and a 1/f^2
    density, which is parallel noise integrated on a capacitance, comes out as its integral over T.
    """
    if frequency[0] > START_CYCLES / interval:
        raise NoiseError(f"the spectrum starts at {frequency[0]:.4g} Hz, too high for the weighting to set its low end")

    # Resolve the weighting below 1000/T
    dense_limit = DENSE_CYCLES / interval
    dense = frequency[:-1] < dense_limit
    nodes = [frequency[:1]]
    for low, high in zip(frequency[:-1][dense], frequency[1:][dense]):
        steps = max(8, math.ceil((high - low) * interval * CYCLE_STEPS))
        nodes.append(np.linspace(low, high, steps + 1)[1:])
    nodes = np.concatenate(nodes)
    density = np.exp(np.interp(np.log(nodes), np.log(frequency), np.log(power)))

    # Exact integral of 2 - 2 cos(w f) over each step, the density linear within it
    omega = 2 * np.pi * interval
    low, high = nodes[:-1], nodes[1:]
    density_low, density_high = density[:-1], density[1:]
    slope = (density_high - density_low) / (high - low)
    oscillating = ((density_high * np.sin(omega * high) - density_low * np.sin(omega * low)) / omega
                   + slope * (np.cos(omega * high) - np.cos(omega * low)) / omega**2)
    weighted = np.sum((density_low + density_high) * (high - low) - 2 * oscillating)

    # Above 1000/T the cosine averages out within each interval
    return weighted + 2 * np.sum(band_powers(frequency, power)[~dense])


def lownoise_spectrum(spectrum_path, total_path):
    """The low-noise deck's spectrum, checked against the onoise_total that ngspice integrated from it.

    A spectrum cut short or written in other units (set sqrnoise) would not match.
    """
    frequency, power = spectrum(spectrum_path)
    integrated = math.sqrt(np.sum(band_powers(frequency, power)))
    reported = total(total_path)
    if abs(integrated / reported - 1) > 0.01:
        raise NoiseError(f"{spectrum_path} integrates to {integrated:.4g} V rms, ngspice reports {reported:.4g} V rms")
    return frequency, power


def time_constant(path):
    """Closed-loop time constant, seconds, from the -3 dB point of a magnitude response against its first point."""
    frequency, gain = columns(path)
    target = gain[0] / math.sqrt(2)
    below = np.nonzero(gain < target)[0]
    if not below.size:
        raise NoiseError(f"{path}: the response never falls 3 dB")
    index = below[0]
    if frequency[index] < 10 * frequency[0]:
        raise NoiseError(f"{path}: the response falls 3 dB within a decade of its first point, so that point is not flat")
    corner = math.exp(np.interp(math.log(target), np.log(gain[index - 1:index + 1][::-1]),
                                np.log(frequency[index - 1:index + 1][::-1])))
    return 1 / (2 * math.pi * corner)


def lownoise_electrons(reset_e_rms, double_sampled_volts, tau, temp, feedback_capacitance):
    """Input-referred charge noise estimate in low-noise mode, electrons rms.

    The reset noise frozen on vg is in both samples and cancels, except for the part of the reset
    step that the loop has not settled at the reset sample. Each sample carries the hold's kT/C.
    """
    parts = {
        "lownoise_reset_e_rms": reset_e_rms * math.exp(-RESET_SAMPLE_DELAY / tau),
        "lownoise_integration_e_rms": feedback_capacitance * double_sampled_volts / ELECTRON,
        "lownoise_hold_e_rms": math.sqrt(2) * cradig_model.hold_e_rms(feedback_capacitance, HOLD, temp),
    }
    parts["lownoise_e_rms"] = math.sqrt(sum(value**2 for value in parts.values()))
    return parts


def main():
    setting = runner.settings()
    folder = setting["folder"]
    low_gain, high_gain = latch_nodes(setting["netlist"])
    common = COMMON.format(header=setting["header"], netlist=setting["netlist"], root=runner.ROOT,
                           low_gain=low_gain, high_gain=high_gain)
    control = LATCH.format(low_gain=low_gain, high_gain=high_gain)
    jobs = [(folder / name, deck.format(common=common, latch=control, low=LOW_FREQUENCY), "noise.txt")
            for name, deck in (("reset", RESET), ("integration", INTEGRATION))]
    jobs.append((folder / "capacitance", CAPACITANCE.format(common=common, latch=control, frequency=PROBE_FREQUENCY),
                 "capacitance.txt"))
    jobs.append((folder / "lownoise", LOWNOISE.format(common=common, circuit=LOWNOISE_CIRCUIT, latch=control, low=SPECTRUM_LOW),
                 "spectrum.txt"))
    jobs.append((folder / "settling", SETTLING.format(common=common, circuit=LOWNOISE_CIRCUIT, latch=control, low=RESPONSE_LOW,
                                                      high=RESPONSE_HIGH), "response.txt"))
    paths = runner.run_all(jobs, workers=3)
    reset, integration = (total(path) for path in paths[:2])
    input_capacitance, feedback_capacitance = capacitances(paths[2])
    frequency, power = lownoise_spectrum(paths[3], folder / "lownoise" / "noise.txt")
    tau = time_constant(paths[4])
    errors = 0
    for name in ("reset", "integration", "capacitance", "lownoise", "settling"):
        values, held = latch(folder / name / "latch.txt", setting["vdd"])
        print(f"{name}_latch_low_gain_v = {values['low_gain']:.4g}")
        print(f"{name}_latch_high_gain_v = {values['high_gain']:.4g}")
        errors += not held
    print(f"latch_errors = {errors}")
    if errors:
        print("error: noise: the gain latch is not at high gain at the operating point")
        return 1

    # STANDARD MODE
    print(f"reset_vg_uv_rms = {reset * 1e6:.5g}")
    print(f"integration_vout_uv_rms = {integration * 1e6:.5g}")
    print(f"input_capacitance_ff = {input_capacitance * 1e15:.5g}")
    print(f"feedback_capacitance_ff = {feedback_capacitance * 1e15:.5g}")
    standard = electrons(reset, integration, setting["temp"], input_capacitance, feedback_capacitance)
    for key, value in standard.items():
        print(f"{key} = {value:.5g}")

    # LOW-NOISE MODE
    double_sampled = math.sqrt(double_sampled_power(frequency, power))
    print(f"lownoise_vout_uv_rms = {math.sqrt(np.sum(band_powers(frequency, power))) * 1e6:.5g}")
    print(f"lownoise_cds_vout_uv_rms = {double_sampled * 1e6:.5g}")
    print(f"lownoise_tau_ns = {tau * 1e9:.5g}")
    lownoise = lownoise_electrons(standard["reset_e_rms"], double_sampled, tau, setting["temp"], feedback_capacitance)
    for key, value in lownoise.items():
        print(f"{key} = {value:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (runner.RunError, NoiseError) as error:
        print(f"error: noise: {error}")
        sys.exit(1)
