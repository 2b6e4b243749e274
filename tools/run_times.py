#!/usr/bin/env python3
"""Minutes of each bench's runs in the output folders of `signoff run`.

    python3 tools/run_times.py OUT_FOLDER [OUT_FOLDER ...]

OUT_FOLDER is a configuration's output folder, such as build/signoff/cradig. Every folder that
holds a command file (run.log.cmd or command.log.cmd) is one run: it starts when its command
file is written and ends with the last file written below it. Each ngspice run is
single-threaded, so a run's wall time stands for its CPU time while no core is shared.
"""

import sys
from collections import defaultdict
from pathlib import Path

COMMANDS = ("run.log.cmd", "command.log.cmd")


class RunTimeError(Exception):
    """An output folder that holds no runs, or a run that can't be timed."""


def run_seconds(folder):
    """Wall time of the run in folder, from its command file to the last file below it."""
    starts = [(folder / name).stat().st_mtime for name in COMMANDS if (folder / name).is_file()]
    if not starts:
        raise RunTimeError(f"{folder} holds no command file")
    ends = [path.stat().st_mtime for path in folder.rglob("*")
            if path.is_file() and not path.is_symlink() and path.name not in COMMANDS]
    if not ends:
        raise RunTimeError(f"{folder} holds nothing but its command")
    seconds = max(ends) - min(starts)
    if seconds < 0:
        raise RunTimeError(f"{folder}: every file is older than the run's command")
    return seconds


def bench_of(run, out):
    """(group, bench) of a run: the group is the folder below out (spec, faults), the bench the one below that."""
    parts = run.relative_to(out).parts
    if len(parts) < 2:
        raise RunTimeError(f"{run} is not a bench's run folder")
    return parts[0], parts[1]


def gather(out):
    """{(group, bench): [seconds of each run]} for one output folder."""
    out = Path(out)
    if not out.is_dir():
        raise RunTimeError(f"{out} is missing")
    runs = sorted({path.parent for name in COMMANDS for path in out.rglob(name)})
    runs = [run for run in runs if not any(other != run and other in run.parents for other in runs)]
    if not runs:
        raise RunTimeError(f"{out} holds no runs")
    found = defaultdict(list)
    for run in runs:
        found[bench_of(run, out)].append(run_seconds(run))
    return found


def table(outs):
    """Markdown rows of runs and minutes for each bench, most minutes first, and the total."""
    rows, total = [], 0.0
    for out in outs:
        for (group, bench), seconds in gather(out).items():
            rows.append((Path(out).name, group, bench, len(seconds), sum(seconds) / 60))
            total += sum(seconds) / 60
    rows.sort(key=lambda row: -row[4])
    lines = ["| Configuration | Group | Bench | Runs | Minutes |", "|---|---|---|---|---|"]
    lines += [f"| {config} | {group} | {bench} | {runs} | {minutes:.1f} |" for config, group, bench, runs, minutes in rows]
    lines.append(f"| all | | | {sum(row[3] for row in rows)} | {total:.1f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    try:
        print(table(argv[1:]))
    except RunTimeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
