#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py  DNL and INL of the model from block runs
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import bank, model, model_blocks, tdc  # noqa: E402
from measure.edges import MeasureError       # noqa: E402
from tdc import environment                  # noqa: E402

CONVERSIONS = 65536
SEED = 1
SPAN = (500.0, 1500.0)

# The held half's strobe sits in the middle of the bin at this phase, well
# inside the lower half of the period, so its word is the same every time.
HELD_PHASE_LSB = 7.5


# ---------------------------------------------------------------- code density
def density_run(program, folder, parameters, held, intervals, instants=False):
    """Codes of every interval with one half's strobe held at a ring phase;
    their phase histogram measures the bins of the other half."""
    os.makedirs(folder, exist_ok=True)
    model.write_parameters(os.path.join(folder, "model.params"), parameters, f"{held} strobe held")
    phase = model.mid_bin(parameters, held, HELD_PHASE_LSB)
    rows = model.fixed_phase_stimulus(parameters, held, phase, intervals)
    model.write_stimulus(os.path.join(folder, "stimulus.txt"), rows)
    readings = model.read_codes(model.play(program, folder, instants), [row[0] for row in rows])
    invalid = sum(not valid for _, valid in readings)
    if invalid:
        raise MeasureError(f"{invalid} model conversions with the {held} strobe held gave no valid code")
    bins, dnl, inl = model.phase_density([code for code, _ in readings])
    with open(os.path.join(folder, "density.txt"), "w") as handle:
        handle.write("# bin dnl_lsb inl_lsb\n")
        for row in zip(bins, dnl, inl):
            handle.write("%d %.5f %.5f\n" % row)
    return readings, dnl, inl


# ---------------------------------------------------------------- decision instants
def instant_errors(parameters, extra, placed):
    """Over both halves, the largest distance of the model's instants from
    the block run's own or from outside their brackets, and of the block
    run's own from outside the brackets, in ps."""
    period = parameters["period"]
    model_worst, bracket_worst = [], []
    for half in model_blocks.HALVES:
        run_instants = model.bit_instants(parameters, half)
        for bit in range(model.NODES):
            for side in (0, 1):
                own, modelled = run_instants[side][bit], placed[half][side][bit]
                found = extra["brackets"][half][bit][side]
                apart = abs((modelled - own + period / 2) % period - period / 2)
                model_worst.append(max(apart, bank.outside(modelled, found, period)))
                bracket_worst.append(bank.outside(own, found, period))
    return max(model_worst), max(bracket_worst)


def main():
    env = environment()
    code = tdc.trim_code(ROOT)
    parameters, extra = model_blocks.block_parameters(env, code)
    lsb = parameters["period"] / model.STEPS

    print(f"trim_code = {code}")
    print(f"period_ps = {parameters['period']:.3f}")
    print(f"lsb_ps = {lsb:.4f}")
    print(f"tau_c_lsb = {parameters['tau_c'] / lsb:.3f}")
    print(f"tau_lsb = {parameters['tau'] / lsb:.3f}")
    print(f"count_shift_lsb = {parameters['count_shift'] / lsb:.3f}")
    print(f"decision_level_v = {extra['level']:.4f}")
    print(f"sense_crossing_v = {extra['sense_level']:.4f}")
    latch = np.array([extra["timing"]["rise"][unit] - extra["timing"]["fall"][unit] for unit in model_blocks.UNITS])
    print(f"latch_rise_minus_fall_rms_ps = {np.sqrt(np.mean(latch ** 2)) * 1e12:.3f}")
    for half in model_blocks.HALVES:
        difference = parameters[f"{half}_rise_shift"] - parameters[f"{half}_fall_shift"]
        print(f"{half}_shift_difference_max_lsb = {model.worst(difference - np.mean(difference)) / lsb:.3f}")

    changes = 0
    for half in model_blocks.HALVES:
        moved = [f"{bit}:{entry}" for bit, entry in enumerate(parameters[f"{half}_map"]) if entry != bit]
        changes += len(moved)
        print(f"{half}_map_changes = {len(moved)}")
        if moved:
            print(f"# {half} word bits off the designed taps (bit:comparator, +15 inverted): {' '.join(moved)}")
        print(f"{half}_map_ties = {extra['map_ties'][half]}")
        print(f"{half}_strobe_offset_lsb = {extra['strobe_offsets'][half] / lsb:.3f}")
    print(f"strobe_step_lsb = {extra['strobe_spacing'] * 1e12 / lsb % model.STEPS:.3f}")
    print(f"map_changes = {changes}")

    program = model.build_player(env["folder"], ROOT)
    intervals = np.random.default_rng(SEED).uniform(*SPAN, CONVERSIONS)
    dnl_worst, inl_worst, errors = [], [], 0
    for held, measured in (("start", "stop"), ("stop", "start")):
        folder = os.path.join(env["folder"], f"{held}_held")
        readings, dnl, inl = density_run(program, folder, parameters, held, intervals, held == "start")
        if held == "start":
            placed = model.read_instants(os.path.join(folder, model.INSTANTS))
        errors += model.code_errors(readings, intervals, lsb)
        dnl_worst.append(model.worst(dnl))
        inl_worst.append(model.worst(inl))
        print(f"{measured}_dnl_lsb = {abs(dnl_worst[-1]):.3f}")
        print(f"{measured}_inl_lsb = {abs(inl_worst[-1]):.3f}")
    print(f"dnl_lsb = {abs(model.worst(dnl_worst)):.3f}")
    print(f"inl_lsb = {abs(model.worst(inl_worst)):.3f}")
    print(f"code_errors = {errors}")
    model_apart, bracket_apart = instant_errors(parameters, extra, placed)
    print(f"strobe_bracket_miss_lsb = {bracket_apart / lsb:.3f}")
    print(f"decision_instants_lsb = {model_apart / lsb:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        sys.exit(f"model bench: {error}")
