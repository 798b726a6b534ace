#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "cal_engine"
CORNERS = ("slow", "fast")
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

# OpenSTA on the final layout, one scene a corner, slack in seconds
SLACK_TCL = """\
read_db {odb}
define_corners slow fast
read_liberty -corner slow {slow}
read_liberty -corner fast {fast}
read_sdc {sdc}
read_spef {spef}
foreach corner {{slow fast}} {{
  foreach delay {{max min}} {{
    puts "slack $corner $delay [sta::worst_slack_scene [sta::find_scene $corner] $delay]"
  }}
}}
"""


class ReportError(Exception):
    pass


def route_violations(metrics_text):
    try:
        metrics = json.loads(metrics_text)
        value = metrics["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as problem:
        raise ReportError(f"no detailed-route violation count: {problem}") from None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"violation count is not a count: {value!r}")
    return value


def worst_slacks_ns(sta_text):
    slacks = {}
    for line in sta_text.splitlines():
        match = re.fullmatch(r"slack (\w+) (max|min) (\S+)", line.strip())
        if not match:
            continue
        corner, delay, value = match.groups()
        try:
            seconds = float(value)
        except ValueError:
            raise ReportError(f"slack is not a number: {line.strip()}") from None
        if seconds != seconds or abs(seconds) > 1e-6:
            raise ReportError(f"slack out of range: {line.strip()}")
        slacks[corner, delay] = seconds * 1e9
    missing = [f"{corner} {delay}" for corner in CORNERS for delay in ("max", "min")
               if (corner, delay) not in slacks]
    if missing:
        raise ReportError("no slack for " + ", ".join(missing))
    setup = min(slacks[corner, "max"] for corner in CORNERS)
    hold = min(slacks[corner, "min"] for corner in CORNERS)
    return setup, hold


def run(command, log, env=None):
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        raise ReportError(f"{command[0]} exited with {status}, see {log}")


def main():
    flow_home = Path(os.environ["FLOW_HOME"])
    liberty_dir = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    if "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "engine_flow"
    else:
        work = ROOT / "build/engine_flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    env = dict(os.environ, ENGINE_ROOT=str(ROOT), PYTHONDONTWRITEBYTECODE="1")
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT}/flow/config.mk",
         f"WORK_HOME={work}", "NUM_CORES=1",
         f"SLOW_LIB_FILES={liberty_dir / LIBERTY['slow']}",
         f"FAST_LIB_FILES={liberty_dir / LIBERTY['fast']}", "finish"], work / "flow.log", env)

    logs = work / "logs/sky130hd" / DESIGN / "base"
    results = work / "results/sky130hd" / DESIGN / "base"
    try:
        metrics_text = (logs / "5_2_route.json").read_text()
    except OSError as problem:
        raise ReportError(str(problem)) from None
    violations = route_violations(metrics_text)

    script = work / "slack.tcl"
    script.write_text(SLACK_TCL.format(
        odb=results / "6_final.odb", sdc=results / "6_final.sdc", spef=results / "6_final.spef",
        slow=liberty_dir / LIBERTY["slow"], fast=liberty_dir / LIBERTY["fast"]))
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
        work / "slack.log")
    setup, hold = worst_slacks_ns((work / "slack.log").read_text())

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ReportError, KeyError) as problem:
        print(f"engine_flow: {problem}", file=sys.stderr)
        sys.exit(1)
