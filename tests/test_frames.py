import pytest

from cradig import benches, frames, post, waves
from synthetic import frame_run, mixed_run

UNIT = 125e-15


def lit_col(dark, light_na, error, gain):
    """The column voltage that reads light over 50 us with a relative error, at a gain."""
    return dark + light_na * 1e-9 * 50e-6 * (1 + error) / (UNIT * (32 if gain else 1))


def four_frames(tmp_path, high_error, low_error, gains=(0, 1, 0, 1)):
    starts = [10e-6, 70e-6, 130e-6, 190e-6]
    frames_given = [
        (starts[0], 0.0, 0.80, gains[0]),
        (starts[1], 0.0, 0.76, gains[1]),
        (starts[2], 0.5, lit_col(0.80, 0.5, high_error, 0), gains[2]),
        (starts[3], 20.0, lit_col(0.76, 20.0, low_error, 1), gains[3]),
    ]
    return frame_run(frames_given).write(tmp_path / "frame.txt")


def figures(path):
    data = waves.read(path)
    return frames.frame_figures(frames.find(data, 0.9), [0, 1, 0, 1])


def test_known_errors(tmp_path):
    result = figures(four_frames(tmp_path, 0.01, -0.02))
    assert result["charge_error_hg_pct"] == pytest.approx(1.0, abs=0.01)
    assert result["charge_error_lg_pct"] == pytest.approx(-2.0, abs=0.01)
    assert result["charge_error_pct"] == pytest.approx(2.0, abs=0.01)
    assert result["switch_error_pct"] == pytest.approx(abs(0.98 / 1.01 - 1) * 100, abs=0.01)
    assert result["gain_errors"] == 0


def test_worst_in_both_orders(tmp_path):
    result = figures(four_frames(tmp_path, -0.03, 0.005))
    assert result["charge_error_pct"] == pytest.approx(3.0, abs=0.01)
    result = figures(four_frames(tmp_path, 0.005, -0.03))
    assert result["charge_error_pct"] == pytest.approx(3.0, abs=0.01)


def test_exact_frame_reads_zero(tmp_path):
    result = figures(four_frames(tmp_path, 0.0, 0.0))
    assert result["charge_error_pct"] < 0.01
    assert result["switch_error_pct"] < 0.01


def test_wrong_gain_bit_counts(tmp_path):
    assert figures(four_frames(tmp_path, 0.0, 0.0, gains=(0, 1, 1, 1)))["gain_errors"] == 1
    assert figures(four_frames(tmp_path, 0.0, 0.0, gains=(1, 0, 0, 1)))["gain_errors"] == 2


def test_charge_is_integrated_over_the_window(tmp_path):
    data = waves.read(four_frames(tmp_path, 0.0, 0.0))
    found = frames.find(data, 0.9)
    assert [frame.charge for frame in found] == pytest.approx([0, 0, 25e-15, 1e-12], rel=1e-3, abs=1e-18)
    assert found[2].sample - found[2].start == pytest.approx(50e-6, rel=1e-6)


def test_rising_reset_edge_is_not_a_frame_start(tmp_path):
    # Swap rst for its inverse: the 50 us check must refuse it.
    path = four_frames(tmp_path, 0.0, 0.0)
    data = waves.read(path)
    data["rst"] = 1.8 - data["rst"]
    with pytest.raises(frames.FrameError):
        frames.find(data, 0.9)


def test_missing_vector_fails(tmp_path):
    path = four_frames(tmp_path, 0.0, 0.0)
    data = waves.read(path)
    del data["light"]
    with pytest.raises(waves.WaveError):
        frames.find(data, 0.9)


def test_missing_frame_fails(tmp_path):
    data = waves.read(four_frames(tmp_path, 0.0, 0.0))
    with pytest.raises(frames.FrameError):
        frames.frame_figures(frames.find(data, 0.9)[:3], [0, 1, 0, 1])


def test_post_prints_figures_and_fails_on_garbage(tmp_path, capsys):
    assert post.main(["post", "frame", str(tmp_path / "absent")]) == 1
    assert "error:" in capsys.readouterr().out
    (tmp_path / "frame.txt").write_text("time v(col)\n0 0.1\n1e-6 nonsense\n")
    assert post.main(["post", "frame", str(tmp_path)]) == 1
    assert post.main(["post", "nobench", str(tmp_path)]) == 2


# LOW-NOISE FRAMES
LOWNOISE_STARTS = [226e-6 + index * 54.25e-6 for index in range(6)]


def lownoise_cols(dark_reset, dark_signal, light_na, error, gain, before=0.004):
    """Reset and signal col of a frame that reads light over 47.5 us with a relative error."""
    charge = light_na * 1e-9 * 47.5e-6 * (1 + error)
    reset = dark_reset + before
    return reset, dark_signal + (charge / UNIT + before) / (32 if gain else 1)


def mixed(tmp_path, full_error=0.0, high_error=0.0, low_error=0.0, memory_v=0.0, standard=(0.0, 0.0)):
    dark_reset, dark_signal, switched_reset, switched_signal = 0.79, 0.80, 0.79, 0.76
    full = lownoise_cols(dark_reset, dark_signal, 1.1, full_error, 0)
    high = lownoise_cols(dark_reset, dark_signal, 0.5, high_error, 0)
    low = lownoise_cols(switched_reset, switched_signal, 20.0, low_error, 1, before=0.02)
    frames_given = [
        (LOWNOISE_STARTS[0], 1.1, *full, 0, 0.77, 1.2),
        (LOWNOISE_STARTS[1], 0.0, dark_reset, dark_signal + memory_v, 0, 0.76, 0.7701 + memory_v),
        (LOWNOISE_STARTS[2], 0.0, dark_reset, dark_signal, 0, 0.76, 0.7701),
        (LOWNOISE_STARTS[3], 0.0, switched_reset, switched_signal, 1, 0.76, 0.7601),
        (LOWNOISE_STARTS[4], 0.5, *high, 0, 0.77, 0.95),
        (LOWNOISE_STARTS[5], 20.0, *low, 1, 0.80, 1.0),
    ]
    starts = [10e-6, 62.25e-6, 114.5e-6, 166.75e-6]
    standard_given = [
        (starts[0], 0.0, 0.80, 0),
        (starts[1], 0.0, 0.76, 1),
        (starts[2], 0.5, lit_col(0.80, 0.5, standard[0], 0), 0),
        (starts[3], 20.0, lit_col(0.76, 20.0, standard[1], 1), 1),
    ]
    return mixed_run(standard_given, frames_given).write(tmp_path / "frame.txt")


def mixed_figures(path):
    return benches.frame(waves.read(path))


def test_lownoise_frames_found_with_both_samples(tmp_path):
    found = frames.find(waves.read(mixed(tmp_path)), 0.9, vout_name=benches.VOUT)
    assert [frame.lownoise for frame in found] == [False] * 4 + [True] * 6
    lit = found[8]
    assert lit.sample - lit.reset_sample == pytest.approx(47.5e-6, rel=1e-6)
    assert lit.charge == pytest.approx(0.5e-9 * 47.5e-6, rel=1e-3)
    assert lit.reset_col < lit.col


def test_lownoise_known_errors(tmp_path):
    result = mixed_figures(mixed(tmp_path, full_error=0.005, high_error=-0.01, low_error=0.02))
    assert result["lownoise_full_error_pct"] == pytest.approx(0.5, abs=0.01)
    assert result["lownoise_hg_error_pct"] == pytest.approx(-1.0, abs=0.01)
    assert result["lownoise_lg_error_pct"] == pytest.approx(2.0, abs=0.01)
    assert result["lownoise_charge_pct"] == pytest.approx(2.0, abs=0.01)
    assert result["charge_error_pct"] < 0.01
    assert result["gain_errors"] == 0


def test_lownoise_worst_in_both_orders(tmp_path):
    assert mixed_figures(mixed(tmp_path, high_error=-0.025, low_error=0.004))["lownoise_charge_pct"] == pytest.approx(2.5, abs=0.01)
    assert mixed_figures(mixed(tmp_path, high_error=0.004, low_error=-0.025))["lownoise_charge_pct"] == pytest.approx(2.5, abs=0.01)


def test_lownoise_against_standard(tmp_path):
    result = mixed_figures(mixed(tmp_path, high_error=0.01, low_error=0.0, standard=(-0.01, 0.015)))
    assert result["lownoise_hg_vs_standard_pct"] == pytest.approx((1.01 / 0.99 - 1) * 100, abs=0.01)
    assert result["lownoise_full_vs_standard_pct"] == pytest.approx((1 / 0.99 - 1) * 100, abs=0.01)
    assert result["lownoise_lg_vs_standard_pct"] == pytest.approx((1 / 1.015 - 1) * 100, abs=0.01)
    assert result["lownoise_vs_standard_pct"] == pytest.approx(2.02, abs=0.01)


def test_lownoise_memory_both_signs(tmp_path):
    assert mixed_figures(mixed(tmp_path, memory_v=0.0002))["lownoise_memory_mv"] == pytest.approx(0.2, abs=1e-3)
    assert mixed_figures(mixed(tmp_path, memory_v=-0.0003))["lownoise_memory_mv"] == pytest.approx(0.3, abs=1e-3)
    assert mixed_figures(mixed(tmp_path))["lownoise_memory_mv"] == pytest.approx(0.0, abs=1e-6)


def test_lownoise_wrong_gain_bit_counts(tmp_path):
    path = mixed(tmp_path)
    data = waves.read(path)
    late = LOWNOISE_STARTS[4] + 54e-6
    data["gain"][(data["time"] > late) & (data["time"] < late + 0.2e-6)] = 1.8
    assert benches.frame(data)["gain_errors"] == 1


def test_lownoise_missing_frame_fails(tmp_path):
    data = waves.read(mixed(tmp_path))
    cut = data["time"] < LOWNOISE_STARTS[5]
    with pytest.raises(benches.BenchError):
        benches.frame({name: values[cut] for name, values in data.items()})


def test_lownoise_reading_needs_two_samples(tmp_path):
    found = frames.find(waves.read(mixed(tmp_path)), 0.9)
    with pytest.raises(frames.FrameError):
        frames.lownoise_charge(found[2], found[0], 0)
