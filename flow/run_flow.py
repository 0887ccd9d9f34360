#!/usr/bin/env python3
# OpenROAD flow of the calibration logic

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
STAGES = WORK / "{}" / "sky130hd" / "wg_cal" / "base"
NUM_CORES = 2
CORNERS = ("slow", "fast")
STEP = re.compile(r"^Running (\S+)\.tcl, stage (\S+)")
CORNER_LINE = re.compile(r"^(\w+) setup (-?\d+\.\d+) hold (-?\d+\.\d+)$")
ROUTE_LINE = re.compile(r"Number of violations = (\d+)\.")


def fail(message):
    print(f"run_flow: {message}", file=sys.stderr, flush=True)
    sys.exit(2)


def read(path):
    if not path.is_file():
        fail(f"missing report {path.relative_to(ROOT)}")
    return path.read_text()


def run_make(flow_home, target, log):
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env["WG_ROOT"] = str(ROOT)
    command = [
        "make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={WORK}", f"NUM_CORES={NUM_CORES}", target,
    ]
    print(f"make {target}, log in {log.relative_to(ROOT)}", flush=True)
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=WORK, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            out.write(line)
            step = STEP.search(line)
            if step:
                print(f"  {step.group(2)} ({step.group(1)})", flush=True)
        process.wait()
    if process.returncode != 0:
        fail(f"make {target} failed with exit code {process.returncode}, see {log.relative_to(ROOT)}")


def corner_slack(reports):
    slack = {}
    for line in read(reports / "6_corner_slack.rpt").splitlines():
        match = CORNER_LINE.match(line.strip())
        if not match:
            fail(f"cannot read the corner slack line '{line}'")
        slack[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    if sorted(slack) != sorted(CORNERS):
        fail(f"corner slack report has corners {sorted(slack)}, expected {sorted(CORNERS)}")
    return slack


def metric(logs, stage, key):
    path = logs / f"{stage}.json"
    try:
        return float(json.loads(read(path))[key])
    except (KeyError, ValueError, TypeError) as error:
        fail(f"cannot read {key} from {path.relative_to(ROOT)}: {error}")


def route_violations(logs, reports):
    counts = ROUTE_LINE.findall(read(logs / "5_2_route.log"))
    if not counts:
        fail("the detailed router's log gives no violation count")
    violations = int(counts[-1])
    listed = read(reports / "5_route_drc.rpt").count("violation type:")
    if listed != violations:
        fail(f"the router's log gives {violations} violations and its report lists {listed}")
    return violations


def drc_violations(reports):
    text = read(reports / "6_drc_count.rpt").strip()
    if not text.isdigit():
        fail(f"cannot read the DRC count '{text}'")
    return int(text)


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not (flow_home / "Makefile").is_file():
        fail("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")

    # Rebuild everything from the RTL, the gate netlist included
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    started = time.monotonic()
    run_make(flow_home, "finish", WORK / "finish.log")
    run_make(flow_home, "drc", WORK / "drc.log")
    wall = time.monotonic() - started
    children = os.times()
    cpu = children.children_user + children.children_system

    # Read the flow's reports
    reports = Path(str(STAGES).format("reports"))
    logs = Path(str(STAGES).format("logs"))
    slack = corner_slack(reports)
    setup = min(s for s, _ in slack.values())
    hold = min(h for _, h in slack.values())

    # Check the corner report against the flow's own worst slack
    for name, value in (("setup", setup), ("hold", hold)):
        flow_value = metric(logs, "6_report", f"finish__timing__{name}__ws")
        if abs(flow_value - value) > 1e-3:
            fail(f"worst {name} slack {value:.4f} ns over the corners, but the flow's metric is {flow_value:.4f} ns")
    routed = route_violations(logs, reports)
    drc = drc_violations(reports)

    # Exit with 0 once every report is read, so that a miss fails its row and not the run
    met = setup >= 0 and hold >= 0 and routed == 0 and drc == 0
    print(f"flow {'met its timing, routing and DRC' if met else 'FAILED timing, routing or DRC'}")
    for corner in CORNERS:
        print(f"{corner} corner: setup slack {slack[corner][0]:.4f} ns, hold slack {slack[corner][1]:.4f} ns")
    print(f"flow run time {wall / 60:.1f} min wall, {cpu / 60:.1f} min CPU")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slack[corner][0]:.4f}")
        print(f"hold_slack_{corner}_ns = {slack[corner][1]:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {routed}")
    print(f"drc_violations = {drc}", flush=True)


if __name__ == "__main__":
    main()
