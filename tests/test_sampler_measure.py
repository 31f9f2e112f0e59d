# ----------------------------------------------------------------------------
# test_sampler_measure.py  decision instants, clk to q and level
# ----------------------------------------------------------------------------

import os
import tempfile
import unittest

import numpy as np

from measure import sampler
from measure.edges import MeasureError

VDD    = 1.2
LEVEL  = 0.6
PERIOD = 360e-12
EDGE   = 20e-12
STEP   = 0.5e-12
STOP   = 14e-9
SETTLE = 1.0e-9
IDLE   = (1.0e-9, 1.5e-9)
GUARD  = 20e-12
RAMPS  = [(0.2e-9, 0.5e-9), (0.5e-9, 0.8e-9)]

CAPACITANCE = 1.3e-15
LEAKAGE     = 1e-6
CHARGE      = 30e-15
REFERENCE   = 20e-6


# ---------------------------------------------------------------- synthetic runs
def square(time, period, phase):
    """0/VDD square wave with linear edges of length EDGE, crossing mid-rail
    rising at phase + k period and falling half a period later."""
    position = (time - phase) % period
    value = np.where(position < period / 4, 0.5 + position / EDGE,
                     np.where(position < 3 * period / 4, 0.5 - (position - period / 2) / EDGE,
                              0.5 + (position - period) / EDGE))
    return VDD * np.clip(value, 0, 1)


def pulses(time, starts, width, length=30e-12):
    value = np.zeros_like(time)
    for start in starts:
        value = np.maximum(value, np.clip((time - start) / length + 0.5, 0, 1)
                           * np.clip((start + width - time) / length + 0.5, 0, 1))
    return VDD * value


def run(rise_shift=3e-12, fall_shift=-2e-12, q_rise=80e-12, q_fall=110e-12, offsets=None, level=LEVEL):
    """Waveforms of a sampler that sees a rising d rise_shift after it
    crosses the level and a falling d fall_shift after it, with q moving
    q_rise or q_fall after clk."""
    time = np.arange(0, STOP, STEP)
    phase = 0.1e-9
    d = square(time, PERIOD, phase)
    vref = np.full(len(time), level)
    rises = phase + np.arange(0, STOP / PERIOD) * PERIOD
    falls = rises + PERIOD / 2

    # calibration on the plateaus, then clk offsets around both crossings
    if offsets is None:
        offsets = [(1, 0.25 * PERIOD), (-1, 0.25 * PERIOD), (1, 0.25 * PERIOD)]
        for shift, direction in ((rise_shift, 1), (fall_shift, -1)):
            for step in (-8e-12, 8e-12, -0.09e-12, 0.09e-12, -1e-12, 1e-12):
                offsets.append((direction, shift + step))
    clocks = []
    for index, (direction, offset) in enumerate(offsets):
        crossings = rises if direction > 0 else falls
        clocks.append(crossings[4 + 2 * index] + offset)
    clk = pulses(time, clocks, 300e-12)

    q = np.zeros_like(time)
    state = 0
    for clock in clocks:
        rise = rises[np.argmin(np.abs(rises - clock))]
        fall = falls[np.argmin(np.abs(falls - clock))]
        if abs(clock - rise) < abs(clock - fall):
            new = 1 if clock - rise > rise_shift else 0
        else:
            new = 0 if clock - fall > fall_shift else 1
        if new != state:
            delay = q_rise if new else q_fall
            ramp = np.clip((time - clock - delay) / 20e-12 + 0.5, 0, 1)
            q = np.where(time > clock, state + (new - state) * ramp, q)
            state = new
        q = np.where(time > clock + 200e-12, state, q)
    q = VDD * q

    ring1 = square(time, PERIOD, phase + 20 / 30 * PERIOD)

    # supplies: steady leakage, a charge at every clk edge, a steady reference
    i_sampler = np.full(len(time), -LEAKAGE)
    for clock in clocks:
        i_sampler -= CHARGE / 50e-12 * ((time > clock) & (time < clock + 50e-12))
    i_reference = np.full(len(time), -REFERENCE)

    # capacitance fixture: one rise and one fall of 100 ps
    cap_in = np.where(time < 0.5e-9, VDD * np.clip((time - 0.3e-9) / 100e-12, 0, 1),
                      VDD * np.clip((0.7e-9 - time) / 100e-12, 0, 1))
    i_cap = -CAPACITANCE * np.gradient(cap_in, time)

    return {
        "d": (time, d), "vref": (time, vref), "clk": (time, clk), "q": (time, q), "ring1": (time, ring1),
        "i_sampler": (time, i_sampler), "i_reference": (time, i_reference),
        "cap_in": (time, cap_in), "i_cap": (time, i_cap),
    }


def measure(waves):
    return sampler.measure(waves, VDD, SETTLE, IDLE, GUARD, RAMPS)


# ---------------------------------------------------------------- figures
class KnownAnswers(unittest.TestCase):

    def test_shifts_and_their_difference(self):
        figures = measure(run(rise_shift=3e-12, fall_shift=-2e-12))
        self.assertAlmostEqual(figures["shift_rise_ps_0"], 3.0, delta=0.15)
        self.assertAlmostEqual(figures["shift_fall_ps_0"], -2.0, delta=0.15)
        self.assertAlmostEqual(figures["lsb_ps"], PERIOD / 30 * 1e12, delta=0.01)
        self.assertAlmostEqual(figures["shift_max_lsb"], 5.0 / (PERIOD / 30 * 1e12), delta=0.02)

    def test_difference_is_unsigned_in_both_orders(self):
        early = measure(run(rise_shift=-4e-12, fall_shift=1e-12))["shift_max_lsb"]
        late = measure(run(rise_shift=1e-12, fall_shift=-4e-12))["shift_max_lsb"]
        self.assertAlmostEqual(early, 5.0 / (PERIOD / 30 * 1e12), delta=0.02)
        self.assertAlmostEqual(late, early, delta=0.02)

    def test_clk_to_q_takes_the_worse_edge_in_both_orders(self):
        slow_fall = measure(run(q_rise=80e-12, q_fall=110e-12))["clk_to_q_ps"]
        slow_rise = measure(run(q_rise=110e-12, q_fall=80e-12))["clk_to_q_ps"]
        self.assertAlmostEqual(slow_fall, 110.0, delta=1.0)
        self.assertAlmostEqual(slow_rise, 110.0, delta=1.0)

    def test_reference_settling_time(self):
        waves = run()
        time, _ = waves["vref"]
        tau = 0.1e-9
        waves["vref"] = (time, LEVEL * (1 - np.exp(-time / tau)))
        figures = measure(waves)
        self.assertAlmostEqual(figures["reference_settle_ns"], tau * np.log(100) * 1e9, delta=0.002)
        self.assertAlmostEqual(figures["level_v"], LEVEL, delta=1e-4)

    def test_level_capacitance_and_power(self):
        figures = measure(run(level=0.55))
        self.assertAlmostEqual(figures["level_v"], 0.55, delta=1e-6)
        self.assertAlmostEqual(figures["input_cap_ff"], CAPACITANCE * 1e15, delta=0.01)
        self.assertAlmostEqual(figures["reference_power_uw"], REFERENCE * VDD * 1e6, delta=0.01)
        self.assertAlmostEqual(figures["sampler_energy_fj"], CHARGE * VDD * 1e15, delta=0.5)


# ---------------------------------------------------------------- search
class Search(unittest.TestCase):

    def test_first_guess_then_steps_outward_then_halves(self):
        self.assertEqual(sampler.next_offset([], guess=1e-12), 1e-12)
        self.assertAlmostEqual(sampler.next_offset([(0.0, True)]), -8e-12, delta=1e-16)
        self.assertAlmostEqual(sampler.next_offset([(0.0, True), (-8e-12, True)]), -24e-12, delta=1e-16)
        self.assertAlmostEqual(sampler.next_offset([(0.0, False)]), 8e-12, delta=1e-16)
        self.assertAlmostEqual(sampler.next_offset([(0.0, False), (8e-12, True)]), 4e-12, delta=1e-16)

    def test_guess_comes_before_stepping(self):
        self.assertAlmostEqual(sampler.next_offset([(60e-12, True)], guess=4e-12), 4e-12, delta=1e-16)
        self.assertAlmostEqual(sampler.next_offset([(-60e-12, False)], guess=4e-12), 4e-12, delta=1e-16)

    def test_narrow_bracket_ends_the_search(self):
        self.assertIsNone(sampler.next_offset([(1.0e-12, False), (1.1e-12, True)]))
        self.assertAlmostEqual(sampler.decision_instant([(1.0e-12, False), (1.1e-12, True)]), 1.05e-12,
                               delta=1e-16)

    def test_overlap_within_hysteresis_is_accepted(self):
        self.assertAlmostEqual(sampler.decision_instant([(1.3e-12, False), (1.0e-12, True)]), 1.15e-12,
                               delta=1e-16)

    def test_decisions_out_of_order_fail(self):
        with self.assertRaises(MeasureError):
            sampler.bracket([(2e-12, False), (1e-12, True)])
        with self.assertRaises(MeasureError):
            sampler.decision_instant([(2e-12, False), (1e-12, True)])

    def test_one_sided_search_fails(self):
        with self.assertRaises(MeasureError):
            sampler.decision_instant([(1e-12, True), (2e-12, True)])

    def test_wide_bracket_fails(self):
        with self.assertRaises(MeasureError):
            sampler.decision_instant([(0.0, False), (1e-12, True)])


# ---------------------------------------------------------------- bad input
class BadInput(unittest.TestCase):

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            sampler.read("/nonexistent/sampler_waves.txt")

    def test_garbled_file_fails(self):
        handle, path = tempfile.mkstemp()
        os.write(handle, b"0 0.1 0 0.2\n1e-12 nope 1e-12 0.4\n")
        os.close(handle)
        self.addCleanup(os.remove, path)
        with self.assertRaises(MeasureError):
            sampler.read(path)

    def test_q_between_rails_fails(self):
        waves = run()
        time, q = waves["q"]
        waves["q"] = (time, np.where(time > 6e-9, 0.5 * VDD, q))
        with self.assertRaises(MeasureError):
            measure(waves)

    def test_ring_in_the_other_mode_fails(self):
        waves = run()
        time, _ = waves["ring1"]
        waves["ring1"] = (time, square(time, PERIOD, 0.1e-9 + 10 / 30 * PERIOD))
        with self.assertRaises(MeasureError):
            measure(waves)

    def test_unsettled_reference_fails(self):
        waves = run()
        time, _ = waves["vref"]
        waves["vref"] = (time, LEVEL + 0.03 * time / IDLE[1])
        with self.assertRaises(MeasureError):
            measure(waves)

    def test_search_without_a_bracket_fails(self):
        offsets = [(1, 0.25 * PERIOD), (-1, 0.25 * PERIOD), (1, 0.25 * PERIOD), (1, 10e-12), (-1, 10e-12)]
        with self.assertRaises(MeasureError):
            measure(run(offsets=offsets))


if __name__ == "__main__":
    unittest.main()
