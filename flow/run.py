#!/usr/bin/env python3
"""Stock OpenROAD flow of aegcsa_sequencer on sky130hd, and its figures.

Run from anywhere as `python3 flow/run.py`. Every figure is printed as "name = value".
A failed step, a missing report or line, or a value that can't be read raises FlowError,
and then nothing is printed on stdout.
"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
# signoff gives each run a folder of its own; run by hand, the flow works in build/flow
WORK = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
DESIGN = "aegcsa_sequencer"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CORES = 2

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack\s+\((MET|VIOLATED)\)\s*$")
VIOLATIONS = re.compile(r"Number of violations\s*=\s*(\d+)\.?\s*$")
ANTENNA = re.compile(r"\bANT-000([12])\]\s+Found\s+(\d+)\s+(net|pin) violations\.?\s*$")


class FlowError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    return path.read_text(errors="replace")


# report readers

def worst_slack(path):
    """Worst slack in ns over every path of one report_checks report."""
    slacks = []
    for number, line in enumerate(read_text(path).split("\n"), 1):
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise FlowError(f"{path}:{number}: unreadable slack line {line.strip()!r}")
        value = float(match.group(1))
        violated = match.group(2) == "VIOLATED"

        # a violation smaller than the printed digits reads as -0.0000, which compares as zero
        if violated != (value < 0):
            raise FlowError(f"{path}:{number}: slack {value} disagrees with {match.group(2)}")
        slacks.append(value)
    if not slacks:
        raise FlowError(f"{path}: no timed path")
    return min(slacks)


def flow_metric(path, key):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if key not in metrics:
        raise FlowError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} is not a number: {value!r}")
    return float(value)


def route_violations(path):
    """Routing violations left by the detailed router: its last count."""
    text = read_text(path)
    if "DRT-0198" not in text:
        raise FlowError(f"{path}: detailed routing never completed")
    counts = []
    for number, line in enumerate(text.split("\n"), 1):
        if "Number of violations" not in line:
            continue
        match = VIOLATIONS.search(line)
        if not match:
            raise FlowError(f"{path}:{number}: unreadable count {line.strip()!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise FlowError(f"{path}: no count of violations")
    return counts[-1]


def antenna_violations(path):
    """Violating nets plus violating pins of the last antenna check."""
    last = {}
    for number, line in enumerate(read_text(path).split("\n"), 1):
        if "ANT-0001" not in line and "ANT-0002" not in line:
            continue
        match = ANTENNA.search(line)
        if not match or (match.group(1), match.group(3)) not in (("1", "pin"), ("2", "net")):
            raise FlowError(f"{path}:{number}: unreadable antenna line {line.strip()!r}")
        last[match.group(3)] = int(match.group(2))
    missing = {"net", "pin"} - set(last)
    if missing:
        raise FlowError(f"{path}: no antenna count of {' or '.join(sorted(missing))} violations")
    return last["net"] + last["pin"]


def figures(logs, sta):
    """The bench's figures from a finished run's folders."""
    setup = [flow_metric(logs / "6_report.json", "finish__timing__setup__ws")]
    hold = [flow_metric(logs / "6_report.json", "finish__timing__hold__ws")]
    for corner in CORNERS:
        setup.append(worst_slack(sta / f"{corner}_max.rpt"))
        hold.append(worst_slack(sta / f"{corner}_min.rpt"))

    check = read_text(sta / "check_setup.rpt").strip()
    if check:
        raise FlowError(f"{sta / 'check_setup.rpt'}: timing set-up is incomplete: {check.splitlines()[0]}")

    route_log = logs / "5_2_route.log"
    return [
        ("setup_slack_ns", min(setup)),
        ("hold_slack_ns", min(hold)),
        ("drc_violations", route_violations(route_log)),
        ("antenna_violations", antenna_violations(route_log)),
    ]


# flow

def run(command, log, env=None):
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                    env=env, cwd=WORK)
        except OSError as error:
            raise FlowError(f"{command[0]} can't run: {error}") from None
    if result.returncode != 0:
        tail = read_text(log).split("\n")[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"{command[0]} exited with {result.returncode}, log in {log}")


def make_command(*targets):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    return ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
            f"NUM_CORES={CORES}", *targets]


def flow_variables(names):
    log = WORK / "variables.log"
    run(make_command("-s", *(f"print-{name}" for name in names)), log)
    values = {}
    for line in read_text(log).split("\n"):
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow's configuration gives no {name}")
    return values


def main():
    # every run starts clean, so a stale stage never stands in for a new one
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    sta = WORK / "sta"
    sta.mkdir()

    run(make_command(), WORK / "flow.log")

    env = dict(os.environ)
    env.update(flow_variables(["SLOW_LIB_FILES", "FAST_LIB_FILES"]))
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    env["RESULTS_DIR"] = str(results)
    env["STA_DIR"] = str(sta)
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(STA_SCRIPT)], sta / "sta.log", env)

    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    for name, value in figures(logs, sta):
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
