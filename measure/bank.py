# ----------------------------------------------------------------------------
# bank.py  tap map and decision instants from stepped strobes
# ----------------------------------------------------------------------------

from math import gcd

import numpy as np

from measure.edges import MeasureError

TAPS = 15
STEPS = 30

# Bits read between 0.2 and 0.8 of the supply are taken by the side they
# lean to, as the latch run does.
UNDECIDED = (0.2, 0.8)


# ---------------------------------------------------------------- strobe plan
def strobe_step(period, shortest):
    """Phase step of successive strobes, in LSB, whose time is at least the
    shortest cycle. It is even and half of it shares no factor with 15, so
    15 strobes fall one on each even LSB of the period: every 1 LSB gap, or
    the gap half a period from it, holds one strobe, and every bracket is
    2 LSB wide."""
    step = 2
    while gcd(step // 2, TAPS) != 1 or step * period / STEPS < shortest:
        step += 2
    return step


def strobe_edges(first, period, shortest, count=TAPS):
    """Source edge times of count strobes from first on."""
    spacing = strobe_step(period, shortest) * period / STEPS
    return first + spacing * np.arange(count), spacing


# ---------------------------------------------------------------- record
def write_record(path, phases, words, period, title):
    """One line a strobe: the strobe's ring phase in ps after a rise of
    n_r0_s0, then its 15 tap bits as word bit 0 first."""
    with open(path, "w") as handle:
        handle.write(f"# {title}\n# period_ps {period:.4f}\n")
        for phase, bits in zip(phases, words):
            handle.write(f"{phase:.4f} " + "".join(str(int(bit)) for bit in bits) + "\n")


def fields_of(path):
    """The words of every line of a text file that is not blank."""
    try:
        with open(path) as handle:
            return [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None


def read_record(path):
    """(period, phases, words) of a strobe record; refuses a garbled or
    short one."""
    period, phases, words = None, [], []
    for fields in fields_of(path):
        if fields[0] == "#":
            if len(fields) == 3 and fields[1] == "period_ps":
                period = _number(fields[2], path)
            continue
        if len(fields) != 2 or len(fields[1]) != TAPS or set(fields[1]) - {"0", "1"}:
            raise MeasureError(f"{path} holds a garbled strobe line: {' '.join(fields)!r}")
        phases.append(_number(fields[0], path))
        words.append([int(bit) for bit in fields[1]])
    if period is None or period <= 0:
        raise MeasureError(f"{path} gives no period")
    if len(phases) < TAPS:
        raise MeasureError(f"{path} holds {len(phases)} strobes, fewer than {TAPS}")
    phases = np.array(phases)
    if np.any(phases < 0) or np.any(phases >= period):
        raise MeasureError(f"{path} holds a phase outside one period")
    return period, phases, np.array(words, dtype=int)


def _number(word, path):
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"{path} holds {word!r} where a number is due") from None
    if not np.isfinite(value):
        raise MeasureError(f"{path} holds a value that is not finite")
    return value


def word_bits(levels, vdd):
    """Bits of the word outputs read at each strobe, from their levels."""
    return (np.asarray(levels) > vdd / 2).astype(int)


# ---------------------------------------------------------------- brackets
def brackets(phases, words, period):
    """For each word bit, the phases of the last strobe before and the first
    after its rise and its fall, in ring order. A bit that does not rise and
    fall exactly once over the period is refused."""
    order = np.argsort(phases)
    phases, words = np.asarray(phases)[order], np.asarray(words)[order]
    found = []
    for bit in range(words.shape[1]):
        column = words[:, bit]
        after = np.roll(column, -1)
        ups = np.nonzero((column == 0) & (after == 1))[0]
        downs = np.nonzero((column == 1) & (after == 0))[0]
        if len(ups) != 1 or len(downs) != 1:
            raise MeasureError(f"word bit {bit} rises {len(ups)} and falls {len(downs)} times over the period")
        pair = []
        for index in (ups[0], downs[0]):
            low, high = phases[index], phases[(index + 1) % len(phases)]
            pair.append((low, high if high > low else high + period))
        found.append(pair)
    return found


def outside(instant, bracket, period):
    """How far an instant lies outside a bracket around the ring, in the
    units of period, 0 inside."""
    low, high = bracket
    offset = (instant - low) % period
    if offset <= high - low:
        return 0.0
    return float(min(offset - (high - low), period - offset))


# ---------------------------------------------------------------- map
def tap_instants(rise, fall, tap_map):
    """(high, low): where each word bit goes high and low, through a map
    whose entry for a bit is the comparator's node, plus 15 when the bit is
    that node inverted."""
    rise, fall = np.asarray(rise, dtype=float), np.asarray(fall, dtype=float)
    tap_map = np.asarray(tap_map, dtype=int)
    node, inverted = tap_map % TAPS, tap_map >= TAPS
    return np.where(inverted, fall[node], rise[node]), np.where(inverted, rise[node], fall[node])


def common_offset(found, rise, fall, period, steps=3000):
    """How far the designed bits' decision instants must all move to lie
    inside their brackets: the middle of the longest span of offsets that
    puts the most of them inside. A slip moves a few bits only, and they fit
    at no offset, so they do not pull it."""
    high, low = tap_instants(rise, fall, identity_map())
    trials = (np.arange(steps) / steps - 0.5) * period
    inside = np.zeros(steps, dtype=int)
    for bit, (up, down) in enumerate(found):
        for instant, bracket in ((high[bit], up), (low[bit], down)):
            inside += np.array([outside(instant + trial, bracket, period) == 0.0 for trial in trials])
    best = inside == inside.max()
    runs, start = [], None
    for index, flag in enumerate(np.append(best, False)):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            runs.append((index - start, start, index - 1))
            start = None
    _, first, last = max(runs)
    return float((trials[first] + trials[last]) / 2)


def identify(found, rise, fall, period, tolerance=1.0):
    """The map entry of each word bit, and how many bits two entries fit
    alike. A bit keeps its designed entry while that entry's decision
    instants (rise, fall, ring phases) lie within tolerance LSB, all told,
    of the bit's two brackets. Otherwise it takes the entry that lies
    nearest them, and of two that fit alike the one nearest the brackets'
    middles. The brackets are 2 LSB wide and the latch run places a
    comparator up to 0.7 LSB from where the bank's own decides, so a slip
    between taps 1 LSB apart is not told from that error; a pivot bit or
    own and partner exchanged moves a bit by many LSB."""
    tap_map, ties = [], 0
    for bit, (up, down) in enumerate(found):
        scores, spreads = [], []
        for entry in range(2 * TAPS):
            high, low = tap_instants(rise, fall, [entry])
            scores.append(outside(high[0], up, period) + outside(low[0], down, period))
            spreads.append(sum(abs((instant - (begin + end) / 2 + period / 2) % period - period / 2)
                               for instant, (begin, end) in ((high[0], up), (low[0], down))))
        scores = np.array(scores)
        tied = np.nonzero(scores - scores.min() < 1e-9 * period)[0]
        ties += len(tied) > 1
        if bit in tied or scores[bit] <= tolerance * period / STEPS:
            tap_map.append(bit)
        else:
            tap_map.append(int(tied[np.argmin(np.array(spreads)[tied])]))
    return np.array(tap_map), ties


def identity_map():
    return np.arange(TAPS)
