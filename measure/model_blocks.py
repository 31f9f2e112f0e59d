# ----------------------------------------------------------------------------
# model_blocks.py  block runs that give the model its parameters
# ----------------------------------------------------------------------------

import os
import subprocess

import numpy as np

from measure import ccro, counter, tdc
from measure.edges import MeasureError, crossings, read_wrdata
from measure.model import STEPS, WORD_ALLOWANCE
from measure.pipe import FAILURE, Simulator

HALVES = ("start", "stop")
RING_NODES = ccro.NODES

# ---------------------------------------------------------------- ring run
# Both halves of the bank sit on the ring with their windows held open and
# their clocks low, so every sense net follows its nodes at every edge. The
# counter path runs at the trim code, and a spare pulse generator with its
# tau chains and a half's strobe load times the strobes.
STEP = 5e-12
SETTLE = 2.5e-9
RUN = 6e-9
START_EDGE = 3.6e-9
STOP_EDGE = 4.2e-9
PULSE = 3e-9
EDGE = 50e-12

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
UNITS = [f"{half}_{name}" for half in HALVES for name in TAGS]
COUNTER_SENSE = [f"{half}_a{bit}_{side}" for half in HALVES for bit in range(5) for side in ("sense_a", "sense_b")]
STROBES = ["tclk_s", "tclk_sb", "tclk_p", "tclk_pb"]


def word_nodes(half):
    return " ".join(f"{half}_word{bit}" for bit in range(25))


# ---------------------------------------------------------------- decks
def ring_deck(env, code):
    """The ring with both bank halves open, the counter path and a strobe
    path, for one corner and sample."""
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
        "* enable, windows open, bank clocks low, trim",
        f"ven  en_source 0 pwl(0 0 0.2n 0 0.25n {vdd})",
        "ren  en_source en 1k",
        f"vwin win_source 0 {ramp}",
        "rwin win_source win_open 50",
        "vclk clk_source 0 0",
        "rclk clk_source clk_idle 50",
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
        "* bank, both halves open",
        f"xbank {nodes} {counts} win_open clk_idle win_open clk_idle win_open clk_idle win_open clk_idle",
        f"+ {word_nodes('start')} {word_nodes('stop')} vdda 0 sample_bank",
        "",
        "* strobe path with a whole bank's strobe load",
        f"vstart start_source 0 pwl(0 0 {START_EDGE:.6g} 0 {START_EDGE + EDGE:.6g} {vdd} "
        f"{START_EDGE + PULSE:.6g} {vdd} {START_EDGE + PULSE + EDGE:.6g} 0)",
        "rstart start_source start 50",
        f"vstop stop_source 0 pwl(0 0 {STOP_EDGE:.6g} 0 {STOP_EDGE + EDGE:.6g} {vdd} "
        f"{STOP_EDGE + PULSE:.6g} {vdd} {STOP_EDGE + PULSE + EDGE:.6g} 0)",
        "rstop stop_source stop 50",
        "xpulse start stop twin_s tclk_s twin_p tclk_p vdda 0 pulse_gen",
        "xtau tclk_s twin_s tclk_p twin_p tclk_sb twin_sb tclk_pb twin_pb vdda 0 tau_delay",
        "xwires_strobes twin_s tclk_s twin_sb tclk_sb twin_p tclk_p twin_pb tclk_pb 0 wire_loads_bank",
        "xload_sa twin_s  tclk_s  vdda 0 sampler_strobe_load taps=15 counters=5",
        "xload_sb twin_sb tclk_sb vdda 0 sampler_strobe_load taps=0 counters=5",
        "xload_pa twin_p  tclk_p  vdda 0 sampler_strobe_load taps=15 counters=5",
        "xload_pb twin_pb tclk_pb vdda 0 sampler_strobe_load taps=0 counters=5",
        "",
        f".tran {STEP:.6g} {RUN:.6g}",
    ]
    return lines


def ring_probes():
    names = [*RING_NODES, "vref", *[f"count{bit}" for bit in range(5)], *STROBES, *SENSE]
    probes = [f"v({name})" for name in RING_NODES + ["vref"] + [f"count{bit}" for bit in range(5)] + STROBES]
    probes += [f"v(xbank.{name})" for name in SENSE]
    names += COUNTER_SENSE
    probes += [f"v(xbank.x{name.rsplit('_', 2)[0]}.{name.split('_', 2)[2]})" for name in COUNTER_SENSE]
    return probes, names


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
    for unit in UNITS:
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
def run_batch(folder, name, lines, probes, names):
    """Run a deck to its end and read the saved vectors."""
    deck = os.path.join(folder, f"{name}.sp")
    data = f"{name}_waves.txt"
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
        handle.write(".control\nset num_threads=1\nsave " + " ".join(probes) + "\nrun\n")
        handle.write(f"wrdata {data} " + " ".join(probes) + "\n.endc\n.end\n")
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        bad = [line.strip() for line in log if "->" not in line and FAILURE.search(line)]
    if result.returncode != 0 or bad:
        raise MeasureError(f"ngspice failed in {name}: {bad[0] if bad else 'exit ' + str(result.returncode)}")
    return read_wrdata(os.path.join(folder, data), names)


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
    probes = [f"v(q_{unit})" for unit in UNITS]
    ramps = {unit: Ramps(vdd) for unit in UNITS}
    simulator = Simulator(env["folder"], deck, "latches.log")
    cycle = 0

    def trial(skews, rising):
        """Swap every latch's inputs skew before its next clk edge and read
        q before the edge after; returns (q high, undecided)."""
        nonlocal cycle
        clock = cycle * LATCH_CLOCK + LATCH_EDGE
        commands = []
        for unit, skew in zip(UNITS, skews):
            ramps[unit].swap(clock - skew, level, slopes["rise" if rising else "fall"], vdd, rising)
            commands += [f"alter @va_{unit}[pwl] = [ {Ramps.text(ramps[unit].own)} ]",
                         f"alter @vb_{unit}[pwl] = [ {Ramps.text(ramps[unit].partner)} ]"]
        simulator.send(*commands)
        simulator.run_until(clock + LATCH_READ)
        cycle += 1
        waves = simulator.waves("latches_q.txt", probes, UNITS)
        levels = np.array([waves[unit][1][-1] for unit in UNITS])
        return levels > vdd / 2, (levels > 0.2 * vdd) & (levels < 0.8 * vdd)

    count = len(UNITS)
    try:
        simulator.send("set num_threads=1", "save " + " ".join(probes))
        low_end, high_end = SKEW_RANGE
        after_rise, undecided_a = trial(np.full(count, high_end), True)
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
    return {("rise" if rising else "fall"): dict(zip(UNITS, (low + high) / 2))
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


def sense_crossings(waves, edges, period):
    """Every crossing of own and partner nets near a node edge, per unit and
    direction, with the level and the two slopes there."""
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


def counter_sense_delay(waves, vdd, period, after):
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
                if instant > after:
                    crossing = near(found, instant, period)
                    if crossing is not None:
                        delays.append(crossing - instant)
    if len(delays) < 10:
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
def block_parameters(env, code, counter_path=True):
    """Model parameters in ps from the ring run and the latch run of one
    corner and sample. env holds folder, header, netlist, root and vdd."""
    vdd = env["vdd"]
    probes, names = ring_probes()
    waves = run_batch(env["folder"], "ring", ring_deck(env, code), probes, names)

    level = ccro.decision_level(waves["vref"], RUN, vdd)
    edges = node_edges(waves, level, SETTLE)
    period, zero, rise, fall = ring_timing(edges, SETTLE)
    found = sense_crossings(waves, edges, period)
    sense_level, slopes = crossing_figures(found)
    timing = latch_timing(env, sense_level, slopes)
    shifts = comparator_shifts(found, timing)

    # A counter sampler's latch is a tap's latch, so it takes the taps' mean timing.
    latch = np.mean([value for direction in timing.values() for value in direction.values()])
    count_shift = counter_sense_delay(waves, vdd, period, SETTLE) + latch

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
        parameters["start_latency"] = tdc.latency(waves, "tclk_s", vdd, START_EDGE)
        parameters["stop_latency"] = tdc.latency(waves, "tclk_p", vdd, STOP_EDGE)
        parameters["word_delay"] = parameters["tau"] + WORD_ALLOWANCE * 1e-12

    extra = {"level": level, "sense_level": sense_level, "slopes": slopes, "timing": timing}
    return {name: np.asarray(value) * 1e12 for name, value in parameters.items()}, extra
