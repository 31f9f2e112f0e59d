#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sampler.py  decision instants of one tap comparator on CCRO edges
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import sampler                  # noqa: E402
from measure.edges import MeasureError       # noqa: E402

# ---------------------------------------------------------------- run plan
# The print step is also ngspice's largest time step, as in the ccro bench.
STEP = 5e-12
STOP = 200e-9
EDGE = 50e-12
ENABLE = 0.2e-9

# Strobes begin once the ring has run this long, its last two periods agree
# within READY_PERIOD and v(vref) drifts less than READY_DRIFT over
# READY_STEP. The span before them gives the units' idle current.
FIRST_STROBE = 1.6e-9
READY_RISES = 3
CLEAN_PERIODS = 4
READY_PERIOD = 1e-12
READY_STEP = 0.3e-9
READY_DRIFT = 0.5e-3
LATEST_START = 20e-9
IDLE = 0.3e-9

# Each start pulse lasts HOLD clk-to-q delays of the strobe deck beyond its
# clk edge, longer by SETTLE_STEP while the latch is still undecided, which
# it is for a few hundred ps next to its decision instant. A latch still
# undecided after SETTLE_STEPS sat at its decision instant, and that strobe
# ends its direction's search. start then stays low for RECOVERY_DELAYS
# strobe delays, which lets the pulse generator's delay line come back to
# rest so that every window opens alike. q is read GUARD before the next
# clk edge.
HOLD = 1.5
RECOVERY_DELAYS = 0.8
GUARD = 20e-12
SETTLE_STEP = 50e-12
SETTLE_STEPS = 20
MOST_EVENTS = 32

# The first strobe goes this many LSB after the crossing of d, and the
# search of its direction goes on alone until it has a bracket. Its later
# strobes go APERTURE clk-to-q delays after the crossing of the sense nets
# that the strobes showed (0.53 and 0.51 of clk-to-q before it at typical
# and slow_cold with nominal devices, run build/runs/before_nominal). The
# other direction then starts at the middle of that bracket, because a
# comparator that passes decides both edges alike, and the two run side by
# side. Inside a bracket the latch is taken to regenerate with a time
# constant of TAU clk-to-q delays until its own delays give one.
FIRST_GUESS_LSB = -1.2
APERTURE = -0.52
TAU = 0.8
FIRST_STEP = 2e-12
SHARED_STEP = 1e-12

# Each strobe is placed from the ring's state this long before its start
# edge, so that the last crossing it extrapolates from follows the last
# strobe's disturbance of the ring.
PLACE_AHEAD = 30e-12

# The start to clk delay and the crossing's offset from its prediction
# scatter by about 0.1 ps from strobe to strobe, so each is predicted from
# the mean of its last few values rather than from the last alone.
MEMORY = 4

# ---------------------------------------------------------------- strobe deck
# A first strobe sets every latch, so that the idle span after it is free
# of the power-up settling that weak keepers take. Three strobes on settled
# latch inputs follow, own stage high then low then high, and a capacitance
# fixture swings up and back down.
STROBES = [0.15e-9, 2.0e-9, 3.4e-9, 4.8e-9]
STROBE_WIDTH = 0.6e-9
STROBE_STOP = 6.0e-9
STROBE_IDLE = (1.6e-9, 1.95e-9)
RAMPS = [(0.25e-9, 0.5e-9), (0.5e-9, 0.75e-9)]

RING_FILE = "sampler_waves.txt"
STROBE_FILE = "sampler_strobe_waves.txt"
INCLUDES = ["circuits/wire_loads.spice", "circuits/sampler.spice", "circuits/sample_bank.spice",
            "benches/ccro_loads.spice"]

NODES = [f"n_r{ring}_s{stage}" for ring in range(3) for stage in range(5)]

# Comparator under test: node A = n_r0_s0 (phase index 0), with its partner
# half gates on n_r1_s3 (phase 7, falls 1 LSB before A rises) and n_r2_s2
# (phase 8, falls 1 LSB after).
NODE_A = "n_r0_s0"
NODE_EARLY = "n_r1_s3"
NODE_LATE = "n_r2_s2"
RING_PROBES = ["v(n_r0_s0)", "v(vref)", "v(clk_s)", "v(q)", "v(own)", "v(partner)", "v(n_r1_s0)",
               "i(vtaps)", "v(xdut.out_a)", "v(xdut.out_b)"]
STROBE_PROBES = ["v(clk_s)", "v(q)", "i(vtaps)", "i(vcounter)", "v(cap_in)", "i(vcap)"]

ERROR = re.compile(r"^\s*(error|fatal)\b|aborted|timestep too small|interrupted due to error|"
                   r"unable to find|unknown subckt|too (few|many) parameters", re.I)


# ---------------------------------------------------------------- set-up
def environment():
    try:
        return {
            "folder": os.environ["SIGNOFF_DIR"],
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except (KeyError, ValueError) as error:
        raise MeasureError(f"the signoff environment lacks {error}") from None


def common_lines(env):
    """Models, cells, supplies, strobe path and the tap under test."""
    ramp = f"pwl(0 0 100p {env['vdd']})"
    return [
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        *[f'.include "{os.path.join(ROOT, name)}"' for name in INCLUDES],
        "",
        "* supplies from zero; the tap under test and the counter sampler are",
        "* read apart",
        f"vddo       vddo         0 {ramp}",
        f"vdda       vdda         0 {ramp}",
        f"vtaps      vdda_taps    0 {ramp}",
        f"vcounter   vdda_counter 0 {ramp}",
        "",
        "* strobe path: the start half's pulse generator, its tau chains, and",
        "* the strobe inputs of the other 14 taps and 5 counter samplers of",
        "* the half",
        "rstart start_source start 50",
        "xpulse start win_s clk_s vdda 0 pulse_gen_edge",
        "xtau_clk clk_s clk_sb vdda 0 tau_delay_chain",
        "xtau_win win_s win_sb vdda 0 tau_delay_chain",
        "xwires_bank win_s clk_s win_sb clk_sb 0 0 0 0 0 wire_loads_bank",
        "xstrobe_a win_s clk_s vdda 0 sampler_strobe_load taps=14 counters=5",
        "xstrobe_b win_sb clk_sb vdda 0 sampler_strobe_load taps=0 counters=5",
        "",
        "* tap under test",
        "xwire_own     own     0 sample_bank_sense_wire",
        "xwire_partner partner 0 sample_bank_sense_wire",
        "xdut own partner clk_s q vdda_taps 0 sampler_latch",
    ]


def ring_lines(env):
    """The ring with its loads and the tap under test on its nodes."""
    vdd = env["vdd"]
    nodes = " ".join(NODES)
    lines = common_lines(env) + [
        f"xown   {NODE_A}     win_s own     vdda_taps 0 sampler_gate",
        f"xearly {NODE_EARLY} win_s partner vdda_taps 0 sampler_half_gate",
        f"xlate  {NODE_LATE}  win_s partner vdda_taps 0 sampler_half_gate",
        "",
        "* enable through a real source impedance; the strobe is placed by the",
        "* search, so it starts far beyond the run",
        f"ven    en_source    0 pwl(0 0 {ENABLE:.6g} 0 {ENABLE + 50e-12:.6g} {vdd})",
        "ren    en_source    en 1k",
        f"vstart start_source 0 pulse(0 {vdd} 1 {EDGE:.6g} {EDGE:.6g} 1n 2)",
        "",
        "* decision level",
        "xreference vref vdda 0 sampler_reference",
        "",
        "* ring",
        f"xccro en {nodes} vddo 0 ccro",
        f"xwires_ccro {nodes} 0 wire_loads_ccro",
        "",
        "* Every other node carries the ccro bench's load. The three nodes of",
        "* the tap carry the start half's other stages, idle, the stop half's",
        "* idle load and the counter path's node load.",
        f"xidle_a1 {NODE_A}     0 idle_a1 vdda 0 sampler_half_gate",
        f"xidle_a2 {NODE_A}     0 idle_a2 vdda 0 sampler_half_gate",
        f"xidle_e1 {NODE_EARLY} 0 idle_e1 vdda 0 sampler_gate",
        f"xidle_e2 {NODE_EARLY} 0 idle_e2 vdda 0 sampler_half_gate",
        f"xidle_l1 {NODE_LATE}  0 idle_l1 vdda 0 sampler_gate",
        f"xidle_l2 {NODE_LATE}  0 idle_l2 vdda 0 sampler_half_gate",
    ]
    for node in NODES:
        tag = node[2:]
        if node in (NODE_A, NODE_EARLY, NODE_LATE):
            lines.append(f"xstop_{tag} {node} vdda 0 sampler_input")
            lines.append(f"xtap_{tag}  {node} vddo 0 counter_mux_node_load")
        else:
            lines.append(f"xload_{tag} {node} vddo vdda 0 ccro_node_load")
    lines += ["", f".tran {STEP:.6g} {STOP:.6g}"]
    return lines


def pulses(times, vdd, width):
    points = ["0 0"]
    for time in times:
        points += [f"{time:.6g} 0", f"{time + EDGE:.6g} {vdd}", f"{time + EDGE + width:.6g} {vdd}",
                   f"{time + 2 * EDGE + width:.6g} 0"]
    return "pwl(" + " ".join(points) + ")"


def strobe_lines(env):
    """The tap under test on settled inputs, a counter sampler and the
    capacitance fixture, strobed once to set them and then three times."""
    vdd = env["vdd"]
    lines = common_lines(env)
    steps_own = ["0 0"]
    steps_partner = [f"0 {vdd}"]
    high = True
    for time in STROBES[1:]:
        swing = time - 0.6e-9
        previous = (0.0, vdd) if high else (vdd, 0.0)
        steps_own += [f"{swing:.6g} {previous[0]}", f"{swing + EDGE:.6g} {vdd if high else 0}"]
        steps_partner += [f"{swing:.6g} {previous[1]}", f"{swing + EDGE:.6g} {0 if high else vdd}"]
        high = not high
    lines += [
        "xown   d_own     win_s own     vdda_taps 0 sampler_gate",
        "xearly d_partner win_s partner vdda_taps 0 sampler_half_gate",
        "xlate  d_partner win_s partner vdda_taps 0 sampler_half_gate",
        "",
        "* node levels through 1 kohm, with 50 ps edges",
        f"vown     own_source     0 pwl({' '.join(steps_own)})",
        "rown     own_source     d_own 1k",
        f"vpartner partner_source 0 pwl({' '.join(steps_partner)})",
        "rpartner partner_source d_partner 1k",
        "",
        f"vstart start_source 0 {pulses(STROBES, vdd, STROBE_WIDTH)}",
        "",
        "* counter sampler on a steady count bit",
        "xcounter vdda win_s clk_s q_counter vdda_counter 0 sampler",
        "",
        "* input capacitance fixture",
        f"vcap cap_in 0 pwl(0 0 0.3n 0 0.4n {vdd} 0.6n {vdd} 0.7n 0)",
        "xcap cap_in vdda 0 sampler_input",
        "",
        f".tran {STEP:.6g} {STROBE_STOP:.6g}",
    ]
    return lines


# ---------------------------------------------------------------- ngspice
class Session:
    """ngspice in pipe mode, paused and resumed while the strobe is placed."""

    def __init__(self, folder, deck, log):
        self.log = open(log, "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.count = 0

    def send(self, *commands):
        self.count += 1
        marker = f"@@done{self.count}"
        for command in commands:
            self.log.write(f"> {command}\n")
            self.process.stdin.write(command + "\n")
        self.process.stdin.write(f"echo {marker}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            raise MeasureError("ngspice ended before it answered")
        bad = [line.strip() for line in lines if ERROR.search(line)]
        if bad:
            raise MeasureError(f"ngspice: {bad[0]}")
        return lines

    def last(self, *vectors):
        """The latest value of each vector."""
        commands = ["let last = length(time) - 1"] + [f"print {vector}[last]" for vector in vectors]
        values = []
        for line in self.send(*commands):
            if "=" in line and "[last]" in line:
                values.append(float(line.split("=")[-1]))
        if len(values) != len(vectors):
            raise MeasureError(f"ngspice gave {len(values)} of the {len(vectors)} values asked for")
        return values

    def advance(self, until, first=False):
        """Run or resume the transient up to a time."""
        self.send("delete all", f"stop when time > {until:.6g}", "run" if first else "resume")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=30)
        except (OSError, subprocess.TimeoutExpired):
            self.process.kill()
        self.log.close()


# ---------------------------------------------------------------- strobe plan
class Plan:
    """Places each start edge so that clk meets d at a chosen offset.

    The crossing of d is predicted from the last one and the period. The
    open window loads the nodes a little differently, so the real crossing
    comes slightly off that prediction; the mean error of the last strobes in
    the same direction is added to the next prediction. Every offset that
    counts is measured afterwards.
    """

    def __init__(self, session, folder, vdd, delay, hold):
        self.session, self.folder, self.vdd = session, folder, vdd
        self.hold = hold
        # The start to clk delay differs by a fraction of a ps between the
        # two directions, because the sense nets that the clk edge couples
        # into sit differently, and between the two levels of q before the
        # strobe, which load the latch outputs differently. Each direction
        # and level keeps its own, and falls back on the direction's last.
        self.delay = {1: delay, -1: delay}
        self.delay_at = {}
        self.offsets = {1: [], -1: []}
        self.next_free = 0.0
        self.drift = {1: 0.0, -1: 0.0}
        self.waves = None
        self.spans = []
        self.undecided = []

    def read(self):
        self.session.send(f"wrdata {RING_FILE} " + " ".join(RING_PROBES))
        self.waves = sampler.read_ring(os.path.join(self.folder, RING_FILE))
        return self.waves

    def period(self):
        """The ring period from its latest periods in both directions that no
        strobe window overlaps. Each strobe shifts the ring's phase a
        little, so a period across a strobe would carry that shift into the
        prediction."""
        clean = []
        for direction in (1, -1):
            edges = sampler.d_crossings(self.waves, direction)
            for first, second in zip(edges[:-1], edges[1:]):
                if not any(first < end and second > begin for begin, end in self.spans):
                    clean.append((second, second - first))
        if len(clean) < 2:
            raise MeasureError("d has not crossed the level often enough to predict it")
        clean.sort()
        return float(np.mean([length for _, length in clean[-CLEAN_PERIODS:]]))

    def crossing(self, direction, offset):
        """The first crossing of d in one direction that a strobe can still
        meet at that offset."""
        period = self.period()
        last = sampler.d_crossings(self.waves, direction)[-1]
        earliest = max(self.next_free, self.waves["d"][0][-1] + 20e-12)
        steps = np.ceil((earliest + self.delay[direction] - offset - self.drift[direction] - last) / period)
        return last + max(steps, 1) * period + self.drift[direction]

    def pulse(self, start, width):
        self.session.send(f"alter @vstart[pulse] = [ 0 {self.vdd} {start:.6g} {EDGE:.6g} {EDGE:.6g} "
                          f"{width:.6g} 2 ]")

    def strobe(self, direction, offset):
        """One event with clk offset from a crossing of d, read back once q holds."""
        level = int(self.waves["q"][1][-1] > self.vdd / 2)
        if (direction, level) in self.delay_at:
            self.delay[direction] = float(np.mean(self.delay_at[(direction, level)][-MEMORY:]))
        predicted = self.crossing(direction, offset)
        start = predicted + offset - self.delay[direction]
        if start - PLACE_AHEAD > self.waves["d"][0][-1] + STEP:
            self.session.advance(start - PLACE_AHEAD)
            self.read()
            predicted = self.crossing(direction, offset)
            start = predicted + offset - self.delay[direction]
        width = self.delay[direction] + self.hold
        self.pulse(start, width)
        # A decision close to the metastable point settles late, so start is
        # held high, and with it clk, until the latch has resolved.
        decided = False
        for _ in range(SETTLE_STEPS):
            self.session.advance(start + width)
            if sampler.resolved_levels(*self.session.last("v(xdut.out_a)", "v(xdut.out_b)"), self.vdd):
                decided = True
                break
            width += SETTLE_STEP
            self.pulse(start, width)
        self.session.advance(start + width + 2 * EDGE + GUARD)
        self.read()

        edges = sampler.clk_edges(self.waves, self.vdd)
        edges = edges[edges > start]
        if len(edges) != 1:
            raise MeasureError(f"the strobe at {start * 1e9:.4g} ns gave {len(edges)} clk edges")
        if not decided:
            self.undecided.append(float(edges[0]))
            self.session.log.write(f"# strobe at {start * 1e9:.4g} ns left the latch undecided for "
                                   f"{SETTLE_STEPS} steps\n")
        self.delay_at.setdefault((direction, level), []).append(edges[0] - start)
        self.delay[direction] = float(np.mean(self.delay_at[(direction, level)][-MEMORY:]))
        self.next_free = start + width + 2 * EDGE + RECOVERY_DELAYS * self.delay[direction]
        self.spans.append((start, self.next_free))
        actual = sampler.nearest(sampler.d_crossings(self.waves, direction), predicted)
        self.offsets[direction].append(actual - predicted + self.drift[direction])
        self.drift[direction] = float(np.mean(self.offsets[direction][-MEMORY:]))
        self.session.log.write(f"# strobe {direction:+d} delay {(edges[0] - start) * 1e12:.3f} ps aim {offset * 1e12:.3f} ps, "
                               f"got {(edges[0] - actual) * 1e12:.3f} ps, crossing {(actual - predicted) * 1e12:+.3f} ps off\n")


def ready(waves):
    """Whether the ring's period has settled in both directions of d and
    v(vref) holds still."""
    time, vref = waves["vref"]
    if time[-1] < READY_STEP:
        return False
    for direction in (1, -1):
        edges = sampler.d_crossings(waves, direction)
        if len(edges) < READY_RISES or abs(np.diff(edges[-3:], 2)[0]) > READY_PERIOD:
            return False
    before = float(np.interp(time[-1] - READY_STEP, time, vref))
    return abs(vref[-1] - before) < READY_DRIFT


def middle(records):
    """Middle of a direction's bracket, or None while it has none."""
    low, high = sampler.bracket(records)
    if low is None or high is None:
        return None
    return (low + high) / 2


def next_offsets(waves, found, vdd, period, clk_to_q):
    """The next clk offset of each direction still searching."""
    points = sampler.search_points(found)
    records = sampler.search_records(found)
    sense = {direction: sampler.sense_offsets(waves, found, vdd, period, direction) for direction in (1, -1)}
    offsets = {}
    for direction in (1, -1):
        other = -direction
        guess, step = FIRST_GUESS_LSB * period / sampler.SLOTS, FIRST_STEP
        if sense[direction]:
            guess = float(np.median(sense[direction])) + APERTURE * clk_to_q
        shared = middle(records[other])
        if shared is not None:
            guess, step = shared, SHARED_STEP
        elif len(records[other]) > len(records[direction]):
            continue
        offset = sampler.interpolated_offset(points[direction], guess, step, TAU * clk_to_q)
        if offset is not None:
            offsets[direction] = offset
    return offsets


def search(session, folder, vdd, delay, clk_to_q):
    """Strobes until both decision instants are bracketed; returns the
    waveforms, the time at which the strobes began and the clk edges that
    left the latch undecided. delay is the start to clk delay and clk_to_q
    the clk to q delay seen on the strobe deck."""
    plan = Plan(session, folder, vdd, delay, HOLD * clk_to_q)
    session.send("set num_threads=1", "save " + " ".join(RING_PROBES))
    session.advance(FIRST_STROBE, first=True)
    plan.read()

    # strobes start once the ring runs and the decision level has settled
    while not ready(plan.waves):
        if plan.waves["d"][0][-1] > LATEST_START:
            raise MeasureError(f"the ring or the decision level is not steady by {LATEST_START * 1e9:.3g} ns")
        session.advance(plan.waves["d"][0][-1] + READY_STEP)
        plan.read()
    start = plan.waves["d"][0][-1]
    plan.next_free = start

    # the two searches share the run; each strobe goes to the direction
    # whose crossing comes first
    for _ in range(MOST_EVENTS):
        period = plan.period()
        found = (sampler.events(plan.waves, vdd, period, GUARD, start, plan.undecided)
                 if plan.waves["q"][0][-1] > start else [])
        found = [event for event in found if event["clk"] > start]
        offsets = next_offsets(plan.waves, found, vdd, period, clk_to_q)
        if not offsets:
            return plan.waves, start, plan.undecided
        direction = min(offsets, key=lambda key: plan.crossing(key, offsets[key]))
        plan.strobe(direction, offsets[direction])
    raise MeasureError(f"the decision instants were not found within {MOST_EVENTS} strobes")


def strobe_run(env):
    """The strobe deck, run once; returns its waveforms and the delay from
    the first start edge to its clk edge."""
    deck = os.path.join(env["folder"], "sampler_strobe.sp")
    with open(deck, "w") as handle:
        handle.write("* sampler bench, settled inputs\n" + "\n".join(strobe_lines(env)) + "\n.end\n")
    session = Session(env["folder"], deck, os.path.join(env["folder"], "sampler_strobe_ngspice.log"))
    try:
        session.send("set num_threads=1", "save " + " ".join(STROBE_PROBES))
        session.advance(STROBE_STOP - STEP, first=True)
        session.send(f"wrdata {STROBE_FILE} " + " ".join(STROBE_PROBES))
    finally:
        session.close()
    waves = sampler.read_strobe(os.path.join(env["folder"], STROBE_FILE))
    edges = sampler.clk_edges(waves, env["vdd"])
    if len(edges) == 0:
        raise MeasureError("the strobe deck gave no clk edge")
    return waves, float(edges[-1] - STROBES[-1])


# ---------------------------------------------------------------- main
def main():
    try:
        env = environment()
        strobe_waves, delay = strobe_run(env)
        strobe_figures, counter = sampler.measure_strobe(strobe_waves, env["vdd"], STROBE_IDLE, GUARD, RAMPS)

        deck = os.path.join(env["folder"], "sampler.sp")
        with open(deck, "w") as handle:
            handle.write("* sampler bench\n" + "\n".join(ring_lines(env)) + "\n.end\n")
        session = Session(env["folder"], deck, os.path.join(env["folder"], "sampler_ngspice.log"))
        try:
            waves, start, undecided = search(session, env["folder"], env["vdd"], delay,
                                             strobe_figures["clk_to_q_ps"] * 1e-12)
        finally:
            session.close()
        ring_figures, tap = sampler.measure_ring(waves, env["vdd"], start - IDLE, (start - IDLE, start), GUARD,
                                                 undecided)
    except MeasureError as error:
        print(f"sampler: {error}", file=sys.stderr)
        return 1
    figures = {**ring_figures, **strobe_figures, "bank_power_uw": sampler.bank_power(tap, counter) * 1e6}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
