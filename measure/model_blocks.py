# ----------------------------------------------------------------------------
# model_blocks.py  block runs that give the model its parameters
# ----------------------------------------------------------------------------

import os

import numpy as np

from measure import bank, ccro, counter, tdc
from measure.edges import MeasureError, crossings
from measure.model import STEPS, WORD_ALLOWANCE
from measure.pipe import Simulator

HALVES = ("start", "stop")
RING_NODES = ccro.NODES

# ---------------------------------------------------------------- ring run
# Both halves of the bank sit on the ring with their windows held open, so
# every sense net follows its nodes at every edge, and their clocks come
# from the pulse generator. The counter path runs at the trim code. Once the
# ring has settled and the period is known, start and stop are pulsed
# together 15 times, each strobe an even number of LSB further round the
# period than the last, and the words show which comparator drives each
# word bit. Sense crossings are taken before the first strobe, away from
# the latches' kickback. A latch needs a rest between strobes that grows
# faster than the ring period at the slow corners: at slow_cold a clk low
# for 0.22 ns left latches deciding by turns whatever their inputs, so each
# cycle lasts at least 1.4 periods, with the input high for 45 % of it.
STEP = 5e-12
SETTLE = 2.5e-9
STROBES_FROM = 4.5e-9
CYCLE_PERIODS = 1.4
HIGH_PART = 0.45
RUN_TAIL = 0.8e-9
RUN_LIMIT = 24e-9
EDGE = 50e-12

# A word is read this long before the next strobe's clock rises.
READ_LEAD = 10e-12

# The crossing of a comparator's own and partner nets that belongs to a node
# edge is looked for from this far before the node crosses the decision
# level to this far after it, in periods.
BEFORE = 0.2
AFTER = 0.45

# ---------------------------------------------------------------- latch run
# Every latch sees its own and partner nets swap with the slopes and the
# crossing level of the ring run, once a clk period, in a rising-node and a
# falling-node direction by turns. The crossing may come after the clk edge
# and still be seen, because a slow corner's latch decides well after it.
# Where it falls against the edge is halved each time by successive
# approximation, and a latch still undecided at the read is taken by the
# side it leans to. The first four periods check both ends of the range. The
# clk stays low for most of each period because the drains of the latch
# need over 1 ns at slow_cold to recharge after a slow decision, as they
# have between conversions in the bank.
SKEW_RANGE = (-200e-12, 100e-12)
SKEW_STEPS = 10
LATCH_CLOCK = 1.6e-9
LATCH_EDGE = 1.0e-9
LATCH_HIGH = 0.5e-9
LATCH_READ = 0.45e-9
SOURCE_OHMS = 100

INCLUDES = ["circuits/wire_loads.spice", "circuits/sampler.spice", "circuits/sample_bank.spice"]


def tag(ring, stage):
    return f"r{ring}_s{stage}"


TAGS = [tag(ring, stage) for ring in range(3) for stage in range(5)]
SENSE = [f"{half}_{kind}_{name}" for half in HALVES for kind in ("own", "partner") for name in TAGS]
WORDS = [f"{half}_word{bit}" for half in HALVES for bit in range(15)]
UNITS = [f"{half}_{name}" for half in HALVES for name in TAGS]
COUNTER_UNITS = [f"{half}_counter" for half in HALVES]
LATCHES = UNITS + COUNTER_UNITS
COUNTER_SENSE = [f"{half}_a{bit}_{side}" for half in HALVES for bit in range(5) for side in ("sense_a", "sense_b")]
STROBES = ["tclk_s", "tclk_sb", "tclk_p", "tclk_pb"]
CLOCK = {"start": "tclk_s", "stop": "tclk_p"}


def word_nodes(half):
    return " ".join(f"{half}_word{bit}" for bit in range(25))


# ---------------------------------------------------------------- decks
def ring_deck(env, code):
    """The ring with both bank halves open on the pulse generator's clocks,
    the counter path and the strobe path, for one corner and sample."""
    vdd = env["vdd"]
    nodes = " ".join(RING_NODES)
    counts = " ".join(f"count{bit}" for bit in range(5))
    ramp = f"pwl(0 0 100p {vdd})"
    lines = [
        "* model block run: CCRO with its bank open, counter path and strobes",
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        *[f'.include "{os.path.join(env["root"], name)}"' for name in INCLUDES],
        "",
        f"vddo vddo 0 {ramp}",
        f"vdda vdda 0 {ramp}",
        "",
        "* enable, windows open, trim",
        f"ven  en_source 0 pwl(0 0 0.2n 0 0.25n {vdd})",
        "ren  en_source en 1k",
        f"vwin win_source 0 {ramp}",
        "rwin win_source win_open 50",
    ]
    for bit in range(3):
        lines += [f"vtrim{bit} trim{bit}_source 0 {vdd if (code >> bit) & 1 else 0}",
                  f"rtrim{bit} trim{bit}_source trim{bit} 10k"]
    lines += [
        "",
        "* ring, decision level, counter path",
        f"xccro en {nodes} vddo 0 ccro",
        f"xwires_ccro {nodes} 0 wire_loads_ccro",
        "xreference vref vdda 0 sampler_reference",
        f"xmux {nodes} trim2 trim1 trim0 cnt_clk vddo 0 counter_mux",
        f"xcounter cnt_clk en {counts} vddo 0 johnson_counter",
        f"xwires_counter {counts} cnt_clk 0 wire_loads_counter",
        "",
        "* bank, both halves open, clocked by the strobe path",
        f"xbank {nodes} {counts} win_open tclk_s win_open tclk_sb win_open tclk_p win_open tclk_pb",
        f"+ {word_nodes('start')} {word_nodes('stop')} vdda 0 sample_bank",
        "",
        "* strobe path, pulsed once the period is known",
        "vstart start_source 0 pwl(0 0 1n 0)",
        "rstart start_source start 50",
        "vstop stop_source 0 pwl(0 0 1n 0)",
        "rstop stop_source stop 50",
        "xpulse start stop twin_s tclk_s twin_p tclk_p vdda 0 pulse_gen",
        "xtau tclk_s twin_s tclk_p twin_p tclk_sb twin_sb tclk_pb twin_pb vdda 0 tau_delay",
        "xwires_strobes twin_s tclk_s twin_sb tclk_sb twin_p tclk_p twin_pb tclk_pb 0 wire_loads_bank",
        "",
        "* the bank's window load, its clocks being on the bank itself",
        "xload_sa twin_s  0 vdda 0 sampler_strobe_load taps=15 counters=5",
        "xload_sb twin_sb 0 vdda 0 sampler_strobe_load taps=0 counters=5",
        "xload_pa twin_p  0 vdda 0 sampler_strobe_load taps=15 counters=5",
        "xload_pb twin_pb 0 vdda 0 sampler_strobe_load taps=0 counters=5",
    ]
    return lines


def ring_probes():
    names = [*RING_NODES, "vref", *[f"count{bit}" for bit in range(5)], *STROBES, *SENSE]
    probes = [f"v({name})" for name in RING_NODES + ["vref"] + [f"count{bit}" for bit in range(5)] + STROBES]
    probes += [f"v(xbank.x{name.split('_', 1)[0]}.{name.split('_', 1)[1]})" for name in SENSE]
    names += COUNTER_SENSE
    probes += [f"v(xbank.x{name.split('_')[0]}.x{name.split('_')[1]}.{name.split('_', 2)[2]})"
               for name in COUNTER_SENSE]
    names += WORDS
    probes += [f"v({name})" for name in WORDS]
    return probes, names


def strobe_source(edges, width, vdd):
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + EDGE, vdd), (edge + width, vdd), (edge + width + EDGE, 0.0)]
    return " ".join(f"{time:.12g} {value:.6g}" for time, value in points)


def ring_run(env, code):
    """Run the ring deck, pulse start and stop 15 times once the period is
    known, and return the waves with the strobe source edges and spacing."""
    vdd = env["vdd"]
    deck = os.path.join(env["folder"], "ring.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(ring_deck(env, code)) + f"\n.tran {STEP:.6g} {RUN_LIMIT:.6g}\n.end\n")
    probes, names = ring_probes()
    simulator = Simulator(env["folder"], deck, "ring.log")
    try:
        simulator.send("set num_threads=1", "save " + " ".join(probes))
        simulator.run_until(STROBES_FROM - 0.1e-9)
        early = simulator.waves("ring_early.txt", ["v(n_r0_s0)", "v(vref)"], ["n_r0_s0", "vref"])
        time, reference = early["vref"]
        level = float(np.mean(reference[time > SETTLE]))
        rises = crossings(*early["n_r0_s0"], level, 1)
        rises = rises[rises > SETTLE]
        if len(rises) < 2:
            raise MeasureError("n_r0_s0 rises fewer than twice before the strobes")
        period = float((rises[-1] - rises[0]) / (len(rises) - 1))
        edges, spacing = bank.strobe_edges(STROBES_FROM, period, CYCLE_PERIODS * period)
        source = strobe_source(edges, HIGH_PART * spacing, vdd)
        simulator.send(f"alter @vstart[pwl] = [ {source} ]", f"alter @vstop[pwl] = [ {source} ]")
        simulator.run_until(edges[-1] + spacing + RUN_TAIL)
        waves = simulator.waves("ring_waves.txt", probes, names)
    finally:
        simulator.close()
    return waves, edges, spacing


def latch_deck(env):
    """Thirty latches, each with its own pair of input sources, clocked once a period."""
    vdd = env["vdd"]
    lines = [
        "* model block run: comparator latches on swapping sense nets",
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        *[f'.include "{os.path.join(env["root"], name)}"' for name in INCLUDES],
        "",
        f"vdda vdda 0 pwl(0 0 100p {vdd})",
        f"vclk clk_source 0 pulse(0 {vdd} {LATCH_EDGE:.6g} {EDGE:.6g} {EDGE:.6g} "
        f"{LATCH_HIGH - EDGE:.6g} {LATCH_CLOCK:.6g})",
        "rclk clk_source clk 10",
    ]
    for unit in LATCHES:
        lines += [
            f"va_{unit} a_source_{unit} 0 pwl(0 0 100p {vdd})",
            f"ra_{unit} a_source_{unit} a_{unit} {SOURCE_OHMS}",
            f"vb_{unit} b_source_{unit} 0 0",
            f"rb_{unit} b_source_{unit} b_{unit} {SOURCE_OHMS}",
            f"xwire_a_{unit} a_{unit} 0 sample_bank_sense_wire",
            f"xwire_b_{unit} b_{unit} 0 sample_bank_sense_wire",
            f"xlatch_{unit} a_{unit} b_{unit} clk q_{unit} vdda 0 sampler_latch",
        ]
    lines += ["", f".tran {STEP:.6g} {LATCH_CLOCK * (2 * SKEW_STEPS + 6):.6g}"]
    return lines


# ---------------------------------------------------------------- runs
class Ramps:
    """The PWL points of one latch's own and partner sources so far."""

    def __init__(self, vdd):
        self.own = [(0.0, 0.0), (100e-12, vdd)]
        self.partner = [(0.0, 0.0)]

    def swap(self, crossing, level, slopes, vdd, rising):
        """Own and partner cross at level at an instant. A rising node
        pulls own down and partner up."""
        own_slope, partner_slope = slopes
        own_from, own_to = (vdd, 0.0) if rising else (0.0, vdd)
        partner_from, partner_to = (0.0, vdd) if rising else (vdd, 0.0)
        self.own += [(crossing - abs(level - own_from) / own_slope, own_from),
                     (crossing + abs(own_to - level) / own_slope, own_to)]
        self.partner += [(crossing - abs(level - partner_from) / partner_slope, partner_from),
                         (crossing + abs(partner_to - level) / partner_slope, partner_to)]

    @staticmethod
    def text(points):
        return " ".join(f"{time:.12g} {value:.6g}" for time, value in points)


def latch_timing(env, level, slopes):
    """Where each latch decides against its clk edge, for a rising and a
    falling node: the delay from the sense nets' crossing to the clk edge
    at which it decides, in s, per unit and direction."""
    vdd = env["vdd"]
    deck = os.path.join(env["folder"], "latches.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(latch_deck(env)) + "\n.end\n")
    probes = [f"v(q_{unit})" for unit in LATCHES]
    ramps = {unit: Ramps(vdd) for unit in LATCHES}
    simulator = Simulator(env["folder"], deck, "latches.log")
    cycle = 0

    def trial(skews, rising):
        """Swap every latch's inputs skew before its next clk edge and read
        q before the edge after; returns (q high, undecided)."""
        nonlocal cycle
        clock = cycle * LATCH_CLOCK + LATCH_EDGE
        commands = []
        for unit, skew in zip(LATCHES, skews):
            ramps[unit].swap(clock - skew, level, slopes["rise" if rising else "fall"], vdd, rising)
            commands += [f"alter @va_{unit}[pwl] = [ {Ramps.text(ramps[unit].own)} ]",
                         f"alter @vb_{unit}[pwl] = [ {Ramps.text(ramps[unit].partner)} ]"]
        simulator.send(*commands)
        simulator.run_until(clock + LATCH_READ)
        cycle += 1
        waves = simulator.waves("latches_q.txt", probes, LATCHES)
        levels = np.array([waves[unit][1][-1] for unit in LATCHES])
        return levels > vdd / 2, (levels > 0.2 * vdd) & (levels < 0.8 * vdd)

    count = len(LATCHES)
    try:
        simulator.send("set num_threads=1", "save " + " ".join(probes) + " v(clk)")
        low_end, high_end = SKEW_RANGE
        after_rise, undecided_a = trial(np.full(count, high_end), True)
        # Skews count from the clock source's edge; the bank's strobe is
        # timed where its clock crosses mid-rail, a little later.
        clock_wave = simulator.waves("latches_clk.txt", ["v(clk)"], ["clk"])["clk"]
        clock_rises = crossings(*clock_wave, vdd / 2, 1)
        if not len(clock_rises):
            raise MeasureError("the latch run's clock does not rise")
        clock_delay = float(clock_rises[0] - LATCH_EDGE)
        after_fall, undecided_b = trial(np.full(count, high_end), False)
        before_rise, undecided_c = trial(np.full(count, low_end), True)
        before_fall, undecided_d = trial(np.full(count, low_end), False)
        if np.any(undecided_a | undecided_b | undecided_c | undecided_d) or np.any(after_rise == after_fall) \
                or np.any(before_rise != after_fall) or np.any(before_fall != after_rise):
            raise MeasureError(f"a latch does not decide between {low_end * 1e12:.0f} and {high_end * 1e12:.0f} ps "
                               "of the crossing before its clk edge")

        bounds = {direction: [np.full(count, low_end), np.full(count, high_end)] for direction in (True, False)}
        for _ in range(SKEW_STEPS):
            for rising in (True, False):
                low, high = bounds[rising]
                middle = (low + high) / 2
                level_high, _ = trial(middle, rising)
                settled = level_high == (after_rise if rising else after_fall)
                bounds[rising] = [np.where(settled, low, middle), np.where(settled, middle, high)]
    finally:
        simulator.close()
    return {("rise" if rising else "fall"): dict(zip(LATCHES, (low + high) / 2 + clock_delay))
            for rising, (low, high) in bounds.items()}


# ---------------------------------------------------------------- measures
def node_edges(waves, level, after):
    """Rises and falls of every node at the decision level after a time."""
    edges = {}
    for name in RING_NODES:
        time, value = waves[name]
        edges[name] = (crossings(time, value, level, 1), crossings(time, value, level, -1))
        edges[name] = tuple(found[found > after] for found in edges[name])
        if min(len(found) for found in edges[name]) < 3:
            raise MeasureError(f"{name} crosses the decision level too few times after {after:.3g} s")
    return edges


def sense_crossings(waves, edges, period, until):
    """Every crossing of own and partner nets near a node edge before a
    time, per unit and direction, with the level and the two slopes there."""
    found = {}
    for half in HALVES:
        for ring in range(3):
            for stage in range(5):
                name = tag(ring, stage)
                time, own = waves[f"{half}_own_{name}"]
                _, partner = waves[f"{half}_partner_{name}"]
                own_slope, partner_slope = np.gradient(own, time), np.gradient(partner, time)
                for direction, label, sign in ((0, "rise", -1), (1, "fall", 1)):
                    every = crossings(time, own - partner, 0.0, sign)
                    rows = []
                    for instant in edges[ccro.node_name(ring, stage)][direction]:
                        if instant > until - AFTER * period:
                            continue
                        crossing = near(every, instant, period)
                        if crossing is not None:
                            rows.append((instant, crossing, np.interp(crossing, time, own),
                                         abs(np.interp(crossing, time, own_slope)),
                                         abs(np.interp(crossing, time, partner_slope))))
                    if len(rows) < 2:
                        raise MeasureError(f"comparator {half} {name} sees too few {label} crossings")
                    found[(f"{half}_{name}", label)] = np.array(rows)
    return found


def near(found, instant, period):
    """The first crossing inside the search span of a node edge, or None."""
    inside = found[(found > instant - BEFORE * period) & (found < instant + AFTER * period)]
    return float(inside[0]) if len(inside) else None


def crossing_figures(found):
    """Mean crossing level, and mean own and partner slopes per direction."""
    every = np.concatenate(list(found.values()))
    slopes = {label: (float(np.mean(np.concatenate([rows[:, 3] for (_, which), rows in found.items() if which == label]))),
                      float(np.mean(np.concatenate([rows[:, 4] for (_, which), rows in found.items() if which == label]))))
              for label in ("rise", "fall")}
    return float(np.mean(every[:, 2])), slopes


def comparator_shifts(found, timing):
    """Mean delay from each node edge at the decision level to the instant
    at which its comparator decides, per half and direction, in s."""
    shifts = {}
    for half in HALVES:
        for label in ("rise", "fall"):
            values = []
            for name in TAGS:
                rows = found[(f"{half}_{name}", label)]
                values.append(float(np.mean(rows[:, 1] - rows[:, 0])) + timing[label][f"{half}_{name}"])
            shifts[f"{half}_{label}_shift"] = np.array(values)
    return shifts


def counter_sense_delay(waves, vdd, period, after, until):
    """Mean delay from a count bit crossing mid-rail to the crossing of its
    A sampler's two sense nets, over both halves and directions, in s."""
    delays = []
    for half in HALVES:
        for bit in range(5):
            time, value = waves[f"count{bit}"]
            _, sense_a = waves[f"{half}_a{bit}_sense_a"]
            _, sense_b = waves[f"{half}_a{bit}_sense_b"]
            found = crossings(time, sense_a - sense_b, 0.0, 0)
            for instant in crossings(time, value, vdd / 2, 0):
                if after < instant < until - AFTER * period:
                    crossing = near(found, instant, period)
                    if crossing is not None:
                        delays.append(crossing - instant)
    if len(delays) < 4:
        raise MeasureError("the counter samplers' sense nets cross too rarely after the count bits")
    return float(np.mean(delays))


def ring_timing(edges, after):
    """Period, a rise of n_r0_s0 and every node's mean rise and fall after
    it, folded into one period, in s."""
    zero_rises = edges["n_r0_s0"][0]
    period = float((zero_rises[-1] - zero_rises[0]) / (len(zero_rises) - 1))
    zero = float(zero_rises[0])
    rise, fall = [], []
    for name in RING_NODES:
        for found, target in ((edges[name][0], rise), (edges[name][1], fall)):
            folded = (found - zero) % period
            # fold about the first value so that a node near phase zero averages whole
            folded = (folded - folded[0] + period / 2) % period + folded[0] - period / 2
            target.append(float(np.mean(folded)) % period)
    return period, zero, np.array(rise), np.array(fall)


# ---------------------------------------------------------------- parameters
def strobe_words(waves, half, edges, spacing, zero, period, vdd):
    """Ring phase of each strobe of a half, where its clock crosses
    mid-rail, the 15 tap bits it left, read just before the next clock,
    and each strobe's latency. At the slow corners a strobe's clock can
    rise after the next source edge."""
    clocks = tdc.rises(waves, CLOCK[half], vdd, edges[0])
    latencies = clocks[:len(edges)] - edges[:len(clocks)]
    if len(clocks) != len(edges) or np.ptp(latencies) > 0.1 * spacing or np.any(latencies <= 0):
        raise MeasureError(f"{CLOCK[half]} does not rise once for each of {len(edges)} strobes")
    end = waves[CLOCK[half]][0][-1]
    reads = np.minimum(clocks + spacing - READ_LEAD, end)
    if reads[-1] < clocks[-1] + spacing / 2:
        raise MeasureError("the ring run ends before the last strobe's word has settled")
    levels = np.array([[np.interp(read, *waves[f"{half}_word{bit}"]) for bit in range(15)] for read in reads])
    return (clocks - zero) % period, bank.word_bits(levels, vdd), latencies


def block_parameters(env, code, counter_path=True):
    """Model parameters in ps from the ring run and the latch run of one
    corner and sample, with each half's map from taps to word bits. env
    holds folder, header, netlist, root and vdd."""
    vdd = env["vdd"]
    waves, strobes, spacing = ring_run(env, code)
    quiet_until = strobes[0]

    level = ccro.decision_level(waves["vref"], waves["vref"][0][-1], vdd)
    edges = node_edges(waves, level, SETTLE)
    period, zero, rise, fall = ring_timing(edges, SETTLE)
    found = sense_crossings(waves, edges, period, quiet_until)
    sense_level, slopes = crossing_figures(found)
    timing = latch_timing(env, sense_level, slopes)
    np.savetxt(os.path.join(env["folder"], "latch_timing.txt"),
               np.column_stack([[timing[direction][unit] * 1e12 for unit in UNITS] for direction in ("rise", "fall")]),
               fmt="%.4f", header="rise_ps fall_ps, " + " ".join(UNITS))
    shifts = comparator_shifts(found, timing)

    latch = np.mean([timing[direction][unit] for direction in timing for unit in COUNTER_UNITS])
    count_shift = counter_sense_delay(waves, vdd, period, SETTLE, quiet_until) + latch

    parameters = {"period": period, "ring_zero": zero, "node_rise": rise, "node_fall": fall,
                  "count_shift": count_shift, **shifts}
    if counter_path:
        zero_rises = crossings(*waves["n_r0_s0"], level, 1)
        changes = counter.bit_changes(waves, vdd, SETTLE)
        delays = counter.counter_delays(changes, zero_rises, period / STEPS, counter.WINDOW_CENTRE_LSB)
        parameters["tau_c"] = float(np.mean(np.concatenate(list(delays.values())))) * period / STEPS
        taus = [*tdc.strobe_delays(waves, "tclk_s", "tclk_sb", vdd, period),
                *tdc.strobe_delays(waves, "tclk_p", "tclk_pb", vdd, period)]
        parameters["tau"] = float(np.mean(taus)) * period / STEPS
        for half in HALVES:
            parameters[f"{half}_latency"] = float(np.mean(strobe_words(waves, half, strobes, spacing, zero,
                                                                       period, vdd)[2]))
        parameters["word_delay"] = parameters["tau"] + WORD_ALLOWANCE * 1e-12
    parameters = {name: np.asarray(value) * 1e12 for name, value in parameters.items()}

    # map and brackets, from each half's strobe record
    found_brackets, offsets, ties = {}, {}, {}
    for half in HALVES:
        phases, words, _ = strobe_words(waves, half, strobes, spacing, zero, period, vdd)
        record = os.path.join(env["folder"], f"{half}_strobes.txt")
        bank.write_record(record, phases * 1e12, words, period * 1e12, f"{half} half, stepped strobes")
        record_period, phases, words = bank.read_record(record)
        found_brackets[half] = bank.brackets(phases, words, record_period)
        rise_at = (parameters["node_rise"] + parameters[f"{half}_rise_shift"]) % record_period
        fall_at = (parameters["node_fall"] + parameters[f"{half}_fall_shift"]) % record_period
        np.savetxt(os.path.join(env["folder"], f"{half}_comparators.txt"), np.column_stack([rise_at, fall_at]),
                   fmt="%.4f", header="rise_ps fall_ps, latch run")

        # The latch run's latches stand apart from the bank's, so the bank's
        # own strobes set where the half decides as a whole.
        offsets[half] = bank.common_offset(found_brackets[half], rise_at, fall_at, record_period)
        for direction in ("rise", "fall"):
            parameters[f"{half}_{direction}_shift"] = parameters[f"{half}_{direction}_shift"] + offsets[half]
        parameters[f"{half}_map"], ties[half] = bank.identify(
            found_brackets[half], (rise_at + offsets[half]) % record_period, (fall_at + offsets[half]) % record_period,
            record_period)

    # The counter samplers share the halves' clocks, so the bank's own
    # strobes move their decision as they move the taps'.
    parameters["count_shift"] = parameters["count_shift"] + float(np.mean(list(offsets.values())))

    extra = {"level": level, "sense_level": sense_level, "slopes": slopes, "timing": timing,
             "brackets": found_brackets, "strobe_spacing": spacing, "strobe_offsets": offsets,
             "map_ties": ties}
    return parameters, extra
