# ----------------------------------------------------------------------------
# model.py  model parameters, stimulus, player runs and code density
# ----------------------------------------------------------------------------

import os
import subprocess

import numpy as np

from measure.bank import fields_of, tap_instants
from measure.edges import MeasureError, _is_number

NODES = 15
STEPS = 30
RANGE = 300

SINGLE = ("period", "ring_zero", "tau_c", "tau", "start_latency", "stop_latency", "word_delay", "count_shift")
LISTS = ("node_rise", "node_fall", "start_rise_shift", "start_fall_shift", "stop_rise_shift", "stop_fall_shift")
MAPS = ("start_map", "stop_map")

# player clock, as in model_player.sv, in ps
CLOCK_PERIOD = 10000.0
FIRST_CLOCK = 500.0
CLOCK_LEAD = 500.0

# Strobe to word settled, beyond tau. It covers the slowest clock to q of
# the bank and is not a figure of the circuit.
WORD_ALLOWANCE = 300.0

SOURCES = ["rtl/tdc_logic.sv", "model/tdc_model.sv", "benches/model_player.sv"]
INSTANTS = "instants.txt"


# ---------------------------------------------------------------- parameter file
def write_parameters(path, parameters, title):
    """Write a parameter file that tdc_model.sv reads, times in ps."""
    missing = [name for name in SINGLE + LISTS + MAPS if name not in parameters]
    if missing:
        raise MeasureError(f"model parameters lack {', '.join(missing)}")
    lines = [f"# {title}"]
    for name in SINGLE:
        value = float(parameters[name])
        if not np.isfinite(value):
            raise MeasureError(f"model parameter {name} is not finite")
        lines.append(f"{name:<17} {value:.4f}")
    for name in LISTS:
        values = np.asarray(parameters[name], dtype=float)
        if values.shape != (NODES,) or not np.all(np.isfinite(values)):
            raise MeasureError(f"model parameter {name} needs {NODES} finite values")
        lines.append(f"{name:<17} " + " ".join(f"{value:.4f}" for value in values))
    for name in MAPS:
        values = np.asarray(parameters[name])
        if values.shape != (NODES,) or np.any(values != np.round(values)) or np.any(values < 0) \
                or np.any(values >= 2 * NODES):
            raise MeasureError(f"model parameter {name} needs {NODES} comparators, each 0 to {2 * NODES - 1}")
        lines.append(f"{name:<17} " + " ".join(str(int(value)) for value in values))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def ideal_parameters(period, tau_c_lsb=5.0, tau_lsb=12.5, latency=150.0):
    """Equal taps and no comparator shift, in ps."""
    lsb = period / STEPS
    rise = np.array([((18 * stage + 20 * ring) % STEPS) * lsb for ring in range(3) for stage in range(5)])
    zero = np.zeros(NODES)
    return {
        "period": period, "ring_zero": 1000.0, "tau_c": tau_c_lsb * lsb, "tau": tau_lsb * lsb,
        "start_latency": latency, "stop_latency": latency, "word_delay": tau_lsb * lsb + WORD_ALLOWANCE,
        "count_shift": 0.0,
        "node_rise": rise, "node_fall": (rise + 15 * lsb) % period,
        "start_rise_shift": zero, "start_fall_shift": zero, "stop_rise_shift": zero, "stop_fall_shift": zero,
        "start_map": np.arange(NODES), "stop_map": np.arange(NODES),
    }


# ---------------------------------------------------------------- decision instants
def comparator_instants(parameters, half):
    """Where each comparator of a half decides its node's rise and its fall,
    in ps after ring zero, folded into one period."""
    period = parameters["period"]
    rise = np.asarray(parameters["node_rise"]) + np.asarray(parameters[f"{half}_rise_shift"])
    fall = np.asarray(parameters["node_fall"]) + np.asarray(parameters[f"{half}_fall_shift"])
    return rise % period, fall % period


def bit_instants(parameters, half):
    """(high, low): where each word bit of a half goes high and low, through
    the half's map, in ps after ring zero."""
    rise, fall = comparator_instants(parameters, half)
    return tap_instants(rise, fall, parameters[f"{half}_map"])


def decision_instants(parameters, half):
    """The 30 instants of one half at which its comparators decide, after
    ring zero and folded into one period, sorted."""
    return np.sort(np.concatenate(comparator_instants(parameters, half)))


def mid_bin(parameters, half, near_lsb):
    """The middle of the bin of one half that holds a phase, in ps after ring
    zero. A conversion whose strobe falls there is a bin's width from both
    of its edges."""
    period = parameters["period"]
    instants = decision_instants(parameters, half)
    near = (near_lsb * period / STEPS) % period
    edges = np.concatenate([instants, [instants[0] + period]])
    index = np.searchsorted(edges, near, side="right") - 1
    if index < 0:
        return (instants[-1] - period + instants[0]) / 2 % period
    return (edges[index] + edges[index + 1]) / 2 % period


# ---------------------------------------------------------------- stimulus
def conversion_period(index):
    """The player's clk period of conversion index; two periods pass reset."""
    return index + 2


def strobe_after(parameters, earliest, phase):
    """The first instant from earliest on at which the ring is at phase (ps after ring zero)."""
    period = parameters["period"]
    turns = np.ceil((earliest - parameters["ring_zero"] - phase) / period)
    return parameters["ring_zero"] + turns * period + phase


def fixed_phase_stimulus(parameters, half, phase, intervals):
    """(period, start, stop) of each conversion, with the strobe of one half
    held at a ring phase and the interval in ps taken from the list."""
    rows = []
    for index, interval in enumerate(intervals):
        period_index = conversion_period(index)
        earliest_start = FIRST_CLOCK + period_index * CLOCK_PERIOD + CLOCK_LEAD
        if half == "start":
            start = strobe_after(parameters, earliest_start + parameters["start_latency"], phase) \
                - parameters["start_latency"]
        elif half == "stop":
            stop = strobe_after(parameters, earliest_start + interval + parameters["stop_latency"], phase) \
                - parameters["stop_latency"]
            start = stop - interval
        else:
            raise ValueError(f"a half is start or stop, not {half}")
        rows.append((period_index, start, start + interval))
    return rows


def write_stimulus(path, rows):
    with open(path, "w") as handle:
        for period_index, start, stop in rows:
            handle.write(f"{period_index} {start:.4f} {stop:.4f}\n")


# ---------------------------------------------------------------- player
def build_player(folder, root):
    """Compile the model player with Verilator in folder; returns its path."""
    objects = os.path.join(folder, "player_obj")
    command = ["verilator", "--binary", "--timing", "--timescale", "1ps/1fs", "-Wno-fatal", "-Wno-lint",
               "-Wno-style", "-j", "1", "--Mdir", objects, "--top-module", "model_player",
               *[os.path.join(root, source) for source in SOURCES], "-o", "player"]
    # A make above this run must not hand its jobserver to Verilator's make.
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS")}
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "verilator.log"), "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)
    program = os.path.join(objects, "player")
    if result.returncode != 0 or not os.path.exists(program):
        raise MeasureError(f"Verilator did not build the model player; see {folder}/verilator.log")
    return program


def play(program, folder, instants=False):
    """Run the player in a folder that holds model.params and stimulus.txt;
    returns the path of the codes it logs. With instants the model also
    writes where its word bits flip to instants.txt."""
    capture = os.path.join(folder, "codes.txt")
    for name in ("codes.txt", INSTANTS):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    log_path = os.path.join(folder, "player.log")
    arguments = [program] + ([f"+instants={INSTANTS}"] if instants else [])
    with open(log_path, "w") as log:
        result = subprocess.run(arguments, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"the model player failed; see {log_path}")
    return capture


def read_codes(path, periods):
    """(code, valid) of the conversions in the listed clk periods, read two
    periods later from the player's log."""
    table = {}
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if not words:
                    continue
                if len(words) != 3 or not all(word.isdigit() for word in words):
                    raise MeasureError(f"{path} holds a garbled line: {line.strip()!r}")
                table[int(words[0])] = (int(words[1]), int(words[2]))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    readings = []
    for period_index in periods:
        if period_index + 2 not in table:
            raise MeasureError(f"{path} ends before the code of clk period {period_index}")
        code, valid = table[period_index + 2]
        if code >= RANGE or valid > 1:
            raise MeasureError(f"{path} holds code {code} and valid {valid}, out of range")
        readings.append((code, bool(valid)))
    return readings


def read_instants(path):
    """{half: (high, low)} of the model's word bits, in ps after ring zero,
    as the model writes them: half, bit, high and low on each line."""
    table = {}
    for fields in fields_of(path):
        if len(fields) != 4 or fields[0] not in ("start", "stop") or not fields[1].isdigit() \
                or not all(_is_number(word) for word in fields[2:]):
            raise MeasureError(f"{path} holds a garbled line: {' '.join(fields)!r}")
        table[(fields[0], int(fields[1]))] = (float(fields[2]), float(fields[3]))
    found = {}
    for half in ("start", "stop"):
        if any((half, bit) not in table for bit in range(NODES)):
            raise MeasureError(f"{path} lacks a word bit of the {half} half")
        found[half] = tuple(np.array([table[(half, bit)][side] for bit in range(NODES)]) for side in (0, 1))
    return found


def code_errors(readings, intervals, lsb, limit=2.0):
    """Conversions whose code, less the run's median offset, lies more than
    limit LSB from the interval. The offset is the model's own constant,
    which the agreement row judges against the transistors; what is left
    are coherence and encoder errors."""
    codes = np.array([code for code, _ in readings], dtype=float)
    errors = codes - np.asarray(intervals) / lsb
    return int(np.sum(np.abs(errors - np.median(errors)) > limit))


# ---------------------------------------------------------------- code density
def phase_density(codes):
    """DNL and INL of the 30 phase bins of the half that moves, in LSB, from
    the codes of uniformly spread intervals. The lowest and highest codes are
    cut by the span's ends and are left out, and so are the codes beyond the
    last whole period, so every bin is counted the same number of times."""
    codes = np.asarray(codes, dtype=int)
    if codes.size == 0:
        raise MeasureError("no codes to count")
    low, high = int(codes.min()) + 1, int(codes.max()) - 1
    periods = (high - low + 1) // STEPS
    if periods < 1:
        raise MeasureError(f"the codes span {low - 1} to {high + 1}, less than a whole period inside")
    inside = codes[(codes >= low) & (codes < low + periods * STEPS)]
    counts = np.bincount(inside % STEPS, minlength=STEPS)
    bins = (np.arange(STEPS) + low) % STEPS
    counts = counts[bins]
    dnl = counts / counts.mean() - 1.0
    inl = np.cumsum(dnl) - dnl / 2
    return bins, dnl, inl


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to judge")
    return float(values[np.argmax(np.abs(values))])


def parse_number(word, name):
    if not _is_number(word):
        raise MeasureError(f"{name} of {word!r} is not a number")
    return float(word)
