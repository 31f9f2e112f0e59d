#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise.py  CCRO stage noise and the timing jitter it implies
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.edges import MeasureError, crossings, read_wrdata  # noqa: E402
from measure.pipe import FAILURE                               # noqa: E402
from tdc import environment                                    # noqa: E402

INCLUDES = ["circuits/ccro.spice", "circuits/sampler.spice", "circuits/counter_mux.spice",
            "circuits/wire_loads.spice", "benches/ccro_loads.spice"]
NODE = "n_r0_s0"
EDGES_PER_PERIOD = 10
INTERVAL = 1.5e-9
NUMBER = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


# ---------------------------------------------------------------- node wiring
def wiring_capacitance(netlist, node):
    """Total extracted wiring capacitance on one CCRO node, in F."""
    total, inside = 0.0, False
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                inside = len(words) > 1 and words[1] == "ccro"
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and words[0][0] in "Cc" and node in words[1:3]:
                total += float(words[3])
    if total <= 0:
        raise MeasureError(f"no extracted capacitance on {node} in {netlist}")
    return total


# ---------------------------------------------------------------- decks
def stage_lines(env, wiring, body):
    """A CCRO stage under test with its node's real loads."""
    vdd = env["vdd"]
    return [
        "* ccro stage with its node's loads",
        f'.include "{env["header"]}"',
        *[f'.include "{os.path.join(ROOT, name)}"' for name in INCLUDES],
        "* the default solver, because KLU breaks .noise",
        ".options sparse",
        f"vddo vddo 0 {vdd}",
        f"vdda vdda 0 {vdd}",
        *body,
        "",
        "* next main stage, next ring's coupling input, samplers and tap buffer, wiring",
        "xnext out out next 0 vddo 0 ccro_stage",
        "xcouple other out coupled 0 vddo 0 ccro_stage",
        "vother other 0 0",
        "xload out vddo vdda 0 ccro_node_load",
        f"cwiring out 0 {wiring:.6g}",
    ]


def run(env, name, lines, control):
    deck = os.path.join(env["folder"], f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n.control\nset num_threads=1\n" + "\n".join(control) + "\n.endc\n.end\n")
    log_path = os.path.join(env["folder"], f"{name}.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=env["folder"], stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        text = log.read()
    bad = [line for line in text.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or bad:
        raise MeasureError(f"ngspice failed in {name}: {bad[0] if bad else result.returncode}")
    values = {}
    for line in text.splitlines():
        found = NUMBER.match(line)
        if found:
            values[found.group(1).lower()] = float(found.group(2))
    return values


def trip_point(env, wiring):
    """Input level at which the stage's output equals its input."""
    body = ["vin in 0 0", "xdut in in out 0 vddo 0 ccro_stage"]
    control = ["dc vin 0 {} 1m".format(env["vdd"]), "wrdata trip.txt v(out)"]
    run(env, "trip", stage_lines(env, wiring, body), control)
    waves = read_wrdata(os.path.join(env["folder"], "trip.txt"), ["out"])
    level, output = waves["out"]
    found = crossings(level, output - level, 0.0, -1)
    if len(found) != 1:
        raise MeasureError(f"the stage's transfer crosses its input {len(found)} times")
    return float(found[0])


def output_noise(env, wiring, trip):
    """Output noise of the stage held at its trip point, integrated, in V rms."""
    body = [f"vin in 0 dc {trip:.6g} ac 1", "xdut in in out 0 vddo 0 ccro_stage"]
    control = ["noise v(out) vin dec 20 1e6 1e12", "setplot noise2", "print onoise_total"]
    values = run(env, "noise", stage_lines(env, wiring, body), control)
    if "onoise_total" not in values:
        raise MeasureError("the noise run printed no onoise_total")
    return float(values["onoise_total"])


def slopes(env, wiring, trip):
    """Slope of the stage's output at the trip point, rising and falling,
    with a stage of its own kind driving it, in V/s."""
    vdd = env["vdd"]
    body = [f"vsource source 0 pulse(0 {vdd} 0.2n 50p 50p 1n 4n)", "rsource source drive 50",
            "xfirst drive drive in 0 vddo 0 ccro_stage", "xdut in in out 0 vddo 0 ccro_stage"]
    control = ["tran 1p 2.4n", "wrdata slope.txt v(out)"]
    run(env, "slope", stage_lines(env, wiring, body), control)
    time, value = read_wrdata(os.path.join(env["folder"], "slope.txt"), ["out"])["out"]
    derivative = np.gradient(value, time)
    found = {}
    for direction in (1, -1):
        edges = crossings(time, value, trip, direction)
        if len(edges) != 1:
            raise MeasureError(f"the stage output crosses its trip point {len(edges)} times in one direction")
        found[direction] = abs(float(np.interp(edges[0], time, derivative)))
    return found[1], found[-1]


def main():
    env = environment()
    wiring = wiring_capacitance(env["netlist"], NODE)
    trip = trip_point(env, wiring)
    noise = output_noise(env, wiring, trip)
    rise, fall = slopes(env, wiring, trip)
    edge = noise / ((rise + fall) / 2)
    period = edge * np.sqrt(EDGES_PER_PERIOD)
    print(f"node_wiring_ff = {wiring * 1e15:.2f}")
    print(f"trip_v = {trip:.4f}")
    print(f"node_noise_mv = {noise * 1e3:.3f}")
    print(f"slope_rise_v_per_ns = {rise * 1e-9:.2f}")
    print(f"slope_fall_v_per_ns = {fall * 1e-9:.2f}")
    print(f"edge_jitter_fs = {edge * 1e15:.1f}")
    print(f"period_jitter_fs = {period * 1e15:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        sys.exit(f"noise bench: {error}")
