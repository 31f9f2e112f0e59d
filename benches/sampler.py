#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sampler.py  decision instants of one sampler on CCRO edges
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

# The print step is also ngspice's largest time step, as in the ccro bench.
STEP = 5e-12
STOP = 200e-9

ENABLE = 0.2e-9
FIRST_STROBE = 2.5e-9
EDGE = 50e-12

# Strobes begin once v(vref) drifts less than this over one step, and the
# span before them gives the sampler's idle current.
READY_STEP = 0.5e-9
READY_DRIFT = 0.5e-3
LATEST_START = 20e-9
IDLE = 0.5e-9

# q is read this long before the next clk edge. Between strobes the start
# input stays low for RECOVERY or RECOVERY_DELAYS strobe delays, whichever
# is longer, so that the pulse generator's delay line is back at rest and
# every window opens alike.
GUARD = 20e-12
RECOVERY = 250e-12
RECOVERY_DELAYS = 1.5
HOLD = 350e-12

CALIBRATION = 8
SETTLE_STEPS = 10
MOST_EVENTS = 36

# The falling search starts at the rising decision instant with this step.
FINE_STEP = 2e-12

# The capacitance fixture swings up and back down in these spans.

RAMPS = [(0.55e-9, 1.3e-9), (1.35e-9, 2.1e-9)]
WAVES_FILE = "sampler_waves.txt"
INCLUDES = ["circuits/wire_loads.spice", "circuits/sampler.spice"]

NODES = [f"n_r{ring}_s{stage}" for ring in range(3) for stage in range(5)]
DUT_NODE = "n_r0_s0"
PROBES = ["v(n_r0_s0)", "v(vref)", "v(clk_s)", "v(q)", "v(n_r1_s0)",
          "i(vsampler)", "i(vreference)", "v(cap_in)", "i(vcap)"]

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


def deck_lines(env):
    """The ring with its loads, one start half of the bank and its strobes."""
    vdd = env["vdd"]
    nodes = " ".join(NODES)
    ramp = f"pwl(0 0 100p {vdd})"
    lines = [
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        *[f'.include "{os.path.join(ROOT, name)}"' for name in INCLUDES],
        "",
        "* supplies from zero; the sampler and the reference are read apart",
        f"vddo       vddo         0 {ramp}",
        f"vdda       vdda         0 {ramp}",
        f"vsampler   vdda_sampler 0 {ramp}",
        f"vreference vdda_ref     0 {ramp}",
        "",
        "* enable and strobe through real source impedances; the strobe is",
        "* placed by the search, so it starts far beyond the run",
        f"ven    en_source    0 pwl(0 0 {ENABLE:.6g} 0 {ENABLE + 50e-12:.6g} {vdd})",
        "ren    en_source    en 1k",
        f"vstart start_source 0 pulse(0 {vdd} 1 {EDGE:.6g} {EDGE:.6g} 1n 2)",
        "rstart start_source start 50",
        "",
        "* strobes and their loads",
        "xpulse start win_s clk_s vdda 0 pulse_gen_edge",
        "xtau clk_s win_s 0 0 clk_sb win_sb clk_pb win_pb vdda 0 tau_delay",
        "xwires_bank win_s clk_s win_sb clk_sb 0 0 win_pb clk_pb 0 wire_loads_bank",
        "",
        "* decision level",
        "xreference vref vdda_ref 0 sampler_reference",
        "",
        "* ring",
        f"xccro en {nodes} vddo 0 ccro",
        f"xwires_ccro {nodes} 0 wire_loads_ccro",
        "",
    ]
    lines += ["", "* start half of the bank: the sampler under test on n_r0_s0, and the",
              "* strobe inputs of the other 19 samplers of the half"]
    lines.append(f"xdut {DUT_NODE} win_s clk_s q vdda_sampler 0 sampler")
    lines.append("xstrobe_a win_s clk_s vdda 0 sampler_strobe_load count=19")
    lines.append("xstrobe_b win_sb clk_sb vdda 0 sampler_strobe_load count=5")
    lines += ["", "* the other start samplers' and the idle stop half's inputs, and the",
              "* counter path's tap buffers"]
    for node in NODES:
        tag = node[2:]
        if node != DUT_NODE:
            lines.append(f"xstart_{tag} {node} vdda 0 sampler_input")
        lines.append(f"xstop_{tag} {node} vdda 0 sampler_input")
        lines.append(f"xbuf_{tag} {node} tap_{tag} vddo 0 counter_mux_tap")
        lines.append(f"xgate_{tag} tap_{tag} 0 0 vddo vddo 0 counter_mux_gate")
    lines += [
        "",
        "* input capacitance fixture",
        f"vcap cap_in 0 pwl(0 0 0.6n 0 0.7n {vdd} 1.4n {vdd} 1.5n 0)",
        "xcap cap_in vdda 0 sampler_input",
        "",
        f".tran {STEP:.6g} {STOP:.6g}",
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

    The sampler's own input stage loads its node while the window is open,
    so a crossing of d can come a little off its free-running time. The
    error of the last strobe in the same direction is taken off the next
    placement; every offset that counts is measured afterwards.
    """

    def __init__(self, session, folder, vdd):
        self.session, self.folder, self.vdd = session, folder, vdd
        self.delay = 300e-12
        self.width = 500e-12
        self.next_free = 0.0
        self.kick = {1: 0.0, -1: 0.0}
        self.waves = None

    def read(self):
        self.session.send(f"wrdata {WAVES_FILE} " + " ".join(PROBES))
        self.waves = sampler.read(os.path.join(self.folder, WAVES_FILE))
        return self.waves

    def period(self):
        edges = sampler.d_crossings(self.waves, 1)
        if len(edges) < 4:
            raise MeasureError("d has not crossed the level often enough to predict it")
        return float(np.mean(np.diff(edges[-4:])))

    def strobe(self, direction, offset):
        """One event with clk offset from a crossing of d, read back once q holds."""
        period = self.period()
        last = sampler.d_crossings(self.waves, direction)[-1]
        aim = offset - self.kick[direction]
        earliest = max(self.next_free, self.waves["d"][0][-1] + 20e-12)
        steps = np.ceil((earliest + self.delay - aim - last) / period)
        crossing = last + max(steps, 1) * period
        start = crossing + aim - self.delay
        self.session.send(f"alter @vstart[pulse] = [ 0 {self.vdd} {start:.6g} {EDGE:.6g} {EDGE:.6g} "
                          f"{self.width:.6g} 2 ]")
        self.session.advance(start + self.width + 2 * EDGE + GUARD)
        self.read()

        # a decision close to the metastable point settles late
        for _ in range(SETTLE_STEPS):
            time, q = self.waves["q"]
            if min(q[-1], self.vdd - q[-1]) < sampler.RAIL * self.vdd:
                break
            self.session.advance(time[-1] + 200e-12)
            self.read()

        edges = sampler.clk_edges(self.waves, self.vdd)
        edges = edges[edges > start]
        if len(edges) != 1:
            raise MeasureError(f"the strobe at {start * 1e9:.4g} ns gave {len(edges)} clk edges")
        self.delay = edges[0] - start
        self.width = max(self.width, self.delay + HOLD)
        self.next_free = start + self.width + max(RECOVERY, RECOVERY_DELAYS * self.delay)
        actual = sampler.nearest(sampler.d_crossings(self.waves, direction), edges[0])
        self.kick[direction] = (edges[0] - actual) - aim
        return edges[0] - actual


def ready(waves):
    """Whether d has crossed the level a few times and v(vref) holds still."""
    time, vref = waves["vref"]
    if len(sampler.d_crossings(waves, 1)) < 5 or time[-1] < READY_STEP:
        return False
    before = float(np.interp(time[-1] - READY_STEP, time, vref))
    return abs(vref[-1] - before) < READY_DRIFT


def search(session, folder, vdd):
    """Strobes until both decision instants are bracketed; returns the
    waveforms and the time at which the strobes began."""
    plan = Plan(session, folder, vdd)
    session.send("set num_threads=1", "save " + " ".join(PROBES))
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

    # clk in the middle of d's high or low half until q has moved both ways
    for count in range(CALIBRATION):
        level = 1 if count % 2 else -1
        plan.strobe(level, plan.period() / 4)
        found = sampler.events(plan.waves, vdd, plan.period(), GUARD, start)
        moved = {event["q_after"] for event in found if not event["near"] and event["q_before"] != event["q_after"]}
        if moved == {0, 1}:
            break
    else:
        raise MeasureError(f"q did not move both ways in {CALIBRATION} strobes on a settled d")

    guess = 0.0
    for count in range(MOST_EVENTS):
        found = sampler.events(plan.waves, vdd, plan.period(), GUARD, start)
        records = sampler.search_records(found, plan.period())
        rise = sampler.next_offset(records[1], guess)
        if rise is not None:
            plan.strobe(1, rise)
            continue
        guess = sampler.decision_instant(records[1])
        fall = sampler.next_offset(records[-1], guess, FINE_STEP)
        if fall is None:
            return plan.waves, start
        plan.strobe(-1, fall)
    raise MeasureError(f"the decision instants were not found within {MOST_EVENTS} strobes")


# ---------------------------------------------------------------- main
def main():
    try:
        env = environment()
        deck = os.path.join(env["folder"], "sampler.sp")
        with open(deck, "w") as handle:
            handle.write("* sampler bench\n" + "\n".join(deck_lines(env)) + "\n.end\n")
        session = Session(env["folder"], deck, os.path.join(env["folder"], "sampler_ngspice.log"))
        try:
            waves, start = search(session, env["folder"], env["vdd"])
        finally:
            session.close()
        figures = sampler.measure(waves, env["vdd"], start - IDLE, (start - IDLE, start), GUARD, RAMPS)
    except MeasureError as error:
        print(f"sampler: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
