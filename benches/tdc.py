#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tdc.py  whole-converter bench at one corner
# ----------------------------------------------------------------------------

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np                                  # noqa: E402

from measure import counter, model, model_blocks, tdc  # noqa: E402
from measure.edges import MeasureError, crossings     # noqa: E402
from measure.pipe import Simulator                    # noqa: E402

MARGIN_LSB = 2.0         # aperture, skew and mismatch allowance m
WORD_BITS  = 25
SETTLE     = 3e-9        # CCRO settled, for T and tau_c
PAUSE_LEAD = 0.4e-9      # pause this long before a conversion may start
PULSE      = 3e-9        # width of a start or stop pulse
EDGE       = 50e-12

# The print step is also ngspice's largest time step. At 5 ps the CCRO
# period reads 0.45 % above a 1 ps run; every figure is taken against the
# same run's own LSB.
STEP = 5e-12

COSIM = os.path.join(ROOT, "build", "cosim", "tdc_cosim.so")
INCLUDES = ["circuits/wire_loads.spice", "circuits/sampler.spice", "circuits/sample_bank.spice",
            "circuits/tdc_core.spice"]

STROBES = ["clk_s", "clk_sb", "clk_p", "clk_pb", "win_s", "win_p"]
NODES = [*model_blocks.RING_NODES, *[f"count{bit}" for bit in range(5)], *STROBES]
OUTPUTS = ["valid", *[f"code{bit}" for bit in range(tdc.CODE_BITS)]]
PROBES = [f"v(xcore.{node})" for node in NODES] + [f"v({node})" for node in OUTPUTS] + ["v(vref)", "i(vddo)", "i(vdda)"]
NAMES = NODES + OUTPUTS + ["vref", "ivddo", "ivdda"]
PLAN_PROBES = ["v(xcore.n_r0_s0)", "v(xcore.clk_s)", "v(xcore.clk_p)"]


# ---------------------------------------------------------------- set-up
def environment():
    try:
        return {
            "folder": os.environ["SIGNOFF_DIR"],
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "root": ROOT,
        }
    except (KeyError, ValueError) as error:
        raise MeasureError(f"the signoff environment lacks {error}") from None


def pwl_points(edges, vdd):
    """PWL points of pulses rising at the given times."""
    points = [0.0, 0.0]
    for time in edges:
        points += [time, 0.0, time + EDGE, vdd, time + PULSE, vdd, time + PULSE + EDGE, 0.0]
    return points


def pwl_text(points):
    return " ".join(f"{value:.12g}" for value in points)


def deck_lines(env, code):
    vdd = env["vdd"]
    start_first, stop_first = tdc.CALIBRATION
    words = " ".join([f"start_word{bit}" for bit in range(WORD_BITS)] + [f"stop_word{bit}" for bit in range(WORD_BITS)])
    start_bits = " ".join(f"d_start_word{bit}" for bit in reversed(range(WORD_BITS)))
    stop_bits = " ".join(f"d_stop_word{bit}" for bit in reversed(range(WORD_BITS)))
    word_nodes = " ".join(f"start_word{bit}" for bit in reversed(range(WORD_BITS)))
    word_nodes += " " + " ".join(f"stop_word{bit}" for bit in reversed(range(WORD_BITS)))
    code_digital = " ".join(f"d_code{bit}" for bit in reversed(range(tdc.CODE_BITS)))
    code_nodes = " ".join(f"code{bit}" for bit in reversed(range(tdc.CODE_BITS)))
    lines = [
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        *[f'.include "{os.path.join(ROOT, name)}"' for name in INCLUDES],
        "",
        "* supplies from zero, so the operating point is the trivial one",
        "vddo vddo 0 pwl(0 0 100p {vdd})",
        "vdda vdda 0 pwl(0 0 100p {vdd})",
        "",
        "* enable, reset, trim and clock through real source impedances",
        f"ven en_source 0 pwl(0 0 0.2n 0 0.25n {vdd})",
        "ren en_source en 1k",
        f"vrst rst_source 0 pwl(0 0 0.3n 0 0.35n {vdd})",
        "rrst rst_source rst_n 1k",
        f"vclk clk_source 0 pulse(0 {vdd} {tdc.FIRST_CLOCK:.6g} 50p 50p 4.95n {tdc.CLOCK_PERIOD:.6g})",
        "rclk clk_source clk 50",
    ]
    for bit in range(3):
        level = vdd if (code >> bit) & 1 else 0
        lines += [f"vtrim{bit} trim{bit}_source 0 {level}", f"rtrim{bit} trim{bit}_source trim{bit} 10k"]
    lines += [
        "",
        "* Start and stop hold one pulse each while the logic is in reset. The",
        "* conversions are added to both sources as the run goes on.",
        f"vstart start_source 0 pwl({pwl_text(pwl_points([start_first], vdd))})",
        "rstart start_source start 50",
        f"vstop stop_source 0 pwl({pwl_text(pwl_points([stop_first], vdd))})",
        "rstop stop_source stop 50",
        "",
        "* analog top",
        f"xcore start stop en trim2 trim1 trim0 {words} vddo vdda 0 tdc_core",
        "",
        "* the comparators' decision level, for the model's node times",
        "xreference vref vdda 0 sampler_reference",
        "",
        "* logic, co-simulated; the first node of a bracket is the vector's top bit",
        f"ato_logic [clk rst_n en start stop {word_nodes}]",
        f"+ [d_clk d_rst_n d_en d_start d_stop {start_bits} {stop_bits}] to_logic",
        f".model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)",
        f"alogic [d_clk d_rst_n d_en d_start d_stop {start_bits} {stop_bits}] [d_valid {code_digital}] tdc_logic",
        '.model tdc_logic d_cosim(simulation="./tdc_cosim.so" delay=10p)',
        f"afrom_logic [d_valid {code_digital}] [valid {code_nodes}] from_logic",
        f".model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)",
        "",
        f".tran {STEP:.6g} {tdc.stop_time():.6g}",
    ]
    return lines


# ---------------------------------------------------------------- whole run
def whole_run(env, code):
    """The whole converter for four conversions, each placed in CCRO phase
    from the run so far. Returns the waveforms and the start times."""
    vdd = env["vdd"]
    deck = os.path.join(env["folder"], "whole.sp")
    with open(deck, "w") as handle:
        handle.write("* whole converter\n" + "\n".join(deck_lines(env, code)) + "\n.end\n")
    link = os.path.join(env["folder"], "tdc_cosim.so")
    if not os.path.exists(COSIM):
        raise MeasureError(f"{COSIM} is not built; run make cosim")
    if not os.path.exists(link):
        os.symlink(COSIM, link)

    simulator = Simulator(env["folder"], deck, "whole.log")
    simulator.send("set num_threads=1", "set xtrtol=7", "save " + " ".join(PROBES))
    starts, stops = [tdc.CALIBRATION[0]], [tdc.CALIBRATION[1]]
    plan_names = ["n_r0_s0", "clk_s", "clk_p"]
    try:
        for index, (interval, target) in enumerate(zip(tdc.INTERVALS, tdc.TARGETS)):
            earliest = tdc.conversion_edge(index) + tdc.CLOCK_LEAD
            simulator.run_until(earliest - PAUSE_LEAD)
            so_far = simulator.waves(f"plan{index}.txt", PLAN_PROBES, plan_names)
            ring = tdc.rises(so_far, "n_r0_s0", vdd, SETTLE)
            if len(ring) < 11:
                raise MeasureError(f"n_r0_s0 rose {len(ring)} times before conversion {index}")
            period = (ring[-1] - ring[0]) / (len(ring) - 1)
            latencies = (tdc.latency(so_far, "clk_s", vdd, starts[-1]), tdc.latency(so_far, "clk_p", vdd, stops[-1]))
            start = tdc.plan_start(ring[-1], period, latencies, earliest, interval, target)
            starts.append(start)
            stops.append(start + interval)
            simulator.send(f"alter @vstart[pwl] = [ {pwl_text(pwl_points(starts, vdd))} ]",
                           f"alter @vstop[pwl] = [ {pwl_text(pwl_points(stops, vdd))} ]")
        simulator.finish()
        waves = simulator.waves("whole.txt", PROBES, NAMES)
    finally:
        simulator.close()
    return waves, starts[1:], stops[1:]


# ---------------------------------------------------------------- figures
def figures(waves, starts, stops, vdd):
    ring = tdc.rises(waves, "n_r0_s0", vdd, SETTLE)
    period = tdc.period_of(waves, "n_r0_s0", vdd, SETTLE)
    lsb = period / tdc.STEPS
    print(f"lsb_ps = {lsb * 1e12:.4f}")
    print(f"period_ps = {period * 1e12:.3f}")

    # counter delay and B delay
    tau_c_low, tau_c_high = tdc.counter_delay_range(waves, vdd, ring, period, SETTLE)
    taus = [*tdc.strobe_delays(waves, "clk_s", "clk_sb", vdd, period),
            *tdc.strobe_delays(waves, "clk_p", "clk_pb", vdd, period)]
    print(f"tau_c_min_lsb = {tau_c_low:.3f}")
    print(f"tau_c_max_lsb = {tau_c_high:.3f}")
    print(f"tau_lsb = {min(taus):.3f}")
    print(f"tau_max_lsb = {max(taus):.3f}")
    print(f"tau_t = {min(taus) / tdc.STEPS:.4f}")
    print(f"tau_c_margin_low_lsb = {tau_c_low - MARGIN_LSB:.3f}")
    print(f"tau_c_margin_high_lsb = {min(taus) - MARGIN_LSB - tau_c_high:.3f}")

    # gating windows
    widths, leads, tails = [], [], []
    for window, clock in (("win_s", "clk_s"), ("win_p", "clk_p")):
        width, lead, tail = tdc.windows(waves, window, clock, vdd)
        widths += list(width)
        leads += list(lead)
        tails += list(tail)
    print(f"window_ps = {max(widths) * 1e12:.2f}")
    print(f"window_open_to_clock_ps = {min(leads) * 1e12:.2f}")
    print(f"window_clock_to_close_ps = {min(tails) * 1e12:.2f}")

    # strobe phases against the A/B switch-over
    start_clocks = tdc.rises(waves, "clk_s", vdd, starts[0] - 1e-9)
    stop_clocks = tdc.rises(waves, "clk_p", vdd, stops[0] - 1e-9)
    if len(start_clocks) != len(starts) or len(stop_clocks) != len(stops):
        raise MeasureError("the sampler clocks did not rise once for every conversion")
    start_phases = [tdc.phase_lsb(ring[ring <= time][-1], period, time) for time in start_clocks]
    stop_phases = [tdc.phase_lsb(ring[ring <= time][-1], period, time) for time in stop_clocks]
    print(f"start_switch_lsb = {min(tdc.switch_distance(phase) for phase in start_phases):.3f}")
    print(f"stop_switch_lsb = {min(tdc.switch_distance(phase) for phase in stop_phases):.3f}")

    # codes
    readings = tdc.read_codes(waves, tdc.read_instants(), vdd)
    print(f"valid_codes = {sum(flag for _, flag in readings)}")
    for index, ((value, flag), interval) in enumerate(zip(readings, tdc.INTERVALS)):
        print(f"conversion {index}: start {starts[index] * 1e9:.4f} ns, phase {start_phases[index]:.2f} to "
              f"{stop_phases[index]:.2f} LSB, interval {interval * 1e9:.4f} ns, code {value}, valid {int(flag)}, "
              f"ideal {interval / lsb:.3f}")
        print(f"code{index} = {value}")
    errors = tdc.conversion_errors(readings, tdc.INTERVALS, lsb)
    for index, error in enumerate(errors):
        print(f"error{index}_lsb = {error:.3f}")
    print(f"error_max_lsb = {abs(tdc.worst(errors)):.3f}")

    # one clk period with a conversion in it
    begin = tdc.conversion_edge(2)
    print(f"power_mw = {tdc.mean_power(waves, ('ivddo', 'ivdda'), vdd, begin, begin + tdc.CLOCK_PERIOD) * 1e3:.4f}")
    return readings


# ---------------------------------------------------------------- model
def whole_run_parameters(waves, starts, stops, vdd):
    """Node times, T, tau_c, tau and the strobe latencies from the whole
    run's own waveforms, in ps."""
    time, reference = waves["vref"]
    level = float(np.mean(reference[time > SETTLE]))
    edges = model_blocks.node_edges(waves, level, SETTLE)
    period, zero, rise, fall = model_blocks.ring_timing(edges, SETTLE)
    lsb = period / tdc.STEPS

    zero_rises = crossings(*waves["n_r0_s0"], level, 1)
    delays = counter.counter_delays(counter.bit_changes(waves, vdd, SETTLE), zero_rises, lsb,
                                    counter.WINDOW_CENTRE_LSB)
    taus = [*tdc.strobe_delays(waves, "clk_s", "clk_sb", vdd, period),
            *tdc.strobe_delays(waves, "clk_p", "clk_pb", vdd, period)]
    tau = float(np.mean(taus)) * lsb
    parameters = {
        "period": period, "ring_zero": zero, "node_rise": rise, "node_fall": fall,
        "tau_c": float(np.mean(np.concatenate(list(delays.values())))) * lsb,
        "tau": tau,
        "start_latency": float(np.mean([tdc.latency(waves, "clk_s", vdd, start) for start in starts])),
        "stop_latency": float(np.mean([tdc.latency(waves, "clk_p", vdd, stop) for stop in stops])),
        "word_delay": tau + model.WORD_ALLOWANCE * 1e-12,
    }
    return {name: np.asarray(value) * 1e12 for name, value in parameters.items()}


def model_agreement(env, code, waves, starts, stops, readings):
    """Codes of the model on the whole run's own edges, with the samplers'
    shifts from a short block run of this corner, against the transistors."""
    parameters = whole_run_parameters(waves, starts, stops, env["vdd"])
    blocks, _ = model_blocks.block_parameters(env, code, counter_path=False)
    for half in model_blocks.HALVES:
        for direction in ("rise", "fall"):
            parameters[f"{half}_{direction}_shift"] = blocks[f"{half}_{direction}_shift"]
        parameters[f"{half}_map"] = blocks[f"{half}_map"]
    parameters["count_shift"] = blocks["count_shift"]

    folder = os.path.join(env["folder"], "model")
    os.makedirs(folder, exist_ok=True)
    model.write_parameters(os.path.join(folder, "model.params"), parameters, "whole run and sampler block run")
    rows = [(index + 1, start * 1e12, stop * 1e12) for index, (start, stop) in enumerate(zip(starts, stops))]
    model.write_stimulus(os.path.join(folder, "stimulus.txt"), rows)
    program = model.build_player(env["folder"], ROOT)
    modelled = model.read_codes(model.play(program, folder), [row[0] for row in rows])

    differences = []
    for index, ((model_code, model_valid), (circuit_code, _)) in enumerate(zip(modelled, readings)):
        if not model_valid:
            raise MeasureError(f"the model gave no valid code for conversion {index}")
        difference = (model_code - circuit_code + tdc.CODE_RANGE // 2) % tdc.CODE_RANGE - tdc.CODE_RANGE // 2
        differences.append(difference)
        print(f"model_code{index} = {model_code}")
    print(f"model_error_max_lsb = {max(abs(value) for value in differences)}")


# ---------------------------------------------------------------- main
def main():
    env = environment()
    code = tdc.trim_code(ROOT)
    print(f"trim_code = {code}")
    waves, starts, stops = whole_run(env, code)
    readings = figures(waves, starts, stops, env["vdd"])
    model_agreement(env, code, waves, starts, stops, readings)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        sys.exit(f"tdc bench: {error}")
