# ----------------------------------------------------------------------------
# sampler.py  decision instants, clk to q and power of a tap comparator
# ----------------------------------------------------------------------------

import numpy as np

from measure.edges import MeasureError, crossings, read_wrdata

# ---------------------------------------------------------------- constants
SLOTS = 30
RATE = 100e6

# Units of the whole bank.
TAPS = 30
COUNTERS = 20

# wrdata columns of the bench's two decks, in their order
RING_WAVES = ["d", "vref", "clk", "q", "sense_a", "sense_b", "ring1", "i_taps", "out_a", "out_b"]
STROBE_WAVES = ["clk", "q", "i_taps", "i_counter", "cap_in", "i_cap"]

# An event whose clk edge lies closer than this share of the period to a
# crossing of d searches the decision instant; one farther off sees a
# settled d and times clk to q.
NEAR = 0.2

# q must sit this close to a rail, as a share of vdd, where it is read. The
# latch counts as resolved once one output is that close to ground while the
# other stands above RESOLVED of vdd; the weak restoring pmos brings the
# losing output back to the rail only later.
RAIL = 0.1
RESOLVED = 0.5

# Bracket of the decision instant that counts as found.
RESOLUTION = 0.2e-12

# A strobe that leaves the latch undecided for the bench's whole settle time
# sat at the decision instant: at slow_cold both outputs can rest near
# mid-rail, where the cross-coupled pairs carry almost no current. Its clk
# edge is matched to an event within this distance.
UNDECIDED_MATCH = 1e-12

# Decisions may disagree with their order over this much. The comparator's
# last decision moves its next one by a fraction of a ps (kickback left on
# the sense nets), so a bracket may close with the two sides overlapping.
OVERLAP = 0.5e-12

# n_r1_s0 rises 20 of the 30 steps after n_r0_s0 in the intended mode.
RING1_PHASE = 20 / SLOTS
PHASE_TOLERANCE = 0.1

PERIOD_TOLERANCE = 0.02

# v(vref) counts as settled within this share of its mean.
SETTLED = 0.01

# A crossing of the two sense nets counts only where both sit this far from
# the rails, because both are parked at vdda while the window is closed.
SENSE_SWING = 0.1

# First expansion step of a search with no bracket yet, and the share of
# RESOLUTION by which a guess that closed one side is tried on the other.
FIRST_STEP = 8e-12
GUESS_SPAN = 0.9

# The latch outputs count as split once they differ by this share of vdd,
# which times a decision's delay after its clk edge.
SPLIT = 0.5

# Near its decision instant the latch takes longer to decide by tau for
# every halving of the clk offset from it, as a latch regenerating from a
# small input does. A bracket wider than INTERPOLATE_WIDTH resolutions is
# split where that law puts the instant, and the next strobe goes AIM_SPAN
# resolutions beyond that point toward the bracket's wider side, so that it
# is likely to close that side. Events farther than FIT_SPAN from the
# estimate leave the fit of tau, because the latch saturates there.
INTERPOLATE_WIDTH = 5.0
AIM_SPAN = 0.3
FIT_SPAN = 10e-12
FIT_PASSES = 3

# At the slow corners the latch can stay undecided a few ps away from where
# it decides both ways, so a side still open beside an undecided strobe is
# sought at least this far from it. A second undecided strobe in the same
# direction would leave the instant ambiguous.
UNDECIDED_STEP = 4e-12


# ---------------------------------------------------------------- readers
def read_ring(path):
    return read_wrdata(path, RING_WAVES)


def read_strobe(path):
    return read_wrdata(path, STROBE_WAVES)


# ---------------------------------------------------------------- ring
def d_crossings(waves, direction):
    """Crossings of d through the decision level v(vref)."""
    time, d = waves["d"]
    _, vref = waves["vref"]
    return crossings(time, d - vref, 0.0, direction)


def ring_period(rises, after):
    """Mean period of d from its rising crossings after a settling time."""
    rises = rises[rises > after]
    if len(rises) < 4:
        raise MeasureError(f"only {len(rises)} rising crossings of d after {after * 1e9:.3g} ns")
    periods = np.diff(rises)
    mean = float(np.mean(periods))
    if np.max(np.abs(periods - mean)) > PERIOD_TOLERANCE * mean:
        raise MeasureError("the CCRO period is not steady over the run")
    return mean


def check_mode(waves, rises, period):
    """Fail unless n_r1_s0 follows n_r0_s0 as in the intended mode."""
    time, ring1 = waves["ring1"]
    _, vref = waves["vref"]
    others = crossings(time, ring1 - vref, 0.0, 1)
    if len(others) == 0:
        raise MeasureError("n_r1_s0 never rises")
    phases = []
    for rise in rises[-4:]:
        later = others[others > rise]
        if len(later):
            phases.append(((later[0] - rise) % period) / period)
    if not phases:
        raise MeasureError("no rise of n_r1_s0 follows one of n_r0_s0")
    phase = float(np.median(phases))
    if abs(phase - RING1_PHASE) > PHASE_TOLERANCE:
        raise MeasureError(f"n_r1_s0 follows n_r0_s0 by {phase:.3f} of a period, not {RING1_PHASE:.3f}: "
                           "the CCRO is not in its intended mode")


# ---------------------------------------------------------------- events
def clk_edges(waves, vdd):
    time, clk = waves["clk"]
    return crossings(time, clk, vdd / 2, 1)


def q_level(waves, instant, vdd):
    """q at an instant as 0 or 1, failing unless it sits at a rail."""
    time, q = waves["q"]
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"q is not known at {instant * 1e9:.4g} ns")
    value = float(np.interp(instant, time, q))
    if value < RAIL * vdd:
        return 0
    if value > (1 - RAIL) * vdd:
        return 1
    raise MeasureError(f"q is {value:.3g} V at {instant * 1e9:.4g} ns, at no rail")


def resolved(waves, vdd):
    """Whether the StrongARM has decided at the end of the waves."""
    return resolved_levels(waves["out_a"][1][-1], waves["out_b"][1][-1], vdd)


def resolved_levels(out_a, out_b, vdd):
    """Whether two latch output levels show a decision."""
    low, high = sorted((out_a, out_b))
    return low < RAIL * vdd and high > RESOLVED * vdd


def decision_delay(waves, clk, until, vdd):
    """Time from a clk edge until the latch outputs split, or None if they
    do not split before until."""
    time, out_a = waves["out_a"]
    _, out_b = waves["out_b"]
    keep = (time > clk) & (time < until)
    split = np.nonzero(np.abs(out_a[keep] - out_b[keep]) > SPLIT * vdd)[0]
    if len(split) == 0:
        return None
    return float(time[keep][split[0]] - clk)


def nearest(edges, instant):
    """The edge nearest to an instant, or None."""
    if len(edges) == 0:
        return None
    return float(edges[np.argmin(np.abs(edges - instant))])


def events(waves, vdd, period, guard, after=0.0, undecided=()):
    """Every clk edge as one event.

    q is read guard before the next clk edge, or at the end of the run. Each
    event gives the offset x of its clk edge from the nearest crossing of d
    in each direction, and the level of q before and after it. undecided
    holds the clk edges that left the latch undecided; their q_after is
    None.
    """
    edges = clk_edges(waves, vdd)
    edges = edges[edges > after]
    if len(edges) == 0:
        raise MeasureError("clk never rises")
    end = waves["q"][0][-1]
    rises, falls = d_crossings(waves, 1), d_crossings(waves, -1)
    found = []
    for index, edge in enumerate(edges):
        read_at = edges[index + 1] - guard if index + 1 < len(edges) else end
        before_at = edge - guard
        rise, fall = nearest(rises, edge), nearest(falls, edge)
        if rise is None or fall is None:
            raise MeasureError(f"d does not cross v(vref) both ways around the clk edge at {edge * 1e9:.4g} ns")
        decided = not any(abs(edge - other) < UNDECIDED_MATCH for other in undecided)
        delay = decision_delay(waves, edge, read_at, vdd) if "out_a" in waves else None
        found.append({
            "clk": float(edge),
            "rise": rise,
            "fall": fall,
            "x_rise": edge - rise,
            "x_fall": edge - fall,
            "q_before": q_level(waves, before_at, vdd),
            "q_after": q_level(waves, read_at, vdd) if decided else None,
            "near": min(abs(edge - rise), abs(edge - fall)) < NEAR * period,
            "delay": delay if decided else None,
        })
    return found


def direction_of(event):
    """+1 where the event searches a rising crossing of d, -1 for a falling one."""
    return 1 if abs(event["x_rise"]) <= abs(event["x_fall"]) else -1


def search_records(found):
    """(x, after) pairs of the events near a crossing, for each direction.

    after is true where the comparator saw d already across the level: q
    high for a rising crossing, q low for a falling one, and None where the
    latch stayed undecided.
    """
    return {direction: [(x, after) for x, after, _ in points]
            for direction, points in search_points(found).items()}


def search_points(found):
    """(x, after, delay) of the events near a crossing, for each direction;
    delay is the decision delay, None where it is not known."""
    points = {1: [], -1: []}
    for event in found:
        if not event["near"]:
            continue
        direction = direction_of(event)
        x = event["x_rise"] if direction > 0 else event["x_fall"]
        after = None if event["q_after"] is None else event["q_after"] == (1 if direction > 0 else 0)
        points[direction].append((x, after, event.get("delay")))
    return points


def clk_to_q(waves, vdd, guard, after):
    """Worse of the q rise and fall delays after clk, over the strobes on
    settled latch inputs that follow a setting strobe. q must move at every
    strobe after the instant after, and both ways."""
    time, q = waves["q"]
    edges = clk_edges(waves, vdd)
    edges = edges[edges > after]
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} clk edges after the setting strobe, where at least 2 are needed")
    delays = {1: [], -1: []}
    for index, edge in enumerate(edges):
        before = q_level(waves, edge - guard, vdd)
        after_at = edges[index + 1] - guard if index + 1 < len(edges) else time[-1]
        after_level = q_level(waves, after_at, vdd)
        if before == after_level:
            raise MeasureError(f"q did not move at the strobe at {edge * 1e9:.4g} ns")
        direction = 1 if after_level else -1
        crossed = crossings(time, q, vdd / 2, direction)
        crossed = crossed[(crossed > edge) & (crossed < after_at)]
        if len(crossed) == 0:
            raise MeasureError(f"q does not cross after the clk edge at {edge * 1e9:.4g} ns")
        delays[direction].append(crossed[0] - edge)
    if not delays[1] or not delays[-1]:
        raise MeasureError("the strobes do not move q both ways, so clk to q is not known")
    return max(max(delays[1]), max(delays[-1]))


# ---------------------------------------------------------------- sense nets
def sense_crossings(waves, found, vdd, period, direction):
    """(x, offset, level) of the searching events of one direction: the
    event's clk offset, where sense_b crosses sense_a relative to the
    crossing of d, and the level of both nets there. sense_b rises through
    sense_a when d rises and falls through it when d falls. Events whose
    window missed the crossing give nothing."""
    time, sense_a = waves["sense_a"]
    _, sense_b = waves["sense_b"]
    found_here = crossings(time, sense_b - sense_a, 0.0, direction)
    value = np.interp(found_here, time, sense_a)
    inside = (value > SENSE_SWING * vdd) & (value < (1 - SENSE_SWING) * vdd)
    found_here, value = found_here[inside], value[inside]
    result = []
    for event in found:
        if not event["near"] or direction_of(event) != direction:
            continue
        origin = event["rise"] if direction > 0 else event["fall"]
        close = np.nonzero(np.abs(found_here - origin) < NEAR * period)[0]
        if len(close):
            nearest_index = close[np.argmin(np.abs(found_here[close] - origin))]
            x = event["x_rise"] if direction > 0 else event["x_fall"]
            result.append((x, float(found_here[nearest_index] - origin), float(value[nearest_index])))
    return result


def sense_offsets(waves, found, vdd, period, direction):
    """Offsets of the sense-net crossings from the crossing of d, in the
    searching events of one direction."""
    return [offset for _, offset, _ in sense_crossings(waves, found, vdd, period, direction)]


def sense_at(crossed, instant):
    """(offset, level) of the sense-net crossing in the events whose clk
    came closest to a decision instant, one on each side of it where there
    are both; crossed holds (x, offset, level) as sense_crossings gives."""
    if not crossed:
        raise MeasureError("no searching event saw the sense nets cross")
    below = [item for item in crossed if item[0] <= instant]
    above = [item for item in crossed if item[0] > instant]
    chosen = [max(below, key=lambda item: item[0])] if below else []
    chosen += [min(above, key=lambda item: item[0])] if above else []
    return float(np.mean([item[1] for item in chosen])), float(np.mean([item[2] for item in chosen]))


# ---------------------------------------------------------------- search
def bracket(records):
    """(lo, hi): the latest offset seen before the crossing and the earliest
    seen after it. Either is None while no such event exists."""
    before = [x for x, after in records if after is False]
    later = [x for x, after in records if after is True]
    lo = max(before) if before else None
    hi = min(later) if later else None
    if lo is not None and hi is not None and lo > hi + OVERLAP:
        raise MeasureError(f"decisions are not monotonic in the clk offset: before at {lo * 1e12:.3f} ps, "
                           f"after at {hi * 1e12:.3f} ps")
    return lo, hi


def next_offset(records, guess=0.0, step=FIRST_STEP):
    """The clk offset to try next, or None once the bracket is narrow enough
    or a strobe inside it has left the latch undecided.

    Without a bracket the search tries the guess, then steps outward from the
    nearest decision, doubling each time. Inside a bracket, a guess that has
    just closed one side is tried again just across it, and otherwise the
    bracket is halved.
    """
    lo, hi = bracket(records)
    if lo is not None and hi is not None and any(after is None for _, after in records):
        return None
    if lo is None and hi is None:
        return guess
    if lo is None:
        return min(guess, hi - step * 2 ** (len(records) - 1))
    if hi is None:
        return max(guess, lo + step * 2 ** (len(records) - 1))
    if hi - lo <= RESOLUTION:
        return None
    span = GUESS_SPAN * RESOLUTION
    if records[-1][0] == hi == guess and hi - span > lo:
        return hi - span
    if records[-1][0] == lo == guess and lo + span < hi:
        return lo + span
    return (lo + hi) / 2


def interpolated_instant(lower, upper, tau):
    """The decision instant between two events on either side of it, each
    (x, delay), where the latch delay grows by tau each time the distance
    to the instant shrinks by e."""
    (x_low, delay_low), (x_high, delay_high) = lower, upper
    ratio = np.exp(np.clip((delay_high - delay_low) / tau, -30.0, 30.0))
    return float((x_low + ratio * x_high) / (1 + ratio))


def regeneration_tau(points, instant):
    """tau fitted to the events' delays around an estimated instant, or None
    where fewer than three events lie within FIT_SPAN of it or the fit is
    not a regenerating latch. points hold (x, delay)."""
    near = [(x, delay) for x, delay in points
            if delay is not None and RESOLUTION / 4 < abs(x - instant) < FIT_SPAN]
    if len(near) < 3:
        return None
    distance = np.log([abs(x - instant) for x, _ in near])
    if np.ptp(distance) < 0.5:
        return None
    slope = -np.polyfit(distance, [delay for _, delay in near], 1)[0]
    return float(slope) if slope > 0 else None


def interpolated_offset(points, guess=0.0, step=FIRST_STEP, tau=None):
    """The clk offset to try next, as next_offset gives it, except that a
    wide bracket is split where the latch's delays put the decision
    instant. points hold (x, after, delay); tau is the fallback where the
    events do not fit one."""
    records = [(x, after) for x, after, _ in points]
    lo, hi = bracket(records)
    undecided = [x for x, after in records if after is None]
    if undecided and (lo is None or hi is None):
        reach = max(step * 2 ** (len(records) - 1), UNDECIDED_STEP)
        return min(undecided) - reach if lo is None else max(undecided) + reach
    offset = next_offset(records, guess, step)
    if offset is None or lo is None or hi is None or hi - lo <= INTERPOLATE_WIDTH * RESOLUTION:
        return offset

    # two strobes in a row that closed the same side show an estimate that
    # leans the wrong way, so the bracket is halved instead
    if len(records) >= 2 and records[-1][1] == records[-2][1]:
        return offset
    lower = [(x, delay) for x, after, delay in points if after is False and x == lo]
    upper = [(x, delay) for x, after, delay in points if after is True and x == hi]
    if lower[0][1] is None or upper[0][1] is None:
        return offset
    delays = [(x, delay) for x, _, delay in points]
    estimate = (lo + hi) / 2
    for _ in range(FIT_PASSES):
        fitted = regeneration_tau(delays, estimate) or tau
        if fitted is None:
            return offset
        estimate = interpolated_instant(lower[0], upper[0], fitted)
    toward = -1 if estimate - lo > hi - estimate else 1
    aim = estimate + toward * AIM_SPAN * RESOLUTION
    margin = RESOLUTION / 4
    return float(np.clip(aim, lo + margin, hi - margin))


def decision_instant(records):
    """Middle of the final bracket, or the offset of an undecided strobe
    inside it; fails unless the bracket is narrow enough or the undecided
    strobe lies inside it."""
    lo, hi = bracket(records)
    if lo is None or hi is None:
        raise MeasureError("the search never saw the comparator decide both ways")
    undecided = [x for x, after in records if after is None]
    if len(undecided) > 1:
        raise MeasureError(f"{len(undecided)} strobes left the latch undecided in one direction")
    if undecided:
        if not lo - OVERLAP <= undecided[0] <= hi + OVERLAP:
            raise MeasureError(f"the latch stayed undecided at {undecided[0] * 1e12:.3f} ps, outside the "
                               f"bracket from {lo * 1e12:.3f} to {hi * 1e12:.3f} ps")
        return undecided[0]
    if hi - lo > RESOLUTION:
        raise MeasureError(f"the decision instant is bracketed to {(hi - lo) * 1e12:.3f} ps only")
    return (lo + hi) / 2


# ---------------------------------------------------------------- figures
def level(wave, span):
    """Mean of v(vref) over a (start, stop) span before the first strobe,
    failing unless it holds within SETTLED of that mean."""
    time, value = wave
    inside = (time >= span[0]) & (time <= span[1])
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no samples of v(vref) before the first strobe")
    mean = float(np.mean(value[inside]))
    if np.max(np.abs(value[inside] - mean)) > SETTLED * abs(mean):
        raise MeasureError("v(vref) has not settled before the first strobe")
    return mean


def supply_power(waves, name, start, stop, vdd):
    """Mean power from a supply source over a time span (ngspice gives the
    current of a delivering source as negative)."""
    time, current = waves[name]
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"no samples of {name} between {start * 1e9:.3g} and {stop * 1e9:.3g} ns")
    return -vdd * float(np.trapezoid(current[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def input_capacitance(waves, start, stop, vdd):
    """Charge drawn through one swing of the fixture over that swing."""
    time, current = waves["i_cap"]
    _, drive = waves["cap_in"]
    keep = (time >= start) & (time <= stop)
    swing = float(drive[keep][-1] - drive[keep][0])
    if abs(swing) < 0.5 * vdd:
        raise MeasureError("the capacitance fixture does not swing between start and stop")
    charge = -float(np.trapezoid(current[keep], time[keep]))
    return charge / swing


def unit_power(waves, name, idle, active, strobes, vdd):
    """(leakage, energy a strobe) of the units on one supply."""
    if strobes < 1:
        raise MeasureError("no strobes to share the supply energy among")
    leakage = supply_power(waves, name, *idle, vdd)
    power = supply_power(waves, name, *active, vdd)
    return leakage, (power - leakage) * (active[1] - active[0]) / strobes


def bank_power(tap, counter):
    """Bank power at RATE from (leakage, energy a strobe) of one tap unit and
    one counter sampler; every unit is strobed once a conversion."""
    return TAPS * (tap[0] + tap[1] * RATE) + COUNTERS * (counter[0] + counter[1] * RATE)


def measure_ring(waves, vdd, settle, idle, guard, undecided=()):
    """Figures of the run on the ring.

    settle is when the ring is steady, idle a (start, stop) span before the
    first strobe, guard the time before a clk edge at which q is read, and
    undecided the clk edges that left the latch undecided. Returns the
    figures and the tap unit's (leakage, energy a strobe).
    """
    if not vdd > 0:
        raise MeasureError(f"supply of {vdd} V is not a supply")
    rises = d_crossings(waves, 1)
    period = ring_period(rises, settle)
    check_mode(waves, rises[rises > settle], period)
    lsb = period / SLOTS
    decision_level = level(waves["vref"], idle)

    found = events(waves, vdd, period, guard, idle[1], undecided)
    records = search_records(found)
    rise = decision_instant(records[1])
    fall = decision_instant(records[-1])
    sense_rise = sense_at(sense_crossings(waves, found, vdd, period, 1), rise)
    sense_fall = sense_at(sense_crossings(waves, found, vdd, period, -1), fall)

    active = (idle[1], waves["q"][0][-1])
    if found[0]["clk"] < active[0]:
        raise MeasureError("a strobe falls inside the idle span")
    tap = unit_power(waves, "i_taps", idle, active, len(found), vdd)

    figures = {
        "shift_max_lsb": abs(rise - fall) / lsb,
        "shift_rise_ps_0": rise * 1e12,
        "shift_fall_ps_0": fall * 1e12,
        "level_v": decision_level,
        "sense_crossing_v": (sense_rise[1] + sense_fall[1]) / 2,
        "latch_rise_minus_fall_ps": ((rise - sense_rise[0]) - (fall - sense_fall[0])) * 1e12,
        "lsb_ps": lsb * 1e12,
        "tap_energy_fj": tap[1] * 1e15,
        "events": len(found),
        "undecided": len(undecided),
    }
    return figures, tap


def measure_strobe(waves, vdd, idle, guard, ramps):
    """Figures of the run on settled inputs: clk to q, the counter sampler's
    energy and the input capacitance. idle is a (start, stop) span free of
    strobes, whose current counts as leakage, and every strobe after it
    shares the energy; ramps are the (start, stop) spans of the capacitance
    fixture's swings. Returns the figures and the counter sampler's
    (leakage, energy a strobe)."""
    if not vdd > 0:
        raise MeasureError(f"supply of {vdd} V is not a supply")
    edges = clk_edges(waves, vdd)
    active = (idle[1], waves["q"][0][-1])
    if np.any((edges > idle[0]) & (edges < idle[1])):
        raise MeasureError("a strobe falls inside the idle span")
    strobes = np.count_nonzero(edges > active[0])
    if strobes == 0:
        raise MeasureError("no strobe after the idle span")
    counter = unit_power(waves, "i_counter", idle, active, strobes, vdd)
    capacitance = np.mean([input_capacitance(waves, start, stop, vdd) for start, stop in ramps])
    figures = {
        "clk_to_q_ps": clk_to_q(waves, vdd, guard, idle[1]) * 1e12,
        "input_cap_ff": capacitance * 1e15,
        "counter_energy_fj": counter[1] * 1e15,
    }
    return figures, counter
