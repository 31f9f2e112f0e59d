# ----------------------------------------------------------------------------
# test_ccro_measure.py  CCRO figures from synthetic node waveforms
# ----------------------------------------------------------------------------

import unittest

import numpy as np

from measure import ccro
from measure.edges import MeasureError
from tests.temporary_files import temporary_file

VDD = 1.2
LEVEL = 0.6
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


def trapezoid(time, rise, period, origin, ramp, fraction):
    """Share of the swing of a wave whose ramps cross fraction at the square wave's edges."""
    phase = (time - origin - rise + period / 4) % period - period / 4
    up = (phase + fraction * ramp) / ramp
    down = (period / 2 + fraction * ramp - phase) / ramp
    return np.clip(np.minimum(up, down), 0, 1)


def ring_waves(rise_lsb=intended_rise, shift_lsb=None, shift_window=(0, np.inf), lock=LOCK,
               end=END, level=LEVEL, ramp=0, ramp_level=LEVEL):
    """Node waveforms that run in the other mode until lock, then in rise_lsb's mode.

    shift_lsb moves the edges of single nodes, {name: LSB or function of time},
    inside shift_window. The window must open and close while the node is away
    from an edge. With a ramp (s), the locked edges are linear ramps that
    cross ramp_level at the square wave's edges.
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
            value = np.zeros(len(time))
            early_rise = reversed_rise(ring, stage) * EARLY_PERIOD / 30
            value[early] = square(time[early], early_rise, EARLY_PERIOD, ENABLE)
            shift = shift_lsb.get(name, 0)
            shift = shift(time) if callable(shift) else shift
            rise = rise_lsb(ring, stage) * LSB + shift * LSB * shifted
            if ramp:
                value[late] = trapezoid(time[late], rise[late], PERIOD, lock, ramp, ramp_level / VDD)
            else:
                value[late] = square(time[late], rise[late], PERIOD, lock)
            waves[name] = (time, VDD * value)
    enable = (np.array([0, ENABLE - 25e-12, ENABLE + 25e-12, end]), np.array([0, 0, VDD, VDD]))
    reference = (time, np.full(len(time), level))
    supply = (time, np.full(len(time), -CURRENT))
    return waves, enable, reference, supply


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

    def test_early_node(self):
        result = figures(shift_lsb={"n_r2_s3": -0.3})
        self.assertAlmostEqual(result["spacing_min_lsb"], 0.7, delta=0.02)
        self.assertAlmostEqual(result["spacing_max_lsb"], 1.3, delta=0.02)

    def test_spacing_sigma(self):
        # one node 0.3 LSB late: its rise and its fall each leave 1.3 and 0.7 LSB
        result = figures(shift_lsb={"n_r0_s3": 0.3})
        self.assertAlmostEqual(result["spacing_sigma_lsb"], np.sqrt(4 * 0.3 ** 2 / 30), delta=0.005)
        self.assertAlmostEqual(figures()["spacing_sigma_lsb"], 0, delta=0.02)


# ---------------------------------------------------------------- decision level
class DecisionLevel(unittest.TestCase):
    # 40 ps ramps that cross 0.45 V on the square wave's edges. At 0.6 V every
    # rise is 5 ps late and every fall 5 ps early, so a rise comes 2 ps before
    # the next fall and 22 ps after the one before.

    def test_edges_are_taken_at_the_reference(self):
        result = figures(level=0.45, ramp=40e-12, ramp_level=0.45)
        self.assertAlmostEqual(result["spacing_min_lsb"], 1, delta=0.02)
        self.assertAlmostEqual(result["spacing_max_lsb"], 1, delta=0.02)
        self.assertAlmostEqual(result["level_v"], 0.45, delta=1e-9)

    def test_another_reference_moves_rises_and_falls_apart(self):
        result = figures(level=0.6, ramp=40e-12, ramp_level=0.45)
        self.assertAlmostEqual(result["spacing_min_lsb"], 1 / 6, delta=0.02)
        self.assertAlmostEqual(result["spacing_max_lsb"], 11 / 6, delta=0.02)

    def test_moving_reference_fails(self):
        waves, enable, reference, supply = ring_waves()
        time, value = reference
        reference = (time, value + 0.02 * (time > END - 2e-9))
        with self.assertRaises(MeasureError):
            ccro.measure(waves, enable, reference, supply, VDD)

    def test_reference_outside_the_swing_fails(self):
        with self.assertRaises(MeasureError):
            figures(level=1.15)


# ---------------------------------------------------------------- lock
class Lock(unittest.TestCase):

    def test_spacing_outside_its_limits_keeps_lock(self):
        # the spacing rows judge 1.55 LSB, the lock row does not
        result = figures(shift_lsb={"n_r1_s2": 0.55})
        self.assertAlmostEqual(result["spacing_min_lsb"], 0.45, delta=0.02)
        self.assertAlmostEqual(result["spacing_max_lsb"], 1.55, delta=0.02)
        self.assertAlmostEqual(result["lock_ns"], (LOCK - ENABLE) * 1e9, delta=0.003)

    def test_spacing_that_still_moves_never_locks(self):
        # n_r0_s3 drifts by 0.1 LSB a period over the last eight periods
        start = END - 8 * PERIOD
        drift = {"n_r0_s3": lambda time: 0.1 * np.maximum(time - start, 0) / PERIOD}
        result = figures(shift_lsb=drift)
        self.assertIsNone(result["lock_ns"])
        self.assertIsNotNone(result["spacing_max_lsb"])

    def test_spacing_that_settles_locks_after_it(self):
        # the same drift stops at 8.04 ns, so the ring locks from 8.04 ns on
        stop = 8.04e-9
        drift = {"n_r0_s3": lambda time: 0.1 * np.clip(time - (stop - 8 * PERIOD), 0, 8 * PERIOD) / PERIOD}
        result = figures(shift_lsb=drift)
        self.assertAlmostEqual(result["lock_ns"], 7.04, delta=0.003)
        self.assertAlmostEqual(result["spacing_max_lsb"], 1.8, delta=0.02)

    def test_lock_counts_from_the_last_unsettled_period(self):
        # n_r1_s4 rises at 6.984 ns and falls 180 ps later, both 0.6 LSB late
        result = figures(shift_lsb={"n_r1_s4": 0.6}, shift_window=(6.894e-9, 7.254e-9))
        self.assertAlmostEqual(result["lock_ns"], 6.32, delta=0.003)

    def test_lock_counts_from_the_last_disorder(self):
        # n_r1_s4 rises 1.5 LSB late at 6.984 ns, after the next fall
        result = figures(shift_lsb={"n_r1_s4": 1.5}, shift_window=(6.894e-9, 7.1e-9))
        self.assertAlmostEqual(result["lock_ns"], 6.32, delta=0.003)

    def test_disorder_after_the_last_period_loses_lock(self):
        # the run ends 100 ps after the last n_r0_s0 rise, n_r1_s4 rises late inside it
        result = figures(shift_lsb={"n_r1_s4": 0.6}, shift_window=(11.934e-9, 12.1e-9), end=12.1e-9)
        self.assertIsNone(result["lock_ns"])

    def test_short_lock_is_no_lock(self):
        # the intended mode for the last five periods only
        result = figures(lock=END - 5.5 * PERIOD)
        self.assertIsNone(result["lock_ns"])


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
        waves, enable, reference, supply = ring_waves()
        del waves["n_r2_s1"]
        with self.assertRaises(MeasureError):
            ccro.measure(waves, enable, reference, supply, VDD)

    def rows(self, count):
        """wrdata lines with every vector holding its own column number."""
        return [" ".join(f"{line * 1e-12:g} {index}" for index in range(len(ccro.WAVES)))
                for line in range(count)]

    def test_columns_follow_the_deck(self):
        waves, enable, reference, supply = ccro.read(self.write("\n".join(self.rows(2)) + "\n"))
        self.assertEqual(waves["n_r0_s0"][1][0], 0)
        self.assertEqual(waves["n_r2_s4"][1][0], 14)
        self.assertEqual(enable[1][0], 15)
        self.assertEqual(reference[1][0], 16)
        self.assertEqual(supply[1][0], 17)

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

    def test_short_reference_fails(self):
        waves, enable, reference, supply = ring_waves()
        time, value = reference
        short = time < END - 6e-9
        with self.assertRaises(MeasureError):
            ccro.measure(waves, enable, (time[short], value[short]), supply, VDD)


if __name__ == "__main__":
    unittest.main()
