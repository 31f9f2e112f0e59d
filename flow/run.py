#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py  harden tdc_logic with the stock flow and time it
# ----------------------------------------------------------------------------

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "constraint.sdc")
CORNER_TCL = os.path.join(ROOT, "flow", "corner.tcl")
WORK = os.path.join(ROOT, "build", "flow")
CORES = 2
CORNERS = ("slow", "fast")


class FlowError(Exception):
    """The flow failed, or a report is missing or unreadable."""


# ---------------------------------------------------------------- flow
def make(*targets, log=None):
    command = ["make", "-C", FLOW_HOME, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"NUM_CORES={CORES}", *targets]

    # Variables given to the project's own make (CORNER among them) would
    # reach the flow through MAKEFLAGS.
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    if log is None:
        done = subprocess.run(command, capture_output=True, text=True, env=env)
        output = done.stdout
    else:
        with open(log, "w") as handle:
            done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
        output = ""
    if done.returncode != 0:
        if log is not None:
            sys.stderr.write("".join(open(log).readlines()[-40:]))
        raise FlowError(f"make {' '.join(targets) or 'all'} exited with {done.returncode}")
    return output


def flow_variables(*names):
    """The flow's own values of some make variables."""
    output = make(*[f"print-{name}" for name in names])
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.split()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow gives no value of {name}")
    return values


def time_corner(openroad, corner, libraries, results):
    """Time the routed design with one corner's Liberty alone loaded."""
    report = os.path.join(WORK, "timing", corner)
    env = dict(os.environ, CORNER_LIB=" ".join(libraries), RESULTS=results, LOGIC_SDC=SDC, REPORT=report)
    with open(report + ".log", "w") as handle:
        done = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", CORNER_TCL],
                              stdout=handle, stderr=subprocess.STDOUT, env=env)
    log = read(report + ".log")
    if done.returncode != 0 or "[ERROR" in log:
        raise FlowError(f"timing at {corner} failed; see {report}.log")
    return report


# ---------------------------------------------------------------- readers
def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from None


def metric(path, name):
    try:
        value = json.loads(read(path))[name]
    except (ValueError, KeyError):
        raise FlowError(f"{path} holds no metric {name}") from None
    if not isinstance(value, (int, float)):
        raise FlowError(f"{path} gives {name} as {value!r}")
    return value


def route_violations(reports, logs):
    """Violations left by the detailed router, from its metric and its report."""
    counted = metric(os.path.join(logs, "5_2_route.json"), "detailedroute__route__drc_errors")
    listed = read(os.path.join(reports, "5_route_drc.rpt")).count("violation type:")
    return max(int(counted), listed)


def worst_slacks(report):
    """(setup, hold) worst slack of one corner's report_worst_slack."""
    text = read(report + ".slack")
    found = {}
    for kind in ("max", "min"):
        values = re.findall(rf"^worst slack {kind} (-?\d+\.\d+)\s*$", text, re.M)
        if len(values) != 1:
            raise FlowError(f"{report}.slack holds no single worst {kind} slack")
        found[kind] = float(values[0])
    return found["max"], found["min"]


def derate_percent(report):
    """Smallest early or late derate, in percent, of the constraints as read."""
    text = read(report + ".sdc")
    derates = {"early": [], "late": []}
    for side, value in re.findall(r"^set_timing_derate\b.*-(early|late)\b.*?(\d+\.\d+)\s*$", text, re.M):
        derates[side].append(float(value))
    if not derates["early"] or not derates["late"]:
        raise FlowError(f"{report}.sdc lacks an early or a late derate")
    return min(100 * (1 - max(derates["early"])), 100 * (min(derates["late"]) - 1))


def constraint_problems(report):
    text = read(report + ".setup").strip()
    if text:
        raise FlowError(f"check_setup at {os.path.basename(report)} reports:\n{text}")


# ---------------------------------------------------------------- main
def main():
    began = time.time()
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(os.path.join(WORK, "timing"))

    names = ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "OPENROAD_EXE", "SLOW_LIB_FILES", "FAST_LIB_FILES")
    variables = flow_variables(*names)
    results, reports, logs = (variables[name][0] for name in names[:3])
    openroad = variables["OPENROAD_EXE"][0]

    make(log=os.path.join(WORK, "make.log"))
    final = os.path.join(logs, "6_report.json")
    if metric(final, "finish__flow__errors__count") != 0:
        raise FlowError(f"{final} counts flow errors")

    figures = {"route_violations": route_violations(reports, logs)}
    for corner in CORNERS:
        report = time_corner(openroad, corner, variables[f"{corner.upper()}_LIB_FILES"], results)
        constraint_problems(report)
        if corner == CORNERS[0]:
            figures["derate_percent"] = derate_percent(report)
        setup, hold = worst_slacks(report)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    figures["cells"] = int(metric(final, "finish__design__instance__count__stdcell"))

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["wall_minutes"] = (time.time() - began) / 60
    figures["cpu_minutes"] = (used.ru_utime + used.ru_stime) / 60

    print(f"route_violations = {figures['route_violations']}")
    print(f"derate_percent = {figures['derate_percent']:.2f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.4f}")
    print(f"cells = {figures['cells']:d}")
    print(f"wall_minutes = {figures['wall_minutes']:.2f}")
    print(f"cpu_minutes = {figures['cpu_minutes']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
