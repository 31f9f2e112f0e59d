# ----------------------------------------------------------------------------
# counter.py  counter clock edge, counter delay and Johnson states
# ----------------------------------------------------------------------------

import numpy as np

from measure.edges import MeasureError, crossings, value_at

# ---------------------------------------------------------------- constants
BITS = ["count0", "count1", "count2", "count3", "count4"]
TRIM = ["trim0", "trim1", "trim2"]
NODES = [f"node{code}" for code in range(8)]
WAVES = ["vdd", "en", "ring", "cnt_clk", *BITS, "i_mux", "i_counter", *TRIM, *NODES]

# count4 down to count0, from the cleared state
JOHNSON = ["00000", "00001", "00011", "00111", "01111",
           "11111", "11110", "11100", "11000", "10000"]

STEPS_PER_PERIOD = 30
LOCK_NS = 3.0
WINDOW_CENTRE_LSB = 6.0

# A bit or trim pin closer to mid-rail than this, as a share of vdd, has no
# valid level.
LEVEL_MARGIN = 0.2

# Periods after lock may differ from their mean by this share at most.
PERIOD_TOLERANCE = 0.05

# cnt_clk rises on this edge of the selected node (-1 falling, +1 rising).
NODE_EDGE = -1

# The cleared state is read this long before en rises.
RESET_READ_NS = 0.1

# Node-to-count delays of one run may spread this far at most. A wider
# spread means that a count edge was paired with the wrong node edge.
PAIRING_SPREAD_LSB = 10.0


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


def trim_code(waves, vdd):
    """The trim code from the levels of the three trim pins at the end."""
    code = 0
    for bit, name in enumerate(TRIM):
        level = float(waves[name][1][-1])
        if abs(level - vdd / 2) < LEVEL_MARGIN * vdd:
            raise MeasureError(f"{name} sits at {level:.3g} V, neither low nor high")
        code += (level > vdd / 2) << bit
    return code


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


def duty_cycle(time, value, vdd, start, period):
    """Mean share of the period that the clock spends above mid-rail."""
    rises = crossings(time, value, vdd / 2, 1)
    falls = crossings(time, value, vdd / 2, -1)
    highs = []
    for rise in rises[rises >= start]:
        after = falls[falls > rise]
        if len(after):
            highs.append(after[0] - rise)
    if not highs:
        raise MeasureError("cnt_clk has no whole high phase after lock")
    return float(np.mean(highs)) / period


# ---------------------------------------------------------------- counter delay
def bit_changes(waves, vdd, start):
    """Every count bit crossing of mid-rail after start, per bit."""
    changes = {}
    for bit in BITS:
        found = crossings(*waves[bit], vdd / 2, 0)
        found = found[found >= start]
        if not len(found):
            raise MeasureError(f"{bit} does not switch after lock")
        changes[bit] = found
    return changes


def counter_delays(changes, ring_rises, lsb, centre):
    """Every count bit change as a delay after the last rise of the
    reference node, in LSB folded about centre."""
    delays = {}
    for bit, instants in changes.items():
        found = []
        for instant in instants:
            earlier = ring_rises[ring_rises <= instant]
            if len(earlier):
                found.append(wrap_lsb((instant - earlier[-1]) / lsb, centre))
        if not found:
            raise MeasureError(f"{bit} switches before the first reference rise")
        delays[bit] = np.array(found)
    return delays


def worst_delay(delays, centre):
    """The delay farthest from the centre of the safe window."""
    every = np.concatenate(list(delays.values()))
    return float(every[np.argmax(np.abs(every - centre))])


def node_to_count(changes, node, clock, vdd, enable, lsb):
    """Delays from the selected node to the count bits, in LSB.

    The path inverts, so cnt_clk rises on the selected node's fall and the
    two sit at opposite levels while en is low. From en on, the n-th fall of
    the node makes the n-th rise of cnt_clk, so edges are paired by their
    count and a path longer than a period still reads whole. Each bit change
    belongs to the last cnt_clk rise before it.
    """
    alike = (value_at(*node, enable) > vdd / 2) == (value_at(*clock, enable) > vdd / 2)
    if alike != (NODE_EDGE == 1):
        raise MeasureError("cnt_clk and the selected node sit at the wrong levels at en, so edges cannot be paired")
    node_edges = crossings(*node, vdd / 2, NODE_EDGE)
    node_edges = node_edges[node_edges > enable]
    clock_rises = crossings(*clock, vdd / 2, 1)
    clock_rises = clock_rises[clock_rises > enable]
    if not len(clock_rises) or len(clock_rises) > len(node_edges):
        raise MeasureError("cnt_clk rises do not pair with the selected node's edges")
    delays = []
    for instants in changes.values():
        for instant in instants:
            index = np.count_nonzero(clock_rises < instant) - 1
            if index < 0:
                raise MeasureError("a count bit changes before cnt_clk has risen")
            delays.append((instant - node_edges[index]) / lsb)
    delays = np.array(delays)
    if np.min(delays) <= 0 or np.ptp(delays) > PAIRING_SPREAD_LSB:
        raise MeasureError("count changes do not pair with the selected node's edges")
    return delays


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


def cleared(waves, vdd, enable):
    """1 if the count word reads 00000 just before en rises, else 0."""
    return int(read_state(waves, vdd, enable - RESET_READ_NS * 1e-9) == JOHNSON[0])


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
    code = trim_code(waves, vdd)
    enable = enable_time(waves, vdd)
    start = enable + lock_ns * 1e-9
    end = waves["ring"][0][-1]
    if start >= end:
        raise MeasureError("the run ends before the CCRO has locked")

    ring_rises = crossings(*waves["ring"], vdd / 2, 1)
    ring_rises = ring_rises[ring_rises >= start]
    period = ring_period(ring_rises)
    lsb = period / STEPS_PER_PERIOD

    edges = edge_times(*waves["cnt_clk"], vdd, start)
    changes = bit_changes(waves, vdd, start)
    delays = counter_delays(changes, ring_rises, lsb, centre)
    every = np.concatenate(list(delays.values()))
    paths = node_to_count(changes, waves[NODES[code]], waves["cnt_clk"], vdd, enable, lsb)

    # read each state half a period away from the bits' own transitions
    offset = (float(np.median(every)) + STEPS_PER_PERIOD / 2) * lsb
    instants = ring_rises + offset
    instants = instants[instants < end]

    mux = mean_power(waves, "i_mux", vdd, start)
    counter = mean_power(waves, "i_counter", vdd, start)
    return {
        "trim_code": code,
        "lsb_ps": lsb * 1e12,
        "cnt_clk_edge_ps": float(np.max(edges)) * 1e12,
        "cnt_clk_edge_t": float(np.max(edges)) / period,
        "cnt_clk_duty": duty_cycle(*waves["cnt_clk"], vdd, start, period),
        "tau_c_lsb": worst_delay(delays, centre),
        "tau_c_min_lsb": float(np.min(every)),
        "tau_c_max_lsb": float(np.max(every)),
        "node_to_count_min_lsb": float(np.min(paths)),
        "node_to_count_max_lsb": float(np.max(paths)),
        "states_in_order": states_in_order(waves, vdd, instants),
        "cleared_before_enable": cleared(waves, vdd, enable),
        "mux_power_uw": mux * 1e6,
        "counter_power_uw": counter * 1e6,
        "counter_path_power_uw": (mux + counter) * 1e6,
    }
