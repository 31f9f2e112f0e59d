# ----------------------------------------------------------------------------
# ccro.py  CCRO period, tap spacing, lock and supply power
# ----------------------------------------------------------------------------

import numpy as np

from measure.edges import MeasureError, crossings, read_wrdata

RINGS = 3
STAGES = 5
SLOTS = 2 * RINGS * STAGES

PERIODS_AVERAGED = 5
POWER_WINDOW = 5e-9
SETTLED_LSB = 0.05

# The decision level must hold this still, in volts, over the power window.
LEVEL_RIPPLE = 0.01


# ---------------------------------------------------------------- node order
def node_name(ring, stage):
    return f"n_r{ring}_s{stage}"


NODES = [node_name(ring, stage) for ring in range(RINGS) for stage in range(STAGES)]

# wrdata columns of the bench, in its order
WAVES = NODES + ["en", "vref", "i_vddo"]


def phase_index(ring, stage):
    """Node (ring, stage) rises 2k LSB after n_r0_s0 in the intended mode."""
    return (9 * stage + 10 * ring) % 15


def slot(ring, stage, direction):
    """Place of one transition in the intended order, 0 to 29.

    Rising edges take the even slots and falling edges, 15 LSB later, the odd
    ones, so every slot belongs to exactly one node and direction.
    """
    rise = 2 * phase_index(ring, stage)
    return rise if direction > 0 else (rise + 15) % SLOTS


# ---------------------------------------------------------------- bench file
def read(path):
    """The bench's wrdata file as (node waves, en, decision level, vddo current)."""
    columns = read_wrdata(path, WAVES)
    enable = columns.pop("en")
    reference = columns.pop("vref")
    supply = columns.pop("i_vddo")
    return columns, enable, reference, supply


# ---------------------------------------------------------------- levels
def window(wave, end_time, name):
    """The part of a (time, value) wave inside the last POWER_WINDOW before end_time."""
    time, value = wave
    inside = time >= end_time - POWER_WINDOW
    if np.count_nonzero(inside) < 2 or time[0] > end_time - POWER_WINDOW:
        raise MeasureError(f"{name} does not cover the last {POWER_WINDOW * 1e9:g} ns")
    return time[inside], value[inside]


def decision_level(reference, end_time, vdd):
    """Settled value of the sampler reference, checked for ripple and range."""
    _, value = window(reference, end_time, "vref")
    if np.ptp(value) > LEVEL_RIPPLE:
        raise MeasureError(f"vref moves by {np.ptp(value) * 1e3:.3g} mV, it has not settled")
    level = float(np.mean(value))
    if not 0.1 * vdd < level < 0.9 * vdd:
        raise MeasureError(f"vref of {level:.4g} V lies outside the swing")
    return level


# ---------------------------------------------------------------- transitions
def transitions(waves, level, after):
    """All node transitions later than after, as time-sorted arrays (time, slot)."""
    times, slots = [], []
    for ring in range(RINGS):
        for stage in range(STAGES):
            name = node_name(ring, stage)
            if name not in waves:
                raise MeasureError(f"no waveform for {name}")
            time, value = waves[name]
            for direction in (1, -1):
                edges = crossings(time, value, level, direction)
                edges = edges[edges > after]
                times.append(edges)
                slots.append(np.full(len(edges), slot(ring, stage, direction)))
    times = np.concatenate(times)
    slots = np.concatenate(slots)
    order = np.argsort(times, kind="stable")
    return times[order], slots[order]


def period_spacing(times, slots, start, end):
    """Spacings in LSB of the period from transition start to end, or None.

    The transition at end (the next slot 0) closes the last spacing, and
    every spacing is taken in this period's own LSB. A period out of the
    intended order has no tap spacing, so it gives None.
    """
    if end - start != SLOTS or not np.array_equal(slots[start:end], np.arange(SLOTS)):
        return None
    lsb = (times[end] - times[start]) / SLOTS
    return np.diff(times[start:end + 1]) / lsb


def tail_is_settled(times, slots, start, lsb, settled):
    """Whether the transitions after the last whole period keep its order and spacing."""
    count = len(times) - start
    if not np.array_equal(slots[start:], np.arange(count) % SLOTS):
        return False
    spacing = np.diff(times[start:]) / lsb
    return bool(np.all(np.abs(spacing - settled[:count - 1]) <= SETTLED_LSB))


def lock_period(times, slots, starts, least_periods):
    """Index of the first period from which the ring stays locked, or None.

    Locked means the intended order held to the end of the run, with every
    spacing within SETTLED_LSB of its value in the last whole period. The
    spacing limits play no part here.
    """
    periods = len(starts) - 1
    settled = period_spacing(times, slots, starts[-2], starts[-1])
    if settled is None:
        return None
    tail_lsb = (times[starts[-1]] - times[starts[-2]]) / SLOTS
    if not tail_is_settled(times, slots, starts[-1], tail_lsb, settled):
        return None
    first = None
    for period in range(periods - 1, -1, -1):
        spacing = period_spacing(times, slots, starts[period], starts[period + 1])
        if spacing is None or np.max(np.abs(spacing - settled)) > SETTLED_LSB:
            break
        first = period
    if first is None or periods - first < least_periods:
        return None
    return first


# ---------------------------------------------------------------- figures
def measure(waves, enable, reference, supply, vdd, least_periods=PERIODS_AVERAGED + 1):
    """Figures of one run.

    waves holds the 15 node waveforms {name: (time, value)}. enable, reference
    and supply are (time, value) pairs of en, of the samplers' decision level
    and of the vddo source current (negative while the source delivers power,
    as ngspice gives it). Node edges are taken at the settled decision level.
    The spacings are None unless the last period runs in the intended order,
    and lock_ns is None unless the ring is locked to the end of the run.
    """
    if not vdd > 0:
        raise MeasureError(f"supply of {vdd} V is not a supply")
    missing = [name for name in NODES if name not in waves]
    if missing:
        raise MeasureError(f"no waveform for {', '.join(missing)}")
    end_time = min(waves[name][0][-1] for name in NODES)

    enable_edges = crossings(*enable, vdd / 2, 1)
    if len(enable_edges) == 0:
        raise MeasureError("en never rises")
    enable_time = enable_edges[0]
    level = decision_level(reference, end_time, vdd)

    times, slots = transitions(waves, level, enable_time)
    starts = np.nonzero(slots == 0)[0]
    if len(starts) < least_periods + 1:
        raise MeasureError(f"only {len(starts)} rising edges of n_r0_s0 after en")

    # period from the last whole periods
    recent = times[starts[-PERIODS_AVERAGED - 1:]]
    period = (recent[-1] - recent[0]) / PERIODS_AVERAGED
    lsb = period / SLOTS

    spacing = period_spacing(times, slots, starts[-2], starts[-1])
    locked_from = lock_period(times, slots, starts, least_periods)
    lock = None if locked_from is None else times[starts[locked_from]] - enable_time

    # supply over the last few nanoseconds
    supply_time, supply_current = window(supply, end_time, "the supply current")
    span = supply_time[-1] - supply_time[0]
    current = -np.trapezoid(supply_current, supply_time) / span
    if not current > 0:
        raise MeasureError(f"vddo delivers {current * 1e3:.4g} mA, not a supply current")

    return {
        "period_ps": period * 1e12,
        "lsb_ps": lsb * 1e12,
        "spacing_min_lsb": None if spacing is None else float(np.min(spacing)),
        "spacing_max_lsb": None if spacing is None else float(np.max(spacing)),
        "spacing_sigma_lsb": None if spacing is None else float(np.std(spacing)),
        "lock_ns": None if lock is None else lock * 1e9,
        "run_ns": (end_time - enable_time) * 1e9,
        "level_v": level,
        "ivddo_ma": current * 1e3,
        "ccro_power_mw": current * vdd * 1e3,
    }
