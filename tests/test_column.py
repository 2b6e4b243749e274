import shutil
from pathlib import Path

import numpy as np
import pytest

from cradig import column, waves

CASES = Path(__file__).parent / "cases"
US = 1e-6

# column_run.txt: pd_req falls at 3.125 us and pd at 3.6 us. Frames start (cycle 0) at 15.75 and
# 68.0 us. Channels 0 and 2 are dark, 1 is lit at 30 nA in low gain, 3 at 0.8 nA in high gain.
# The lone channel holds 0.9 V and channel 3 reads 0.288 V above it for 40 fC, so high-gain
# full scale at col is 0.45 V. Channel 0 reads +0.18 and -0.315 mV against the lone channel.
# Channel k's vout ends at 0.7502 - 0.1 k mV before the frames, against 0.75 V in the lone channel.
# Ripples: nb 2 mV and lone nb 4 mV in the last microsecond before the first frame; col2 6 mV
# and the lone col 1 mV after the second sample, both symmetric so that the held means stay.
FRAME_STARTS = (15.75 * US, 68.0 * US)


@pytest.fixture
def run():
    return waves.read(CASES / "column_run.txt")


def hold(data, name, frame, value):
    """Change the held sample of one frame; samples change 52.05 us after cycle 0."""
    time = data["time"]
    begin = FRAME_STARTS[frame] + 52.05 * US + 1e-10
    end = FRAME_STARTS[frame + 1] + 52.05 * US + 1e-10 if frame == 0 else time[-1] + 1
    data[name] = np.where((time >= begin) & (time < end), value, data[name])
    return data


def figures(data):
    return column.measure(data)[0]


# KNOWN ANSWERS
def test_figures_of_the_made_up_run(run):
    result = figures(run)
    assert result["hg_full_scale_mv"] == pytest.approx(450.0, abs=0.01)
    assert result["dark_error_pct_fs"] == pytest.approx(0.07, abs=1e-4)
    assert result["wakeup_us"] == pytest.approx(15.75 - 3.125, abs=1e-3)
    assert result["first_frame_error_pct_fs"] == pytest.approx(0.4, abs=1e-4)
    assert result["bias_release_us"] == pytest.approx(0.475, abs=1e-3)
    assert result["vref_shift_max_uv"] == pytest.approx(200.0, abs=0.1)
    assert result["dark_vout_error_mv"] == pytest.approx(0.2, abs=1e-4)
    assert result["nb_ripple_mv"] == pytest.approx(2.0, abs=1e-3)
    assert result["lone_nb_ripple_mv"] == pytest.approx(4.0, abs=1e-3)
    assert result["pb_ripple_mv"] == pytest.approx(0.0, abs=1e-3)
    assert result["dark_col_ripple_max_mv"] == pytest.approx(6.0, abs=1e-3)
    assert result["lone_col_ripple_mv"] == pytest.approx(1.0, abs=1e-3)


def test_settle_times_of_the_made_up_run(run):
    # Settling is judged on the mean over the clk cycle (0.25 us) that ends at each time.
    # nb ramps from 0.605 to 0.600 V over 1 to 3 us, so its mean enters 1 mV an eighth of a
    # microsecond after the ramp does, at 2.6 us. pb ramps 0.4 V/us into its final value at 2 us,
    # whose tail leaves a mean error of 0.2 V/us (0.25 us - t)^2 / 0.25 us. A step of S volts
    # settles once the cycle holds less than 1 mV / S of the old value. ncas settles last in
    # channel 3 and pcas last in channel 0, so the worst is taken in both orders.
    result = figures(run)
    assert result["settle_nb_us"] == pytest.approx(2.6 + 0.125, abs=1e-3)
    assert result["settle_pb_us"] == pytest.approx(2.0 + 0.25 - (0.001 * 0.25 / 0.2) ** 0.5, abs=1e-3)
    assert result["settle_ncas_max_us"] == pytest.approx(1.9 + 0.25 * (1 - 0.001 / 0.95), abs=1e-3)
    assert result["settle_pcas_max_us"] == pytest.approx(2.0 + 0.25 * (1 - 0.001 / 0.9), abs=1e-3)
    assert result["settle_vout_max_us"] == pytest.approx(3.75 + 0.25 * (1 - 1 / 1.6), abs=1e-3)


def test_cycle_average_removes_a_clock_ripple():
    # 10 mV peak to peak at 4 MHz about a level that steps down by 10 mV at 2 us: the mean
    # settles once less than a tenth of its cycle lies before the step.
    time = np.arange(0, 4e-6 + 1e-12, 10e-9)
    value = 0.6 + 0.005 * np.sign(np.sin(2 * np.pi * (time + 5e-9) / 250e-9)) + 0.01 * (time < 2e-6)
    settled = column.settle_time(*column.cycle_average(time, value), 0.5e-6, 4e-6)
    assert settled == pytest.approx(2e-6 + 0.9 * 250e-9 - 0.5e-6, abs=10e-9)
    assert column.ripple(time, value, 4e-6, 4) == pytest.approx(0.01, abs=1e-6)
    assert column.settle_time(time, value, 0.5e-6, 4e-6) > 3.3e-6   # the raw ripple never settles


def test_settle_time_counts_the_last_exit_from_the_band():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    value = np.array([0.0, 1.0, 1.0, 1.01, 1.0, 1.0])
    # Out of the band again at 3, back inside halfway to 4 (10 mV falling to 0 through 1 mV).
    assert column.settle_time(time, value, 0.5, 5.0) == pytest.approx(3.9 - 0.5, abs=1e-9)
    assert column.settle_time(time, np.ones(6), 0.5, 5.0) == 0.0


def test_dark_error_takes_the_worst_channel_in_either_order(run):
    swapped = dict(run, col0=run["col2"], col2=run["col0"])
    assert figures(swapped)["dark_error_pct_fs"] == pytest.approx(0.07, abs=1e-4)
    # Channel 2 now reads 0.45 mV high in the first frame, more than channel 0 in the second.
    assert figures(hold(run, "col2", 0, 0.90045))["dark_error_pct_fs"] == pytest.approx(0.1, abs=1e-4)


def test_dark_vout_error_keeps_its_sign_and_takes_the_worst_in_either_order(run):
    swapped = dict(run, vout0=run["vout2"], vout2=run["vout0"])
    assert figures(swapped)["dark_vout_error_mv"] == pytest.approx(0.2, abs=1e-4)
    low = dict(run, lone_vout=run["lone_vout"] + 0.0005)
    assert figures(low)["dark_vout_error_mv"] == pytest.approx(-0.5, abs=1e-4)


def test_full_scale_follows_the_lit_channel(run):
    # Half the swing for the same charge halves the full scale and doubles the dark error.
    halved = hold(hold(run, "col3", 1, 0.9 + 0.144), "col3", 0, 0.9 + 0.144)
    result = figures(halved)
    assert result["hg_full_scale_mv"] == pytest.approx(225.0, abs=0.01)
    assert result["dark_error_pct_fs"] == pytest.approx(0.14, abs=1e-4)


# WAKE-UP
def test_first_frame_beyond_the_transfer_limit_moves_the_wakeup_to_the_second(run):
    result = figures(hold(run, "col1", 0, 1.1 + 0.0054))
    assert result["first_frame_error_pct_fs"] == pytest.approx(1.2, abs=1e-4)
    assert result["wakeup_us"] == pytest.approx(68.0 - 3.125, abs=1e-3)


def test_first_frame_inside_the_limit_keeps_the_wakeup(run):
    assert figures(hold(run, "col1", 0, 1.1 + 0.00405))["wakeup_us"] == pytest.approx(12.625, abs=1e-3)


def test_first_frame_error_takes_the_worst_channel_in_either_order(run):
    # Channel 1 is 0.4 % off and channel 3 0.2 %; then channel 3 is made 0.6 % off.
    assert figures(run)["first_frame_error_pct_fs"] == pytest.approx(0.4, abs=1e-4)
    assert figures(hold(run, "col3", 0, 1.188 + 0.0027))["first_frame_error_pct_fs"] == pytest.approx(0.6, abs=1e-4)


def test_gain_bit_that_differs_between_frames_moves_the_wakeup(run):
    run["gain1"] = np.where(run["time"] < FRAME_STARTS[1], 0.0, run["gain1"])
    assert figures(run)["wakeup_us"] == pytest.approx(64.875, abs=1e-3)


# INPUTS THAT MUST FAIL
def test_dark_channel_in_low_gain_fails(run):
    run["gain2"] = run["gain1"]
    with pytest.raises(column.ColumnError):
        figures(run)


def test_no_lit_high_gain_channel_fails(run):
    run["gain3"] = run["gain1"]
    with pytest.raises(column.ColumnError):
        figures(run)


def test_lit_lone_channel_fails(run):
    run["light"] = run["light"] + 0.5
    with pytest.raises(column.ColumnError):
        figures(run)


def test_no_frame_fails(run):
    short = {name: values[run["time"] < 60 * US] for name, values in run.items()}
    with pytest.raises(column.ColumnError):
        figures(short)


# ONE FRAME
# The bench column ends after the first frame; the made-up run is cut before the second sample.
def one_frame(data):
    return {name: values[data["time"] < 100 * US] for name, values in data.items()}


# Channel 3's first frame reads 0.9 mV high, 0.2889 V for 40 fC, so full scale is 0.4514 V.
ONE_FRAME_FULL_SCALE_MV = 288.9 * 62.5 / 40


def test_one_frame_judges_the_dark_channels_against_the_lone_one(run):
    # Channel 0 reads +0.18 mV in the first frame; its second frame is gone.
    result = figures(one_frame(run))
    assert result["hg_full_scale_mv"] == pytest.approx(ONE_FRAME_FULL_SCALE_MV, abs=0.01)
    assert result["dark_error_pct_fs"] == pytest.approx(0.018 / ONE_FRAME_FULL_SCALE_MV * 1e3, abs=1e-5)
    assert result["wakeup_us"] == pytest.approx(12.625, abs=1e-3)
    assert "first_frame_error_pct_fs" not in result


def test_one_frame_takes_the_worst_dark_channel_in_either_order(run):
    # Channel 2 reads 0.27 mV high, above channel 0; then the two are swapped.
    worst = 0.027 / ONE_FRAME_FULL_SCALE_MV * 1e3
    raised = hold(run, "col2", 0, 0.90027)
    assert figures(one_frame(raised))["dark_error_pct_fs"] == pytest.approx(worst, abs=1e-5)
    swapped = dict(raised, col0=raised["col2"], col2=raised["col0"])
    assert figures(one_frame(swapped))["dark_error_pct_fs"] == pytest.approx(worst, abs=1e-5)


def test_one_frame_beyond_the_transfer_limit_fails(run):
    # 5.4 mV is 1.2 % of high-gain full scale, and no later frame can show the wake-up.
    with pytest.raises(column.ColumnError, match="no wake-up time"):
        figures(one_frame(hold(run, "col2", 0, 0.9054)))
    assert figures(one_frame(hold(run, "col2", 0, 0.90405)))["wakeup_us"] == pytest.approx(12.625, abs=1e-3)


def test_one_frame_with_a_wrong_gain_bit_fails(run):
    # Channel 1 integrates 1.5 pC and must read low gain.
    run["gain1"] = np.where(run["time"] < FRAME_STARTS[1], 0.0, run["gain1"])
    with pytest.raises(column.ColumnError, match="no wake-up time"):
        figures(one_frame(run))


def test_charge_near_the_trip_point_fails(run):
    # 1.25 nA for 50 us is the 62.5 fC at which the comparator trips.
    run["light3"] = np.where(run["light3"] > 0, 1.25, 0.0)
    with pytest.raises(column.ColumnError, match="trip point"):
        figures(run)


def test_release_that_never_comes_fails(run):
    run["pd_req"] = np.full_like(run["pd_req"], 1.8)
    with pytest.raises(column.ColumnError):
        figures(run)


def test_missing_vector_fails(run):
    del run["pcas2"]
    with pytest.raises(waves.WaveError):
        figures(run)


def test_command_fails_on_a_garbled_or_missing_file(tmp_path, capsys):
    assert column.main(["column", str(tmp_path)]) == 1
    shutil.copy(CASES / "short_row.txt", tmp_path / "column.txt")
    assert column.main(["column", str(tmp_path)]) == 1
    assert capsys.readouterr().out.count("error: column:") == 2


def test_command_prints_figures(tmp_path, capsys):
    shutil.copy(CASES / "column_run.txt", tmp_path / "column.txt")
    assert column.main(["column", str(tmp_path)]) == 0
    assert "dark_error_pct_fs = 0.07" in capsys.readouterr().out
