# ----------------------------------------------------------------------------
# test_logic_measure.py  expected codes, stimulus and logs of the logic bench
# ----------------------------------------------------------------------------

import os
import unittest

from measure import logic
from measure.edges import MeasureError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "logic")


def case_file(name):
    return os.path.join(CASES, name)


# ---------------------------------------------------------------- expected code
class ExpectedCode(unittest.TestCase):

    def test_mid_bin_start_gives_the_interval(self):
        self.assertEqual(logic.expected_code(10.5, 35), 35)
        self.assertEqual(logic.expected_code(10.5, 35.4), 35)
        self.assertEqual(logic.expected_code(10.5, 34.6), 35)

    def test_round_down_of_both_positions(self):
        self.assertEqual(logic.expected_code(0.9, 0.2), 1)
        self.assertEqual(logic.expected_code(0.2, 0.5), 0)
        self.assertEqual(logic.expected_code(14.8, 0.4), 1)

    def test_wrap_through_the_count(self):
        self.assertEqual(logic.expected_code(299.5, 1.0), 1)
        self.assertEqual(logic.expected_code(250.5, 100.0), 100)
        self.assertEqual(logic.expected_code(599.5, 0.0), 0)

    def test_edge_lands_in_its_bin(self):
        earliest = logic.clock_edge(7) + logic.CLOCK_LEAD_PS
        for position, fraction in ((0, 0.2), (29, 0.8), (299, 0.5), (150, 0.5)):
            edge = logic.edge_for(earliest, position, fraction)
            self.assertGreaterEqual(edge, earliest)
            self.assertLess(edge - earliest, logic.CODE_RANGE * logic.LSB_PS)
            strobe = logic.strobe_position(edge)
            self.assertEqual(int(strobe // 1) % logic.CODE_RANGE, position)
            self.assertAlmostEqual(strobe % 1.0, fraction, places=9)

    def test_code_error_around_the_circle(self):
        self.assertEqual(logic.code_error(1, 299), 2)
        self.assertEqual(logic.code_error(299, 1), -2)
        self.assertEqual(logic.code_error(35, 35), 0)


class Worst(unittest.TestCase):

    def test_unequal_values_in_both_orders(self):
        self.assertEqual(logic.worst([1, -3]), -3)
        self.assertEqual(logic.worst([-3, 1]), -3)
        self.assertEqual(logic.worst([2, -1]), 2)
        self.assertEqual(logic.worst([-1, 2]), 2)

    def test_no_errors_fails(self):
        with self.assertRaises(MeasureError):
            logic.worst([])


# ---------------------------------------------------------------- parameters
class Parameters(unittest.TestCase):

    def test_ideal_taps(self):
        lines = {line.split()[0]: line.split()[1:] for line in logic.parameter_text().splitlines()
                 if not line.startswith("#")}
        rises = [float(value) / logic.LSB_PS for value in lines["node_rise"]]
        falls = [float(value) / logic.LSB_PS for value in lines["node_fall"]]
        self.assertEqual(len(rises), 15)
        self.assertAlmostEqual(rises[1], 18)      # ring 0, stage 1
        self.assertAlmostEqual(rises[5], 20)      # ring 1, stage 0
        self.assertAlmostEqual(rises[14], 22)     # ring 2, stage 4
        self.assertEqual(sorted(round(value) for value in rises), list(range(0, 30, 2)))
        for rise, fall in zip(rises, falls):
            self.assertAlmostEqual(fall - rise, 15)
        self.assertEqual(lines["stop_fall_shift"], ["0"] * 15)


# ---------------------------------------------------------------- expected valid
class ExpectedValid(unittest.TestCase):

    def plan(self, count=8):
        plan = logic.Plan()
        plan.ordinary("normal", count)
        return plan

    def valid(self, plan):
        return [plan.expected(index)[0] for index in range(len(plan.periods))]

    def test_first_period_after_reset_is_masked(self):
        self.assertEqual(self.valid(self.plan(3)), [False, True, True])

    def test_missing_and_doubled_edges(self):
        plan = self.plan(6)
        plan.periods[2].starts = []
        plan.periods[4].stops.append(plan.periods[4].stops[0] + 600.0)
        self.assertEqual(self.valid(plan), [False, True, False, True, False, True])

    def test_enable_low_masks_one_whole_period_after_its_rise(self):
        plan = self.plan(8)
        plan.set_enable(logic.clock_edge(2) + 7000.0, 0)
        plan.set_enable(logic.clock_edge(4) - 20.0, 1)
        self.assertEqual(self.valid(plan), [False, True, False, False, False, True, True, True])

    def test_reset_masks_until_its_synchroniser_releases(self):
        plan = self.plan(9)
        plan.set_reset(logic.clock_edge(4) + 7000.0, 0)
        plan.set_reset(logic.clock_edge(6) + 4000.0, 1)
        self.assertEqual(self.valid(plan), [False, True, True, False, False, False, False, False, True])

    def test_held_high(self):
        changes = [(0.0, 0), (100.0, 1), (500.0, 0), (700.0, 1)]
        self.assertTrue(logic.held_high(changes, 100.0, 499.0))
        self.assertFalse(logic.held_high(changes, 50.0, 200.0))
        self.assertFalse(logic.held_high(changes, 200.0, 800.0))
        self.assertTrue(logic.held_high(changes, 700.0, 1e9))

    def test_plan_with_a_late_word_is_refused(self):
        plan = self.plan(1)
        plan.periods[0].stops = [logic.clock_edge(1) - 100.0]
        with self.assertRaises(MeasureError):
            plan.check()

    def test_stimulus_in_time_order(self):
        plan = self.plan(4)
        times = [time for time, _, _ in plan.events()]
        self.assertEqual(times, sorted(times))
        reads = [value for _, signal, value in plan.events() if signal == "read"]
        self.assertEqual(reads, list(range(len(plan.reads()))))


# ---------------------------------------------------------------- logs
class Outputs(unittest.TestCase):

    def test_known_log(self):
        rows = logic.read_outputs(case_file("outputs.txt"), 5)
        self.assertEqual(rows, [(0, 0), (0, 0), (35, 1), (None, 0), (None, 1)])

    def test_wrong_count_fails(self):
        with self.assertRaises(MeasureError):
            logic.read_outputs(case_file("outputs.txt"), 6)

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            logic.read_outputs(case_file("no_such_outputs.txt"), 1)

    def test_garbled_line_fails(self):
        with self.assertRaises(MeasureError):
            logic.read_outputs(case_file("outputs_short_code.txt"), 2)

    def test_index_out_of_order_fails(self):
        with self.assertRaises(MeasureError):
            logic.read_outputs(case_file("outputs_out_of_order.txt"), 2)

    def test_reset_figures(self):
        with open(case_file("reset.log")) as handle:
            text = handle.read()
        self.assertEqual(logic.read_figure(text, "reset_unknown_outputs"), 1)
        self.assertEqual(logic.read_figure(text, "reset_checked_edges"), 24)

    def test_figure_printed_twice_or_garbled_fails(self):
        for name in ("reset_twice.log", "reset_garbled.log"):
            with open(case_file(name)) as handle:
                text = handle.read()
            with self.assertRaises(MeasureError):
                logic.read_figure(text, "reset_unknown_outputs")

    def test_missing_figure_fails(self):
        with self.assertRaises(MeasureError):
            logic.read_figure("reset_checked_edges = 3\n", "reset_unknown_outputs")


class Judge(unittest.TestCase):

    def test_wrong_valid_and_code_are_counted(self):
        expected = [(0, "power_up", False, None), (1, "power_up", False, None),
                    (2, "sweep", True, 35), (3, "sweep", True, 36), (4, "sweep", False, None),
                    (5, "sweep", True, 1)]
        observed = [(0, 0), (None, 0), (35, 1), (37, 1), (12, 1), (None, 1)]
        power_up, sweep = logic.judge(expected, observed)
        self.assertEqual((power_up.reads, power_up.wrong), (2, 0))
        self.assertEqual((sweep.reads, sweep.wrong, sweep.valid_reads), (4, 3, 3))
        self.assertEqual(sweep.errors, [1])

    def test_unknown_valid_is_wrong(self):
        (result,) = logic.judge([(0, "power_up", False, None)], [(0, None)])
        self.assertEqual(result.wrong, 1)
