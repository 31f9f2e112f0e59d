# ----------------------------------------------------------------------------
# counter.py  counter clock edge, counter delay and Johnson states
# ----------------------------------------------------------------------------

import numpy as np

from measure.edges import MeasureError, crossings, value_at

# ---------------------------------------------------------------- constants
WAVES = ["vdd", "en", "ring", "cnt_clk",
         "count0", "count1", "count2", "count3", "count4",
         "i_mux", "i_counter"]
BITS = ["count0", "count1", "count2", "count3", "count4"]

# count4 down to count0, from the cleared state
JOHNSON = ["00000", "00001", "00011", "00111", "01111",
           "11111", "11110", "11100", "11000", "10000"]

STEPS_PER_PERIOD = 30
LOCK_NS = 5.0
WINDOW_CENTRE_LSB = 6.0

# A bit closer to mid-rail than this, as a share of vdd, has no valid level.
LEVEL_MARGIN = 0.2

# Periods after lock may differ from their mean by this share at most.
PERIOD_TOLERANCE = 0.05


# ---------------------------------------------------------------- helpers
def supply(waves):
    vdd = float(np.median(waves["vdd"][1]))
    if not 0.5 < vdd < 2.0:
        raise MeasureError(f"supply of {vdd:.3g} V is not a plausible vdd")
    return vdd


def enable_time(waves, vdd):
    time, value = waves["en"]
    rises = crossings(time, value, vdd / 2, 1)
    if len(rises) != 1:
        raise MeasureError(f"en rises {len(rises)} times, not once")
    return rises[0]


def ring_period(rises):
    """Mean period of the reference node, checked for lock."""
    if len(rises) < 3:
        raise MeasureError("fewer than three CCRO periods after lock")
    periods = np.diff(rises)
    mean = float(np.mean(periods))
    if np.max(np.abs(periods - mean)) > PERIOD_TOLERANCE * mean:
        raise MeasureError("the CCRO period is not steady after lock")
    return mean


def wrap_lsb(value, centre):
    """Fold a delay in LSB into the period centred on centre."""
    half = STEPS_PER_PERIOD / 2
    return (value - centre + half) % STEPS_PER_PERIOD + centre - half


# ---------------------------------------------------------------- clock edge
def edge_times(time, value, vdd, start):
    """10-90% rise and fall times of every full edge after start."""
    low, mid, high = 0.1 * vdd, 0.5 * vdd, 0.9 * vdd
    edges = []
    for direction, first, last in ((1, low, high), (-1, high, low)):
        begins = crossings(time, value, first, direction)
        ends = crossings(time, value, last, direction)
        for centre in crossings(time, value, mid, direction):
            before = begins[begins <= centre]
            after = ends[ends >= centre]
            if centre < start or not len(before) or not len(after):
                continue
            edges.append(after[0] - before[-1])
    if not edges:
        raise MeasureError("cnt_clk has no full edge after lock")
    return np.array(edges)


# ---------------------------------------------------------------- counter delay
def counter_delays(waves, vdd, ring_rises, lsb, start, centre):
    """Every count bit crossing after start, as a delay after the last
    rise of the reference node, in LSB folded about centre."""
    delays = {}
    for bit in BITS:
        time, value = waves[bit]
        found = []
        for instant in crossings(time, value, vdd / 2, 0):
            earlier = ring_rises[ring_rises <= instant]
            if instant < start or not len(earlier):
                continue
            found.append(wrap_lsb((instant - earlier[-1]) / lsb, centre))
        if not found:
            raise MeasureError(f"{bit} does not switch after lock")
        delays[bit] = np.array(found)
    return delays


def worst_delay(delays, centre):
    """The delay farthest from the centre of the safe window."""
    every = np.concatenate(list(delays.values()))
    return float(every[np.argmax(np.abs(every - centre))])


# ---------------------------------------------------------------- states
def successor(state):
    return JOHNSON[(JOHNSON.index(state) + 1) % len(JOHNSON)]


def read_state(waves, vdd, instant):
    """The count word at one instant, or None if a bit is near mid-rail."""
    word = ""
    for bit in reversed(BITS):
        level = value_at(*waves[bit], instant)
        if abs(level - vdd / 2) < LEVEL_MARGIN * vdd:
            return None
        word += "1" if level > vdd / 2 else "0"
    return word


def states_in_order(waves, vdd, instants):
    """Consecutive correct Johnson states read at instants, one a period.

    A state counts when it is a Johnson state, follows the one before, and
    every bit crossed mid-rail exactly as often as the step requires, so a
    glitch or a repeated or skipped state ends the run.
    """
    previous = read_state(waves, vdd, instants[0])
    if previous not in JOHNSON:
        return 0
    count = 1
    for begin, end in zip(instants[:-1], instants[1:]):
        state = read_state(waves, vdd, end)
        if state is None or state not in JOHNSON or state != successor(previous):
            break
        for index, bit in enumerate(reversed(BITS)):
            time, value = waves[bit]
            hits = crossings(time, value, vdd / 2, 0)
            switched = np.count_nonzero((hits > begin) & (hits <= end))
            if switched != int(state[index] != previous[index]):
                return count
        count += 1
        previous = state
    return count


# ---------------------------------------------------------------- power
def mean_power(waves, name, vdd, start):
    time, current = waves[name]
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"{name} has no samples after lock")
    average = np.trapezoid(current[keep], time[keep]) / (time[keep][-1] - time[keep][0])
    return -average * vdd


# ---------------------------------------------------------------- bench
def measure(waves, lock_ns=LOCK_NS, centre=WINDOW_CENTRE_LSB):
    """Figures of the counter bench from its waveforms."""
    missing = [name for name in WAVES if name not in waves]
    if missing:
        raise MeasureError(f"waveforms missing: {', '.join(missing)}")
    vdd = supply(waves)
    start = enable_time(waves, vdd) + lock_ns * 1e-9
    end = waves["ring"][0][-1]
    if start >= end:
        raise MeasureError("the run ends before the CCRO has locked")

    ring_rises = crossings(*waves["ring"], vdd / 2, 1)
    ring_rises = ring_rises[ring_rises >= start]
    period = ring_period(ring_rises)
    lsb = period / STEPS_PER_PERIOD

    edges = edge_times(*waves["cnt_clk"], vdd, start)
    delays = counter_delays(waves, vdd, ring_rises, lsb, start, centre)
    every = np.concatenate(list(delays.values()))

    # read each state half a period away from the bits' own transitions
    offset = (float(np.median(every)) + STEPS_PER_PERIOD / 2) * lsb
    instants = ring_rises + offset
    instants = instants[instants < end]

    return {
        "cnt_clk_edge_ps": float(np.max(edges)) * 1e12,
        "cnt_clk_edge_t": float(np.max(edges)) / period,
        "tau_c_lsb": worst_delay(delays, centre),
        "tau_c_min_lsb": float(np.min(every)),
        "tau_c_max_lsb": float(np.max(every)),
        "lsb_ps": lsb * 1e12,
        "states_in_order": states_in_order(waves, vdd, instants),
        "mux_power_uw": mean_power(waves, "i_mux", vdd, start) * 1e6,
        "counter_power_uw": mean_power(waves, "i_counter", vdd, start) * 1e6,
    }
