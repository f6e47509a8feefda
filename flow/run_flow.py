#!/usr/bin/env python3
import json
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
WORK = ROOT / "build" / "flow"
STAGES = "sky130hd/ebeseg_ctrl/base"


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def metrics(name):
    path = WORK / "logs" / STAGES / f"{name}.json"
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")


def number(table, key):
    value = table.get(key)
    if not isinstance(value, (int, float)) or value < 0:
        fail(f"no value under {key}")
    return value


def routing_violations():
    # the metric and the router's own report must agree, as a parse can miss either
    counted = int(number(metrics("5_2_route"), "detailedroute__route__drc_errors"))
    report = WORK / "reports" / STAGES / "5_route_drc.rpt"
    if not report.exists():
        fail(f"no routing report {report}")
    listed = report.read_text().count("violation type:")
    if counted != listed:
        fail(f"{counted} routing violations in the metrics, {listed} in {report}")
    return counted


def run_flow():
    # a stale stage would be reused by make, so every run starts empty
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    command = ["make", "-C", os.environ["FLOW_HOME"],
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}",
               "NUM_CORES=1"]  # one thread, as for every run on the shared machine
    start = time.monotonic()
    with open(WORK / "make.log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    minutes = (time.monotonic() - start) / 60
    if status != 0:
        print("".join((WORK / "make.log").read_text().splitlines(True)[-40:]))
        fail(f"make stopped with status {status} after {minutes:.1f} min (log in {WORK / 'make.log'})")
    print(f"flow finished in {minutes:.1f} min")


def final_timing():
    results = WORK / "results" / STAGES
    env = dict(os.environ, RESULTS_DIR=str(results), SDC_FILE=str(FLOW / "constraint.sdc"))
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "final_timing.tcl")]
    run = subprocess.run(command, env=env, capture_output=True, text=True)
    (WORK / "final_timing.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"final timing stopped with status {run.returncode} (log in {WORK / 'final_timing.log'})")

    slacks = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "slack":
            slacks[(words[1], words[2])] = float(words[3])
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            value = slacks.get((corner, check))
            # OpenSTA reports a huge slack where no path is timed
            if value is None or not math.isfinite(value) or abs(value) > 1e3:
                fail(f"no {check} slack at the {corner} corner")
    return slacks


def main():
    if not (ROOT / "rtl" / "ebeseg_ctrl.sv").exists():
        fail("rtl/ebeseg_ctrl.sv is missing")
    run_flow()
    slacks = final_timing()

    drc = routing_violations()
    antenna = int(number(metrics("5_2_route"), "detailedroute__antenna__violating__pins"))

    final = metrics("6_report")
    cells = int(number(final, "finish__design__instance__count__stdcell"))
    taps = int(number(final, "finish__design__instance__count__class:tap_cell"))
    area = number(final, "finish__design__instance__area__stdcell")
    core = number(final, "finish__design__core__area")

    print(f"cells {cells} ({taps} of them taps), cell area {area:.0f} um2, core {core:.0f} um2")
    print(f"routing violations {drc}, antenna violations {antenna}")
    for corner in ("slow", "fast"):
        print(f"{corner}: setup {slacks[(corner, 'setup')]:.3f} ns, "
              f"hold {slacks[(corner, 'hold')]:.3f} ns")

    # signoff adds the bench's name to each figure
    for corner in ("slow", "fast"):
        print(f"setup_slack_ns = {slacks[(corner, 'setup')]:.4f}")
    for corner in ("slow", "fast"):
        print(f"hold_slack_ns = {slacks[(corner, 'hold')]:.4f}")
    print(f"violations = {drc + antenna}")


if __name__ == "__main__":
    main()
