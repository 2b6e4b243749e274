import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import runner

FLOW = runner.ROOT / "flow"
CONFIG = FLOW / "config.mk"
PLATFORM = "sky130hd"
DESIGN = "cradig_seq"
MINUTES = 25


class FlowError(Exception):
    """A flow step that failed, or a report that is missing or can't be read."""


# READERS
def corner_libraries(config, pdk_root):
    """{corner: Liberty file} from the CORNERS and *_LIB_FILES lines of the flow's config.mk."""
    values = dict(re.findall(r"^export\s+(\w+)\s*[:?]?=\s*(.*?)\s*$", config, re.M))
    if "CORNERS" not in values:
        raise FlowError("config.mk sets no CORNERS")
    found = {}
    for corner in values["CORNERS"].split():
        key = f"{corner.upper()}_LIB_FILES"
        if key not in values:
            raise FlowError(f"config.mk lists corner {corner} but sets no {key}")
        files = values[key].replace("$(PDK_ROOT)", str(pdk_root)).split()
        if len(files) != 1 or "$" in files[0]:
            raise FlowError(f"{key} must name one Liberty file with no variable but PDK_ROOT: {values[key]}")
        found[corner] = Path(files[0])
    if set(found) != {"slow", "fast"}:
        raise FlowError(f"the flow's corners are {sorted(found)}, not slow and fast")
    return found


def drc_violations(report):
    """Violations listed in a detailed-route DRC report; every line must be one of its three kinds."""
    count, open_entry = 0, False
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        if re.fullmatch(r"violation type: \S.*", line):
            if open_entry:
                raise FlowError(f"DRC report line {number}: a violation without its bbox")
            count += 1
            open_entry = True
        elif re.fullmatch(r"\s+srcs:.*", line) and open_entry:
            continue
        elif re.fullmatch(r"\s+bbox = \(.*\) - \(.*\) on Layer \S+", line) and open_entry:
            open_entry = False
        else:
            raise FlowError(f"DRC report line {number} is not understood: {line.strip()[:80]}")
    if open_entry:
        raise FlowError("the DRC report ends inside a violation")
    return count


def route_log_violations(log):
    """The detailed router's last count of violations."""
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not found:
        raise FlowError("the route log reports no count of violations")
    return int(found[-1])


def one_value(log, pattern, what):
    found = re.findall(pattern, log, re.M)
    if len(found) != 1:
        raise FlowError(f"{len(found)} lines of {what} in the timing log, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"{what} '{found[0]}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is {found[0]}: no path was timed")
    return value


def timing(log):
    """Setup and hold worst slack, ns, and the open nets, from one corner's timing log."""
    if re.search(r"^\[ERROR|^Error", log, re.M):
        raise FlowError("the OpenSTA run reports an error")
    loose = re.search(r"^Warning: There (?:is|are) \d+ .*$", log, re.M)
    if loose:
        raise FlowError(f"the OpenSTA run is not fully constrained: {loose[0]}")
    return {
        "setup": one_value(log, r"^worst slack max (\S+)$", "setup slack"),
        "hold": one_value(log, r"^worst slack min (\S+)$", "hold slack"),
        "unrouted": int(one_value(log, r"^unrouted_nets = (\S+)$", "open nets")),
    }


def worst(slacks):
    return min(slacks["setup"], slacks["hold"])


# RUNS
def run(command, folder, log, env=None, minutes=MINUTES):
    try:
        done = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} ran over {minutes} minutes") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise FlowError(f"{' '.join(command[:3])} exited with {done.returncode}: {' | '.join(tail)}")
    return log.read_text()


def settings():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        flow_home = Path(os.environ["FLOW_HOME"])
        pdk_root = Path(os.environ["PDK_ROOT"])
    except KeyError as missing:
        raise FlowError(f"{missing.args[0]} is not set") from None
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD flow at {flow_home}")
    return folder, flow_home, pdk_root


def main():
    folder, flow_home, pdk_root = settings()
    libraries = corner_libraries(CONFIG.read_text(), pdk_root)
    cores = min(len(os.sched_getaffinity(0)), 2)
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)

    # FLOW
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
         f"NUM_CORES={cores}", "finish"], folder, folder / "flow.log")
    results = work / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")

    # ROUTING
    report = work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"
    route_log = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log"
    for path in (report, route_log):
        if not path.is_file():
            raise FlowError(f"the flow wrote no {path.name}")
    violations = drc_violations(report.read_text())
    if violations != route_log_violations(route_log.read_text()):
        raise FlowError(f"the DRC report lists {violations} violations and the route log another count")

    # TIMING
    # One OpenSTA run a corner, with that corner's Liberty alone, on the final layout and its extraction.
    found = {}
    for corner, liberty in libraries.items():
        env = dict(os.environ, CRADIG_RESULTS=str(results), CRADIG_LIBERTY=str(liberty),
                   CRADIG_SDC=str(FLOW / "cradig_seq.sdc"))
        log = run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "slack.tcl")],
                  folder, folder / f"timing_{corner}.log", env=env, minutes=5)
        found[corner] = timing(log)

    unrouted = max(slacks["unrouted"] for slacks in found.values())
    print(f"drc_violations = {violations}")
    print(f"unrouted_nets = {unrouted}")
    for corner, slacks in found.items():
        print(f"setup_slack_{corner}_ns = {slacks['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks['hold']:.4f}")
    print(f"route_violations = {violations + unrouted}")
    print(f"worst_slack_slow_ns = {worst(found['slow']):.4f}")
    print(f"worst_slack_fast_ns = {worst(found['fast']):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"error: flow: {error}")
        sys.exit(1)
