# ----------------------------------------------------------------------------
# test_trim_search.py  trim search: captures, pass map and code choice
# ----------------------------------------------------------------------------

import os
import tempfile
import unittest

import numpy as np

from measure.edges import MeasureError
from tests.temporary_files import temporary_file
from trim import search

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

PERIOD = 436.0
LSB = PERIOD / 30

# Four conversions in clk periods 1 to 4, intervals of 34 to 37 LSB; their
# codes are logged on lines 3 to 6 of a capture.
CONVERSIONS = [(index, 0.0, 0.0, 33.0 + index) for index in range(1, 5)]

# tau_c of each code, about 2 LSB a code step as in the counter path
ASCENDING = [2.0 * code - 9.0 for code in range(8)]
DESCENDING = list(reversed(ASCENDING))


def case(name):
    return os.path.join(CASES, name)


def ideal_parameters(tau_c_lsb=5.0, tau_lsb=12.5):
    rises = [((18 * (node % 5) + 20 * (node // 5)) % 30) * LSB for node in range(15)]
    parameters = {
        "period": PERIOD,
        "ring_zero": 1000.0,
        "tau_c": tau_c_lsb * LSB,
        "tau": tau_lsb * LSB,
        "start_latency": 300.0,
        "stop_latency": 300.0,
        "word_delay": 400.0,
        "count_shift": 0.0,
        "node_rise": rises,
        "node_fall": [(rise + PERIOD / 2) % PERIOD for rise in rises],
    }
    for key in search.LISTS[2:]:
        parameters[key] = [0.0] * 15
    for key in ("start_map", "stop_map"):
        parameters[key] = list(range(15))
    return parameters


# ---------------------------------------------------------------- sweep
class Sweep(unittest.TestCase):

    def test_start_phases_fall_mid_way_between_ideal_taps(self):
        phases = np.sort(search.start_phases(ideal_parameters())) / LSB
        np.testing.assert_allclose(phases, np.arange(30) + 0.5, atol=1e-9)

    def test_start_phases_follow_shifted_decisions(self):
        parameters = ideal_parameters()
        parameters["start_rise_shift"] = [0.4 * LSB] * 15
        phases = np.sort(search.start_phases(parameters)) / LSB
        np.testing.assert_allclose(phases[:2], [0.7, 1.7], atol=1e-9)

    def test_every_start_phase_with_every_interval_step(self):
        parameters = ideal_parameters()
        conversions = search.sweep(parameters)
        self.assertEqual(len(conversions), 900)
        self.assertEqual([index for index, *_ in conversions], list(range(1, 901)))
        first = int(np.ceil(search.SHORTEST / LSB))
        for number, (index, start, stop, interval) in enumerate(conversions):
            edge = search.FIRST_CLOCK + index * search.CLOCK_PERIOD
            self.assertGreaterEqual(start, edge + search.START_LEAD)
            self.assertLess(stop + parameters["word_delay"] + 300.0, edge + search.CLOCK_PERIOD)
            self.assertEqual(interval, first + number % 30)
            self.assertAlmostEqual((stop - start) / LSB, interval, places=9)
        phases = [((start + 300.0 - 1000.0) % PERIOD) / LSB for _, start, _, _ in conversions[::30]]
        np.testing.assert_allclose(np.sort(phases), np.arange(30) + 0.5, atol=1e-9)


# ---------------------------------------------------------------- steps
class Steps(unittest.TestCase):

    def test_constant_offset_is_removed(self):
        codes = np.array([interval + 3.0 for *_, interval in CONVERSIONS])
        errors = search.step_errors(codes, CONVERSIONS)
        np.testing.assert_allclose(errors, 0.0)
        self.assertTrue(search.code_passes(errors))

    def test_step_within_one_lsb_passes(self):
        errors = search.step_errors(np.array([37.0, 38.0, 38.1, 40.0]), CONVERSIONS)
        self.assertTrue(search.code_passes(errors))

    def test_step_beyond_one_lsb_fails(self):
        errors = search.step_errors(np.array([37.0, 38.0, 37.5, 40.0]), CONVERSIONS)
        self.assertAlmostEqual(float(np.min(errors)), -1.5)
        self.assertFalse(search.code_passes(errors))

    def test_coherence_failure_fails_in_both_signs(self):
        for slip in (30.0, -30.0):
            codes = np.array([37.0, 38.0 + slip, 39.0, 40.0])
            errors = search.step_errors(codes, CONVERSIONS)
            self.assertAlmostEqual(float(errors[1]), slip)
            self.assertFalse(search.code_passes(errors))

    def test_code_count_must_match(self):
        with self.assertRaises(MeasureError):
            search.step_errors(np.array([37.0, 38.0]), CONVERSIONS)


# ---------------------------------------------------------------- captures
class Captures(unittest.TestCase):

    def test_known_capture(self):
        codes = search.read_capture(case("trim_capture.txt"), CONVERSIONS)
        np.testing.assert_array_equal(codes, [36, 37, 38, 39])

    def test_pass_map_from_captures(self):
        captures = [case("trim_capture_coherence.txt"), case("trim_capture.txt")]
        self.assertEqual(search.pass_map(captures, CONVERSIONS), [False, True])

    def test_truncated_or_broken_capture_fails(self):
        for name in ("trim_capture_short.txt", "trim_capture_invalid.txt",
                     "trim_capture_garbled.txt", "trim_capture_skipped.txt"):
            with self.subTest(name=name), self.assertRaises(MeasureError):
                search.read_capture(case(name), CONVERSIONS)

    def test_pass_map_fails_on_a_truncated_capture(self):
        captures = [case("trim_capture.txt"), case("trim_capture_short.txt")]
        with self.assertRaises(MeasureError):
            search.pass_map(captures, CONVERSIONS)

    def test_missing_or_empty_capture_fails(self):
        for path in (case("no_such_capture.txt"), temporary_file(self, "")):
            with self.assertRaises(MeasureError):
                search.read_capture(path, CONVERSIONS)

    def test_code_beyond_the_range_fails(self):
        path = temporary_file(self, "0 0 0\n1 0 0\n2 0 0\n3 36 1\n4 300 1\n5 38 1\n6 39 1\n")
        with self.assertRaises(MeasureError):
            search.read_capture(path, CONVERSIONS)


# ---------------------------------------------------------------- choice
class Choice(unittest.TestCase):

    def test_known_best_code(self):
        passes = [False, False, True, True, True, False, True, False]
        self.assertEqual(search.best_code(passes, ASCENDING), 3)
        self.assertEqual(search.best_code(passes, DESCENDING), 3)

    def test_widest_run_wins_over_smaller_tau_c(self):
        passes = [True, False, False, True, True, True, False, False]
        self.assertEqual(search.best_code(passes, ASCENDING), 4)

    def test_even_run_goes_to_smaller_tau_c_in_both_orders(self):
        passes = [False, False, False, False, True, True, True, True]
        self.assertEqual(search.best_code(passes, ASCENDING), 5)
        self.assertEqual(search.best_code(passes, DESCENDING), 6)

    def test_equal_runs_go_to_smaller_tau_c_in_both_orders(self):
        passes = [True, True, True, False, False, True, True, True]
        self.assertEqual(search.best_code(passes, ASCENDING), 1)
        self.assertEqual(search.best_code(passes, DESCENDING), 6)

    def test_no_passing_code_fails(self):
        with self.assertRaises(MeasureError):
            search.best_code([False] * 8, ASCENDING)

    def test_lengths_must_match(self):
        with self.assertRaises(MeasureError):
            search.best_code([True] * 8, ASCENDING[:7])


# ---------------------------------------------------------------- trim file
class TrimFile(unittest.TestCase):

    def test_written_file_holds_one_code_and_says_it_is_generated(self):
        text = search.typical_text(6)
        lines = [line.strip() for line in text.splitlines() if line.strip() and not line.startswith("#")]
        self.assertEqual(lines, ["6"])
        self.assertIn("Generated by 'make trim'", text)

    def test_code_outside_the_pins_fails(self):
        with self.assertRaises(MeasureError):
            search.typical_text(8)

    def test_best_code_from_a_run_log(self):
        path = temporary_file(self, "tau_c_code7_lsb = 5.059\nbest_code = 6\ncommitted_code = 7\n")
        self.assertEqual(search.logged_best_code(path), 6)

    def test_log_without_one_whole_best_code_fails(self):
        for text in ("tau_lsb = 12.3\n", "best_code = 6\nbest_code = 5\n", "best_code = 6.5\n"):
            with self.subTest(text=text), self.assertRaises(MeasureError):
                search.logged_best_code(temporary_file(self, text))


# ---------------------------------------------------------------- model
class Model(unittest.TestCase):
    """The whole sweep through the built model, ideal taps and tau of 12.5
    LSB. The counter is coherent for tau_c between 0 and tau: below 0 sample
    A sees the next count late in the period, above tau sample B misses it."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        tau_c = [-9.0, -7.0, -5.0, -3.0, -1.0, 1.0, 3.0, 5.0]
        cls.passes, cls.best, cls.worst, cls.failing = search.search(ideal_parameters(), tau_c, cls.folder.name)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_pass_map_and_choice(self):
        self.assertEqual(self.passes, [False] * 5 + [True] * 3)
        self.assertEqual(self.best, 6)

    def test_passing_codes_convert_every_step_exactly(self):
        self.assertEqual(self.worst[5:], [0.0, 0.0, 0.0])
        self.assertEqual(self.failing[5:], [0, 0, 0])

    def test_failing_codes_slip_by_a_period(self):
        for worst in self.worst[:5]:
            self.assertAlmostEqual(abs(worst), 30.0)


if __name__ == "__main__":
    unittest.main()
