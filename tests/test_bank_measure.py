# ----------------------------------------------------------------------------
# test_bank_measure.py  tap map and decision instants from strobes
# ----------------------------------------------------------------------------

import unittest

import numpy as np

from measure import bank, model
from measure.edges import MeasureError
from tests.temporary_files import temporary_file

PERIOD = 436.0
LSB = PERIOD / 30


def comparators(skew=0.3):
    """Decision instants of 15 comparators on the designed ring order, each
    a little late, in ps after ring zero."""
    rise = np.array([((18 * stage + 20 * ring) % 30) * LSB for ring in range(3) for stage in range(5)])
    rise = (rise + skew * LSB) % PERIOD
    return rise, (rise + 15 * LSB) % PERIOD


def strobed(rise, fall, tap_map, offset=0.8):
    """Phases and words of 15 strobes planned as the ring run plans them."""
    step = bank.strobe_step(PERIOD, 0.36e3)
    phases = ((offset + step * np.arange(15)) * LSB) % PERIOD
    high, low = bank.tap_instants(rise, fall, tap_map)
    words = [[int((phase - high[bit]) % PERIOD < (low[bit] - high[bit]) % PERIOD) for bit in range(15)]
             for phase in phases]
    return phases, words


def record_text(phases, words, period=PERIOD):
    lines = ["# synthetic", f"# period_ps {period:.4f}"]
    lines += [f"{phase:.4f} " + "".join(str(bit) for bit in word) for phase, word in zip(phases, words)]
    return "\n".join(lines) + "\n"


class Plan(unittest.TestCase):

    def test_steps_cover_every_gap_and_keep_the_cycle(self):
        for period in (290.0, 436.0, 674.0, 690.0):
            step = bank.strobe_step(period, 360.0)
            self.assertGreaterEqual(step * period / 30, 360.0)
            self.assertEqual(sorted((step * index) % 30 for index in range(15)), list(range(0, 30, 2)))

    def test_edges_are_evenly_spaced(self):
        edges, spacing = bank.strobe_edges(4.5e-9, 436e-12, 0.36e-9)
        self.assertEqual(len(edges), 15)
        np.testing.assert_allclose(np.diff(edges), spacing)


class Map(unittest.TestCase):

    def read(self, phases, words):
        return bank.read_record(temporary_file(self, record_text(phases, words)))

    def test_the_designed_map_is_read_back(self):
        rise, fall = comparators()
        period, phases, words = self.read(*strobed(rise, fall, bank.identity_map()))
        found = bank.brackets(phases, words, period)
        np.testing.assert_array_equal(bank.identify(found, rise, fall, period)[0], bank.identity_map())

    def test_an_exchanged_pair_and_an_inverted_tap_are_read_back(self):
        rise, fall = comparators()
        wired = bank.identity_map()
        wired[[0, 1]] = wired[[1, 0]]
        wired[6] += 15
        period, phases, words = self.read(*strobed(rise, fall, wired))
        found = bank.brackets(phases, words, period)
        np.testing.assert_array_equal(bank.identify(found, rise, fall, period)[0], wired)

    def test_adjacent_taps_are_told_apart(self):
        rise, fall = comparators()
        wired = bank.identity_map()
        # nodes r0_s0 and r1_s3 rise 2 LSB apart
        wired[[0, 8]] = wired[[8, 0]]
        for offset in (0.1, 0.5, 0.9):
            period, phases, words = self.read(*strobed(rise, fall, wired, offset))
            found = bank.brackets(phases, words, period)
            np.testing.assert_array_equal(bank.identify(found, rise, fall, period)[0], wired)


    def test_a_bank_that_decides_late_as_a_whole_is_read_through_its_offset(self):
        rise, fall = comparators(skew=0.0)
        wired = bank.identity_map()
        wired[[0, 1]] = wired[[1, 0]]
        late_rise, late_fall = (rise + 3.4 * LSB) % PERIOD, (fall + 3.4 * LSB) % PERIOD
        period, phases, words = self.read(*strobed(late_rise, late_fall, wired, 0.5))
        found = bank.brackets(phases, words, period)
        offset = bank.common_offset(found, rise, fall, period)
        self.assertAlmostEqual(offset, 3.4 * LSB, delta=0.5 * LSB)
        tap_map, _ = bank.identify(found, (rise + offset) % period, (fall + offset) % period, period)
        np.testing.assert_array_equal(tap_map, wired)


    def test_a_tap_a_little_off_keeps_its_designed_bit(self):
        rise, fall = comparators()
        real_rise = rise.copy()
        real_rise[11] = (real_rise[11] - 0.9 * LSB) % PERIOD
        period, phases, words = self.read(*strobed(real_rise, fall, bank.identity_map()))
        found = bank.brackets(phases, words, period)
        np.testing.assert_array_equal(bank.identify(found, rise, fall, period)[0], bank.identity_map())


class Instants(unittest.TestCase):

    def test_an_instant_inside_its_bracket_is_not_apart(self):
        self.assertEqual(bank.outside(100.0, (90.0, 110.0), PERIOD), 0.0)

    def test_distance_outside_a_bracket_goes_the_short_way_round(self):
        self.assertAlmostEqual(bank.outside(120.0, (90.0, 110.0), PERIOD), 10.0)
        self.assertAlmostEqual(bank.outside(80.0, (90.0, 110.0), PERIOD), 10.0)
        self.assertAlmostEqual(bank.outside(5.0, (420.0, 440.0), PERIOD), 1.0)
        self.assertEqual(bank.outside(2.0, (420.0, 440.0), PERIOD), 0.0)

    def test_brackets_hold_the_instants(self):
        rise, fall = comparators()
        phases, words = strobed(rise, fall, bank.identity_map())
        found = bank.brackets(phases, np.array(words), PERIOD)
        for bit in range(15):
            self.assertEqual(bank.outside(rise[bit], found[bit][0], PERIOD), 0.0)
            self.assertEqual(bank.outside(fall[bit], found[bit][1], PERIOD), 0.0)
            for low, high in found[bit]:
                self.assertLess(high - low, 2.5 * LSB)


class Refused(unittest.TestCase):

    def good(self):
        rise, fall = comparators()
        return strobed(rise, fall, bank.identity_map())

    def test_a_garbled_record_is_refused(self):
        phases, words = self.good()
        text = record_text(phases, words)
        for broken in (text.replace("0", "2", 5), text.replace("# period_ps", "# span"),
                       text.replace(f"{phases[3]:.4f}", "x", 1), record_text(phases, words, period=1.0)):
            with self.assertRaises(MeasureError):
                bank.read_record(temporary_file(self, broken))

    def test_a_truncated_record_is_refused(self):
        phases, words = self.good()
        text = record_text(phases, words)
        for broken in (record_text(phases[:14], words[:14]), text[:text.rindex("\n", 0, -1)] + "\n0101\n"):
            with self.assertRaises(MeasureError):
                bank.read_record(temporary_file(self, broken))
        with self.assertRaises(MeasureError):
            bank.read_record("/nonexistent/strobes.txt")

    def test_a_bit_that_flips_twice_is_refused(self):
        phases, words = self.good()
        order = np.argsort(phases)
        words = np.array(words)[order]
        words[[2, 9], 4] = 1 - words[[2, 9], 4]
        with self.assertRaises(MeasureError):
            bank.brackets(np.array(phases)[order], words, PERIOD)


class Parameters(unittest.TestCase):

    def test_a_map_entry_that_names_no_comparator_is_refused(self):
        for entries in ([0, 30], [0, 1.5], [0]):
            parameters = model.ideal_parameters(PERIOD)
            parameters["start_map"] = np.array(entries + list(range(2, 15)))
            with self.assertRaises(MeasureError):
                model.write_parameters(temporary_file(self, ""), parameters, "broken")

    def test_codes_far_from_their_interval_are_counted(self):
        readings = [(69, True), (70, True), (73, True), (40, True)]
        intervals = np.full(4, 70 * LSB)
        self.assertEqual(model.code_errors(readings, intervals, LSB), 2)

    def test_a_constant_code_offset_is_not_an_error(self):
        readings = [(72, True), (72, True), (71, True), (102, True), (72, True)]
        intervals = np.full(5, 70.4 * LSB)
        self.assertEqual(model.code_errors(readings, intervals, LSB), 1)

    def test_garbled_or_short_model_instants_are_refused(self):
        lines = [f"{half} {bit} {bit * 10.0:.4f} {bit * 10.0 + 200:.4f}" for half in ("start", "stop")
                 for bit in range(15)]
        found = model.read_instants(temporary_file(self, "\n".join(lines) + "\n"))
        self.assertAlmostEqual(found["stop"][1][3], 230.0)
        for broken in (lines[:-1], lines[:3] + ["start 3 abc 1.0"] + lines[4:]):
            with self.assertRaises(MeasureError):
                model.read_instants(temporary_file(self, "\n".join(broken) + "\n"))


if __name__ == "__main__":
    unittest.main()
