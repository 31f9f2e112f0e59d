# ----------------------------------------------------------------------------
# tdc.py  whole-converter stimulus, timing and code readout
# ----------------------------------------------------------------------------

import os

import numpy as np

from measure import counter
from measure.edges import MeasureError, crossings, value_at

# ---------------------------------------------------------------- stimulus
CLOCK_PERIOD = 10e-9
FIRST_CLOCK  = 0.5e-9
CLOCK_LEAD   = 0.5e-9
READ_DELAY   = 0.3e-9
INTERVALS    = (0.5e-9, 0.8333e-9, 1.1667e-9, 1.5e-9)
CODE_BITS    = 9
CODE_RANGE   = 300
STEPS        = 30
HALF         = 15

# The logic takes sample B below phase 15 and sample A from 15 up, so its
# switch-over points are phases 0 and 15.
SWITCH_PHASES = (0.0, 15.0)

# Where each conversion is aimed: the start or the stop at a CCRO phase in
# LSB. The first two land on the two switch-over points, the others in the
# middle of each half.
TARGETS = (("start", 15.0), ("stop", 0.0), ("start", 7.5), ("start", 22.5))

# A start and stop pair while the logic is still in reset, which times the
# strobes before the first conversion is placed.
CALIBRATION = (3e-9, 3.6e-9)


def conversion_edge(index):
    """The clk edge that opens the period of conversion index. The first
    two edges after reset release the reset and fill the enable mask."""
    return FIRST_CLOCK + (index + 1) * CLOCK_PERIOD


def read_instants(count=len(INTERVALS)):
    """Where code and valid of each conversion are read. The words are
    registered at the clk edge after the conversion and the code at the next
    one."""
    return [conversion_edge(index) + 2 * CLOCK_PERIOD + READ_DELAY for index in range(count)]


def stop_time(count=len(INTERVALS)):
    return read_instants(count)[-1] + 0.1e-9


# ---------------------------------------------------------------- trim
def trim_code(root):
    """The committed typical trim code."""
    path = os.path.join(root, "trim", "typical.txt")
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(lines) != 1 or not lines[0].isdigit() or not 0 <= int(lines[0]) <= 7:
        raise MeasureError(f"{path} must hold one trim code from 0 to 7")
    return int(lines[0])


# ---------------------------------------------------------------- ccro phase
def phase_lsb(reference, period, instant):
    """CCRO phase at an instant, in LSB from 0 to 30, counted from a rise of
    n_r0_s0 at reference."""
    return ((instant - reference) / period % 1.0) * STEPS


def next_at_phase(reference, period, earliest, phase):
    """The first instant from earliest on at which the CCRO is at phase."""
    if not 50e-12 < period < 2e-9:
        raise MeasureError(f"a CCRO period of {period:.4g} s is not plausible")
    offset = ((phase / STEPS - (earliest - reference) / period) % 1.0) * period
    return earliest + offset


def switch_distance(phase):
    """Distance in LSB from a phase to the nearest A/B switch-over point."""
    return min(abs((phase - point + HALF) % STEPS - HALF) for point in SWITCH_PHASES)


def plan_start(reference, period, latencies, earliest, interval, target):
    """Start edge that puts one strobe of a conversion at its target phase.

    latencies are the delays from the start and from the stop source edge to
    the rise of that half's sampler clock.
    """
    side, phase = target
    start_latency, stop_latency = latencies
    if side == "start":
        return next_at_phase(reference, period, earliest + start_latency, phase) - start_latency
    if side == "stop":
        return next_at_phase(reference, period, earliest + interval + stop_latency, phase) - interval - stop_latency
    raise ValueError(f"a target is on the start or the stop, not {side}")


# ---------------------------------------------------------------- strobes
def rises(waves, name, vdd, after=0.0):
    if name not in waves:
        raise MeasureError(f"no waveform of {name}")
    edges = crossings(*waves[name], vdd / 2, 1)
    return edges[edges > after]


def latency(waves, name, vdd, edge):
    """Delay from a source edge to the first rise of a strobe after it."""
    found = rises(waves, name, vdd, edge)
    if not len(found):
        raise MeasureError(f"{name} does not rise after the edge at {edge:.4g} s")
    return found[0] - edge


def strobe_delays(waves, early, late, vdd, period):
    """Delay from every rise of one strobe to the next rise of its delayed
    copy, in LSB."""
    first = rises(waves, early, vdd)
    second = rises(waves, late, vdd)
    if len(first) == 0 or len(first) != len(second):
        raise MeasureError(f"{early} rises {len(first)} times and {late} {len(second)} times")
    delays = second - first
    if np.any(delays <= 0) or np.any(delays > period):
        raise MeasureError(f"{late} does not follow {early} within one CCRO period")
    return delays / period * STEPS


def windows(waves, window, clock, vdd):
    """Width of every gating window, and where its clock rises inside it, as
    (width, open to clock, clock to close) arrays in seconds."""
    opened = rises(waves, window, vdd)
    closed = crossings(*waves[window], vdd / 2, -1)
    clocked = rises(waves, clock, vdd)
    widths, leads, tails = [], [], []
    for begin in opened:
        after = closed[closed > begin]
        inside = clocked[clocked > begin]
        if not len(after) or not len(inside):
            raise MeasureError(f"{window} opened at {begin:.4g} s without closing or clocking")
        widths.append(after[0] - begin)
        leads.append(inside[0] - begin)
        tails.append(after[0] - inside[0])
    if not widths:
        raise MeasureError(f"{window} never opens")
    return np.array(widths), np.array(leads), np.array(tails)


# ---------------------------------------------------------------- counter
def counter_delay_range(waves, vdd, ring_rises, period, after):
    """Earliest and latest counter delay tau_c in LSB over every count bit
    transition after a time, from the counter bench's own measure."""
    changes = counter.bit_changes(waves, vdd, after)
    delays = counter.counter_delays(changes, ring_rises, period / STEPS, counter.WINDOW_CENTRE_LSB)
    every = np.concatenate(list(delays.values()))
    return float(np.min(every)), float(np.max(every))


# ---------------------------------------------------------------- readout
def read_word(waves, names, instant, vdd):
    """The number on the named nodes (most significant first) at one instant."""
    number = 0
    for name in names:
        if name not in waves:
            raise MeasureError(f"no waveform of {name}")
        time, value = waves[name]
        level = value_at(time, value, instant)
        if 0.2 * vdd < level < 0.8 * vdd:
            raise MeasureError(f"{name} is at {level:.3g} V at {instant:.4g} s, neither low nor high")
        number = 2 * number + (level > vdd / 2)
    return number


def read_codes(waves, instants, vdd):
    """(code, valid) of each conversion."""
    code_names = [f"code{bit}" for bit in reversed(range(CODE_BITS))]
    return [(read_word(waves, code_names, instant, vdd), bool(read_word(waves, ["valid"], instant, vdd)))
            for instant in instants]


def period_of(waves, name, vdd, after):
    """Mean period of a node's rising edges after a time, from at least ten periods."""
    edges = rises(waves, name, vdd, after)
    if len(edges) < 11:
        raise MeasureError(f"{name} has {len(edges)} rising edges after {after:.3g} s, too few for a period")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def mean_power(waves, names, vdd, begin, end):
    """Mean power drawn from the named supply sources over a window, in W."""
    total = 0.0
    for name in names:
        time, current = waves[name]
        inside = (time >= begin) & (time <= end)
        if np.count_nonzero(inside) < 10:
            raise MeasureError(f"too few points of {name} between {begin:.3g} and {end:.3g} s")
        span = time[inside][-1] - time[inside][0]
        total += -vdd * np.trapezoid(current[inside], time[inside]) / span
    return total


# ---------------------------------------------------------------- errors
def conversion_errors(readings, intervals, lsb):
    """Error of each code against its interval, in LSB. Every conversion must
    give a valid code, or the run shows nothing."""
    if len(readings) != len(intervals):
        raise MeasureError(f"{len(readings)} codes read for {len(intervals)} intervals")
    missing = [index for index, (_, valid) in enumerate(readings) if not valid]
    if missing:
        raise MeasureError(f"conversions {missing} gave no valid code; {len(readings) - len(missing)} valid of {len(readings)}")
    if lsb <= 0:
        raise MeasureError("the LSB must be positive")
    errors = []
    for (code, _), interval in zip(readings, intervals):
        expected = interval / lsb
        difference = (code - expected + CODE_RANGE / 2) % CODE_RANGE - CODE_RANGE / 2
        errors.append(difference)
    return errors


def worst(errors):
    """The error of largest magnitude, with its sign."""
    if not errors:
        raise MeasureError("no errors to judge")
    return max(errors, key=abs)
