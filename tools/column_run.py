"""Runs the two-frame column bench at one corner with signoff sim and writes its figures to a document."""

import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/column.toml"
BENCH = "column_long"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
CORNERS = {
    "tt": "tt, 1.8 V, 25 C",
    "slow": "ss, 1.7 V, -40 C, high R and C",
    "fast": "ff, 1.9 V, 85 C, low R and C",
}


def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown"


def revision():
    """The commit that a run is made on, noting a tree with changes."""
    changed = " with changes not yet committed" if git("status", "--porcelain") else ""
    return git("rev-parse", "--short", "HEAD") + changed


def run(corner, out):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--out", out]
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return command, done, wall, usage.ru_utime + usage.ru_stime


def write(path, corner, command, out, wall, cpu, commit):
    post = out / "spec" / BENCH / corner / "post.log"
    if not post.is_file():
        raise SystemExit(f"error: the run left no {post}; see {out}")
    printed = post.read_text().splitlines()
    figures = [FIGURE.match(line) for line in printed]
    if not any(figures) or any(line.startswith("error:") for line in printed):
        raise SystemExit(f"error: the column measurement failed: {' '.join(printed)[:200]}")
    target = f" (`make column-{corner}`)"
    lines = [
        f"# Column at {corner}", "",
        "The bench column_long runs eight channels on one bias and one co-simulated sequencer from power-down,"
        " beside a lone dark channel with its own bias, supply and references, for two frames after the wake-up count.", "",
        f"Figures are from the schematic of the bias, OTA, loads and S/H with the extracted core, at the {corner} corner"
        f" ({CORNERS.get(corner, corner)}). They were made by `{' '.join(command)}`{target} on commit"
        f" {commit}, in {wall / 60:.1f} minutes of wall time and {cpu / 60:.1f} CPU-minutes.", "",
        "A held sample is the mean of col over the four clk cycles before it is read, 2 us after smp falls."
        " Settle times run from pd falling, which releases nb and pb, to the last time that the node's mean over one"
        " clk cycle leaves 1 mV of its value where the first frame starts.", "",
        "The bench has no rows. The rows column_dark_error and column_wakeup are judged in CI on the bench column,"
        " which stops after the first frame.", "",
        "## Figures", "", "| Figure | Value |", "|---|---|",
    ]
    lines += [f"| {match[1]} | {match[2]} |" for match in figures if match]
    lines += ["", "## Channels", ""]
    lines += [f"- {line}" for line, match in zip(printed, figures) if not match and line.strip()]
    path.write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) != 4:
        print("usage: python3 tools/column_run.py CORNER OUT DOC", file=sys.stderr)
        return 2
    corner, out, doc = argv[1], argv[2], ROOT / argv[3]
    commit = revision()
    command, done, wall, cpu = run(corner, out)
    print(done.stdout + done.stderr, end="")
    write(doc, corner, command, ROOT / out, wall, cpu, commit)
    print(f"wrote {doc.relative_to(ROOT)}: {wall / 60:.1f} minutes of wall time, {cpu / 60:.1f} CPU-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
