# ----------------------------------------------------------------------------
# tdc.py  whole-converter stimulus and code readout
# ----------------------------------------------------------------------------

import numpy as np

from measure.edges import MeasureError, crossings, value_at

# ---------------------------------------------------------------- stimulus
CLOCK_PERIOD = 10e-9
FIRST_CLOCK  = 5e-9
FIRST_START  = 16e-9
INTERVALS    = (0.5e-9, 0.8333e-9, 1.1667e-9, 1.5e-9)
CODE_BITS    = 9
CODE_RANGE   = 300


def start_times(period, count=len(INTERVALS), first=FIRST_START, spacing=CLOCK_PERIOD):
    """Start edges one clk period apart, each moved later by less than one
    CCRO period so that start i falls i quarter periods after start 0 in the
    CCRO's phase."""
    if not 50e-12 < period < 2e-9:
        raise MeasureError(f"a CCRO period of {period:.4g} s is not plausible")
    times = []
    for index in range(count):
        nominal = first + index * spacing
        drift = (nominal - first) % period
        times.append(nominal + (index * period / 4 - drift) % period)
    return times


def read_instants(starts):
    """Where code and valid of each conversion are read. The words are
    registered at the first clk edge after the conversion and the code at the
    next one, so each is read 2 ns after that second edge."""
    instants = []
    for start in starts:
        edge_before = FIRST_CLOCK + np.floor((start - FIRST_CLOCK) / CLOCK_PERIOD) * CLOCK_PERIOD
        instants.append(edge_before + 2 * CLOCK_PERIOD + 2e-9)
    return instants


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
    time, value = waves[name]
    edges = crossings(time, value, vdd / 2, 1)
    edges = edges[edges > after]
    if len(edges) < 11:
        raise MeasureError(f"{name} has {len(edges)} rising edges after {after:.3g} s, too few for a period")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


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
