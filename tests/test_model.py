import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from cradig import modelbench, transfer
from cradig.transfer import Point
from model import cradig_model as model
from synthetic import Builder

CASE = Path(__file__).parent / "cases" / "model_parameters.json"
VTH = 1.25


@pytest.fixture
def parameters():
    return modelbench.read_parameters(CASE)


def trip_current(crossing, unit=125e-15, step=0.5):
    """Current whose ideal ramp reaches vth exactly at crossing after rst falls."""
    return unit * step / crossing


# MODEL
def test_zero_current_gives_the_dark_level(parameters):
    found = model.frames(parameters, [0.0], VTH)
    assert found.vout[0] == pytest.approx(0.75, abs=1e-9)
    assert found.col[0] == pytest.approx(0.28 + 0.05 * 0.295 / 0.3, abs=1e-9)
    assert found.gain[0] == 0


def test_ideal_transfer_is_charge_over_the_unit(parameters):
    ideal = model.ideal(parameters)
    currents = np.array([0.1e-9, 0.4e-9, 1.1e-9])
    found = model.frames(ideal, currents, VTH)
    assert np.all(found.gain == 0)
    np.testing.assert_allclose(found.col - 0.75, currents * 50e-6 / 125e-15, rtol=1e-6)


def test_trip_at_the_first_strobe_after_the_crossing(parameters):
    # A crossing at 20.05 us is decided at the strobe of 20.125 us (cycle 80 after rst falls),
    # and the 10 ns delay moves the switch to the next 25 ns step.
    ideal = dataclasses.replace(model.ideal(parameters), delay=10e-9)
    found = model.frames(ideal, [trip_current(20.05e-6), trip_current(20.15e-6)], VTH)
    assert list(found.gain) == [1, 1]
    assert found.switched[0] == pytest.approx(20.15e-6, abs=1e-12)
    assert found.switched[1] == pytest.approx(20.40e-6, abs=1e-12)


def test_crossing_after_the_last_strobe_stays_at_high_gain(parameters):
    ideal = model.ideal(parameters)
    found = model.frames(ideal, [trip_current(47.80e-6), trip_current(47.95e-6)], VTH)
    assert list(found.gain) == [1, 0]
    assert found.switched[0] == pytest.approx(47.875e-6 + 25e-9, abs=1e-12)


def test_offset_moves_the_trip(parameters):
    # 2 mV of offset lets a ramp that crosses vth 80 ns before a strobe pass it.
    ideal = model.ideal(parameters)
    current = trip_current(20.045e-6)
    assert model.frames(ideal, [current], VTH).switched[0] < 20.2e-6
    late = dataclasses.replace(ideal, offset=2e-3)
    assert model.frames(late, [current], VTH).switched[0] > 20.2e-6


def test_charge_kept_across_the_gain_switch(parameters):
    # Equal units: the output falls to 1/32 of its step at the switch, so it ends at Q/(32 Cu).
    ideal = model.ideal(parameters)
    currents = np.array([5e-9, 20e-9])
    found = model.frames(ideal, currents, VTH)
    assert list(found.gain) == [1, 1]
    np.testing.assert_allclose(found.vout - 0.75, currents * 50e-6 / (32 * 125e-15), rtol=1e-6)

    # The measured bank, not 31 units, sets the low gain.
    measured = dataclasses.replace(ideal, bank=31.4 * 125e-15)
    found = model.frames(measured, currents, VTH)
    np.testing.assert_allclose(found.vout - 0.75, currents * 50e-6 / (32.4 * 125e-15), rtol=1e-6)


def test_switch_charge_moves_only_low_gain(parameters):
    charged = dataclasses.replace(model.ideal(parameters), switch_charge=[1e-15, 1e-15])
    found = model.frames(charged, [0.5e-9, 10e-9], VTH)
    assert found.vout[0] - 0.75 == pytest.approx(0.5e-9 * 50e-6 / 125e-15, rel=1e-6)
    assert found.vout[1] - 0.75 == pytest.approx((10e-9 * 50e-6 - 1e-15) / 4e-12, rel=1e-6)


def test_finite_gain_reads_low(parameters):
    # A constant gain of 1000: Q = C_f v (1 + (C_f + C_E) / (A C_f)) at rest.
    slow = dataclasses.replace(model.ideal(parameters), gain=[1000.0] * 3)
    charge = 0.5e-9 * 50e-6
    expected = charge / (125e-15 + (125e-15 + 650e-15) / 1000)
    assert model.frames(slow, [0.5e-9], VTH).vout[0] - 0.75 == pytest.approx(expected, rel=1e-5)
    assert model.trip_charge(slow, VTH) == pytest.approx(0.5 * (125e-15 + 775e-15 / 1000), rel=1e-9)


def test_ramp_lag_of_a_constant_current(parameters):
    # tau = (C_L + C_f)(C_E + C_f)/(gm C_f) = 3.225 p x 0.775 p / (90 u x 0.125 p) = 222 ns with the hold.
    lagging = dataclasses.replace(model.ideal(parameters), gm=90e-6)
    tau = model.lag(lagging, 0, hold=True)
    assert tau == pytest.approx(3.225e-12 * 0.775e-12 / (90e-6 * 0.125e-12), rel=1e-12)
    found = model.frames(lagging, [0.5e-9], VTH)
    expected = 0.5e-9 / 125e-15 * (50e-6 - tau)
    assert found.vout[0] - 0.75 == pytest.approx(expected, rel=2e-4)


def test_hold_tracks_a_ramp_through_its_switch(parameters):
    # 10 kOhm and 1 pF lag a ramp of 4 mV/us by 40 uV.
    lagging = dataclasses.replace(model.ideal(parameters), ron=[1e4, 1e4])
    found = model.frames(lagging, [0.5e-9], VTH)
    assert found.col[0] == pytest.approx(found.vout[0] - 1e4 * 1e-12 * 0.5e-9 / 125e-15, rel=1e-9)


def test_gain_ratio_of_equal_units(parameters):
    assert model.gain_ratio(model.ideal(parameters)) == pytest.approx(32, rel=1e-9)
    assert model.gain_ratio(dataclasses.replace(parameters, bank=30 * 125e-15)) < 31.1


def test_mismatch_draws_have_the_mim_sigma(parameters):
    generator = np.random.default_rng(1)
    units = [model.mismatch_draw(parameters, generator).unit for _ in range(4000)]
    assert np.std(units) / 125e-15 == pytest.approx(0.0047 / 7.75, rel=0.05)


def test_noise_terms_in_electrons():
    assert model.ktc_e_rms(25e-15, 27) == pytest.approx(63, rel=0.01)
    assert model.shot_e_rms(1e-9) == pytest.approx(math.sqrt(50e-15 / 1.602176634e-19), rel=1e-9)
    assert model.hold_e_rms(125e-15, 1e-12, 25) == pytest.approx(125e-15 * math.sqrt(4.1164e-21 / 1e-12) / 1.602e-19, rel=1e-3)
    assert model.reset_e_rms(0.6e-12, 2.7e-12, 25) == pytest.approx(0.6e-12 * math.sqrt(4.1164e-21 / 2.7e-12) / 1.602e-19, rel=1e-3)


# LOW-NOISE MODE
def lownoise_charge(parameters, currents):
    """Charge read between the two samples with the nominal unit, each gain's own dark frame and no flat-field."""
    dark = {0: model.lownoise_frames(parameters, [0.0], VTH), 1: model.lownoise_frames(parameters, [0.0], 0.6)}
    found = model.lownoise_frames(parameters, currents, VTH)
    return model.double_sample_charge(found, dark, 125e-15), found


def test_lownoise_lag_cancels_in_one_gain(parameters):
    # At 300 uS the standard mode reads low by its lag, 66.7 ns with the hold. With the reset-only
    # load the lag is 232 ns, short enough to settle in the 2.5 us before the reset sample and in
    # the 2 us after the hold joins again.
    lagging = dataclasses.replace(model.ideal(parameters), gm=300e-6)
    currents = np.array([0.3e-9, 1.0e-9])
    read, found = lownoise_charge(lagging, currents)
    assert list(found.gain) == [0, 0]
    np.testing.assert_allclose(read, currents * 47.5e-6, rtol=1e-4)

    tau = model.lag(lagging, 0, hold=True)
    assert tau == pytest.approx(3.225e-12 * 0.775e-12 / (300e-6 * 0.125e-12), rel=1e-12)
    standard = (model.frames(lagging, currents, VTH).col - 0.75) * 125e-15
    np.testing.assert_allclose(standard / (currents * 50e-6), 1 - tau / 50e-6, rtol=2e-5)


def test_lownoise_keeps_the_lag_across_the_gain_switch(parameters):
    # At 90 uS the reset sample lags by 773 ns x (1 - exp(-2.5/0.773)) = 743 ns at high gain
    # and the signal sample by 195 ns at low gain, so the frame reads 1.15 % high.
    lagging = dataclasses.replace(model.ideal(parameters), gm=90e-6)
    high = model.lag(lagging, 0, hold=True, reset_load=True)
    low = model.lag(lagging, 1, hold=True, reset_load=True)
    assert high == pytest.approx(11.225e-12 * 0.775e-12 / (90e-6 * 0.125e-12), rel=1e-12)
    assert low == pytest.approx(15.1e-12 * 4.65e-12 / (90e-6 * 4e-12), rel=1e-12)
    read, found = lownoise_charge(lagging, [5e-9, 20e-9])
    assert list(found.gain) == [1, 1]
    expected = (high * (1 - math.exp(-2.5e-6 / high)) - low) / 47.5e-6
    assert expected == pytest.approx(0.0115, rel=0.01)
    np.testing.assert_allclose(read / (np.array([5e-9, 20e-9]) * 47.5e-6) - 1, expected, rtol=0.03)


def test_lownoise_kick_reads_low(parameters):
    # The hold joins at the reset level, 0.36 V below vout at 1 nA, and takes 1/11.2 of that step,
    # of which exp(-2/0.773) is left at the signal sample: 0.64 % of the 0.38 V signal.
    lagging = dataclasses.replace(model.ideal(parameters), gm=90e-6)
    kicked = model.lownoise_frames(lagging, [1e-9], VTH)
    joined = model.lownoise_frames(lagging, [1e-9], VTH, kick=False)
    assert kicked.col_reset[0] == joined.col_reset[0]
    signal = 1e-9 * 47.5e-6 / 125e-15
    step = 1e-9 * (48e-6 - model.lag(lagging, 0, hold=False, reset_load=True)) / 125e-15 - (kicked.vout_reset[0] - 0.75)
    tau = model.lag(lagging, 0, hold=True, reset_load=True)
    expected = -1e-12 * step / (11.1e-12 + 125e-15 * 650e-15 / 775e-15) * math.exp(-2e-6 / tau)
    assert expected / signal == pytest.approx(-0.0064, rel=0.02)
    assert (kicked.col[0] - joined.col[0]) / signal == pytest.approx(expected / signal, rel=0.1)


def test_lownoise_reset_sample_is_always_high_gain(parameters):
    # vth below vref trips at the first strobe after the reset sample, 2.625 us. 30 nA ramps at
    # 0.24 V/us and lags by about 0.75 us with the reset-only load, so it is still below vth at the
    # reset sample and crosses near 2.8 us, to be decided at the strobe of 2.875 us.
    ideal = dataclasses.replace(model.ideal(parameters), delay=10e-9)
    below = model.lownoise_frames(ideal, [0.0], 0.6)
    assert below.gain[0] == 1
    assert below.switched[0] == pytest.approx(2.65e-6, abs=1e-12)
    assert below.vout_reset[0] == pytest.approx(0.75, abs=1e-12)

    lagging = dataclasses.replace(ideal, gm=90e-6)
    bright = model.lownoise_frames(lagging, [30e-9], VTH)
    assert bright.gain[0] == 1
    assert 1.1 < bright.vout_reset[0] < VTH
    assert bright.switched[0] == pytest.approx(2.9e-6, abs=1e-12)


def test_lownoise_crossing_after_the_last_strobe_stays_at_high_gain(parameters):
    ideal = model.ideal(parameters)
    found = model.lownoise_frames(ideal, [trip_current(43.80e-6), trip_current(43.95e-6)], VTH)
    assert list(found.gain) == [1, 0]
    assert found.switched[0] == pytest.approx(43.875e-6 + 25e-9, abs=1e-12)


def test_lownoise_flat_field_of_an_ideal_channel_is_the_unit(parameters):
    # col_s - col_r / N_g over its dark frame, times N_g, is the charge over Cu in either gain.
    points, dark, flat = modelbench.lownoise_curve_points(model.ideal(parameters), 0.0, currents=[0.5e-9, 20e-9])
    assert [point.gain for point in points] == [0, 1]
    for gain in (0, 1):
        scale = flat[gain].charge / ((flat[gain].col - dark[gain].col) * (1, 32)[gain])
        assert scale == pytest.approx(125e-15, rel=1e-6)
    for point, read in transfer.reconstruct(points, dark, flat):
        assert read == pytest.approx(point.charge, rel=1e-6)


def test_lownoise_gain_errors_of_the_case(parameters):
    # The kick of the test above and the 0.06 % that the reset sample leaves unsettled at high
    # gain, and the lag kept across the switch at low gain.
    found = modelbench.lownoise_gain_errors(parameters, 3.6e-12)
    assert found["lownoise_kick_pct"] == pytest.approx(-0.67, abs=0.03)
    assert found["lownoise_hg_lag_pct"] == pytest.approx(-0.67 - 0.06, abs=0.03)
    assert found["lownoise_lg_lag_pct"] == pytest.approx(1.15, abs=0.03)


# AGREEMENT
def points(step_hg, step_lg, gain_hg=0):
    dark = {0: Point("dark_hg", 0, 0, 0.33, 0), 1: Point("dark_lg", 0, 0, 0.32, 1)}
    lit = {"hg": Point("hg", 1e-9, 50e-15, 0.33 + step_hg, gain_hg), "lg": Point("lg", 20e-9, 1e-12, 0.32 + step_lg, 1)}
    return lit, dark


def test_agreement_in_full_scale_of_each_gain():
    # 1 mV is 0.2 % of either gain's 0.5 V span; the low-gain point differs by 1.5 mV.
    model_points, model_dark = points(0.200, 0.100)
    transistor_points, transistor_dark = points(0.199, 0.1015)
    worst, found = modelbench.agreement(model_points, transistor_points, model_dark, transistor_dark)
    assert dict(found) == pytest.approx({"hg": 0.2, "lg": -0.3})
    assert worst == ("lg", pytest.approx(-0.3))


def test_agreement_worst_in_both_orders():
    model_points, model_dark = points(0.200, 0.100)
    transistor_points, transistor_dark = points(0.1975, 0.1005)
    first = modelbench.agreement(model_points, transistor_points, model_dark, transistor_dark)[0]
    reverse = dict(reversed(list(transistor_points.items())))
    second = modelbench.agreement(model_points, reverse, model_dark, transistor_dark)[0]
    assert first == second == ("hg", pytest.approx(0.5))


def test_each_side_takes_its_own_dark_frame():
    model_points, model_dark = points(0.2, 0.1)
    transistor_points, transistor_dark = points(0.2, 0.1)
    shifted = {name: dataclasses.replace(point, col=point.col + 0.005) for name, point in transistor_points.items()}
    shifted_dark = {gain: dataclasses.replace(point, col=point.col + 0.005) for gain, point in transistor_dark.items()}
    assert modelbench.agreement(model_points, shifted, model_dark, shifted_dark)[0][1] == pytest.approx(0, abs=1e-9)


def test_a_differing_gain_bit_fails():
    model_points, model_dark = points(0.2, 0.1)
    transistor_points, transistor_dark = points(0.2, 0.1, gain_hg=1)
    with pytest.raises(modelbench.ModelBenchError, match="gain bit"):
        modelbench.agreement(model_points, transistor_points, model_dark, transistor_dark)


def test_plan_keeps_clear_of_the_trip(parameters):
    wanted = modelbench.frame_plan(parameters)
    found = model.frames(parameters, [current for _, current, _ in wanted[2:]], VTH)
    assert [name for name, _, _ in wanted] == ["dark_hg", "dark_lg", "hg0", "hg1", "lg0", "lg1"]
    assert list(found.gain) == [0, 0, 1, 1]
    trip = model.trip_charge(parameters, VTH)
    for _, current, _ in wanted[2:]:
        assert abs(current * 47.875e-6 / trip - 1) > 0.05


# PARAMETER FILE
def test_parameter_file_round_trip(tmp_path, parameters):
    path = modelbench.write_parameters(parameters, tmp_path)
    assert modelbench.read_parameters(path) == parameters


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(modelbench.ModelBenchError, match="no parameter file"):
        modelbench.read_parameters(tmp_path / "model_parameters.json")


@pytest.mark.parametrize("text", [
    '{"corner": "tt", "unit": 1.25e-13',                       # cut short
    "[]",
    json.dumps({"corner": "tt", "unit": 1.25e-13}),            # keys missing
])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "model_parameters.json"
    path.write_text(text)
    with pytest.raises(modelbench.ModelBenchError):
        modelbench.read_parameters(path)


def test_missing_reset_only_load_fails(tmp_path):
    found = json.loads(CASE.read_text())
    del found["load_rld"]
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(found))
    with pytest.raises(modelbench.ModelBenchError, match="without load_rld"):
        modelbench.read_parameters(path)


@pytest.mark.parametrize("key, value", [("unit", "125f"), ("gm", float("nan")), ("load", -1e-12), ("sh_col", [0.3]),
                                        ("gain_vout", [1.0, 0.7, 1.4]), ("load_rld", 0.0)])
def test_bad_parameter_value_fails(tmp_path, key, value):
    found = json.loads(CASE.read_text())
    found[key] = value
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(found))
    with pytest.raises(modelbench.ModelBenchError, match=key):
        modelbench.read_parameters(path)


# BLOCK MEASUREMENTS
def test_loads_from_the_source_currents(tmp_path):
    # At 100 kHz, 1 fF is 6.2832e-10 S. vout drives 125 fF to vg and 2.1 pF to ground (3.1 pF with
    # the hold, 10.1 pF with the reset-only load); vg drives 650 fF to ground and the OTA's 90 uS
    # into vout's source.
    w = 2 * math.pi * 1e5
    path = tmp_path / "loads.txt"
    path.write_text(f"dc -1.52e-12 0 0 0\n"
                    f"drive_vg 0 {-w * 775e-15} {-90e-6} {w * 125e-15}\n"
                    f"drive_vout 0 {w * 125e-15} 2e-8 {-w * 2225e-15}\n"
                    f"drive_vout_hold 0 {w * 125e-15} 2e-8 {-w * 3225e-15}\n"
                    f"drive_vout_rld 0 {w * 125e-15} 2e-8 {-w * 10225e-15}\n")
    found = modelbench.loads(path, 25)
    assert found["ac_unit"] == pytest.approx(125e-15)
    assert found["input"] == pytest.approx(650e-15)
    assert found["load"] == pytest.approx(2.1e-12)
    assert found["load_hold"] == pytest.approx(3.1e-12)
    assert found["load_rld"] == pytest.approx(10.1e-12)
    assert found["gm"] == pytest.approx(90e-6)
    assert found["vg_leak"] == pytest.approx(1.5e-12)


def test_loads_missing_a_case_fail(tmp_path):
    path = tmp_path / "loads.txt"
    path.write_text("dc -1.52e-12 0 0 0\ndrive_vg 0 -4e-7 -9e-5 7e-8\n")
    with pytest.raises(modelbench.ModelBenchError, match="drive_vout"):
        modelbench.loads(path, 25)
    w = 2 * math.pi * 1e5
    cases = (f"dc -1.52e-12 0 0 0\ndrive_vg 0 {-w * 775e-15} -9e-5 {w * 125e-15}\n"
             f"drive_vout 0 {w * 125e-15} 2e-8 {-w * 2225e-15}\ndrive_vout_hold 0 {w * 125e-15} 2e-8 {-w * 3225e-15}\n")
    path.write_text(cases)
    with pytest.raises(modelbench.ModelBenchError, match="drive_vout_rld"):
        modelbench.loads(path, 25)
    path.write_text(cases + f"drive_vout_rld 0 {w * 125e-15} 2e-8 {-w * 2225e-15}\n")
    with pytest.raises(modelbench.ModelBenchError, match="reset-only load"):
        modelbench.loads(path, 25)
    with pytest.raises(modelbench.ModelBenchError, match="no result file"):
        modelbench.loads(tmp_path / "none.txt", 25)


def test_ota_gain_table(tmp_path):
    path = tmp_path / "gain.txt"
    path.write_text("".join(f"{level:.6f} {1e4 - level * 1e3}\n" for level in reversed(modelbench.GAIN_LEVELS)))
    found = modelbench.ota_gain(path)
    assert found["gain_vout"] == pytest.approx(modelbench.GAIN_LEVELS)
    assert found["gain"][0] == pytest.approx(9300)
    path.write_text("0.7 9300\n0.75 nan\n")
    with pytest.raises(modelbench.ModelBenchError):
        modelbench.ota_gain(path)


def bank_run(path, gains=((1.63e-6, 1), (2.8e-6, 0), (4.63e-6, 1))):
    """Current into vg's source with known charges in each window of the bank deck."""
    build = Builder(5.3e-6).level("vccd", 1.8).level("latched_gain").level("i(vvg)").level("vout", 0.75)
    for when, value in gains:
        build.step("latched_gain", when, 1.8 * value)
    for start, width, charge in ((3.50e-6, 20e-9, 25e-15), (1.63e-6, 20e-9, -0.5e-15),
                                 (2.00e-6, 20e-9, 0.8e-12), (4.63e-6, 20e-9, 3.875e-12 * 0.53 - 0.7e-15)):
        build.step("i(vvg)", start, charge / width).step("i(vvg)", start + width, 0.0)
    return build.write(path)


def test_bank_charges(tmp_path):
    found = modelbench.bank(bank_run(tmp_path / "bank.txt"))
    assert found["unit"] == pytest.approx(125e-15, rel=1e-6)
    assert found["bank"] == pytest.approx(3.875e-12, rel=1e-6)
    assert found["switch_charge"] == pytest.approx([-0.5e-15, -0.7e-15], abs=2e-18)


def test_bank_without_a_gain_switch_fails(tmp_path):
    path = bank_run(tmp_path / "bank.txt", gains=((2.8e-6, 0),))
    with pytest.raises(modelbench.ModelBenchError, match="gain latch"):
        modelbench.bank(path)


def comparator_run(path, set_after=None):
    build = Builder(10.6e-6).level("vccd", 1.8).level("latched_gain").level("vth", 1.25).level("clk")
    build.ramp("vout", 2.5e-6, 10.5e-6, 1.246, 1.254)
    for cycle in range(42):
        build.step("clk", cycle * 250e-9, 1.8).step("clk", cycle * 250e-9 + 125e-9, 0.0)
    build.step("latched_gain", 0.2e-6, 1.8).step("latched_gain", 0.6e-6, 0.0)     # power-up state, cleared
    if set_after:
        build.step("latched_gain", set_after, 1.8)
    return build.write(path)


def test_comparator_offset_and_delay(tmp_path):
    # The latch sets 12 ns after the strobe at 6.625 us, where vout is 1.246 + 8 mV x 4.125/8 = 1.250125 V.
    found = modelbench.comparator(comparator_run(tmp_path / "comparator.txt", set_after=6.637e-6))
    assert found["offset"] == pytest.approx(0.125e-3, abs=2e-6)
    assert found["delay"] == pytest.approx(12e-9, abs=0.5e-9)


def test_comparator_that_never_sets_fails(tmp_path):
    with pytest.raises(modelbench.ModelBenchError, match="never set"):
        modelbench.comparator(comparator_run(tmp_path / "comparator.txt"))


def test_sample_and_hold_reads_col_after_the_settling_time(tmp_path):
    # col follows the hold 0.42 V lower with slope 0.98, and the hold droops 1 mV/us after each sample.
    build = Builder(len(modelbench.SH_LEVELS) * modelbench.SH_PERIOD).level("vccd", 1.8).level("smp")
    build.level("vout", modelbench.SH_LEVELS[0]).level("xdut.hold", modelbench.SH_LEVELS[0])
    build.level("col", 0.98 * modelbench.SH_LEVELS[0] - 0.42)
    for index, level in enumerate(modelbench.SH_LEVELS):
        start = index * modelbench.SH_PERIOD
        fall = start + 1.25e-6
        build.step("vout", start, level).step("smp", start + 0.25e-6, 1.8).step("smp", fall, 0.0)
        build.step("xdut.hold", start + 0.25e-6, level).ramp("xdut.hold", fall, fall + 2e-6, level, level - 2e-3)
        build.step("col", start + 0.25e-6, 0.98 * level - 0.42).ramp("col", fall, fall + 2e-6, 0.98 * level - 0.42,
                                                                     0.98 * (level - 2e-3) - 0.42)
    path = build.write(tmp_path / "sh.txt")
    ron = tmp_path / "ron.txt"
    ron.write_text("".join(f"{level:.2f} {1e4 + level}\n" for level in modelbench.SH_LEVELS))
    found = modelbench.sample_and_hold(path, ron)
    assert found["sh_vout"] == pytest.approx(modelbench.SH_LEVELS, abs=1e-6)
    assert found["sh_col"] == pytest.approx([0.98 * (level - 2e-3) - 0.42 for level in modelbench.SH_LEVELS], abs=1e-6)
    assert found["hold_droop"] == pytest.approx(-1e3, rel=1e-3)
    ron.write_text("0.70 1e4\n")
    with pytest.raises(modelbench.ModelBenchError, match="resistance"):
        modelbench.sample_and_hold(path, ron)


def test_dark_frame_of_the_model_carries_the_dark_current(parameters):
    # 3.6 pA over 50 us on 125 fF is 1.44 mV at vout, whether the frame is given 0 or the dark current.
    dark = modelbench.model_point(model.ideal(parameters), "dark_hg", 0.0, VTH, 3.6e-12)
    assert dark.col - 0.75 == pytest.approx(3.6e-12 * 50e-6 / 125e-15, rel=1e-6)
    assert dark.charge == 0


def test_comparator_set_at_the_ramp_start_fails(tmp_path):
    with pytest.raises(modelbench.ModelBenchError, match="below the ramp"):
        modelbench.comparator(comparator_run(tmp_path / "comparator.txt", set_after=2.64e-6))
