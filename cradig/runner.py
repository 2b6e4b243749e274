"""Runs ngspice decks that a command bench writes, one folder and one thread a run."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|unable to open", re.I | re.M)


class RunError(Exception):
    """A simulation that failed or left no result."""


def settings():
    """The corner that signoff hands a command bench, as paths and numbers."""
    try:
        return {
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "corner": os.environ["SIGNOFF_CORNER"],
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as missing:
        raise RunError(f"the command runs under signoff, which sets {missing.args[0]}") from None


def run(folder, deck, result):
    """Write deck in folder, run ngspice there and return the path of the result file it must write."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.spice").write_text(deck)
    out = folder / result
    out.unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "run.spice"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        found = ERROR.search(log)
        raise RunError(f"ngspice failed in {folder}: {found[0].strip() if found else f'exit code {done.returncode}'}")
    if not out.is_file():
        raise RunError(f"ngspice wrote no {result} in {folder}")
    return out


def run_all(jobs, workers=None):
    """Run (folder, deck, result) jobs, CRADIG_JOBS at a time; any failure raises after all have ended.

    signoff gives a command bench one core, so its decks run one after another unless CRADIG_JOBS
    asks for more.
    """
    workers = workers or int(os.environ.get("CRADIG_JOBS", "1"))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, *job) for job in jobs]
        errors = [future.exception() for future in futures if future.exception()]
    if errors:
        raise errors[0]
    return [future.result() for future in futures]
