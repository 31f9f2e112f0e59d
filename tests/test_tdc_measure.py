# ----------------------------------------------------------------------------
# test_tdc_measure.py  stimulus, strobes, code readout and errors of the tdc bench
# ----------------------------------------------------------------------------

import unittest

import numpy as np

from measure import counter, tdc
from measure.edges import MeasureError

VDD    = 1.2
PERIOD = 360e-12
LSB    = PERIOD / 30
STEP   = 1e-12


def levels(bits, vdd=VDD):
    """Waveforms holding one value from 0 to 100 ns."""
    time = np.array([0.0, 100e-9])
    return {name: (time, np.full(2, vdd * bit)) for name, bit in bits.items()}


def code_waves(code, valid, vdd=VDD):
    bits = {f"code{bit}": (code >> bit) & 1 for bit in range(tdc.CODE_BITS)}
    bits["valid"] = int(valid)
    return levels(bits, vdd)


def pulses(time, rises, width, edge=20e-12):
    """0/VDD pulses rising at each instant, with linear edges centred on it."""
    value = np.zeros(len(time))
    for rise in rises:
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - rise - width) / edge + 0.5, 0, 1)
        value = np.maximum(value, VDD * (up - down))
    return value


# ---------------------------------------------------------------- stimulus
class Placement(unittest.TestCase):

    def test_phase_of_known_instants(self):
        self.assertAlmostEqual(tdc.phase_lsb(1e-9, PERIOD, 1e-9 + 3 * LSB), 3.0, places=6)
        self.assertAlmostEqual(tdc.phase_lsb(1e-9, PERIOD, 1e-9 + 5 * PERIOD + 29 * LSB), 29.0, places=6)
        self.assertAlmostEqual(tdc.phase_lsb(1e-9, PERIOD, 1e-9 - LSB), 29.0, places=6)

    def test_next_instant_at_a_phase(self):
        instant = tdc.next_at_phase(1e-9, PERIOD, 11e-9, 15.0)
        self.assertGreaterEqual(instant, 11e-9)
        self.assertLess(instant, 11e-9 + PERIOD)
        self.assertAlmostEqual(tdc.phase_lsb(1e-9, PERIOD, instant), 15.0, places=6)

    def test_implausible_period_fails(self):
        with self.assertRaises(MeasureError):
            tdc.next_at_phase(0, 3.5e-9, 11e-9, 15.0)

    def test_switch_distance(self):
        self.assertAlmostEqual(tdc.switch_distance(15.4), 0.4)
        self.assertAlmostEqual(tdc.switch_distance(29.7), 0.3)
        self.assertAlmostEqual(tdc.switch_distance(0.2), 0.2)
        self.assertAlmostEqual(tdc.switch_distance(7.5), 7.5)
        self.assertAlmostEqual(tdc.switch_distance(22.0), 7.0)

    def test_start_targets_its_strobe(self):
        latencies = (200e-12, 230e-12)
        start = tdc.plan_start(1e-9, PERIOD, latencies, 11e-9, 0.5e-9, ("start", 15.0))
        self.assertGreaterEqual(start, 11e-9)
        self.assertAlmostEqual(tdc.phase_lsb(1e-9, PERIOD, start + latencies[0]), 15.0, places=6)

    def test_stop_targets_its_strobe(self):
        latencies = (200e-12, 230e-12)
        start = tdc.plan_start(1e-9, PERIOD, latencies, 11e-9, 0.8333e-9, ("stop", 0.0))
        self.assertGreaterEqual(start, 11e-9)
        phase = tdc.phase_lsb(1e-9, PERIOD, start + 0.8333e-9 + latencies[1])
        self.assertAlmostEqual(tdc.switch_distance(phase), 0.0, places=6)
        self.assertNotAlmostEqual(tdc.phase_lsb(1e-9, PERIOD, start + latencies[0]), 0.0, places=3)

    def test_targets_reach_both_switch_points(self):
        self.assertEqual(sorted(phase for _, phase in tdc.TARGETS if phase % 15 == 0), [0.0, 15.0])
        self.assertEqual({side for side, phase in tdc.TARGETS if phase % 15 == 0}, {"start", "stop"})

    def test_codes_read_two_edges_after_each_conversion(self):
        instants = tdc.read_instants()
        for index, instant in enumerate(instants):
            self.assertAlmostEqual(instant - tdc.conversion_edge(index), 2 * tdc.CLOCK_PERIOD + tdc.READ_DELAY)
        self.assertLess(instants[-1], tdc.stop_time())
        self.assertAlmostEqual(tdc.conversion_edge(0), tdc.FIRST_CLOCK + tdc.CLOCK_PERIOD)


# ---------------------------------------------------------------- strobes
class Strobes(unittest.TestCase):

    def setUp(self):
        self.time = np.arange(0, 30e-9, STEP)

    def test_latency(self):
        waves = {"clk_s": (self.time, pulses(self.time, [3.2e-9, 13.25e-9], 3e-9))}
        self.assertAlmostEqual(tdc.latency(waves, "clk_s", VDD, 3e-9) * 1e12, 200, delta=1)
        self.assertAlmostEqual(tdc.latency(waves, "clk_s", VDD, 13e-9) * 1e12, 250, delta=1)

    def test_strobe_delays_in_lsb(self):
        early = [3e-9, 13e-9]
        waves = {"clk_s": (self.time, pulses(self.time, early, 3e-9)),
                 "clk_sb": (self.time, pulses(self.time, [t + 12 * LSB for t in early], 3e-9))}
        np.testing.assert_allclose(tdc.strobe_delays(waves, "clk_s", "clk_sb", VDD, PERIOD), [12, 12], atol=0.1)

    def test_swapped_strobes_fail(self):
        early = [3e-9, 13e-9]
        waves = {"clk_s": (self.time, pulses(self.time, early, 3e-9)),
                 "clk_sb": (self.time, pulses(self.time, [t + 12 * LSB for t in early], 3e-9))}
        with self.assertRaises(MeasureError):
            tdc.strobe_delays(waves, "clk_sb", "clk_s", VDD, PERIOD)

    def test_missing_delayed_strobe_fails(self):
        waves = {"clk_s": (self.time, pulses(self.time, [3e-9, 13e-9], 3e-9)),
                 "clk_sb": (self.time, pulses(self.time, [3e-9 + 12 * LSB], 3e-9))}
        with self.assertRaises(MeasureError):
            tdc.strobe_delays(waves, "clk_s", "clk_sb", VDD, PERIOD)

    def test_window_and_clock_inside_it(self):
        waves = {"win_s": (self.time, pulses(self.time, [3e-9], 180e-12)),
                 "clk_s": (self.time, pulses(self.time, [3.08e-9], 3e-9))}
        width, lead, tail = tdc.windows(waves, "win_s", "clk_s", VDD)
        self.assertAlmostEqual(width[0] * 1e12, 180, delta=1)
        self.assertAlmostEqual(lead[0] * 1e12, 80, delta=1)
        self.assertAlmostEqual(tail[0] * 1e12, 100, delta=1)

    def test_window_that_never_opens_fails(self):
        waves = {"win_s": (self.time, np.zeros(len(self.time))),
                 "clk_s": (self.time, pulses(self.time, [3.08e-9], 3e-9))}
        with self.assertRaises(MeasureError):
            tdc.windows(waves, "win_s", "clk_s", VDD)


# ---------------------------------------------------------------- counter delay
class CounterDelay(unittest.TestCase):
    """tau_c comes from the counter bench's own measure, folded about the
    centre of the window between m and tau - m."""

    def waves(self, delay_lsb, late_bit_lsb=0.0):
        time = np.arange(0, 12e-9, STEP)
        rises = np.arange(0.3e-9, 12e-9 - PERIOD, PERIOD)
        ring = pulses(time, rises, PERIOD / 2)
        waves = {"n_r0_s0": (time, ring)}
        clocks = rises + delay_lsb * LSB
        for bit, name in enumerate(counter.BITS):
            edges = clocks[bit::10] + (late_bit_lsb * LSB if bit == 2 else 0.0)
            waves[name] = (time, pulses(time, edges, 5 * PERIOD))
        return waves, rises

    def test_known_delay(self):
        waves, rises = self.waves(5.0)
        low, high = tdc.counter_delay_range(waves, VDD, rises, PERIOD, 3e-9)
        self.assertAlmostEqual(low, 5.0, delta=0.05)
        self.assertAlmostEqual(high, 5.0, delta=0.05)

    def test_one_late_bit_widens_the_range(self):
        waves, rises = self.waves(5.0, late_bit_lsb=2.5)
        low, high = tdc.counter_delay_range(waves, VDD, rises, PERIOD, 3e-9)
        self.assertAlmostEqual(low, 5.0, delta=0.05)
        self.assertAlmostEqual(high, 7.5, delta=0.05)

    def test_stopped_counter_fails(self):
        waves, rises = self.waves(5.0)
        time = waves["count1"][0]
        waves["count1"] = (time, np.zeros(len(time)))
        with self.assertRaises(MeasureError):
            tdc.counter_delay_range(waves, VDD, rises, PERIOD, 3e-9)


# ---------------------------------------------------------------- readout
class Readout(unittest.TestCase):

    def test_code_and_valid(self):
        self.assertEqual(tdc.read_codes(code_waves(155, True), [50e-9], VDD), [(155, True)])
        self.assertEqual(tdc.read_codes(code_waves(256, False), [50e-9], VDD), [(256, False)])

    def test_bit_order_is_not_swapped(self):
        self.assertEqual(tdc.read_codes(code_waves(1, True), [50e-9], VDD)[0][0], 1)

    def test_middle_level_fails(self):
        waves = code_waves(3, True)
        waves["code0"] = (waves["code0"][0], np.full(2, 0.6))
        with self.assertRaises(MeasureError):
            tdc.read_codes(waves, [50e-9], VDD)

    def test_missing_bit_fails(self):
        waves = code_waves(3, True)
        del waves["code8"]
        with self.assertRaises(MeasureError):
            tdc.read_codes(waves, [50e-9], VDD)

    def test_period_of_square_wave(self):
        time = np.arange(0, 20e-9, STEP)
        value = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * time / 350e-12 + 0.1))
        self.assertAlmostEqual(tdc.period_of({"node": (time, value)}, "node", VDD, 5e-9) * 1e12, 350, delta=0.1)

    def test_mean_power_of_two_supplies(self):
        time = np.linspace(0, 20e-9, 2001)
        waves = {"ivddo": (time, np.full(len(time), -1.5e-3)),
                 "ivdda": (time, np.where(time < 10e-9, -1e-3, -3e-3))}
        power = tdc.mean_power(waves, ("ivddo", "ivdda"), VDD, 5e-9, 15e-9)
        self.assertAlmostEqual(power * 1e3, VDD * (1.5 + 2.0), delta=0.01)

    def test_power_outside_the_run_fails(self):
        time = np.linspace(0, 20e-9, 2001)
        waves = {"ivddo": (time, np.full(len(time), -1.5e-3))}
        with self.assertRaises(MeasureError):
            tdc.mean_power(waves, ("ivddo",), VDD, 30e-9, 40e-9)


# ---------------------------------------------------------------- errors
class Errors(unittest.TestCase):

    def test_known_errors(self):
        lsb = 11.7e-12
        readings = [(43, True), (71, True), (100, True), (128, True)]
        errors = tdc.conversion_errors(readings, tdc.INTERVALS, lsb)
        expected = [43 - 0.5e-9 / lsb, 71 - 0.8333e-9 / lsb, 100 - 1.1667e-9 / lsb, 128 - 1.5e-9 / lsb]
        np.testing.assert_allclose(errors, expected, atol=1e-9)

    def test_twice_the_lsb_is_caught(self):
        readings = [(21, True), (36, True), (50, True), (64, True)]
        errors = tdc.conversion_errors(readings, tdc.INTERVALS, 11.7e-12)
        self.assertGreater(abs(tdc.worst(errors)), 20)

    def test_swapped_start_and_stop_is_caught(self):
        readings = [(300 - 43, True), (300 - 71, True), (300 - 100, True), (300 - 128, True)]
        errors = tdc.conversion_errors(readings, tdc.INTERVALS, 11.7e-12)
        self.assertGreater(abs(tdc.worst(errors)), 80)

    def test_three_valid_codes_fail(self):
        readings = [(43, True), (71, False), (100, True), (128, True)]
        with self.assertRaises(MeasureError):
            tdc.conversion_errors(readings, tdc.INTERVALS, 11.7e-12)

    def test_three_codes_for_four_intervals_fail(self):
        with self.assertRaises(MeasureError):
            tdc.conversion_errors([(43, True), (71, True), (100, True)], tdc.INTERVALS, 11.7e-12)

    def test_worst_in_both_orders(self):
        self.assertEqual(tdc.worst([-1.5, 1.0]), -1.5)
        self.assertEqual(tdc.worst([1.0, -1.5]), -1.5)
        self.assertEqual(tdc.worst([0.2, 1.7, -0.4]), 1.7)

    def test_no_errors_fail(self):
        with self.assertRaises(MeasureError):
            tdc.worst([])


if __name__ == "__main__":
    unittest.main()
