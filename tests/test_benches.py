import numpy as np
import pytest

from cradig import benches, frames, waves
from synthetic import VDIG, Builder, frame_run


def low_gain_frame(tmp_path, knee_pc, current_na=50.0, switch_us=3.5):
    """vout rises 1/(32 x 125 fF) per coulomb after the switch, then flattens above knee_pc."""
    build = Builder(52e-6)
    build.level("rst").step("rst", 0, VDIG).step("rst", 2e-6, 0.0)
    build.level("light").step("light", 0.1e-6, current_na)
    build.level("latched_gain").step("latched_gain", switch_us * 1e-6, VDIG)
    table = build.table()
    time = table["time"]
    charge = np.clip(time - 2e-6, 0, None) * current_na * 1e-9
    bent = np.where(charge < knee_pc * 1e-12, charge, knee_pc * 1e-12 + 0.3 * (charge - knee_pc * 1e-12))
    table["vout"] = 0.75 + bent / 4e-12
    lines = ["time v(rst) v(light) v(latched_gain) v(xdut.xchannel.vout)"]
    lines += [f"{t:.12e} {a:.9e} {b:.9e} {c:.9e} {d:.12e}" for t, a, b, c, d in
              zip(time, table["rst"], table["light"], table["latched_gain"], table["vout"])]
    path = tmp_path / "lg.txt"
    path.write_text("\n".join(lines) + "\n")
    return waves.read(path)


def test_low_gain_full_scale_ends_where_the_curve_leaves_one_percent(tmp_path):
    # Past the knee the error grows as 0.7 (Q - knee); 1% of 2 pC is 20 fC, 28.6 fC past the knee.
    result = benches.full_scale_low(low_gain_frame(tmp_path, 1.5))
    assert result == pytest.approx(1.5 + 0.02 / 0.7, abs=0.01)
    result = benches.full_scale_low(low_gain_frame(tmp_path, 1.9))
    assert result == pytest.approx(1.9 + 0.02 / 0.7, abs=0.01)


def test_low_gain_full_scale_without_a_knee_is_the_last_charge(tmp_path):
    result = benches.full_scale_low(low_gain_frame(tmp_path, 10.0, current_na=40.0))
    assert result == pytest.approx(40e-9 * 48e-6 * 1e12, abs=0.01)


def test_low_gain_without_a_switch_fails(tmp_path):
    data = low_gain_frame(tmp_path, 1.5)
    data["latched_gain"] = np.zeros_like(data["latched_gain"])
    with pytest.raises(benches.BenchError):
        benches.full_scale_low(data)


def supply_run(tmp_path, powerdown_na, active_ua, waking_ua=None):
    build = Builder(90e-6)
    build.level("pd").step("pd", 0, VDIG).step("pd", 20.5e-6, 0.0)
    build.level("rst").step("rst", 20.5e-6, VDIG).step("rst", 34.5e-6, 0.0).step("rst", 84.5e-6, VDIG)
    build.level("smp")
    # The source's current is negative while it supplies the circuit.
    build.level("i(vvdda)", -powerdown_na * 1e-9).step("i(vvdda)", 20.5e-6, -(waking_ua or active_ua) * 1e-6)
    build.step("i(vvdda)", 32.5e-6, -active_ua * 1e-6)
    build.step("i(vvdda)", 84.75e-6, -powerdown_na * 1e-9)
    return waves.read(build.write(tmp_path / "supply.txt", names=["time", "pd", "rst", "smp", "i(vvdda)"]))


def test_supply_means_and_sign(tmp_path):
    result = benches.supply(supply_run(tmp_path, 80.0, 30.0))
    assert result["powerdown_na"] == pytest.approx(80.0, rel=1e-3)
    assert result["active_ua"] == pytest.approx(30.0, rel=1e-3)


def test_supply_frame_window_is_one_frame(tmp_path):
    # The wake-up draws more; the frame, from cycle 0 for 209 cycles, is averaged alone.
    result = benches.supply(supply_run(tmp_path, 50.0, 10.0, waking_ua=40.0))
    assert result["active_ua"] == pytest.approx(10.0, rel=1e-3)


def test_supply_without_power_down_fails(tmp_path):
    data = supply_run(tmp_path, 80.0, 30.0)
    data["pd"] = np.zeros_like(data["pd"])
    with pytest.raises(benches.BenchError):
        benches.supply(data)


def wake_run(tmp_path, columns, shift=0.0):
    starts = [32.5e-6 + n * 52.25e-6 for n in range(len(columns))]
    build = frame_run([(start, 1.0, col, 0) for start, col in zip(starts, columns)], stop=starts[-1] + 55e-6)
    build.level("pd_req").step("pd_req", 0, VDIG).step("pd_req", 20.125e-6, 0.0)
    build.level("vref", 0.75)
    build.level("iin", 0.75).step("iin", 10e-6, 0.75 + shift).step("iin", 20.2e-6, 0.75)
    return waves.read(build.write(tmp_path / "wakeup.txt"))


def test_wakeup_first_frame_good(tmp_path):
    result = benches.wakeup(wake_run(tmp_path, [1.1503, 1.1520, 1.1500], shift=-0.03))
    assert result["time_us"] == pytest.approx(32.5 - 20.125, abs=0.01)
    assert result["vg_pd_shift_mv"] == pytest.approx(30.0, abs=0.1)


def test_wakeup_second_frame_good(tmp_path):
    result = benches.wakeup(wake_run(tmp_path, [1.1200, 1.1520, 1.1500]))
    assert result["time_us"] == pytest.approx(32.5 + 52.25 - 20.125, abs=0.01)
    assert result["first_frame_error_pct_fs"] == pytest.approx(6.0, abs=0.01)


def test_wakeup_no_good_frame_reads_the_settled_one(tmp_path):
    result = benches.wakeup(wake_run(tmp_path, [1.0, 1.3, 1.15]))
    assert result["time_us"] == pytest.approx(32.5 + 2 * 52.25 - 20.125, abs=0.01)


def ratio_run(tmp_path, high_volts_per_fc, low_volts_per_fc, gains=(0, 0, 1, 1)):
    build = Builder(21.1e-6)
    build.level("rst").step("rst", 0, VDIG).step("rst", 2e-6, 0)
    build.level("light")
    build.level("latched_gain")
    build.level("col", 0.5)
    packets = [(3e-6, 1e-6, 20.0), (6e-6, 1e-6, 25.0), (13e-6, 2e-6, 320.0), (17e-6, 2e-6, 400.0)]
    col = 0.5
    for (start, width, current), gain in zip(packets, gains):
        build.step("latched_gain", start - 0.5e-6, VDIG * gain)
        build.step("light", start, current).step("light", start + width, 0.0)
        step = current * width * 1e6 * (low_volts_per_fc if gain else high_volts_per_fc)
        build.ramp("col", start, start + width, col, col + step)
        col += step
    return waves.read(build.write(tmp_path / "ratio.txt"))


def test_ratio_of_slopes(tmp_path):
    assert benches.ratio(ratio_run(tmp_path, 8e-3, 8e-3 / 31.7))["ratio"] == pytest.approx(31.7, rel=1e-3)
    assert benches.ratio(ratio_run(tmp_path, 8e-3, 8e-3 / 32.4))["ratio"] == pytest.approx(32.4, rel=1e-3)


def test_ratio_refuses_a_packet_read_in_the_wrong_gain(tmp_path):
    with pytest.raises(benches.BenchError):
        benches.ratio(ratio_run(tmp_path, 8e-3, 8e-3 / 32, gains=(0, 1, 1, 1)))
