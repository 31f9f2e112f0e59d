# ----------------------------------------------------------------------------
# logic.py  stimulus and expected outputs of the logic bench
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field

from measure.edges import MeasureError

# ---------------------------------------------------------------- model parameters
# Ideal equal taps: the logic only sees words, so tap error belongs to the
# model's own bench, not here.
PERIOD_PS     = 436.0
STEPS         = 30
HALF          = 15
COUNTS        = 10
CODE_RANGE    = STEPS * COUNTS
CODE_BITS     = 9
LSB_PS        = PERIOD_PS / STEPS
RING_ZERO_PS  = 1000.0
TAU_C_PS      = 70.0
TAU_PS        = 180.0
LATENCY_PS    = 150.0
WORD_DELAY_PS = 400.0

# ---------------------------------------------------------------- stimulus timing
CLOCK_PERIOD_PS = 10000.0
FIRST_CLOCK_PS  = 500.0
ENABLE_PS       = 250.0
RELEASE_PS      = 350.0
CLOCK_LEAD_PS   = 500.0
LONGEST_LEAD_PS = 5000.0
PULSE_PS        = 500.0
READ_DELAY_PS   = 300.0

# A strobe closer than this to a bin edge would leave the expected code to
# rounding in the simulator.
EDGE_MARGIN_LSB = 0.05


def clock_edge(index):
    return FIRST_CLOCK_PS + index * CLOCK_PERIOD_PS


def read_instant(index):
    return clock_edge(index) + READ_DELAY_PS


# ---------------------------------------------------------------- parameter file
def node_rise_lsb(node):
    """Node i = 5m + s rises (18s + 20m) mod 30 LSB after node 0."""
    ring, stage = divmod(node, 5)
    return (18 * stage + 20 * ring) % STEPS


def parameter_text():
    rises = [node_rise_lsb(node) * LSB_PS for node in range(15)]
    falls = [rise + HALF * LSB_PS for rise in rises]
    zeros = " ".join(["0"] * 15)
    lines = [
        "# ideal taps, equally spaced, every node high for half the period",
        f"period           {PERIOD_PS}",
        f"ring_zero        {RING_ZERO_PS}",
        f"tau_c            {TAU_C_PS}",
        f"tau              {TAU_PS}",
        f"start_latency    {LATENCY_PS}",
        f"stop_latency     {LATENCY_PS}",
        f"word_delay       {WORD_DELAY_PS}",
        "count_shift      0",
        "node_rise        " + " ".join(f"{value:.9f}" for value in rises),
        "node_fall        " + " ".join(f"{value:.9f}" for value in falls),
        f"start_rise_shift {zeros}",
        f"start_fall_shift {zeros}",
        f"stop_rise_shift  {zeros}",
        f"stop_fall_shift  {zeros}",
        "start_map        " + " ".join(str(bit) for bit in range(15)),
        "stop_map         " + " ".join(str(bit) for bit in range(15)),
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- expected code
def strobe_position(edge_ps):
    """Position of an edge's strobe in LSB from a ring zero at count 0,
    unwrapped."""
    return (edge_ps + LATENCY_PS - RING_ZERO_PS) / LSB_PS


def expected_code(start_position, interval_lsb):
    """(phi_stop - phi_start) mod 300, each phi rounded down to its bin."""
    stop_position = start_position + interval_lsb
    return (math.floor(stop_position) - math.floor(start_position)) % CODE_RANGE


def edge_for(earliest_ps, position, fraction):
    """First edge from earliest_ps on whose strobe lies in bin position (mod
    300) at the given fraction of the bin."""
    first = strobe_position(earliest_ps)
    turns = math.ceil((first - position - fraction) / CODE_RANGE)
    target = turns * CODE_RANGE + position + fraction
    return target * LSB_PS + RING_ZERO_PS - LATENCY_PS


def code_error(observed, expected):
    """Signed distance from the expected code, around the 300-code circle."""
    return (observed - expected + CODE_RANGE // 2) % CODE_RANGE - CODE_RANGE // 2


def worst(errors):
    """The error of largest magnitude, with its sign; the first of equals."""
    if not errors:
        raise MeasureError("no errors to judge")
    return max(errors, key=abs)


# ---------------------------------------------------------------- plan
@dataclass
class Period:
    case: str
    starts: list = field(default_factory=list)
    stops: list = field(default_factory=list)


class Plan:
    """Edges of one clk period after another, with en and rst_n changes.

    Period k runs from clk edge k to edge k + 1, and its code is read after
    edge k + 2.
    """

    def __init__(self):
        self.periods = []
        self.enable = [(0.0, 0), (ENABLE_PS, 1)]
        self.reset = [(0.0, 0), (RELEASE_PS, 1)]
        self._stride = 0

    @property
    def next_index(self):
        return len(self.periods)

    def add(self, case, starts=(), stops=()):
        self.periods.append(Period(case, list(starts), list(stops)))

    def conversion(self, case, start_position, start_fraction, interval_lsb):
        """A start in the given bin, and a stop interval_lsb later."""
        start = edge_for(clock_edge(self.next_index) + CLOCK_LEAD_PS, start_position, start_fraction)
        self.add(case, [start], [start + interval_lsb * LSB_PS])

    def ordinary(self, case, count=1):
        """In-range intervals of 0.5 to 1.5 ns from mid-bin starts that
        walk through the counter states."""
        intervals = (35, 57, 80, 103)
        for _ in range(count):
            self.conversion(case, (37 * self._stride + 5) % CODE_RANGE, 0.5, intervals[self._stride % 4])
            self._stride += 1

    def set_enable(self, time_ps, value):
        self.enable.append((time_ps, value))

    def set_reset(self, time_ps, value):
        self.reset.append((time_ps, value))

    # ------------------------------------------------------------ expectations
    def expected(self, index):
        """(valid, code) of the conversion in period index; code is None
        when valid is low."""
        period = self.periods[index]
        begin, end = clock_edge(index), clock_edge(index + 1)
        one_each = len(period.starts) == 1 and len(period.stops) == 1
        one_each = one_each and all(begin < time < end for time in period.starts + period.stops)
        enabled = held_high(self.enable, clock_edge(index - 1), end)
        running = held_high(self.reset, clock_edge(index - 1), read_instant(index + 2))
        if not (one_each and enabled and running):
            return False, None
        start = strobe_position(period.starts[0])
        interval = strobe_position(period.stops[0]) - start
        return True, expected_code(start, interval)

    def reads(self):
        """(read index, case, valid, code) for every read of the run. The two
        reads before the first code have no conversion behind them."""
        rows = [(index, "power_up", False, None) for index in range(2)]
        for index, period in enumerate(self.periods):
            valid, code = self.expected(index)
            rows.append((index + 2, period.case, valid, code))
        return rows

    # ------------------------------------------------------------ stimulus file
    def events(self):
        """(time, signal, value) in time order, from time 0 with every input
        low."""
        events = []
        last = len(self.periods) + 1
        for index in range(last + 1):
            events += [(clock_edge(index), "clk", 1), (clock_edge(index) + CLOCK_PERIOD_PS / 2, "clk", 0)]
            events.append((read_instant(index), "read", index))
        for name, edges in (("start", [time for period in self.periods for time in period.starts]),
                            ("stop", [time for period in self.periods for time in period.stops])):
            edges = sorted(edges)
            for time, following in zip(edges, edges[1:] + [math.inf]):
                width = min(PULSE_PS, (following - time) / 2)
                events += [(time, name, 1), (time + width, name, 0)]
        events += [(time, "en", value) for time, value in self.enable[1:]]
        events += [(time, "rst_n", value) for time, value in self.reset[1:]]
        return sorted(events, key=lambda event: event[0])

    def stimulus_text(self):
        return "".join(f"{time:.4f} {signal} {value}\n" for time, signal, value in self.events())

    def check(self):
        """Refuse a plan whose edges break the bench's own timing rules."""
        for index, period in enumerate(self.periods):
            begin = clock_edge(index)
            for time in period.starts + period.stops:
                if not begin + CLOCK_LEAD_PS - 1e-6 <= time:
                    raise MeasureError(f"period {index} ({period.case}): an edge comes before the clk lead")
                if time + LATENCY_PS + WORD_DELAY_PS >= clock_edge(index + 1):
                    raise MeasureError(f"period {index} ({period.case}): a word settles after the next clk edge")
                fraction = strobe_position(time) % 1.0
                if min(fraction, 1.0 - fraction) < EDGE_MARGIN_LSB:
                    raise MeasureError(f"period {index} ({period.case}): a strobe lies on a bin edge")
            for time in period.starts[:1]:
                if time - begin > LONGEST_LEAD_PS:
                    raise MeasureError(f"period {index} ({period.case}): start leads clk by over 5 ns")


def held_high(changes, begin, end):
    """True when a signal, given as (time, value) changes from time 0, is
    high over the whole of [begin, end]."""
    level = 0
    for time, value in sorted(changes, key=lambda change: change[0]):
        if time <= begin:
            level = value
        elif time <= end and not value:
            return False
    return bool(level)


# ---------------------------------------------------------------- outputs
OUTPUT_LINE = re.compile(r"^(\d+) ([01xzXZ]{%d}) ([01xzXZ])$" % CODE_BITS)


def read_outputs(path, count):
    """Read the bench's log of (index, code, valid) into a list. An unknown
    code or valid reads as None. Every index from 0 to count - 1 must be
    there once, in order."""
    try:
        with open(path) as handle:
            lines = [line.rstrip("\n") for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        match = OUTPUT_LINE.match(line.strip())
        if not match:
            raise MeasureError(f"{path}, line {number}: garbled output line '{line}'")
        index, code, valid = match.groups()
        if int(index) != len(rows):
            raise MeasureError(f"{path}, line {number}: read {index} is out of order")
        rows.append((known(code), known(valid)))
    if len(rows) != count:
        raise MeasureError(f"{path} holds {len(rows)} reads, not {count}")
    return rows


def known(bits):
    return int(bits, 2) if set(bits) <= {"0", "1"} else None


def read_figure(text, name):
    """The integer printed once as 'name = N' in a simulator's output."""
    values = re.findall(r"^\s*%s\s*=\s*(\S+)\s*$" % re.escape(name), text, re.MULTILINE)
    if len(values) != 1:
        raise MeasureError(f"{name} is printed {len(values)} times, not once")
    if not re.fullmatch(r"\d+", values[0]):
        raise MeasureError(f"{name} = {values[0]} is not a count")
    return int(values[0])


# ---------------------------------------------------------------- judgement
@dataclass
class CaseResult:
    name: str
    reads: int = 0
    wrong: int = 0
    errors: list = field(default_factory=list)
    valid_reads: int = 0


def judge(expected_rows, observed):
    """Compare each read with its expectation. A read is wrong when valid
    differs or is unknown, or when valid is high and the code is unknown or
    wrong. Returns the cases in order of first appearance."""
    cases = {}
    for index, case, valid, code in expected_rows:
        result = cases.setdefault(case, CaseResult(case))
        seen_code, seen_valid = observed[index]
        result.reads += 1
        if seen_valid is None or bool(seen_valid) != valid:
            result.wrong += 1
            continue
        if not valid:
            continue
        result.valid_reads += 1
        if seen_code is None:
            result.wrong += 1
        elif seen_code != code:
            result.wrong += 1
            result.errors.append(code_error(seen_code, code))
    return list(cases.values())
