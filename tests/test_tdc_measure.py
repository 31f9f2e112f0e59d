# ----------------------------------------------------------------------------
# test_tdc_measure.py  stimulus, code readout and errors of the tdc bench
# ----------------------------------------------------------------------------

import unittest

import numpy as np

from measure import tdc
from measure.edges import MeasureError


def levels(bits, vdd=1.2):
    """Waveforms holding one value from 0 to 100 ns."""
    time = np.array([0.0, 100e-9])
    return {name: (time, np.full(2, vdd * bit)) for name, bit in bits.items()}


def code_waves(code, valid, vdd=1.2):
    bits = {f"code{bit}": (code >> bit) & 1 for bit in range(tdc.CODE_BITS)}
    bits["valid"] = int(valid)
    return levels(bits, vdd)


class Stimulus(unittest.TestCase):

    def test_starts_fall_a_quarter_period_apart(self):
        for period in (350e-12, 400e-12, 600e-12):
            starts = tdc.start_times(period)
            phases = [((start - starts[0]) % period) / period for start in starts]
            np.testing.assert_allclose(phases, [0, 0.25, 0.5, 0.75], atol=1e-9)
            for index, start in enumerate(starts):
                self.assertGreaterEqual(start, tdc.FIRST_START + index * tdc.CLOCK_PERIOD)
                self.assertLess(start, tdc.FIRST_START + index * tdc.CLOCK_PERIOD + period)

    def test_implausible_period_fails(self):
        with self.assertRaises(MeasureError):
            tdc.start_times(3.5e-9)

    def test_code_read_two_edges_after_the_conversion(self):
        self.assertEqual([round(time * 1e9, 6) for time in tdc.read_instants([16.3e-9, 26.1e-9])], [37.0, 47.0])


class Readout(unittest.TestCase):

    def test_code_and_valid(self):
        self.assertEqual(tdc.read_codes(code_waves(155, True), [50e-9], 1.2), [(155, True)])
        self.assertEqual(tdc.read_codes(code_waves(256, False), [50e-9], 1.2), [(256, False)])

    def test_bit_order_is_not_swapped(self):
        self.assertEqual(tdc.read_codes(code_waves(1, True), [50e-9], 1.2)[0][0], 1)

    def test_middle_level_fails(self):
        waves = code_waves(3, True)
        waves["code0"] = (waves["code0"][0], np.full(2, 0.6))
        with self.assertRaises(MeasureError):
            tdc.read_codes(waves, [50e-9], 1.2)

    def test_missing_bit_fails(self):
        waves = code_waves(3, True)
        del waves["code8"]
        with self.assertRaises(MeasureError):
            tdc.read_codes(waves, [50e-9], 1.2)

    def test_period_of_square_wave(self):
        time = np.arange(0, 20e-9, 1e-12)
        value = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * time / 350e-12 + 0.1))
        self.assertAlmostEqual(tdc.period_of({"node": (time, value)}, "node", 1.2, 5e-9) * 1e12, 350, delta=0.1)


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
