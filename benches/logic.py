#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py  self-checking logic bench and reset test
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import logic                          # noqa: E402
from measure.edges import MeasureError             # noqa: E402
from measure.logic import CODE_RANGE, clock_edge   # noqa: E402

SOURCES = ["model/tdc_model.sv", "rtl/tdc_logic.sv"]
BENCHES = {"logic_bench": "benches/logic_bench.sv", "logic_reset": "benches/logic_reset.sv"}

# Strobe positions just below and just above the switch-over points of
# the encoder, phases 0 and 15, and partners in the middle of each half.
# Both ends near a switch-over read through the same encoder path, whose
# errors would cancel, so each is also paired with a mid-half end.
SWITCH_PHASES = (29.8, 0.2, 14.8, 15.2)
MIDDLE_PHASES = (7.5, 22.5)
SHORTEST_LSB  = 500.0 / logic.LSB_PS
LONGEST_LSB   = 1500.0 / logic.LSB_PS


# ---------------------------------------------------------------- cases
def code_sweep(plan):
    """Every code once, from a mid-bin start at every position. A start
    high in the count wraps the stop through 300."""
    for code in range(CODE_RANGE):
        plan.conversion("code_sweep", (137 * code + 11) % CODE_RANGE, 0.5, code)


def switch_over(plan):
    """Start and stop on both sides of phases 0 and 15, or one of them there
    and the other mid-half, with every interval of 0.5 to 1.5 ns between
    them, walking through the counter states."""
    turn = 0
    for start in SWITCH_PHASES + MIDDLE_PHASES:
        for stop in SWITCH_PHASES + MIDDLE_PHASES:
            if start in MIDDLE_PHASES and stop in MIDDLE_PHASES:
                continue
            interval = (stop - start) % logic.STEPS
            while interval <= LONGEST_LSB:
                if interval >= SHORTEST_LSB:
                    position = logic.STEPS * (turn % logic.COUNTS) + int(start)
                    plan.conversion("switch_over", position, start % 1.0, interval)
                    turn += 3
                interval += logic.STEPS


def bad_edges(plan):
    for name in ("missing_start", "missing_stop", "doubled_stop", "doubled_start"):
        plan.ordinary(name, 2)
        plan.ordinary(name)
        period = plan.periods[-1]
        if name == "missing_start":
            period.starts = []
        elif name == "missing_stop":
            period.stops = []
        elif name == "doubled_stop":
            period.stops.append(period.stops[0] + 600.0)
        else:
            period.starts.append(period.starts[0] + 300.0)
        plan.ordinary(name, 2)


def enable_cases(plan):
    # en low for three periods, then en toggled low across one clk edge
    plan.ordinary("enable_low")
    plan.set_enable(clock_edge(plan.next_index) + 7000.0, 0)
    plan.set_enable(clock_edge(plan.next_index + 3) + 7000.0, 1)
    plan.ordinary("enable_low", 7)

    plan.ordinary("enable_toggled")
    plan.set_enable(clock_edge(plan.next_index) + 9000.0, 0)
    plan.set_enable(clock_edge(plan.next_index + 1) + 1000.0, 1)
    plan.ordinary("enable_toggled", 5)

    # en rising 20 ps before a clk edge, and 20 ps after one
    plan.ordinary("enable_rise_before_edge")
    plan.set_enable(clock_edge(plan.next_index) + 7000.0, 0)
    plan.set_enable(clock_edge(plan.next_index + 2) - 20.0, 1)
    plan.ordinary("enable_rise_before_edge", 5)

    plan.ordinary("enable_rise_after_edge")
    plan.set_enable(clock_edge(plan.next_index) + 7000.0, 0)
    plan.set_enable(clock_edge(plan.next_index + 2) + 20.0, 1)
    plan.ordinary("enable_rise_after_edge", 6)


def reset_mid_run(plan):
    plan.ordinary("reset_mid_run")
    plan.set_reset(clock_edge(plan.next_index) + 7000.0, 0)
    plan.set_reset(clock_edge(plan.next_index + 2) + 4000.0, 1)
    plan.ordinary("reset_mid_run", 6)


def build_plan():
    plan = logic.Plan()
    plan.ordinary("power_up", 3)
    bad_edges(plan)
    enable_cases(plan)
    reset_mid_run(plan)
    switch_over(plan)
    code_sweep(plan)
    plan.check()
    return plan


def wraps(period):
    """True when the count passes 9 to 0 between start and stop."""
    start, stop = (logic.strobe_position(edges[0]) // CODE_RANGE for edges in (period.starts, period.stops))
    return start != stop


# ---------------------------------------------------------------- simulation
def run(command, folder, log_name):
    """Run a tool in folder, keep its output in a log, and fail on a
    non-zero exit or a fatal message."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise MeasureError(f"{command[0]} did not run: {error}") from None
    output = result.stdout + result.stderr
    with open(os.path.join(folder, log_name), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or re.search(r"^\s*(FATAL|ERROR)", output, re.MULTILINE | re.IGNORECASE):
        raise MeasureError(f"{' '.join(command)} failed (exit {result.returncode}):\n{output[-3000:]}")
    return output


def compile_bench(folder, top):
    sources = [os.path.join(ROOT, name) for name in [BENCHES[top], *SOURCES]]
    image = f"{top}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", image, *sources], folder, f"{top}.compile.log")
    return image


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise MeasureError("SIGNOFF_DIR is not set to a folder")
    for name in [*BENCHES.values(), *SOURCES]:
        if not os.path.isfile(os.path.join(ROOT, name)):
            raise MeasureError(f"missing source {name}")

    plan = build_plan()
    with open(os.path.join(folder, "ideal.params"), "w") as handle:
        handle.write(logic.parameter_text())
    with open(os.path.join(folder, "stimulus.txt"), "w") as handle:
        handle.write(plan.stimulus_text())

    # self-checking bench
    expected = plan.reads()
    run(["vvp", "-n", compile_bench(folder, "logic_bench")], folder, "logic_bench.log")
    observed = logic.read_outputs(os.path.join(folder, "outputs.txt"), len(expected))
    cases = logic.judge(expected, observed)

    sweep = [row for row in expected if row[1] == "code_sweep" and row[2]]
    if sorted(code for *_, code in sweep) != list(range(CODE_RANGE)):
        raise MeasureError("the code sweep does not expect every code once")
    wrapped = sum(wraps(period) for period in plan.periods if period.case == "code_sweep")

    for case in cases:
        verdict = "pass" if case.wrong == 0 else "FAIL"
        worst = f", worst code error {logic.worst(case.errors):+d} LSB" if case.errors else ""
        print(f"case {case.name}: {verdict}, {case.wrong} of {case.reads} reads wrong, "
              f"{case.valid_reads} valid{worst}")
    misses = [case.name for case in cases if case.wrong]
    print(f"code sweep: codes 0 to {CODE_RANGE - 1}, {wrapped} of them wrapped through {CODE_RANGE}")
    print(f"missed cases: {' '.join(misses) if misses else 'none'}")
    print(f"cases = {len(cases)}")
    print(f"reads = {len(expected)}")
    print(f"failures = {sum(case.wrong for case in cases)}")

    # reset test
    output = run(["vvp", "-n", compile_bench(folder, "logic_reset")], folder, "logic_reset.log")
    for line in output.splitlines():
        if line.startswith("unknown output"):
            print(line)
    checked = logic.read_figure(output, "reset_checked_edges")
    unknown = logic.read_figure(output, "reset_unknown_outputs")
    if checked == 0:
        raise MeasureError("the reset test checked no clk edge")
    print(f"reset_checked_edges = {checked}")
    print(f"reset_unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        sys.exit(f"logic bench: {error}")
