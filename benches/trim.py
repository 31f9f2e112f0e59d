#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim.py  counter delay at every trim code, then the model search
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from tdc import environment                         # noqa: E402
from measure import counter                         # noqa: E402
from measure import tdc as timing                   # noqa: E402
from measure import model_blocks                     # noqa: E402
from measure.pipe import Simulator                  # noqa: E402
from measure.edges import MeasureError, crossings   # noqa: E402
from trim import search                             # noqa: E402

# ---------------------------------------------------------------- run plan
# Code 0 is set from the start. Every other code is set by altering the trim
# sources, so the whole sweep is one run with one mismatch draw. After each
# change the counter path runs SETTLE periods before tau_c is read over
# READ periods, which cover every Johnson state at least once.
STEP     = 5e-12
ENABLE   = 1e-9
LOCK     = 3e-9
SETTLE   = 4
READ     = 12
STOP     = 200e-9       # far beyond the plan; the run pauses at its end
EDGE     = 50e-12
PULSE    = 3e-9
STARTS   = (2e-9, 8e-9, 14e-9, 20e-9)   # start pulses for the tau chains

# The plan's period comes from the CCRO rises between PLAN_AFTER after en
# and the end of LOCK.
PLAN_AFTER = 1.5e-9

# A node further than this from its ideal phase means the CCRO is not in
# its intended mode.
MODE_TOLERANCE_LSB = 3.0

# The netlist holds the cells' own subcircuits only; the samplers' idle
# input and strobe loads come from their file.
INCLUDES = ["circuits/wire_loads.spice", "circuits/sampler.spice"]

NODES = [f"n_r{ring}_s{stage}" for ring in range(3) for stage in range(5)]
WAVES = ["vdd", "start", "clk_s", "clk_sb", *counter.BITS, *counter.TRIM, *NODES]
PROBES = ["v(vddo_mux)", "v(start)", "v(clk_s)", "v(clk_sb)",
          *[f"v({name})" for name in counter.BITS + counter.TRIM + NODES]]


# ---------------------------------------------------------------- deck
def start_points(vdd):
    points = [0.0, 0.0]
    for time in STARTS:
        points += [time, 0.0, time + EDGE, vdd, time + PULSE, vdd, time + PULSE + EDGE, 0.0]
    return " ".join(f"{value:.6g}" for value in points)


def deck_lines(env):
    vdd = env["vdd"]
    nodes = " ".join(NODES)
    lines = [
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        *[f'.include "{os.path.join(ROOT, name)}"' for name in INCLUDES],
        "",
        "* supplies from zero, so the operating point is the trivial one",
        f"vccro vddo     0 pwl(0 0 100p {vdd})",
        f"vmux  vddo_mux 0 pwl(0 0 100p {vdd})",
        f"vcnt  vddo_cnt 0 pwl(0 0 100p {vdd})",
        f"vana  vdda     0 pwl(0 0 100p {vdd})",
        "",
        "* enable, trim and start through real source impedances; the trim",
        "* sources are altered between segments",
        f"ven   en_source 0 pwl(0 0 {ENABLE:.6g} 0 {ENABLE + EDGE:.6g} {vdd})",
        "ren   en_source en 1k",
    ]
    for bit in range(3):
        lines += [f"vtrim{bit} trim{bit}_source 0 0", f"rtrim{bit} trim{bit}_source trim{bit} 10k"]
    lines += [
        f"vstart start_source 0 pwl({start_points(vdd)})",
        "rstart start_source start 50",
        "",
        "* oscillator with both bank halves' idle inputs on every node",
        f"xccro en {nodes} vddo 0 ccro",
        f"xccro_wires {nodes} 0 wire_loads_ccro",
    ]
    for node in NODES:
        tag = node[2:]
        lines += [f"xtap_{tag}_start {node} vdda 0 sampler_input", f"xtap_{tag}_stop  {node} vdda 0 sampler_input"]
    lines += [
        "",
        "* counter path with the A and B units of both halves on every bit",
        f"xmux {nodes} trim2 trim1 trim0 cnt_clk vddo_mux 0 counter_mux",
        "xcounter cnt_clk en count0 count1 count2 count3 count4 vddo_cnt 0 johnson_counter",
        "xcounter_wires count0 count1 count2 count3 count4 cnt_clk 0 wire_loads_counter",
    ]
    for bit in counter.BITS:
        for unit in ("start_a", "start_b", "stop_a", "stop_b"):
            lines.append(f"x{bit}_{unit} {bit} vdda 0 sampler_input")
    lines += [
        "",
        "* start half's strobes: pulse generator, tau chains and the bank's",
        "* strobe inputs",
        "xpulse start win_s clk_s vdda 0 pulse_gen_edge",
        "xtau_clk clk_s clk_sb vdda 0 tau_delay_chain",
        "xtau_win win_s win_sb vdda 0 tau_delay_chain",
        "xwires_bank win_s clk_s win_sb clk_sb 0 0 0 0 0 wire_loads_bank",
        "xstrobe_a win_s clk_s vdda 0 sampler_strobe_load taps=15 counters=5",
        "xstrobe_b win_sb clk_sb vdda 0 sampler_strobe_load taps=0 counters=5",
        "",
        f".tran {STEP:.6g} {STOP:.6g}",
    ]
    return lines


# ---------------------------------------------------------------- run
def segments(period):
    """(switch, read from, read to) of each trim code, in s."""
    plan = [(0.0, ENABLE + LOCK, ENABLE + LOCK + READ * period)]
    for _ in range(1, search.CODES):
        switch = plan[-1][2]
        plan.append((switch, switch + SETTLE * period, switch + (SETTLE + READ) * period))
    return plan


def trim_commands(code, vdd):
    return [f"alter @vtrim{bit}[dc] = {vdd if (code >> bit) & 1 else 0}" for bit in range(3)]


def counter_run(env):
    """The counter path through every trim code in one run. Returns the
    waveforms and the segment plan."""
    vdd = env["vdd"]
    deck = os.path.join(env["folder"], "trim.sp")
    with open(deck, "w") as handle:
        handle.write("* trim bench: counter path at every trim code\n" + "\n".join(deck_lines(env)) + "\n.end\n")

    simulator = Simulator(env["folder"], deck, "trim.log")
    try:
        simulator.send("set num_threads=1", "save " + " ".join(PROBES))
        simulator.run_until(ENABLE + LOCK)
        so_far = simulator.waves("plan.txt", ["v(n_r0_s0)"], ["n_r0_s0"])
        rises = timing.rises(so_far, "n_r0_s0", vdd, ENABLE + PLAN_AFTER)
        if len(rises) < 3:
            raise MeasureError(f"n_r0_s0 rose {len(rises)} times before the first segment")
        plan = segments(float(np.mean(np.diff(rises))))
        for code, (switch, _, _) in enumerate(plan[1:], 1):
            simulator.run_until(switch)
            simulator.send(*trim_commands(code, vdd))
        simulator.run_until(plan[-1][2])
        waves = simulator.waves("trim_waves.txt", PROBES, WAVES)
    finally:
        simulator.close()
    if waves["vdd"][0][-1] < plan[-1][2] - 2 * STEP:
        raise MeasureError("the run ended before the last segment")
    return waves, plan


# ---------------------------------------------------------------- figures
def window(waves, begin, end):
    sliced = {}
    for name, (time, value) in waves.items():
        keep = (time >= begin) & (time <= end)
        sliced[name] = (time[keep], value[keep])
    return sliced


def fold(value, centre):
    return (value - centre + search.STEPS / 2) % search.STEPS + centre - search.STEPS / 2


def circular_mean(delays):
    angles = 2 * np.pi * np.asarray(delays) / search.STEPS
    return float(np.angle(np.mean(np.exp(1j * angles)))) / (2 * np.pi) * search.STEPS


def code_tau_c(waves, vdd, ring, lsb, code, begin, end, centre):
    """Median, least and greatest counter delay of one segment in LSB,
    folded about centre, after checking its trim pins and its count."""
    sliced = window(waves, begin, end)
    read = counter.trim_code(sliced, vdd)
    if read != code:
        raise MeasureError(f"the trim pins read code {read} in the segment of code {code}")
    changes = {bit: instants[instants <= end] for bit, instants in counter.bit_changes(sliced, vdd, begin).items()}
    raw = np.concatenate(list(counter.counter_delays(changes, ring, lsb, search.STEPS / 2).values()))
    delays = np.concatenate(list(counter.counter_delays(changes, ring, lsb, circular_mean(raw)).values()))
    median = float(np.median(delays))
    shift = fold(median, centre) - median
    if np.ptp(delays) > counter.PAIRING_SPREAD_LSB:
        raise MeasureError(f"the counter delays of code {code} spread over {np.ptp(delays):.2f} LSB")

    # every state in order, read half a period away from the bit changes
    offset = (median % search.STEPS + search.STEPS / 2) * lsb
    instants = ring[(ring >= begin) & (ring + offset <= end)] + offset
    if counter.states_in_order(waves, vdd, instants) != len(instants):
        raise MeasureError(f"the counter does not step through its states at code {code}")
    return median + shift, float(np.min(delays)) + shift, float(np.max(delays)) + shift


# ---------------------------------------------------------------- main
def main():
    env = environment()
    committed = timing.trim_code(ROOT)
    waves, plan = counter_run(env)
    vdd = env["vdd"]

    # The CCRO, bank and strobe parameters come from the model bench's block
    # runs; the counter path's own run gives tau_c at every code.
    parameters, _ = model_blocks.block_parameters(env, committed)
    period = timing.period_of(waves, "n_r0_s0", vdd, ENABLE + LOCK)
    lsb = period / search.STEPS
    tau_lsb = parameters["tau"] / parameters["period"] * search.STEPS
    print(f"period_ps = {period * 1e12:.3f}")
    print(f"lsb_ps = {lsb * 1e12:.4f}")
    print(f"model_period_ps = {parameters['period']:.3f}")
    print(f"tau_lsb = {tau_lsb:.3f}")
    print(f"strobe_latency_ps = {parameters['start_latency']:.2f}")

    # tau_c of every code, folded about the middle of the window (0, tau)
    ring = timing.rises(waves, "n_r0_s0", vdd, ENABLE)
    tau_c, ranges = [], []
    for code, (_, begin, end) in enumerate(plan):
        median, low, high = code_tau_c(waves, vdd, ring, lsb, code, begin, end, tau_lsb / 2)
        tau_c.append(median)
        ranges.append((low, high))

    passes, best, worst, failing = search.search(parameters, tau_c, os.path.join(env["folder"], "model"))
    steps = search.STEPS * search.STEPS
    for code in range(search.CODES):
        low, high = ranges[code]
        print(f"code {code}: tau_c {tau_c[code]:.3f} LSB ({low:.3f} to {high:.3f}), worst step error "
              f"{worst[code]:+.3f} LSB, {failing[code]} of {steps} steps fail, {'passes' if passes[code] else 'fails'}")
        print(f"tau_c_code{code}_lsb = {tau_c[code]:.3f}")
        print(f"pass_code{code} = {int(passes[code])}")
    passing = [str(code) for code, passed in enumerate(passes) if passed]
    print(f"passing codes: {', '.join(passing) if passing else 'none'}")
    print(f"passing_codes = {len(passing)}")
    print(f"best_code = {best}")
    print(f"committed_code = {committed}")
    print(f"committed_code_matches = {int(best == committed)}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        sys.exit(f"trim bench: {error}")
