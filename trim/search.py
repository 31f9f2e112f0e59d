# ----------------------------------------------------------------------------
# search.py  trim code search on the real-number model
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys

import numpy as np

from measure import model
from measure.edges import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ---------------------------------------------------------------- constants
STEPS        = 30
NODES        = 15
CODES        = 8
CODE_RANGE   = 300
TOLERANCE    = 1.0       # LSB, after the code's median offset is removed

# The player's clock: one conversion a period, its code logged two periods
# later. Period 0 holds the reset release.
CLOCK_PERIOD = 10000.0   # ps
FIRST_CLOCK  = 500.0
FIRST_PERIOD = 1
READ_LAG     = 2

# The start edge follows its clk edge by at least this much, and the sweep
# begins at the shortest interval of the specification's span.
START_LEAD   = 1000.0    # ps
SHORTEST     = 500.0     # ps

LISTS = model.LISTS

TYPICAL = os.path.join(ROOT, "trim", "typical.txt")
COMMAND = "make trim"
BEST_CODE = re.compile(r"^\s*best_code\s*=\s*(\S+)\s*$")


# ---------------------------------------------------------------- parameters
def with_tau_c(parameters, tau_c_lsb):
    """The same parameters with the counter delay of one trim code."""
    changed = dict(parameters)
    changed["tau_c"] = tau_c_lsb * parameters["period"] / STEPS
    return changed


# ---------------------------------------------------------------- sweep
def start_phases(parameters):
    """Strobe phases mid-way between consecutive decision instants, in ps."""
    instants = model.decision_instants(parameters, "start")
    following = np.append(instants[1:], instants[0] + parameters["period"])
    return (instants + following) / 2 % parameters["period"]


def sweep(parameters):
    """Every conversion of one code's sweep as (clk period, start ps, stop
    ps, interval in LSB): each start phase with the interval stepped through
    one ring period in 1 LSB steps."""
    period = parameters["period"]
    lsb = period / STEPS
    first_step = math.ceil(SHORTEST / lsb)
    latency = parameters["start_latency"]
    conversions = []
    for phase in start_phases(parameters):
        for step in range(STEPS):
            index = FIRST_PERIOD + len(conversions)
            earliest = FIRST_CLOCK + index * CLOCK_PERIOD + START_LEAD + latency
            wait = (phase - (earliest - parameters["ring_zero"])) % period
            start = earliest + wait - latency
            interval = first_step + step
            conversions.append((index, start, start + interval * lsb, float(interval)))
    return conversions


def stimulus_text(conversions):
    return "".join(f"{index} {start:.4f} {stop:.4f}\n" for index, start, stop, _ in conversions)


# ---------------------------------------------------------------- capture
def read_capture(path, conversions):
    """Codes of the listed conversions from the player's log, in order.

    Every clk period must be logged once, in order, up to the last code due,
    and every conversion must give a valid code.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    logged = {}
    for number, fields in enumerate(lines):
        if len(fields) != 3 or not all(field.isdigit() for field in fields):
            raise MeasureError(f"{path} line {number + 1} is not 'index code valid'")
        index, code, valid = (int(field) for field in fields)
        if index != number or valid > 1 or code >= CODE_RANGE:
            raise MeasureError(f"{path} line {number + 1} holds period {index}, code {code}, valid {valid}")
        logged[index] = (code, valid)
    codes = []
    for index, *_ in conversions:
        if index + READ_LAG not in logged:
            raise MeasureError(f"{path} ends before the code of period {index}")
        code, valid = logged[index + READ_LAG]
        if not valid:
            raise MeasureError(f"{path}: the conversion in period {index} gave no valid code")
        codes.append(code)
    if not codes:
        raise MeasureError(f"{path}: no conversion to read")
    return np.array(codes, dtype=float)


def step_errors(codes, conversions):
    """Each code less the interval in LSB and less the sweep's median offset."""
    intervals = np.array([interval for *_, interval in conversions])
    if len(codes) != len(intervals):
        raise MeasureError(f"{len(codes)} codes for {len(intervals)} conversions")
    offsets = (codes - intervals + CODE_RANGE / 2) % CODE_RANGE - CODE_RANGE / 2
    return offsets - np.median(offsets)


def code_passes(errors):
    return bool(np.all(np.abs(errors) <= TOLERANCE))


def pass_map(captures, conversions):
    """Pass or fail of each trim code from its capture, in code order."""
    return [code_passes(step_errors(read_capture(path, conversions), conversions)) for path in captures]


# ---------------------------------------------------------------- choice
def passing_runs(passes):
    """(first, last) of every run of consecutive passing codes."""
    runs, first = [], None
    for code, passed in enumerate(list(passes) + [False]):
        if passed and first is None:
            first = code
        elif not passed and first is not None:
            runs.append((first, code - 1))
            first = None
    return runs


def best_code(passes, tau_c):
    """The centre of the widest run of passing codes. Two equally wide runs,
    or the two centres of an even run, go to the smaller tau_c, because the
    upper edge of the window moves with tau and the lower edge does not."""
    if len(passes) != len(tau_c):
        raise MeasureError(f"{len(passes)} pass flags for {len(tau_c)} counter delays")
    runs = passing_runs(passes)
    if not runs:
        raise MeasureError("no trim code passes")
    widest = max(last - first for first, last in runs)
    centres = []
    for first, last in runs:
        if last - first == widest:
            centres += sorted({(first + last) // 2, (first + last + 1) // 2})
    return min(centres, key=lambda code: (tau_c[code], code))


# ---------------------------------------------------------------- model runs
def play(binary, folder, parameters, conversions):
    """Run the sweep through the model in folder; returns the capture's path."""
    os.makedirs(folder, exist_ok=True)
    model.write_parameters(os.path.join(folder, "model.params"), parameters, "model parameters, times in ps")
    with open(os.path.join(folder, "stimulus.txt"), "w") as handle:
        handle.write(stimulus_text(conversions))
    return model.play(binary, folder)


def search(parameters, tau_c, folder):
    """Sweep every trim code through the model. tau_c holds each code's
    counter delay in LSB; the other parameters are shared. Returns the pass
    map, the chosen code and, for each code, its worst step error in LSB and
    the number of failing steps."""
    if len(tau_c) != CODES:
        raise MeasureError(f"{len(tau_c)} counter delays for {CODES} trim codes")
    binary = model.build_player(folder, ROOT)
    conversions = sweep(parameters)
    passes, worst, failing = [], [], []
    for code, delay in enumerate(tau_c):
        capture = play(binary, os.path.join(folder, f"code{code}"), with_tau_c(parameters, delay), conversions)
        errors = step_errors(read_capture(capture, conversions), conversions)
        passes.append(code_passes(errors))
        worst.append(float(errors[np.argmax(np.abs(errors))]))
        failing.append(int(np.count_nonzero(np.abs(errors) > TOLERANCE)))
    return passes, best_code(passes, tau_c), worst, failing


# ---------------------------------------------------------------- trim file
def typical_text(code):
    if not 0 <= code < CODES:
        raise MeasureError(f"trim code {code} lies outside 0 to {CODES - 1}")
    return ("# Typical trim code (trim[2:0]) used by the whole-circuit bench at every corner.\n"
            f"# Generated by '{COMMAND}' from the trim bench's best_code at typical\n"
            "# (signoff sim signoff/ridtdc.toml trim --corner typical). Do not edit.\n"
            f"{code}\n")


def logged_best_code(path):
    """The best_code that the trim bench printed in its run log."""
    try:
        with open(path) as handle:
            found = [BEST_CODE.match(line) for line in handle]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    values = [match.group(1) for match in found if match]
    if len(values) != 1 or not values[0].isdigit():
        raise MeasureError(f"{path} holds {len(values)} best_code lines, not one whole number")
    return int(values[0])


def main():
    parser = argparse.ArgumentParser(description="Write the typical trim code from a trim bench log.")
    parser.add_argument("log", help="run log of the trim bench")
    parser.add_argument("--output", default=TYPICAL)
    arguments = parser.parse_args()
    code = logged_best_code(arguments.log)
    with open(arguments.output, "w") as handle:
        handle.write(typical_text(code))
    print(f"{arguments.output}: trim code {code}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"trim search: {error}")
