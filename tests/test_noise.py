import math
from pathlib import Path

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
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt cradig_core vg\nX1 xswitches_low_gain xswitches_high_gain vssa vssa nfet\n.ends\n")
    nested = tmp_path / "nested.spice"
    nested.write_text(".subckt cradig_core vg\nxswitches vg cradig_switches\n.ends\n")
    assert noise.latch_nodes(flat) == ("xcore.xswitches_low_gain", "xcore.xswitches_high_gain")
    assert noise.latch_nodes(nested) == ("xcore.xswitches.low_gain", "xcore.xswitches.high_gain")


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
