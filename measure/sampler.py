# ----------------------------------------------------------------------------
# sampler.py  decision instants, clk to q and level of one sampler
# ----------------------------------------------------------------------------

import numpy as np

from measure.edges import MeasureError, crossings, read_wrdata

# ---------------------------------------------------------------- constants
SLOTS = 30
BANK_SAMPLERS = 50
RATE = 100e6

# wrdata columns of the bench, in its order
WAVES = ["d", "vref", "clk", "q", "ring1", "i_sampler", "i_reference", "cap_in", "i_cap"]

# An event whose clk edge lies closer than this share of the period to a
# crossing of d searches the decision instant; one farther off sees a
# settled d and times clk to q.
NEAR = 0.2

# q must sit this close to a rail, as a share of vdd, where it is read.
RAIL = 0.1

# Bracket of the decision instant that counts as found.
RESOLUTION = 0.2e-12

# Decisions may disagree with their order over this much. The sampler's
# last decision moves its next one by a fraction of a ps (hysteresis), so a
# bracket may close with the two sides overlapping.
OVERLAP = 0.5e-12

# n_r1_s0 rises 20 of the 30 steps after n_r0_s0 in the intended mode.
RING1_PHASE = 20 / SLOTS
PHASE_TOLERANCE = 0.1

PERIOD_TOLERANCE = 0.02

# v(vref) counts as settled within this share of its final value.
SETTLED = 0.01

# First expansion step of a search with no bracket yet.
FIRST_STEP = 8e-12


# ---------------------------------------------------------------- reader
def read(path):
    return read_wrdata(path, WAVES)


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


def nearest(edges, instant):
    """The edge nearest to an instant, or None."""
    if len(edges) == 0:
        return None
    return float(edges[np.argmin(np.abs(edges - instant))])


def events(waves, vdd, period, guard, after=0.0):
    """Every clk edge as one event.

    q is read guard before the next clk edge, or at the end of the run. Each
    event gives the offset x of its clk edge from the nearest crossing of d
    in each direction, and the level of q before and after it.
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
        found.append({
            "clk": float(edge),
            "x_rise": edge - rise,
            "x_fall": edge - fall,
            "q_before": q_level(waves, before_at, vdd),
            "q_after": q_level(waves, read_at, vdd),
            "near": min(abs(edge - rise), abs(edge - fall)) < NEAR * period,
        })
    return found


def search_records(found, period):
    """(x, after) pairs of the events near a crossing, for each direction.

    after is true where the sampler saw d already across the level: q high
    for a rising crossing, q low for a falling one.
    """
    records = {1: [], -1: []}
    for event in found:
        if not event["near"]:
            continue
        if abs(event["x_rise"]) <= abs(event["x_fall"]):
            records[1].append((event["x_rise"], event["q_after"] == 1))
        else:
            records[-1].append((event["x_fall"], event["q_after"] == 0))
    return records


def clk_to_q(waves, found, vdd):
    """Worse of the q rise and fall delays after clk over the settled events."""
    time, q = waves["q"]
    delays = {1: [], -1: []}
    for event in found:
        if event["near"] or event["q_before"] == event["q_after"]:
            continue
        direction = 1 if event["q_after"] else -1
        edges = crossings(time, q, vdd / 2, direction)
        edges = edges[edges > event["clk"]]
        if len(edges) == 0:
            raise MeasureError(f"q does not cross after the clk edge at {event['clk'] * 1e9:.4g} ns")
        delays[direction].append(edges[0] - event["clk"])
    if not delays[1] or not delays[-1]:
        raise MeasureError("the settled events do not move q both ways, so clk to q is not known")
    return max(max(delays[1]), max(delays[-1]))


# ---------------------------------------------------------------- search
def bracket(records):
    """(lo, hi): the latest offset seen before the crossing and the earliest
    seen after it. Either is None while no such event exists."""
    before = [x for x, after in records if not after]
    later = [x for x, after in records if after]
    lo = max(before) if before else None
    hi = min(later) if later else None
    if lo is not None and hi is not None and lo > hi + OVERLAP:
        raise MeasureError(f"decisions are not monotonic in the clk offset: before at {lo * 1e12:.3f} ps, "
                           f"after at {hi * 1e12:.3f} ps")
    return lo, hi


def next_offset(records, guess=0.0, step=FIRST_STEP):
    """The clk offset to try next, or None once the bracket is narrow enough.

    Without a bracket the search tries the guess, then steps outward from the
    nearest decision, doubling each time, and then halves the bracket.
    """
    lo, hi = bracket(records)
    if lo is None and hi is None:
        return guess
    if lo is None:
        return min(guess, hi - step * 2 ** (len(records) - 1))
    if hi is None:
        return max(guess, lo + step * 2 ** (len(records) - 1))
    if hi - lo <= RESOLUTION:
        return None
    return (lo + hi) / 2


def decision_instant(records):
    """Middle of the final bracket; fails unless it is narrow enough."""
    lo, hi = bracket(records)
    if lo is None or hi is None:
        raise MeasureError("the search never saw the sampler decide both ways")
    if hi - lo > RESOLUTION:
        raise MeasureError(f"the decision instant is bracketed to {(hi - lo) * 1e12:.3f} ps only")
    return (lo + hi) / 2


# ---------------------------------------------------------------- figures
def settling(wave, span):
    """Level of v(vref) over a (start, stop) span before the first strobe, and
    the time from the supply ramp after which it stays within SETTLED of it."""
    time, value = wave
    inside = (time >= span[0]) & (time <= span[1])
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no samples of v(vref) before the first strobe")
    final = float(np.mean(value[inside]))
    before = time <= span[1]
    outside = np.nonzero(np.abs(value[before] - final) > SETTLED * abs(final))[0]
    if len(outside) and time[outside[-1]] >= span[0]:
        raise MeasureError("v(vref) has not settled before the first strobe")
    return final, float(time[outside[-1] + 1]) if len(outside) else float(time[0])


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


def measure(waves, vdd, settle, idle, guard, ramps):
    """All figures of one run.

    settle is when the ring is steady, idle a (start, stop) span before the
    first strobe, guard the time before a clk edge at which q is read, and
    ramps the (start, stop) spans of the capacitance fixture's swings.
    """
    if not vdd > 0:
        raise MeasureError(f"supply of {vdd} V is not a supply")
    rises = d_crossings(waves, 1)
    period = ring_period(rises, settle)
    check_mode(waves, rises[rises > settle], period)
    lsb = period / SLOTS
    level, level_settle = settling(waves["vref"], idle)

    found = events(waves, vdd, period, guard, idle[1])
    records = search_records(found, period)
    rise = decision_instant(records[1])
    fall = decision_instant(records[-1])

    first, last = idle[1], waves["q"][0][-1]
    if found[0]["clk"] < first:
        raise MeasureError("a strobe falls inside the idle span")
    leakage = supply_power(waves, "i_sampler", *idle, vdd)
    active = supply_power(waves, "i_sampler", first, last, vdd)
    energy = (active - leakage) * (last - first) / len(found)
    reference = supply_power(waves, "i_reference", settle, last, vdd)
    bank = BANK_SAMPLERS * (leakage + energy * RATE) + reference

    capacitance = np.mean([input_capacitance(waves, start, stop, vdd) for start, stop in ramps])

    return {
        "shift_max_lsb": abs(rise - fall) / lsb,
        "shift_rise_ps_0": rise * 1e12,
        "shift_fall_ps_0": fall * 1e12,
        "clk_to_q_ps": clk_to_q(waves, found, vdd) * 1e12,
        "level_v": level,
        "reference_settle_ns": level_settle * 1e9,
        "lsb_ps": lsb * 1e12,
        "input_cap_ff": capacitance * 1e15,
        "sampler_energy_fj": energy * 1e15,
        "reference_power_uw": reference * 1e6,
        "bank_power_uw": bank * 1e6,
        "events": len(found),
    }
