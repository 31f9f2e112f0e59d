# ----------------------------------------------------------------------------
# test_sampler_measure.py  decision instants, clk to q and power
# ----------------------------------------------------------------------------

import os
import unittest

import numpy as np

from measure import sampler
from measure.edges import MeasureError
from tests.temporary_files import temporary_file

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

STROBES      = [0.4e-9, 1.6e-9, 2.4e-9, 3.2e-9]
STROBE_IDLE  = (0.9e-9, 1.5e-9)
STROBE_STOP  = 4.0e-9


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


def q_wave(time, clocks, decisions, q_rise, q_fall, start=0):
    """q of a latch that takes each decision q_rise or q_fall after its clk."""
    q = np.full(len(time), float(start))
    state = start
    for clock, new in zip(clocks, decisions):
        if new != state:
            delay = q_rise if new else q_fall
            ramp = np.clip((time - clock - delay) / 20e-12 + 0.5, 0, 1)
            q = np.where(time > clock, state + (new - state) * ramp, q)
            state = new
        q = np.where(time > clock + 200e-12, state, q)
    return VDD * q


def supply(time, clocks, leakage=LEAKAGE, charge=CHARGE):
    """Supply current as ngspice gives it: steady leakage and a charge
    drawn in the 50 ps after every clk edge."""
    current = np.full(len(time), -leakage)
    for clock in clocks:
        current -= charge / 50e-12 * ((time > clock) & (time < clock + 50e-12))
    return current


def ring(rise_shift=3e-12, fall_shift=-2e-12, offsets=None, level=LEVEL):
    """Waveforms of a tap that decides a rising d rise_shift after d crosses
    the level and a falling d fall_shift after it."""
    time = np.arange(0, STOP, STEP)
    phase = 0.1e-9
    d = square(time, PERIOD, phase)
    vref = np.full(len(time), level)
    rises = phase + np.arange(0, STOP / PERIOD) * PERIOD
    falls = rises + PERIOD / 2

    # two strobes on the plateaus, then clk offsets around both crossings
    if offsets is None:
        offsets = [(1, 0.25 * PERIOD), (-1, 0.25 * PERIOD)]
        for shift, direction in ((rise_shift, 1), (fall_shift, -1)):
            for step in (-8e-12, 8e-12, -0.09e-12, 0.09e-12, -1e-12, 1e-12):
                offsets.append((direction, shift + step))
    clocks, decisions = [], []
    for index, (direction, offset) in enumerate(offsets):
        clock = (rises if direction > 0 else falls)[5 + 2 * index] + offset
        rise = rises[np.argmin(np.abs(rises - clock))]
        fall = falls[np.argmin(np.abs(falls - clock))]
        if abs(clock - rise) < abs(clock - fall):
            decisions.append(1 if clock - rise > rise_shift else 0)
        else:
            decisions.append(0 if clock - fall > fall_shift else 1)
        clocks.append(clock)

    # sense nets cross 30 ps after d, and the latch outputs split after clk
    sense_a = VDD - square(time, PERIOD, phase + 30e-12)
    sense_b = square(time, PERIOD, phase + 30e-12)
    out = pulses(time, clocks, 300e-12)
    zero = np.zeros(len(time))
    return {
        "d": (time, d), "vref": (time, vref), "clk": (time, pulses(time, clocks, 300e-12)),
        "q": (time, q_wave(time, clocks, decisions, 80e-12, 80e-12)),
        "sense_a": (time, sense_a), "sense_b": (time, sense_b),
        "ring1": (time, square(time, PERIOD, phase + 20 / 30 * PERIOD)),
        "i_taps": (time, supply(time, clocks)), "out_a": (time, out), "out_b": (time, zero),
    }


def strobe(q_rise=80e-12, q_fall=110e-12, strobes=STROBES):
    """Waveforms of the settled-input run: q set low by the first strobe,
    then moved up, down and up."""
    time = np.arange(0, STROBE_STOP, STEP)
    clocks = [start + 0.3e-9 for start in strobes]
    decisions = [0] + [1 - index % 2 for index in range(len(clocks) - 1)]
    cap_in = np.where(time < 0.5e-9, VDD * np.clip((time - 0.3e-9) / 100e-12, 0, 1),
                      VDD * np.clip((0.7e-9 - time) / 100e-12, 0, 1))
    return {
        "clk": (time, pulses(time, clocks, 300e-12)),
        "q": (time, q_wave(time, clocks, decisions, q_rise, q_fall, start=1)),
        "i_taps": (time, supply(time, clocks)),
        "i_counter": (time, supply(time, clocks, leakage=2 * LEAKAGE, charge=CHARGE / 2)),
        "cap_in": (time, cap_in), "i_cap": (time, -CAPACITANCE * np.gradient(cap_in, time)),
    }


def measure_ring(waves):
    return sampler.measure_ring(waves, VDD, SETTLE, IDLE, GUARD)[0]


def measure_strobe(waves):
    return sampler.measure_strobe(waves, VDD, STROBE_IDLE, GUARD, RAMPS)


# ---------------------------------------------------------------- figures
class KnownAnswers(unittest.TestCase):

    def test_shifts_and_their_difference(self):
        figures = measure_ring(ring(rise_shift=3e-12, fall_shift=-2e-12))
        self.assertAlmostEqual(figures["shift_rise_ps_0"], 3.0, delta=0.15)
        self.assertAlmostEqual(figures["shift_fall_ps_0"], -2.0, delta=0.15)
        self.assertAlmostEqual(figures["lsb_ps"], PERIOD / 30 * 1e12, delta=0.01)
        self.assertAlmostEqual(figures["shift_max_lsb"], 5.0 / (PERIOD / 30 * 1e12), delta=0.02)

    def test_difference_is_unsigned_in_both_orders(self):
        early = measure_ring(ring(rise_shift=-4e-12, fall_shift=1e-12))["shift_max_lsb"]
        late = measure_ring(ring(rise_shift=1e-12, fall_shift=-4e-12))["shift_max_lsb"]
        self.assertAlmostEqual(early, 5.0 / (PERIOD / 30 * 1e12), delta=0.02)
        self.assertAlmostEqual(late, early, delta=0.02)

    def test_level_and_tap_energy(self):
        figures, tap = sampler.measure_ring(ring(level=0.55), VDD, SETTLE, IDLE, GUARD)
        self.assertAlmostEqual(figures["level_v"], 0.55, delta=1e-6)
        self.assertAlmostEqual(figures["tap_energy_fj"], CHARGE * VDD * 1e15, delta=0.5)
        self.assertAlmostEqual(tap[0], LEAKAGE * VDD, delta=1e-9)

    def test_clk_to_q_takes_the_worse_edge_in_both_orders(self):
        slow_fall = measure_strobe(strobe(q_rise=80e-12, q_fall=110e-12))[0]["clk_to_q_ps"]
        slow_rise = measure_strobe(strobe(q_rise=110e-12, q_fall=80e-12))[0]["clk_to_q_ps"]
        self.assertAlmostEqual(slow_fall, 110.0, delta=1.0)
        self.assertAlmostEqual(slow_rise, 110.0, delta=1.0)

    def test_capacitance_and_counter_energy(self):
        figures, counter = measure_strobe(strobe())
        self.assertAlmostEqual(figures["input_cap_ff"], CAPACITANCE * 1e15, delta=0.01)
        self.assertAlmostEqual(figures["counter_energy_fj"], CHARGE / 2 * VDD * 1e15, delta=0.3)
        self.assertAlmostEqual(counter[0], 2 * LEAKAGE * VDD, delta=1e-9)

    def test_sense_crossing_and_latch_part(self):
        # the sense nets cross at mid-rail 30 ps after d at both edges
        figures = measure_ring(ring(rise_shift=3e-12, fall_shift=-2e-12))
        self.assertAlmostEqual(figures["sense_crossing_v"], VDD / 2, delta=0.01)
        self.assertAlmostEqual(figures["latch_rise_minus_fall_ps"], 5.0, delta=0.2)

    def test_bank_power(self):
        tap, counter = (1e-6, 40e-15), (2e-6, 10e-15)
        expected = 30 * (1e-6 + 40e-15 * 100e6) + 20 * (2e-6 + 10e-15 * 100e6)
        self.assertAlmostEqual(sampler.bank_power(tap, counter), expected, delta=1e-12)
        self.assertNotAlmostEqual(sampler.bank_power(counter, tap), expected, delta=1e-6)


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

    def test_resolved_needs_one_output_down_and_the_other_up(self):
        time = np.array([0.0, 1e-12])
        for low, high, expected in ((0.05, 0.7, True), (0.7, 0.05, True), (0.3, 0.7, False), (0.05, 0.4, False)):
            waves = {"out_a": (time, np.array([VDD, low * VDD])), "out_b": (time, np.array([VDD, high * VDD]))}
            self.assertEqual(sampler.resolved(waves, VDD), expected)

    def test_undecided_strobe_inside_the_bracket_is_the_instant(self):
        records = [(0.0, False), (1.6e-12, True), (0.8e-12, None)]
        self.assertIsNone(sampler.next_offset(records))
        self.assertAlmostEqual(sampler.decision_instant(records), 0.8e-12, delta=1e-16)

    def test_undecided_strobe_outside_the_bracket_fails(self):
        with self.assertRaises(MeasureError):
            sampler.decision_instant([(0.0, False), (1.6e-12, True), (3e-12, None)])

    def test_two_undecided_strobes_in_one_direction_fail(self):
        with self.assertRaises(MeasureError):
            sampler.decision_instant([(0.0, False), (1.6e-12, True), (0.7e-12, None), (0.9e-12, None)])

    def test_undecided_strobe_without_a_bracket_fails(self):
        with self.assertRaises(MeasureError):
            sampler.decision_instant([(1.6e-12, True), (0.8e-12, None)])

    def test_wide_bracket_fails(self):
        with self.assertRaises(MeasureError):
            sampler.decision_instant([(0.0, False), (1e-12, True)])


# ---------------------------------------------------------------- interpolated search
class Interpolation(unittest.TestCase):

    TAU = 80e-12

    def delay(self, x, instant=-1e-12):
        """Decision delay of a latch regenerating with TAU."""
        return 400e-12 - self.TAU * np.log(abs(x - instant) / 1e-12)

    def test_instant_between_two_events(self):
        lower, upper = (-3e-12, self.delay(-3e-12)), (0.0, self.delay(0.0))
        self.assertAlmostEqual(sampler.interpolated_instant(lower, upper, self.TAU), -1e-12, delta=1e-15)

    def test_equal_delays_give_the_middle(self):
        self.assertAlmostEqual(sampler.interpolated_instant((0.0, 3e-10), (2e-12, 3e-10), self.TAU), 1e-12,
                               delta=1e-16)

    def test_tau_fitted_from_the_delays(self):
        points = [(x, self.delay(x)) for x in (-5e-12, -2e-12, -1.5e-12, 0.5e-12, 3e-12)]
        self.assertAlmostEqual(sampler.regeneration_tau(points, -1e-12), self.TAU, delta=1e-15)

    def test_tau_needs_three_events(self):
        self.assertIsNone(sampler.regeneration_tau([(0.0, 3e-10), (1e-12, 3.5e-10)], 2e-12))

    def test_wide_bracket_is_split_near_the_instant(self):
        points = [(x, x > -1e-12, self.delay(x)) for x in (-9e-12, 3e-12, -6e-12, 1e-12)]
        offset = sampler.interpolated_offset(points, tau=self.TAU)
        self.assertLess(abs(offset - -1e-12), sampler.RESOLUTION)

    def test_same_side_twice_halves_the_bracket(self):
        points = [(-9e-12, False, None), (3e-12, True, None), (1e-12, True, None)]
        self.assertAlmostEqual(sampler.interpolated_offset(points, tau=self.TAU), -4e-12, delta=1e-16)

    def test_narrow_bracket_is_halved(self):
        points = [(0.0, False, 3e-10), (0.6e-12, True, 3e-10)]
        self.assertAlmostEqual(sampler.interpolated_offset(points, tau=self.TAU), 0.3e-12, delta=1e-16)

    def test_undecided_strobe_without_a_bracket_steps_out(self):
        points = [(0.0, True, 3e-10), (-5e-12, None, None)]
        self.assertAlmostEqual(sampler.interpolated_offset(points, step=1e-12, tau=self.TAU),
                               -5e-12 - sampler.UNDECIDED_STEP, delta=1e-16)
        points = [(-10e-12, False, 3e-10), (-5e-12, None, None)]
        self.assertAlmostEqual(sampler.interpolated_offset(points, step=1e-12, tau=self.TAU),
                               -5e-12 + sampler.UNDECIDED_STEP, delta=1e-16)

    def test_found_instant_ends_the_search(self):
        self.assertIsNone(sampler.interpolated_offset([(0.0, False, 3e-10), (0.1e-12, True, 3e-10)]))

    def test_decision_delay_from_the_latch_outputs(self):
        time = np.arange(0, 1e-9, 1e-12)
        split = np.clip((time - 0.3e-9) / 100e-12, 0, 1)
        waves = {"out_a": (time, VDD * (1 - split)), "out_b": (time, np.full(len(time), VDD))}
        self.assertAlmostEqual(sampler.decision_delay(waves, 0.1e-9, 1e-9, VDD), 0.25e-9, delta=2e-12)
        self.assertIsNone(sampler.decision_delay(waves, 0.1e-9, 0.3e-9, VDD))

    def test_sense_level_at_the_instant_takes_the_nearest_events(self):
        crossed = [(-5e-12, 30e-12, 0.50), (-1.2e-12, 31e-12, 0.52), (-0.8e-12, 33e-12, 0.56), (4e-12, 40e-12, 0.7)]
        offset, level = sampler.sense_at(crossed, -1e-12)
        self.assertAlmostEqual(offset, 32e-12, delta=1e-16)
        self.assertAlmostEqual(level, 0.54, delta=1e-9)

    def test_sense_level_without_crossings_fails(self):
        with self.assertRaises(MeasureError):
            sampler.sense_at([], 0.0)


# ---------------------------------------------------------------- bad input
class BadInput(unittest.TestCase):

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            sampler.read_ring("/nonexistent/sampler_waves.txt")
        with self.assertRaises(MeasureError):
            sampler.read_strobe("/nonexistent/sampler_strobe_waves.txt")

    def test_garbled_file_fails(self):
        row = " ".join(["1e-12 0.4"] * len(sampler.STROBE_WAVES))
        path = temporary_file(self, row.replace("0.4", "nope", 1) + "\n")
        with self.assertRaises(MeasureError):
            sampler.read_strobe(path)

    def test_truncated_file_fails(self):
        row = " ".join(["1e-12 0.4"] * len(sampler.RING_WAVES))
        path = temporary_file(self, row + "\n" + row[: len(row) // 2] + "\n")
        with self.assertRaises(MeasureError):
            sampler.read_ring(path)

    def test_q_between_rails_fails(self):
        waves = ring()
        time, q = waves["q"]
        waves["q"] = (time, np.where(time > 6e-9, 0.5 * VDD, q))
        with self.assertRaises(MeasureError):
            measure_ring(waves)

    def test_ring_in_the_other_mode_fails(self):
        waves = ring()
        time, _ = waves["ring1"]
        waves["ring1"] = (time, square(time, PERIOD, 0.1e-9 + 10 / 30 * PERIOD))
        with self.assertRaises(MeasureError):
            measure_ring(waves)

    def test_unsettled_reference_fails(self):
        waves = ring()
        time, _ = waves["vref"]
        waves["vref"] = (time, LEVEL + 0.03 * time / IDLE[1])
        with self.assertRaises(MeasureError):
            measure_ring(waves)

    def test_search_without_a_bracket_fails(self):
        offsets = [(1, 0.25 * PERIOD), (-1, 0.25 * PERIOD), (1, 10e-12), (-1, 10e-12)]
        with self.assertRaises(MeasureError):
            measure_ring(ring(offsets=offsets))

    def test_strobe_inside_the_idle_span_fails(self):
        with self.assertRaises(MeasureError):
            measure_strobe(strobe(strobes=[0.4e-9, 1.0e-9, 2.4e-9, 3.2e-9]))

    def test_q_that_does_not_move_fails(self):
        waves = strobe()
        time, q = waves["q"]
        waves["q"] = (time, np.where(time > 2.0e-9, VDD, q))
        with self.assertRaises(MeasureError):
            measure_strobe(waves)


if __name__ == "__main__":
    unittest.main()
