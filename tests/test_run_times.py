import importlib.util
import os
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("run_times", Path(__file__).parent.parent / "tools" / "run_times.py")
run_times = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_times)


def touch(path, when):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (when, when))


def deck_run(out, bench, corner, start, seconds):
    folder = out / "spec" / bench / corner
    touch(folder / "run.log.cmd", start)
    touch(folder / "run.sp", start)
    touch(folder / "result.txt", start + seconds)


def test_runs_add_up_for_each_bench(tmp_path):
    out = tmp_path / "cradig"
    deck_run(out, "frame", "tt", 1000, 300)
    deck_run(out, "frame", "slow", 5000, 600)
    touch(out / "spec" / "transfer" / "tt" / "command.log.cmd", 2000)
    touch(out / "spec" / "transfer" / "tt" / "frames" / "probe" / "run.log", 2120)
    found = run_times.gather(out)
    assert sorted(found[("spec", "frame")]) == [300, 600]
    assert found[("spec", "transfer")] == [120]


def test_table_puts_the_most_minutes_first_in_either_order(tmp_path):
    for first, second in ((300, 1200), (1200, 300)):
        out = tmp_path / f"cradig_{first}"
        deck_run(out, "offset", "tt", 1000, first)
        deck_run(out, "ratio", "tt", 1000, second)
        rows = run_times.table([out]).splitlines()
        longer = "offset" if first > second else "ratio"
        assert f"| {longer} |" in rows[2]
        assert rows[-1].endswith("| 2 | 25.0 |")


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(run_times.RunTimeError):
        run_times.gather(tmp_path / "absent")
    (tmp_path / "empty" / "spec").mkdir(parents=True)
    with pytest.raises(run_times.RunTimeError):
        run_times.gather(tmp_path / "empty")
    assert run_times.main(["run_times", str(tmp_path / "absent")]) == 1


def test_run_with_nothing_after_its_command_fails(tmp_path):
    folder = tmp_path / "cradig" / "spec" / "frame" / "tt"
    touch(folder / "run.log.cmd", 1000)
    with pytest.raises(run_times.RunTimeError):
        run_times.run_seconds(folder)
    touch(folder / "run.sp", 900)
    with pytest.raises(run_times.RunTimeError):
        run_times.run_seconds(folder)
    touch(folder / "run.log", 1060)
    assert run_times.run_seconds(folder) == 60
