#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tdc.py  whole-converter bench at one corner
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import tdc                                    # noqa: E402
from measure.edges import MeasureError, crossings, read_wrdata  # noqa: E402

MARGIN_LSB = 2.0         # aperture, skew and mismatch allowance m
BLOCK_STOP = 12e-9
WHOLE_STOP = 70e-9
WORD_BITS  = 25

# The print step is also ngspice's largest time step. At 5 ps the CCRO
# period reads 0.45 % above a 1 ps run and each run is about three times
# faster; every figure is taken against the same run's own LSB.
STEP = 5e-12

COSIM = os.path.join(ROOT, "build", "cosim", "tdc_cosim.so")
INCLUDES = ["circuits/wire_loads.spice", "circuits/sample_bank.spice", "circuits/tdc_core.spice"]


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


def trim_code():
    path = os.path.join(ROOT, "trim", "typical.txt")
    lines = [line.strip() for line in open(path) if line.strip() and not line.startswith("#")]
    if len(lines) != 1 or not lines[0].isdigit() or not 0 <= int(lines[0]) <= 7:
        raise MeasureError(f"{path} must hold one trim code from 0 to 7")
    return int(lines[0])


def pwl_pulses(edges, vdd, width=3e-9, edge=50e-12):
    """A PWL source text of pulses rising at the given times."""
    points = ["0 0"]
    for time in edges:
        points += [f"{time:.6g} 0", f"{time + edge:.6g} {vdd}", f"{time + width:.6g} {vdd}", f"{time + width + edge:.6g} 0"]
    return "pwl(" + " ".join(points) + ")"


def core_lines(env, code, starts, stops):
    """Supplies, stimulus and the analog top, shared by both runs."""
    vdd = env["vdd"]
    words = " ".join([f"start_word{bit}" for bit in range(WORD_BITS)] + [f"stop_word{bit}" for bit in range(WORD_BITS)])
    lines = [
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        *[f'.include "{os.path.join(ROOT, name)}"' for name in INCLUDES],
        "",
        "* supplies from zero, so the operating point is the trivial one",
        "vddo vddo 0 pwl(0 0 100p {vdd})",
        "vdda vdda 0 pwl(0 0 100p {vdd})",
        "",
        "* enable, trim and edges through real source impedances",
        f"ven en_source 0 pwl(0 0 0.2n 0 0.25n {vdd})",
        "ren en_source en 1k",
    ]
    for bit in range(3):
        level = vdd if (code >> bit) & 1 else 0
        lines += [f"vtrim{bit} trim{bit}_source 0 {level}", f"rtrim{bit} trim{bit}_source trim{bit} 10k"]
    lines += [
        f"vstart start_source 0 {pwl_pulses(starts, vdd)}",
        "rstart start_source start 50",
        f"vstop stop_source 0 {pwl_pulses(stops, vdd)}",
        "rstop stop_source stop 50",
        "",
        "* analog top",
        f"xcore start stop en trim2 trim1 trim0 {words} vddo vdda 0 tdc_core",
    ]
    return lines


def run_ngspice(env, name, lines):
    deck = os.path.join(env["folder"], f"{name}.sp")
    log = os.path.join(env["folder"], f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(f"* {name}\n" + "\n".join(lines) + "\n.end\n")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck], cwd=env["folder"], stdout=output, stderr=subprocess.STDOUT)
    text = open(log).read()
    bad = [line for line in text.splitlines()
           if line.lstrip().lower().startswith("error") or "aborted" in line or "Timestep too small" in line]
    if done.returncode != 0 or bad:
        raise MeasureError(f"ngspice failed in {name}: {bad[0] if bad else 'exit ' + str(done.returncode)}")
    if "Transient op finished" in text:
        raise MeasureError(f"{name}: the operating point did not converge, so the reset state is not defined")


# ---------------------------------------------------------------- block run
BLOCK_NODES = ["n_r0_s0", *[f"count{bit}" for bit in range(5)], "clk_s", "clk_sb", "clk_p", "clk_pb"]


def block_run(env, code):
    """CCRO, counter path and strobes with their real loads, and one conversion."""
    lines = core_lines(env, code, [9e-9], [10e-9])
    probes = " ".join(f"v(xcore.{node})" for node in BLOCK_NODES)
    lines += [
        f".tran {STEP:.6g} {BLOCK_STOP:.6g}",
        ".control",
        f"save {probes}",
        "run",
        f"wrdata block.txt {probes}",
        ".endc",
    ]
    run_ngspice(env, "block", lines)
    waves = read_wrdata(os.path.join(env["folder"], "block.txt"), BLOCK_NODES)
    return counter_delays(waves, env["vdd"])


def counter_delays(waves, vdd, settle=5e-9):
    """Period, tau_c and tau. tau_c is taken from every counter transition
    after the CCRO has settled, from the last n_r0_s0 rise before it."""
    period = tdc.period_of(waves, "n_r0_s0", vdd, settle)
    time, value = waves["n_r0_s0"]
    rises = crossings(time, value, vdd / 2, 1)
    delays = []
    for bit in range(5):
        time, value = waves[f"count{bit}"]
        for edge in crossings(time, value, vdd / 2, 0):
            before = rises[rises <= edge]
            if edge > settle and len(before):
                delays.append(((edge - before[-1]) % period) / period * 30)
    if len(delays) < 5:
        raise MeasureError(f"the counter made {len(delays)} transitions after {settle:.3g} s")
    taus = []
    for early, late in (("clk_s", "clk_sb"), ("clk_p", "clk_pb")):
        first = crossings(*waves[early], vdd / 2, 1)
        second = crossings(*waves[late], vdd / 2, 1)
        if len(first) != 1 or len(second) != 1:
            raise MeasureError(f"{early} and {late} must rise once in the block run")
        taus.append((second[0] - first[0]) / period * 30)
    return period, min(delays), max(delays), min(taus), max(taus)


# ---------------------------------------------------------------- whole circuit
def whole_run(env, code, starts, stops):
    vdd = env["vdd"]
    start_bits = " ".join(f"d_start_word{bit}" for bit in reversed(range(WORD_BITS)))
    stop_bits = " ".join(f"d_stop_word{bit}" for bit in reversed(range(WORD_BITS)))
    word_nodes = " ".join(f"start_word{bit}" for bit in reversed(range(WORD_BITS)))
    word_nodes += " " + " ".join(f"stop_word{bit}" for bit in reversed(range(WORD_BITS)))
    code_digital = " ".join(f"d_code{bit}" for bit in reversed(range(tdc.CODE_BITS)))
    code_nodes = " ".join(f"code{bit}" for bit in reversed(range(tdc.CODE_BITS)))
    lines = core_lines(env, code, starts, stops)
    lines += [
        "",
        "* reference clock and reset",
        f"vclk clk_source 0 pulse(0 {vdd} {tdc.FIRST_CLOCK:.6g} 50p 50p 4.95n {tdc.CLOCK_PERIOD:.6g})",
        "rclk clk_source clk 50",
        f"vrst rst_source 0 pwl(0 0 2n 0 2.05n {vdd})",
        "rrst rst_source rst_n 1k",
        "",
        "* logic, co-simulated; the first node of a bracket is the vector's top bit",
        f"ato_logic [clk rst_n en start stop {word_nodes}]",
        f"+ [d_clk d_rst_n d_en d_start d_stop {start_bits} {stop_bits}] to_logic",
        f".model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)",
        f"alogic [d_clk d_rst_n d_en d_start d_stop {start_bits} {stop_bits}] [d_valid {code_digital}] tdc_logic",
        '.model tdc_logic d_cosim(simulation="./tdc_cosim.so" delay=10p)',
        f"afrom_logic [d_valid {code_digital}] [valid {code_nodes}] from_logic",
        f".model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)",
    ]
    probes = ["v(xcore.n_r0_s0)", "v(valid)", *[f"v(code{bit})" for bit in range(tdc.CODE_BITS)], "i(vddo)", "i(vdda)"]
    lines += [
        f".tran {STEP:.6g} {WHOLE_STOP:.6g}",
        ".control",
        "save " + " ".join(probes),
        "run",
        "wrdata whole.txt " + " ".join(probes),
        ".endc",
    ]
    link = os.path.join(env["folder"], "tdc_cosim.so")
    if not os.path.exists(COSIM):
        raise MeasureError(f"{COSIM} is not built; run make cosim")
    if not os.path.exists(link):
        os.symlink(COSIM, link)
    run_ngspice(env, "whole", lines)
    names = ["n_r0_s0", "valid", *[f"code{bit}" for bit in range(tdc.CODE_BITS)], "ivddo", "ivdda"]
    return read_wrdata(os.path.join(env["folder"], "whole.txt"), names)


def supply_power(waves, vdd, begin, end):
    """Mean power of vddo and vdda over a window, in W."""
    total = 0.0
    for name in ("ivddo", "ivdda"):
        time, current = waves[name]
        inside = (time >= begin) & (time <= end)
        if inside.sum() < 10:
            raise MeasureError(f"too few points of {name} between {begin:.3g} and {end:.3g} s")
        total += -vdd * (integral(time[inside], current[inside]) / (time[inside][-1] - time[inside][0]))
    return total


def integral(time, value):
    return float(((value[1:] + value[:-1]) / 2 * (time[1:] - time[:-1])).sum())


# ---------------------------------------------------------------- main
def main():
    env = environment()
    code = trim_code()
    print(f"trim_code = {code}")

    period, tau_c_low, tau_c_high, tau_low, tau_high = block_run(env, code)
    print(f"block_lsb_ps = {period / 30 * 1e12:.4f}")
    print(f"tau_c_min_lsb = {tau_c_low:.3f}")
    print(f"tau_c_max_lsb = {tau_c_high:.3f}")
    print(f"tau_lsb = {tau_low:.3f}")
    print(f"tau_c_margin_low_lsb = {tau_c_low - MARGIN_LSB:.3f}")
    print(f"tau_c_margin_high_lsb = {tau_low - MARGIN_LSB - tau_c_high:.3f}")

    starts = tdc.start_times(period)
    stops = [start + interval for start, interval in zip(starts, tdc.INTERVALS)]
    waves = whole_run(env, code, starts, stops)
    vdd = env["vdd"]
    lsb = tdc.period_of(waves, "n_r0_s0", vdd, 10e-9) / 30
    readings = tdc.read_codes(waves, tdc.read_instants(starts), vdd)
    valid = sum(flag for _, flag in readings)
    print(f"lsb_ps = {lsb * 1e12:.4f}")
    print(f"valid_codes = {valid}")
    for index, ((value, flag), interval) in enumerate(zip(readings, tdc.INTERVALS)):
        print(f"conversion {index}: start {starts[index] * 1e9:.4f} ns, interval {interval * 1e9:.4f} ns, "
              f"code {value}, valid {int(flag)}, ideal {interval / lsb:.3f}")
        print(f"code{index} = {value}")
    errors = tdc.conversion_errors(readings, tdc.INTERVALS, lsb)
    for index, error in enumerate(errors):
        print(f"error{index}_lsb = {error:.3f}")
    print(f"error_max_lsb = {abs(tdc.worst(errors)):.3f}")
    begin = tdc.FIRST_START + 2 * tdc.CLOCK_PERIOD
    print(f"power_mw = {supply_power(waves, vdd, begin, begin + tdc.CLOCK_PERIOD) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        sys.exit(f"tdc bench: {error}")
