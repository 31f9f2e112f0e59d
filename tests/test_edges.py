# ----------------------------------------------------------------------------
# test_edges.py  wrdata reader and crossing times
# ----------------------------------------------------------------------------

import unittest

import numpy as np

from measure.edges import MeasureError, crossings, read_wrdata, value_at
from tests.temporary_files import temporary_file


class Crossings(unittest.TestCase):

    def test_ramp_crosses_at_known_time(self):
        time = np.linspace(0, 1e-9, 11)
        value = np.linspace(0, 1.2, 11)
        self.assertAlmostEqual(crossings(time, value, 0.6, 1)[0], 0.5e-9, delta=1e-15)
        self.assertEqual(len(crossings(time, value, 0.6, -1)), 0)

    def test_sine_edges_in_both_directions(self):
        time = np.linspace(0, 4e-9, 40001)
        value = 0.6 + 0.6 * np.sin(2 * np.pi * time / 1e-9)
        rising = crossings(time, value, 0.6, 1)
        falling = crossings(time, value, 0.6, -1)
        np.testing.assert_allclose(rising, [1e-9, 2e-9, 3e-9], atol=1e-14)
        np.testing.assert_allclose(falling, [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9], atol=1e-14)
        self.assertEqual(len(crossings(time, value, 0.6, 0)), 7)

    def test_value_outside_waveform_fails(self):
        with self.assertRaises(MeasureError):
            value_at([0, 1e-9], [0, 1], 2e-9)


class Reader(unittest.TestCase):

    def write(self, text):
        return temporary_file(self, text)

    def test_two_vectors(self):
        path = self.write("0 0.1 0 0.2\n1e-12 0.3 1e-12 0.4\n")
        waves = read_wrdata(path, ["a", "b"])
        np.testing.assert_allclose(waves["b"][1], [0.2, 0.4])

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            read_wrdata("/nonexistent/wave.txt", ["a"])

    def test_short_line_fails(self):
        with self.assertRaises(MeasureError):
            read_wrdata(self.write("0 0.1 0 0.2\n1e-12 0.3\n"), ["a", "b"])

    def test_garbled_value_fails(self):
        with self.assertRaises(MeasureError):
            read_wrdata(self.write("0 0.1\n1e-12 x\n"), ["a"])

    def test_empty_file_fails(self):
        with self.assertRaises(MeasureError):
            read_wrdata(self.write(""), ["a"])


if __name__ == "__main__":
    unittest.main()
