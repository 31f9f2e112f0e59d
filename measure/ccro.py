# ----------------------------------------------------------------------------
# ccro.py  CCRO period, tap spacing, lock and supply power
# ----------------------------------------------------------------------------

import numpy as np

from measure.edges import MeasureError, crossings, read_wrdata

RINGS = 3
STAGES = 5
SLOTS = 2 * RINGS * STAGES

SPACING_LOW = 0.5
SPACING_HIGH = 1.5
PERIODS_AVERAGED = 5
POWER_WINDOW = 5e-9


# ---------------------------------------------------------------- node order
def node_name(ring, stage):
    return f"n_r{ring}_s{stage}"


NODES = [node_name(ring, stage) for ring in range(RINGS) for stage in range(STAGES)]

# wrdata columns of the bench, in its order
WAVES = NODES + ["en", "i_vddo"]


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
    """The bench's wrdata file as (node waves, en, vddo source current)."""
    columns = read_wrdata(path, WAVES)
    enable = columns.pop("en")
    supply = columns.pop("i_vddo")
    return columns, enable, supply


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


def _period_is_good(times, slots, start, end):
    """Whether transitions start..end-1 run through the 30 slots in order.

    The transition at end (the next slot 0) closes the last spacing, and
    every spacing is judged against this period's own LSB.
    """
    if end - start != SLOTS:
        return False
    if np.any(slots[start:end] != np.arange(SLOTS)):
        return False
    lsb = (times[end] - times[start]) / SLOTS
    spacing = np.diff(times[start:end + 1]) / lsb
    return bool(np.all((spacing >= SPACING_LOW) & (spacing <= SPACING_HIGH)))


def _tail_is_good(times, slots, start, lsb):
    """Whether the transitions after the last whole period keep the order."""
    count = len(times) - start
    if np.any(slots[start:] != np.arange(count) % SLOTS):
        return False
    spacing = np.diff(times[start:]) / lsb
    return bool(np.all((spacing >= SPACING_LOW) & (spacing <= SPACING_HIGH)))


# ---------------------------------------------------------------- figures
def measure(waves, enable, supply, vdd, least_periods=PERIODS_AVERAGED + 1):
    """Figures of one run.

    waves holds the 15 node waveforms {name: (time, value)}, enable and supply
    are (time, value) pairs of en and of the vddo source current (negative
    while the source delivers power, as ngspice gives it). The spacings are
    None unless the last period runs in the intended order, and lock_ns is
    None unless that order and the spacing limits hold to the end of the run.
    """
    if not vdd > 0:
        raise MeasureError(f"supply of {vdd} V is not a supply")
    missing = [name for name in NODES if name not in waves]
    if missing:
        raise MeasureError(f"no waveform for {', '.join(missing)}")
    level = vdd / 2

    enable_edges = crossings(*enable, level, 1)
    if len(enable_edges) == 0:
        raise MeasureError("en never rises")
    enable_time = enable_edges[0]
    end_time = min(waves[name][0][-1] for name in NODES)

    times, slots = transitions(waves, level, enable_time)
    starts = np.nonzero(slots == 0)[0]
    if len(starts) < least_periods + 1:
        raise MeasureError(f"only {len(starts)} rising edges of n_r0_s0 after en")

    # period from the last whole periods
    recent = times[starts[-PERIODS_AVERAGED - 1:]]
    period = (recent[-1] - recent[0]) / PERIODS_AVERAGED
    lsb = period / SLOTS

    # Spacing is only defined over a period in the intended order. In any other
    # order the differences of slot times are not tap spacings, so none is given.
    first, last = starts[-2], starts[-1]
    spacing = None
    if last - first == SLOTS and np.all(slots[first:last] == np.arange(SLOTS)):
        spacing = np.diff(times[first:last + 1]) / ((times[last] - times[first]) / SLOTS)

    # lock: first period from which every later transition is in order
    good = [_period_is_good(times, slots, starts[p], starts[p + 1]) for p in range(len(starts) - 1)]
    tail_lsb = (times[starts[-1]] - times[starts[-2]]) / SLOTS
    locked_from = None
    if _tail_is_good(times, slots, starts[-1], tail_lsb):
        for p in range(len(good) - 1, -1, -1):
            if not good[p]:
                break
            locked_from = p
    if locked_from is not None and len(good) - locked_from < least_periods:
        locked_from = None
    lock = None if locked_from is None else times[starts[locked_from]] - enable_time

    # supply over the last few nanoseconds
    supply_time, supply_current = supply
    window = supply_time >= end_time - POWER_WINDOW
    if np.count_nonzero(window) < 2 or supply_time[0] > end_time - POWER_WINDOW:
        raise MeasureError("supply current does not cover the power window")
    span = supply_time[window][-1] - supply_time[window][0]
    current = -np.trapezoid(supply_current[window], supply_time[window]) / span
    if not current > 0:
        raise MeasureError(f"vddo delivers {current * 1e3:.4g} mA, not a supply current")

    return {
        "period_ps": period * 1e12,
        "lsb_ps": lsb * 1e12,
        "spacing_min_lsb": None if spacing is None else float(np.min(spacing)),
        "spacing_max_lsb": None if spacing is None else float(np.max(spacing)),
        "lock_ns": None if lock is None else lock * 1e9,
        "run_ns": (end_time - enable_time) * 1e9,
        "ivddo_ma": current * 1e3,
        "ccro_power_mw": current * vdd * 1e3,
    }
