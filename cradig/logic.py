import os
import re
import subprocess
import sys
from pathlib import Path

from . import runner

RTL = runner.ROOT / "rtl" / "cradig_seq.sv"
BENCH = runner.ROOT / "tests" / "logic"
SHOWN = 20                                       # report lines echoed from each log

TESTS = {
    # figure: (top, sources, activity line, least activity)
    "failures": ("cradig_seq_tb", [BENCH / "cradig_seq_tb.sv", BENCH / "cradig_channel_model.sv", RTL],
                 r"cycles checked (\d+), frames judged (\d+), low-noise frames judged (\d+)", (15000, 60, 30)),
    "reset_unknowns": ("cradig_seq_reset_tb", [BENCH / "cradig_seq_reset_tb.sv", RTL],
                       r"looks (\d+)", (2000,)),
}


class LogicError(Exception):
    """A testbench that did not build, did not run or printed no verdict."""


def count(log, name):
    """The one 'name = N' line of a testbench's log, as a count."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise LogicError(f"{len(found)} lines '{name} = N' in the log, not one")
    if not re.fullmatch(r"\d+", found[0]):
        raise LogicError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def activity(log, pattern, least):
    """Counts of work that a testbench reports having done, each at least its floor."""
    found = re.search(pattern, log)
    if not found:
        raise LogicError(f"the log reports no activity ('{pattern}')")
    done = [int(value) for value in found.groups()]
    if any(value < floor for value, floor in zip(done, least)):
        raise LogicError(f"the testbench did too little: {found[0]}, needs at least {least}")
    return done


def finished(log):
    if not re.search(r"\$finish called", log):
        raise LogicError("the simulation ended without $finish")


def run(folder, top, sources):
    """Compile with iverilog and run vvp in folder; the simulation's log."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + [str(path) for path in sources],
                           cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.build.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0 or not image.is_file():
        raise LogicError(f"iverilog failed on {top}: {(built.stdout + built.stderr).strip()[-400:]}")
    done = subprocess.run(["vvp", "-n", image.name], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / f"{top}.log").write_text(log)
    if done.returncode != 0:
        raise LogicError(f"vvp exited with {done.returncode} on {top}")
    return log


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise LogicError("the command runs under signoff, which sets SIGNOFF_DIR")
    folder = Path(os.environ["SIGNOFF_DIR"])
    figures = {}
    for name, (top, sources, pattern, least) in TESTS.items():
        log = run(folder, top, sources)
        finished(log)
        activity(log, pattern, least)
        for line in [line for line in log.splitlines() if " FAIL " in line or " UNKNOWN " in line][:SHOWN]:
            print(line.strip())
        figures[name] = count(log, name)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LogicError, subprocess.TimeoutExpired) as error:
        print(f"error: logic: {error}")
        sys.exit(1)
