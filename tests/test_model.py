# ----------------------------------------------------------------------------
# test_model.py  model player, parameter file and code density
# ----------------------------------------------------------------------------

import os
import shutil
import tempfile
import unittest

import numpy as np

from measure import model
from measure.edges import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIOD = 436.0
LSB = PERIOD / model.STEPS


class Player(unittest.TestCase):
    """The model through the logic, built once for every case."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp(prefix="model_test_")
        cls.program = model.build_player(cls.folder, ROOT)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def conversions(self, name, parameters, held, intervals):
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)
        model.write_parameters(os.path.join(folder, "model.params"), parameters, name)
        phase = model.mid_bin(parameters, held, 7.5)
        rows = model.fixed_phase_stimulus(parameters, held, phase, intervals)
        model.write_stimulus(os.path.join(folder, "stimulus.txt"), rows)
        return model.read_codes(model.play(self.program, folder), [row[0] for row in rows])

    def test_ideal_taps_convert_within_half_an_lsb(self):
        intervals = np.linspace(500.0, 1500.0, 301)
        readings = self.conversions("ideal", model.ideal_parameters(PERIOD), "start", intervals)
        self.assertTrue(all(valid for _, valid in readings))
        errors = np.array([code for code, _ in readings]) - intervals / LSB
        self.assertLessEqual(np.max(np.abs(errors)), 0.5 + 1e-9)

    def test_a_tap_moved_by_point_nine_lsb_shows_in_the_dnl(self):
        parameters = model.ideal_parameters(PERIOD)
        parameters["node_rise"] = parameters["node_rise"].copy()
        parameters["node_rise"][7] += 0.9 * LSB
        intervals = np.random.default_rng(1).uniform(500.0, 1500.0, 65536)
        readings = self.conversions("moved", parameters, "start", intervals)
        _, dnl, _ = model.phase_density([code for code, _ in readings])
        self.assertAlmostEqual(abs(model.worst(dnl)), 0.9, delta=0.05)

    def test_a_swapped_pair_of_taps_is_caught(self):
        parameters = model.ideal_parameters(PERIOD)
        for name in ("node_rise", "node_fall"):
            parameters[name] = parameters[name].copy()
            parameters[name][[1, 6]] = parameters[name][[6, 1]]
        intervals = np.linspace(500.0, 1500.0, 301)
        readings = self.conversions("swapped", parameters, "start", intervals)
        errors = np.array([code for code, _ in readings]) - intervals / LSB
        self.assertGreater(np.max(np.abs(errors)), 1.0)

    def test_a_missing_parameter_file_fails(self):
        folder = os.path.join(self.folder, "missing")
        os.makedirs(folder, exist_ok=True)
        model.write_stimulus(os.path.join(folder, "stimulus.txt"), [(2, 21000.0, 22000.0)])
        with self.assertRaises(MeasureError):
            model.play(self.program, folder)

    def test_a_garbled_parameter_file_fails(self):
        folder = os.path.join(self.folder, "garbled")
        os.makedirs(folder, exist_ok=True)
        model.write_parameters(os.path.join(folder, "model.params"), model.ideal_parameters(PERIOD), "garbled")
        with open(os.path.join(folder, "model.params")) as handle:
            text = handle.read()
        for broken in (text.replace("period ", "period abc ", 1), text.rsplit(" ", 1)[0] + "\n"):
            with open(os.path.join(folder, "model.params"), "w") as handle:
                handle.write(broken)
            model.write_stimulus(os.path.join(folder, "stimulus.txt"), [(2, 21000.0, 22000.0)])
            with self.assertRaises(MeasureError):
                model.play(self.program, folder)


class Density(unittest.TestCase):

    def test_a_wide_and_a_narrow_bin(self):
        counts = np.full(75, 100)
        counts[[0, 74]] = [40, 60]
        counts[[1 + 12, 31 + 12]] = 190
        counts[[1 + 13, 31 + 13]] = 10
        codes = np.repeat(np.arange(20, 95), counts)
        bins, dnl, inl = model.phase_density(codes)
        self.assertEqual(list(bins[:3]), [21, 22, 23])
        expected = np.zeros(30)
        expected[12], expected[13] = 0.9, -0.9
        np.testing.assert_allclose(dnl, expected, atol=1e-12)
        self.assertAlmostEqual(float(np.max(inl)), 0.45)
        self.assertAlmostEqual(float(inl[-1]), 0.0)

    def test_codes_short_of_a_period_fail(self):
        with self.assertRaises(MeasureError):
            model.phase_density(np.arange(20, 50))

    def test_worst_keeps_its_sign_in_both_orders(self):
        self.assertEqual(model.worst([0.2, -0.6, 0.5]), -0.6)
        self.assertEqual(model.worst([0.5, -0.6, 0.2]), -0.6)
        self.assertEqual(model.worst([-0.2, 0.6, -0.5]), 0.6)

    def test_no_codes_fail(self):
        with self.assertRaises(MeasureError):
            model.phase_density([])


class Files(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="model_files_")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_codes_of_listed_periods(self):
        path = os.path.join(self.folder, "codes.txt")
        with open(path, "w") as handle:
            handle.write("0 0 0\n1 0 0\n2 0 0\n3 0 0\n4 57 1\n5 34 0\n")
        self.assertEqual(model.read_codes(path, [2, 3]), [(57, True), (34, False)])

    def test_truncated_or_garbled_codes_fail(self):
        path = os.path.join(self.folder, "codes.txt")
        for text in ("0 0 0\n1 0 0\n2 0 0\n3 0 0\n4 57 1\n", "0 0 0\n1 0 0\n2 0 0\n3 0 0\n4 57 x\n5 3 1\n"):
            with open(path, "w") as handle:
                handle.write(text)
            with self.assertRaises(MeasureError):
                model.read_codes(path, [2, 3])
        with self.assertRaises(MeasureError):
            model.read_codes(os.path.join(self.folder, "absent.txt"), [2])

    def test_a_parameter_list_of_the_wrong_length_is_refused(self):
        parameters = model.ideal_parameters(PERIOD)
        parameters["node_fall"] = parameters["node_fall"][:14]
        with self.assertRaises(MeasureError):
            model.write_parameters(os.path.join(self.folder, "model.params"), parameters, "short")


if __name__ == "__main__":
    unittest.main()
