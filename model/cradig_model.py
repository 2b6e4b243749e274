import dataclasses
import math

import numpy as np

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19

# FRAME TIMING
# Times run from rst falling. Strobes fall mid-cycle while win is high, and the window closes
# 2 us before smp falls, so a late crossing stays at high gain.
CYCLE = 250e-9
FIRST_STROBE = CYCLE / 2
INTEGRATION = 50e-6
WINDOW_GAP = 2e-6 + CYCLE / 2      # last strobe to smp falling
HOLD_TRACK = 2e-6                  # smp high before it falls
SETTLE = 2e-6                      # col read after smp falls
STEP = 25e-9                       # integration step, a tenth of a cycle

# LOW-NOISE TIMING
# smp tracks vout from before rst falls until the reset sample, and again from 48 us with the
# hold still at the reset sample's level. The window opens at the reset sample, so that sample
# is always read at high gain.
RESET_SAMPLE = 2.5e-6              # smp falls, reset sample
LOWNOISE_WINDOW = (2.5e-6, 44e-6)  # win high, strobes on the falling clk edges inside it
SIGNAL_TRACK = 48e-6               # smp rises again
DOUBLE_SAMPLE = INTEGRATION - RESET_SAMPLE

# MIM MISMATCH
# sky130 MiM: 0.47 % over sqrt(area in um2), for one 7.64 um square unit.
MIM_MISMATCH_PCT_UM = 0.47
UNIT_SIDE_UM = 7.64
BANK_UNITS = 31

LISTS = ("gain_vout", "gain", "switch_vout", "switch_charge", "sh_vout", "sh_col", "ron_vout", "ron")
POSITIVE = ("unit", "bank", "ac_unit", "input", "load", "load_hold", "load_rld", "gm", "hold")


class ModelError(Exception):
    """Parameters that the model can't use."""


@dataclasses.dataclass(frozen=True)
class Parameters:
    corner: str
    temp: float               # C
    vdd: float                # V
    vref: float               # V
    unit: float               # feedback unit from the charge of a vout step, F
    bank: float               # the 31 bank units from the same at low gain, F
    ac_unit: float            # vg to vout from the AC run, F
    input: float              # C_E on vg, photodiode included, F
    load: float               # C_L on vout, hold off, F
    load_hold: float          # C_L with the hold connected, F
    load_rld: float           # C_L with the reset-only load connected and the hold off, F
    hold: float               # the hold as vout sees it, F
    gm: float                 # OTA transconductance, S
    gain_vout: list           # V
    gain: list                # OTA open-loop gain at gain_vout
    offset: float             # comparator, V
    delay: float              # strobe to latched_gain, s
    vg_leak: float            # out of vg besides the photodiode, A
    switch_vout: list         # vout at the gain switch, V
    switch_charge: list       # charge that the switch puts into vg at those levels, C
    sh_vout: list             # S/H input, V
    sh_col: list              # col read SETTLE after smp falls, V
    hold_droop: float         # V/s
    ron_vout: list            # V
    ron: list                 # sample switch, Ohm

    @classmethod
    def from_dict(cls, found):
        names = [field.name for field in dataclasses.fields(cls)]
        missing = [name for name in names if name not in found]
        if missing:
            raise ModelError(f"parameters without {', '.join(missing)}")
        values = {}
        for name in names:
            value = found[name]
            if name == "corner":
                values[name] = str(value)
            elif name in LISTS:
                if not isinstance(value, list) or len(value) < 2:
                    raise ModelError(f"parameter {name} is not a list of two or more numbers")
                values[name] = [number(name, item) for item in value]
            else:
                values[name] = number(name, value)
        for first, second in (("gain_vout", "gain"), ("switch_vout", "switch_charge"), ("sh_vout", "sh_col"), ("ron_vout", "ron")):
            if len(values[first]) != len(values[second]) or np.any(np.diff(values[first]) <= 0):
                raise ModelError(f"parameters {first} and {second} do not form a table on rising {first}")
        for name in POSITIVE:
            if values[name] <= 0:
                raise ModelError(f"parameter {name} is {values[name]:.4g}, not positive")
        return cls(**values)

    def to_dict(self):
        return dataclasses.asdict(self)


def number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"parameter {name} is not a finite number: {value!r}")
    return float(value)


@dataclasses.dataclass
class Frames:
    vout: np.ndarray          # integrator output when smp falls, V
    col: np.ndarray           # held sample, V
    gain: np.ndarray          # gain bit, 1 = low gain
    switched: np.ndarray      # time of the gain switch, s, or nan


@dataclasses.dataclass
class LowNoiseFrames:
    vout_reset: np.ndarray    # integrator output at the reset sample, V
    vout: np.ndarray          # the same at the signal sample, V
    col_reset: np.ndarray     # held reset sample, V
    col: np.ndarray           # held signal sample, V
    gain: np.ndarray          # gain bit, 1 = low gain
    switched: np.ndarray      # time of the gain switch, s, or nan


# INTEGRATOR
def finite_gain_table(parameters):
    """vref - vg that the OTA needs to hold vout, from the reset level up: the integral of dv / A(v).

    Bench ota of the model (open-loop gain over vout), on a fine grid of vout.
    """
    grid = np.linspace(parameters.gain_vout[0], parameters.gain_vout[-1], 561)
    inverse = 1 / np.interp(grid, parameters.gain_vout, parameters.gain)
    table = np.concatenate(([0.0], np.cumsum((inverse[1:] + inverse[:-1]) / 2 * np.diff(grid))))
    return grid, table - np.interp(parameters.vref, grid, table), inverse


def finite_gain_offset(parameters, vout, table=None):
    """The finite-gain offset at vout and its slope 1/A(vout), clamped beyond the table's ends."""
    grid, offset, inverse = table or finite_gain_table(parameters)
    return np.interp(vout, grid, offset), np.interp(vout, grid, inverse)


def lag(parameters, gain, hold=True, reset_load=False):
    """Ramp lag tau = (C_L + C_f)(C_E + C_f) / (gm C_f).

    Noise Considerations of Integrators for Current Readout Circuits, Sect. 3 (Eqs. 16 and 17,
    1/p2 + 1/z for a large A0), with gm and C_L from the loads bench of the model. reset_load
    keeps the reset-only load on vout, as in the low-noise mode.
    """
    feedback = parameters.unit + gain * parameters.bank
    if reset_load:
        load = parameters.load_rld + (parameters.hold if hold else 0.0)
    else:
        load = parameters.load_hold if hold else parameters.load
    return (load + feedback) * (parameters.input + feedback) / (parameters.gm * feedback)


def trip_charge(parameters, vth):
    """Photocharge at which vout reaches vth plus the comparator's offset, at rest.

    From the charge on vg: Q = C_f (vout - vref) + (C_f + C_E) f(vout), with f the finite-gain offset.
    """
    vout = vth + parameters.offset
    offset, _ = finite_gain_offset(parameters, vout)
    return parameters.unit * (vout - parameters.vref) + (parameters.unit + parameters.input) * offset


def gain_ratio(parameters, vout=1.0):
    """Low-to-high gain ratio, charge per volt of vout at each gain with the finite OTA gain."""
    _, inverse = finite_gain_offset(parameters, vout)
    low = parameters.unit + parameters.bank
    return (low + (low + parameters.input) * inverse) / (parameters.unit + (parameters.unit + parameters.input) * inverse)


class Integrator:
    """vg and vout over a frame for each total input current, by backward Euler on the node charges.

    The OTA is gm with the output conductance that its open-loop gain A(vout) gives, loaded by C_L
    (Noise Considerations of Integrators for Current Readout Circuits, Sect. 2, Fig. 2). vg and vout
    carry the charges q_g = C_E e + C_f (e - v) and q_o = C_L v + C_f (v - e), with e and v taken from
    vref. The photocurrent and leakage leave q_g, and the OTA feeds q_o. At the gain switch the
    bank, uncharged, joins C_f while both charges are kept (bench bank of the model, which also gives
    the charge that the switch puts into vg). Steps are counted from rst falling.
    """

    def __init__(self, parameters, currents, load):
        self.parameters = parameters
        self.current = np.atleast_1d(np.asarray(currents, dtype=float)) + parameters.vg_leak
        count = len(self.current)
        self.feedback = np.full(count, parameters.unit)
        self.load = np.full(count, load)
        self.error, self.vout = np.zeros(count), np.zeros(count)
        self.previous = self.vout
        self.charge_vg = np.zeros(count)
        self.charge_vout = np.zeros(count)
        self.gain = np.zeros(count, dtype=int)
        self.switched = np.full(count, np.nan)
        self.pending = np.full(count, -1)
        self.index = 0
        self.delay_steps = max(1, math.ceil(parameters.delay / STEP - 1e-9))
        self.table = finite_gain_table(parameters)

    def advance(self, last, vth, strobes=frozenset()):
        """Step on to step last, with the comparator strobed at the steps in strobes."""
        parameters, gm, step = self.parameters, self.parameters.gm, STEP
        feedback, load, current = self.feedback, self.load, self.current
        error, vout, previous = self.error, self.vout, self.previous
        charge_vg, charge_vout = self.charge_vg, self.charge_vout
        gain, switched, pending = self.gain, self.switched, self.pending

        for index in range(self.index + 1, last + 1):
            offset, inverse = finite_gain_offset(parameters, parameters.vref + vout, self.table)

            # implicit step of both node charges
            a11, a12 = parameters.input + feedback, -feedback
            a21, a22 = -feedback + step * gm, load + feedback + step * gm * inverse
            r1 = charge_vg - step * current
            r2 = charge_vout + step * gm * (inverse * vout - offset)
            determinant = a11 * a22 - a12 * a21
            previous = vout
            error = (r1 * a22 - a12 * r2) / determinant
            vout = (a11 * r2 - a21 * r1) / determinant
            charge_vg = (parameters.input + feedback) * error - feedback * vout
            charge_vout = load * vout + feedback * (vout - error)

            # comparator, falling clk edges while win is high
            if index in strobes:
                trips = (gain == 0) & (pending < 0) & (parameters.vref + vout > vth + parameters.offset)
                pending[trips] = index + self.delay_steps

            # gain switch, charge kept
            now = pending == index
            if np.any(now):
                feedback[now] += parameters.bank
                charge_vg[now] += np.interp(parameters.vref + vout[now], parameters.switch_vout, parameters.switch_charge)
                gain[now] = 1
                switched[now] = index * step

        self.index = max(self.index, last)
        self.error, self.vout, self.previous = error, vout, previous
        self.charge_vg, self.charge_vout = charge_vg, charge_vout

    def connect(self, load, level):
        """Change C_L to load, the capacitance that joins or leaves vout carrying its charge at level (from vref)."""
        self.charge_vout += (load - self.load) * level
        self.load[:] = load

    def slope(self):
        return (self.vout - self.previous) / STEP


def steps_at(when):
    return int(round(when / STEP))


def strobe_steps(first, last):
    """Steps of the falling clk edges from first to last."""
    return {steps_at(first + index * CYCLE) for index in range(int((last - first) / CYCLE + 1e-9) + 1)}


def integrate(parameters, currents, vth, integration=INTEGRATION, strobes=True, hold=True):
    """vout when smp falls, with its slope, gain bits and switch times, for each total input current.

    Strobes run from the first falling clk edge to 2.125 us before smp falls. The hold joins C_L at
    vout's own level for the last 2 us.
    """
    found = Integrator(parameters, currents, parameters.load)
    steps = steps_at(integration)
    window = strobe_steps(FIRST_STROBE, integration - WINDOW_GAP) if strobes else frozenset()
    if hold:
        found.advance(steps_at(integration - HOLD_TRACK), vth, window)
        found.connect(parameters.load_hold, found.vout)
    found.advance(steps, vth, window)
    return parameters.vref + found.vout, found.slope(), found.gain, found.switched


# SAMPLE AND HOLD
def held_sample(parameters, vout, slope, hold_time=SETTLE):
    """col from vout when smp falls: the hold lags a ramp by R_on C_hold, then the S/H transfer.

    Bench sh of the model: col against a still vout, pedestal and droop to SETTLE included; the
    droop beyond SETTLE is added through the follower's slope.
    """
    lagging = hold_level(parameters, vout, slope)
    col = np.interp(lagging, parameters.sh_vout, parameters.sh_col)
    follower = np.gradient(parameters.sh_col, parameters.sh_vout)
    return col + np.interp(lagging, parameters.sh_vout, follower) * parameters.hold_droop * (hold_time - SETTLE)


def hold_level(parameters, vout, slope):
    """The hold when smp falls, lagging a ramp of vout by R_on C_hold."""
    return vout - np.interp(vout, parameters.ron_vout, parameters.ron) * parameters.hold * slope


def frames(parameters, currents, vth, integration=INTEGRATION, hold_time=SETTLE):
    """Held sample and gain bit of a frame for each total input current (photocurrent plus dark current)."""
    vout, slope, gain, switched = integrate(parameters, currents, vth, integration)
    return Frames(vout, held_sample(parameters, vout, slope, hold_time), gain, switched)


def frame(parameters, current, vth, dark=0.0):
    """One frame: (col, gain bit, photocharge, trip charge). dark is the part of current that is dark current."""
    found = frames(parameters, [current], vth)
    return FrameResult(float(found.col[0]), int(found.gain[0]), max(current - dark, 0.0) * INTEGRATION,
                       trip_charge(parameters, vth))


# LOW-NOISE MODE
def lownoise_frames(parameters, currents, vth, kick=True):
    """Reset and signal samples and gain bit of a low-noise frame for each total input current.

    The first sample is subtracted from the second (Notes on correlated double sampling and pixel
    leakage current in SOI integration-type pixels, Sect. 2), so the ramp lag of Noise Considerations
    of Integrators for Current Readout Circuits, Sect. 3, cancels when both are read in one gain.
    The reset-only load stays on vout, so C_L is load_rld, plus the hold while smp is high. The hold
    leaves at the reset sample and joins again at 48 us still holding that sample, so it shares its
    charge with vout and kicks it down by about C_hold (v(48 us) - v_reset) / C_L before the loop
    pulls vout back. kick=False joins the hold at vout's own level instead, as the standard mode does.
    """
    found = Integrator(parameters, currents, parameters.load_rld + parameters.hold)
    window = strobe_steps(LOWNOISE_WINDOW[0] + CYCLE / 2, LOWNOISE_WINDOW[1] - CYCLE / 2)

    # reset sample
    found.advance(steps_at(RESET_SAMPLE), vth, window)
    vout_reset, slope_reset = parameters.vref + found.vout, found.slope()
    held = hold_level(parameters, vout_reset, slope_reset) + parameters.hold_droop * (SIGNAL_TRACK - RESET_SAMPLE)
    found.connect(parameters.load_rld, found.vout)

    # signal sample
    found.advance(steps_at(SIGNAL_TRACK), vth, window)
    found.connect(parameters.load_rld + parameters.hold, held - parameters.vref if kick else found.vout)
    found.advance(steps_at(INTEGRATION), vth, window)
    vout = parameters.vref + found.vout
    return LowNoiseFrames(vout_reset, vout, held_sample(parameters, vout_reset, slope_reset),
                          held_sample(parameters, vout, found.slope()), found.gain, found.switched)


def double_sample_charge(found, dark, unit, flat_gain=(1.0, 1.0)):
    """Charge read between the two samples of each low-noise frame, Q = Cu G_g (N_g dVs - dVr).

    dVs and dVr are each sample's change from the low-noise dark frame of its gain (dark maps the
    gain bit to a one-frame LowNoiseFrames), N_g is 1 or 32 by the gain bit and G_g is the
    flat-field gain. The reset sample is always read at high gain, hence N_g on dVs alone.
    """
    ratio = np.where(found.gain == 1, BANK_UNITS + 1, 1)
    signal = found.col - np.where(found.gain == 1, dark[1].col[0], dark[0].col[0])
    reset = found.col_reset - np.where(found.gain == 1, dark[1].col_reset[0], dark[0].col_reset[0])
    return unit * np.where(found.gain == 1, flat_gain[1], flat_gain[0]) * (ratio * signal - reset)


@dataclasses.dataclass
class FrameResult:
    col: float
    gain: int
    charge: float
    trip_charge: float


def ideal(parameters):
    """The same corner with an ideal OTA, no leakage, no switch charge and an ideal S/H."""
    return dataclasses.replace(
        parameters, gain=[1e12] * len(parameters.gain), gm=1e3, vg_leak=0.0, offset=0.0,
        switch_charge=[0.0] * len(parameters.switch_charge), sh_col=list(parameters.sh_vout),
        hold_droop=0.0, ron=[0.0] * len(parameters.ron))


# MISMATCH
def unit_sigma():
    """Relative sigma of one unit."""
    return MIM_MISMATCH_PCT_UM / 100 / UNIT_SIDE_UM


def mismatch_draw(parameters, generator):
    """The corner with the feedback unit and each bank unit drawn from the MiM area mismatch."""
    sigma = unit_sigma()
    unit = parameters.unit * (1 + sigma * generator.standard_normal())
    bank = parameters.bank / BANK_UNITS * np.sum(1 + sigma * generator.standard_normal(BANK_UNITS))
    return dataclasses.replace(parameters, unit=unit, bank=float(bank))


# NOISE
# M. H. White, Design of Solid-State Imagers, the parts on Nyquist (kT/C) and shot noise.
def shot_e_rms(current, integration=INTEGRATION):
    """Shot noise of a current integrated over a frame: sqrt(I T / q)."""
    return math.sqrt(current * integration / ELECTRON)


def ktc_e_rms(capacitance, temp):
    """kT/C charge noise on a capacitance: sqrt(k T C) / q."""
    return math.sqrt(BOLTZMANN * (temp + 273.15) * capacitance) / ELECTRON


def reset_e_rms(input_capacitance, output_capacitance, temp, excess=1.0):
    """Charge left on C_E when the reset switch opens: C_E sqrt(excess k T / C_out).

    The reset noise reaches the output as (C_E / C_f)^2 times its power at the input (Noise
    Considerations of Integrators for Current Readout Circuits, Sect. 2.1, Eq. 9), so referred to
    the input charge it is C_E times the voltage left on vg.
    """
    return input_capacitance * math.sqrt(excess * BOLTZMANN * (temp + 273.15) / output_capacitance) / ELECTRON


def hold_e_rms(unit, hold, temp):
    """The hold's kT/C referred to the input charge at high gain: C_f sqrt(k T / C_hold)."""
    return unit * math.sqrt(BOLTZMANN * (temp + 273.15) / hold) / ELECTRON
