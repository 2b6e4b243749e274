import math
from pathlib import Path

import numpy as np
import pytest

from cradig import noise


def test_hold_kt_over_c_is_50_electrons_at_25_c():
    parts = noise.electrons(0.0, 0.0, 25.0, 0.6e-12, 125e-15)
    assert parts["hold_e_rms"] == pytest.approx(125e-15 * math.sqrt(1.380649e-23 * 298.15 / 1e-12) / 1.602e-19, rel=1e-3)
    assert 49 < parts["hold_e_rms"] < 51


def test_terms_add_in_power():
    parts = noise.electrons(100e-6, 200e-6, 25.0, 0.8e-12, 130e-15)
    assert parts["reset_e_rms"] == pytest.approx(0.8e-12 * 100e-6 / 1.602176634e-19)
    assert parts["integration_e_rms"] == pytest.approx(130e-15 * 200e-6 / 1.602176634e-19)
    assert parts["input_e_rms"] == pytest.approx(math.sqrt(parts["reset_e_rms"] ** 2 + parts["integration_e_rms"] ** 2 + parts["hold_e_rms"] ** 2))


def test_missing_or_bad_total_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("nothing here\n")
    with pytest.raises(noise.NoiseError):
        noise.total(path)
    path.write_text("onoise_total = nan\n")
    with pytest.raises(noise.NoiseError):
        noise.total(path)
    path.write_text("onoise_total = 1.5e-04\n")
    assert noise.total(path) == pytest.approx(1.5e-4)


CASES = Path(__file__).parent / "cases"


def test_latch_at_high_gain_is_held():
    values, held = noise.latch(CASES / "latch_high_gain.txt", 1.8)
    assert held
    assert values["high_gain"] == pytest.approx(1.8, abs=1e-6)
    assert abs(values["low_gain"]) < 1e-9


def test_latch_at_low_gain_or_between_rails_is_not_held():
    assert not noise.latch(CASES / "latch_low_gain.txt", 1.8)[1]
    values, held = noise.latch(CASES / "latch_metastable.txt", 1.8)
    assert not held
    assert values["low_gain"] == pytest.approx(0.7498744)


def test_latch_with_a_missing_or_garbled_node_fails():
    with pytest.raises(noise.NoiseError):
        noise.latch(CASES / "latch_one_node.txt", 1.8)
    with pytest.raises(noise.NoiseError):
        noise.latch(CASES / "latch_nan.txt", 1.8)


def test_latch_nodes_follow_the_netlist(tmp_path):
    channel = tmp_path / "channel.spice"
    channel.write_text(".subckt cradig_channel iin\nX1 xcore_xswitches_low_gain xcore_xswitches_high_gain vssa vssa nfet\n.ends\n")
    core = tmp_path / "core.spice"
    core.write_text(".subckt cradig_core vg\nX1 xswitches_low_gain xswitches_high_gain vssa vssa nfet\n.ends\n")
    nested = tmp_path / "nested.spice"
    nested.write_text(".subckt cradig_core vg\nxswitches vg cradig_switches\n.ends\n")
    assert noise.latch_nodes(channel) == ("xchannel.xcore_xswitches_low_gain", "xchannel.xcore_xswitches_high_gain")
    assert noise.latch_nodes(core) == ("xchannel.xcore.xswitches_low_gain", "xchannel.xcore.xswitches_high_gain")
    assert noise.latch_nodes(nested) == ("xchannel.xcore.xswitches.low_gain", "xchannel.xcore.xswitches.high_gain")


def test_capacitances_split_input_from_feedback(tmp_path):
    path = tmp_path / "capacitance.txt"
    path.write_text("total = 9.500000e-13\nfeedback = 1.300000e-13\n")
    input_capacitance, feedback = noise.capacitances(path)
    assert input_capacitance == pytest.approx(0.82e-12)
    assert feedback == pytest.approx(0.13e-12)


def test_capacitances_that_do_not_fit_fail(tmp_path):
    path = tmp_path / "capacitance.txt"
    for text in ("total = 9.5e-13\n", "total = 1.3e-13\nfeedback = 9.5e-13\n", "total = 9.5e-13\nfeedback = -1.3e-13\n",
                 "total = nan\nfeedback = 1.3e-13\n"):
        path.write_text(text)
        with pytest.raises(noise.NoiseError):
            noise.capacitances(path)


# LOW-NOISE MODE
T = 47.5e-6
OMEGA = 2 * math.pi * T


def test_white_noise_is_doubled_over_whole_periods():
    band = 200 / T
    frequency = np.geomspace(1.0, band, 100)
    power = np.full_like(frequency, 3e-16)
    exact = 3e-16 * (2 * (band - 1.0) + 2 * math.sin(OMEGA) / OMEGA)
    assert noise.double_sampled_power(frequency, power, T) == pytest.approx(exact, rel=1e-9)
    assert noise.double_sampled_power(frequency, power, T) == pytest.approx(2 * 3e-16 * band, rel=1e-6)


def test_wideband_white_noise_is_doubled():
    frequency = np.geomspace(1.0, 10e9, 201)
    power = np.full_like(frequency, 1e-16)
    assert noise.double_sampled_power(frequency, power, T) == pytest.approx(2 * 1e-16 * 10e9, rel=1e-6)
    assert np.sum(noise.band_powers(frequency, power)) == pytest.approx(1e-16 * (10e9 - 1.0), rel=1e-12)


def test_parallel_noise_is_integrated_over_the_interval():
    # 4 sin^2(pi f T) / f^2 integrates to 2 pi^2 T over all frequencies
    frequency = np.geomspace(1.0, 10e9, 201)
    assert noise.double_sampled_power(frequency, 5e-12 / frequency**2, T) == pytest.approx(5e-12 * 2 * math.pi**2 * T, rel=1e-4)
    longer = noise.double_sampled_power(frequency, 5e-12 / frequency**2, 2 * T)
    assert longer == pytest.approx(5e-12 * 4 * math.pi**2 * T, rel=1e-4)


def test_flicker_noise_below_one_over_t_is_filtered():
    # From a start far below 1/T the result is 2 (ln(2 pi T f_top) + Euler's gamma), whatever the start
    frequency = np.geomspace(1.0, 10e9, 201)
    result = noise.double_sampled_power(frequency, 1e-12 / frequency, T)
    assert result == pytest.approx(1e-12 * 2 * (math.log(OMEGA * 10e9) + np.euler_gamma), rel=1e-4)
    earlier = np.geomspace(0.1, 10e9, 221)
    assert noise.double_sampled_power(earlier, 1e-12 / earlier, T) == pytest.approx(result, rel=1e-6)


def test_spectrum_starting_too_high_fails():
    frequency = np.geomspace(1e3, 10e9, 141)
    with pytest.raises(noise.NoiseError):
        noise.double_sampled_power(frequency, np.full_like(frequency, 1e-16), T)


def test_spectrum_is_squared_and_matches_its_total():
    frequency, power = noise.lownoise_spectrum(CASES / "lownoise_spectrum.txt", CASES / "lownoise_total.txt")
    assert len(frequency) == 201
    assert frequency[0] == pytest.approx(1.0)
    assert power[0] == pytest.approx(4.1965468285e-05**2)


def test_spectrum_cut_short_or_in_other_units_fails(tmp_path):
    lines = (CASES / "lownoise_spectrum.txt").read_text().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[:150]) + "\n")
    with pytest.raises(noise.NoiseError):
        noise.lownoise_spectrum(cut, CASES / "lownoise_total.txt")
    squared = tmp_path / "squared.txt"
    squared.write_text("".join(f"{float(line.split()[0])} {float(line.split()[1]) ** 2}\n" for line in lines))
    with pytest.raises(noise.NoiseError):
        noise.lownoise_spectrum(squared, CASES / "lownoise_total.txt")
    with pytest.raises(noise.NoiseError):
        noise.lownoise_spectrum(CASES / "lownoise_spectrum.txt", tmp_path / "missing.txt")


@pytest.mark.parametrize("text", [
    "",
    "no spectrum here\n",
    "".join(f"{10.0 ** k} 1e-6\n" for k in range(7)),
    "".join(f"{10.0 ** k} 1e-6\n" for k in range(9)).replace("1e-6\n", "nan\n", 1),
    "".join(f"{10.0 ** k} 1e-6 3\n" for k in range(9)),
    "".join(f"{10.0 ** -k} 1e-6\n" for k in range(9)),
    "".join(f"{10.0 ** k} -1e-6\n" for k in range(9)),
    "".join(f"{10.0 ** k} 1e-6\n" for k in range(9)) + "1e9 1.2e-",
])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(noise.NoiseError):
        noise.spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.spectrum(tmp_path / "spectrum.txt")


def single_pole(path, tau, low=1e3, high=100e6):
    frequency = np.geomspace(low, high, 251)
    gain = 5.5 / np.sqrt(1 + (2 * math.pi * frequency * tau) ** 2)
    path.write_text("".join(f" {f:.10e}  {g:.10e} \n" for f, g in zip(frequency, gain)))
    return path


def test_time_constant_of_a_single_pole(tmp_path):
    assert noise.time_constant(single_pole(tmp_path / "response.txt", 0.7e-6)) == pytest.approx(0.7e-6, rel=2e-3)
    assert noise.time_constant(single_pole(tmp_path / "response.txt", 0.15e-6)) == pytest.approx(0.15e-6, rel=2e-3)


def test_time_constant_needs_a_flat_start_and_a_corner(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.time_constant(single_pole(tmp_path / "response.txt", 0.7e-6, low=100e3))
    with pytest.raises(noise.NoiseError):
        noise.time_constant(single_pole(tmp_path / "response.txt", 0.7e-6, high=50e3))
    with pytest.raises(noise.NoiseError):
        noise.time_constant(tmp_path / "missing.txt")


def test_lownoise_terms_add_in_power():
    parts = noise.lownoise_electrons(330.0, 200e-6, 0.7e-6, 25.0, 125e-15)
    standard = noise.electrons(0.0, 0.0, 25.0, 0.6e-12, 125e-15)
    assert parts["lownoise_reset_e_rms"] == pytest.approx(330.0 * math.exp(-2.5 / 0.7))
    assert parts["lownoise_integration_e_rms"] == pytest.approx(125e-15 * 200e-6 / 1.602176634e-19)
    assert parts["lownoise_hold_e_rms"] == pytest.approx(math.sqrt(2) * standard["hold_e_rms"])
    assert parts["lownoise_e_rms"] == pytest.approx(math.sqrt(parts["lownoise_reset_e_rms"] ** 2 + parts["lownoise_integration_e_rms"] ** 2
                                                              + parts["lownoise_hold_e_rms"] ** 2))
