# ----------------------------------------------------------------------------
# test_ccro_measure.py  CCRO figures from synthetic node waveforms
# ----------------------------------------------------------------------------

import unittest

import numpy as np

from measure import ccro
from measure.edges import MeasureError
from tests.scratch import temporary_file

VDD = 1.2
PERIOD = 360e-12
LSB = PERIOD / 30
ENABLE = 1e-9
LOCK = 3e-9
END = 12e-9
STEP = 0.2e-12
CURRENT = 1.5e-3

# start-up ring: the other mode at another period
EARLY_PERIOD = 400e-12


# ---------------------------------------------------------------- waveforms
def intended_rise(ring, stage):
    return 2 * ((9 * stage + 10 * ring) % 15)


def reversed_rise(ring, stage):
    return intended_rise((3 - ring) % 3, stage)


def square(time, rise, period, origin):
    return ((time - origin - rise) % period) < period / 2


def ring_waves(rise_lsb=intended_rise, shift_lsb=None, shift_window=(0, np.inf), lock=LOCK, end=END):
    """Node waveforms that run in the other mode until lock, then in rise_lsb's mode.

    shift_lsb moves the edges of single nodes, {name: LSB}, inside shift_window.
    The window must open and close while the node is away from an edge.
    """
    shift_lsb = shift_lsb or {}
    time = np.arange(0, end + STEP / 2, STEP)
    shifted = (time >= shift_window[0]) & (time < shift_window[1])
    early = (time >= ENABLE + 0.2e-9) & (time < lock - 2.5 * LSB)
    late = time >= lock - 2.5 * LSB
    waves = {}
    for ring in range(3):
        for stage in range(5):
            name = ccro.node_name(ring, stage)
            high = np.zeros(len(time), dtype=bool)
            early_rise = reversed_rise(ring, stage) * EARLY_PERIOD / 30
            high[early] = square(time[early], early_rise, EARLY_PERIOD, ENABLE)
            rise = rise_lsb(ring, stage) * LSB + shift_lsb.get(name, 0) * LSB * shifted
            high[late] = square(time[late], rise[late], PERIOD, lock)
            waves[name] = (time, VDD * high)
    enable = (np.array([0, ENABLE - 25e-12, ENABLE + 25e-12, end]), np.array([0, 0, VDD, VDD]))
    supply = (time, np.full(len(time), -CURRENT))
    return waves, enable, supply


def figures(*args, **kwargs):
    return ccro.measure(*ring_waves(*args, **kwargs), VDD)


# ---------------------------------------------------------------- figures
class IntendedMode(unittest.TestCase):

    def test_ideal_ring(self):
        result = figures()
        self.assertAlmostEqual(result["period_ps"], 360, delta=0.1)
        self.assertAlmostEqual(result["lsb_ps"], 12, delta=0.01)
        self.assertAlmostEqual(result["spacing_min_lsb"], 1, delta=0.02)
        self.assertAlmostEqual(result["spacing_max_lsb"], 1, delta=0.02)
        self.assertAlmostEqual(result["lock_ns"], (LOCK - ENABLE) * 1e9, delta=0.003)

    def test_supply_current_and_power(self):
        result = figures()
        self.assertAlmostEqual(result["ivddo_ma"], 1.5, delta=1e-6)
        self.assertAlmostEqual(result["ccro_power_mw"], 1.8, delta=1e-6)

    def test_later_lock_is_seen(self):
        result = figures(lock=5.5e-9)
        self.assertAlmostEqual(result["lock_ns"], 4.5, delta=0.003)

    def test_late_node(self):
        result = figures(shift_lsb={"n_r1_s2": 0.6})
        self.assertAlmostEqual(result["spacing_min_lsb"], 0.4, delta=0.02)
        self.assertAlmostEqual(result["spacing_max_lsb"], 1.6, delta=0.02)
        self.assertIsNone(result["lock_ns"])

    def test_early_node(self):
        result = figures(shift_lsb={"n_r2_s3": -0.6})
        self.assertAlmostEqual(result["spacing_min_lsb"], 0.4, delta=0.02)
        self.assertAlmostEqual(result["spacing_max_lsb"], 1.6, delta=0.02)

    def test_lock_counts_from_the_last_disorder(self):
        # n_r1_s4 rises at 6.984 ns and falls 180 ps later, both 0.6 LSB late
        result = figures(shift_lsb={"n_r1_s4": 0.6}, shift_window=(6.894e-9, 7.254e-9))
        self.assertAlmostEqual(result["lock_ns"], 6.32, delta=0.003)

    def test_disorder_after_the_last_period_loses_lock(self):
        # the run ends 100 ps after the last n_r0_s0 rise, n_r1_s4 rises late inside it
        result = figures(shift_lsb={"n_r1_s4": 0.6}, shift_window=(11.934e-9, 12.1e-9), end=12.1e-9)
        self.assertIsNone(result["lock_ns"])

    def test_spread_within_limits_keeps_lock(self):
        result = figures(shift_lsb={"n_r0_s3": 0.3})
        self.assertAlmostEqual(result["spacing_min_lsb"], 0.7, delta=0.02)
        self.assertAlmostEqual(result["spacing_max_lsb"], 1.3, delta=0.02)
        self.assertAlmostEqual(result["lock_ns"], (LOCK - ENABLE) * 1e9, delta=0.003)


class OtherMode(unittest.TestCase):

    def test_reversed_ring_order_never_locks(self):
        result = figures(rise_lsb=reversed_rise)
        self.assertIsNone(result["lock_ns"])
        self.assertIsNone(result["spacing_min_lsb"])
        self.assertIsNone(result["spacing_max_lsb"])
        self.assertAlmostEqual(result["lsb_ps"], 12, delta=0.01)


# ---------------------------------------------------------------- bad input
class BadInput(unittest.TestCase):

    def write(self, text):
        return temporary_file(self, text)

    def test_missing_node_fails(self):
        waves, enable, supply = ring_waves()
        del waves["n_r2_s1"]
        with self.assertRaises(MeasureError):
            ccro.measure(waves, enable, supply, VDD)

    def rows(self, count):
        """wrdata lines with every vector holding its own column number."""
        return [" ".join(f"{line * 1e-12:g} {index}" for index in range(len(ccro.WAVES)))
                for line in range(count)]

    def test_columns_follow_the_deck(self):
        waves, enable, supply = ccro.read(self.write("\n".join(self.rows(2)) + "\n"))
        self.assertEqual(waves["n_r0_s0"][1][0], 0)
        self.assertEqual(waves["n_r2_s4"][1][0], 14)
        self.assertEqual(enable[1][0], 15)
        self.assertEqual(supply[1][0], 16)

    def test_garbled_value_fails(self):
        lines = self.rows(3)
        lines[1] = lines[1].replace(" 7 ", " 7.0.1 ")
        with self.assertRaises(MeasureError):
            ccro.read(self.write("\n".join(lines) + "\n"))

    def test_truncated_line_fails(self):
        lines = self.rows(3)
        lines[2] = lines[2][:40]
        with self.assertRaises(MeasureError):
            ccro.read(self.write("\n".join(lines)))

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            ccro.read("/nonexistent/ccro_waves.txt")


if __name__ == "__main__":
    unittest.main()
