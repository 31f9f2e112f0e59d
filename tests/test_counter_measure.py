# ----------------------------------------------------------------------------
# test_counter_measure.py  counter clock, counter delay and Johnson states
# ----------------------------------------------------------------------------

import unittest

import numpy as np

from measure import counter
from measure.edges import MeasureError

VDD       = 1.2
PERIOD    = 360e-12
LSB       = PERIOD / 30
ENABLE    = 0.25e-9
STEP      = 1e-12
STOP      = 20e-9
CLK_TO_Q  = 9.0


# ---------------------------------------------------------------- synthetic runs
def ramp_wave(time, edges, rise, start_high=False):
    """A 0/VDD wave that toggles at each edge instant with a linear ramp of
    the given full length, centred on the instant."""
    value = np.full(len(time), VDD if start_high else 0.0)
    level = start_high
    for edge in edges:
        level = not level
        fraction = np.clip((time - edge) / rise + 0.5, 0, 1)
        ramp = VDD * fraction if level else VDD * (1 - fraction)
        value = np.where(time >= edge - rise / 2, ramp, value)
    return value


def square_edges(rises, high):
    return np.sort(np.concatenate([rises, rises + high]))


def run(tau_c_lsb=7.0, path_lsb=38.5, code=4, clk_ramp=40e-12, clk_high=PERIOD / 2,
        skip_at=None, bit_offsets=None):
    """Waveforms of a counter whose bits change tau_c after every ring rise
    and path after every fall of the node that trim code selects. The
    counter steps through the Johnson states from the cleared one; skip_at
    drops one step so that a state is missed."""
    time = np.arange(0, STOP, STEP)
    rises = np.arange(ENABLE + 100e-12, STOP - PERIOD, PERIOD)
    node_falls = rises + ((tau_c_lsb - path_lsb) % 30) * LSB
    clock_rises = node_falls + (path_lsb - CLK_TO_Q) * LSB
    changes = clock_rises + CLK_TO_Q * LSB

    states = [0]
    for index in range(1, len(changes)):
        states.append(states[-1] + (2 if index == skip_at else 1))
    bit_offsets = bit_offsets or {}
    ring = ramp_wave(time, square_edges(rises, PERIOD / 2), 60e-12)
    waves = {
        "vdd": (time, np.full(len(time), VDD)),
        "en": (time, ramp_wave(time, [ENABLE], 50e-12)),
        "ring": (time, ring),
        "cnt_clk": (time, ramp_wave(time, square_edges(clock_rises, clk_high), clk_ramp)),
        "i_mux": (time, np.full(len(time), -100e-6)),
        "i_counter": (time, np.full(len(time), -200e-6)),
    }
    for bit, name in enumerate(counter.TRIM):
        waves[name] = (time, np.full(len(time), VDD * ((code >> bit) & 1)))
    for index, name in enumerate(counter.NODES):
        if index == code:
            waves[name] = (time, ramp_wave(time, square_edges(node_falls, PERIOD / 2), 60e-12, start_high=True))
        else:
            waves[name] = (time, ring)
    for bit, name in enumerate(counter.BITS):
        pattern = [counter.JOHNSON[state % 10][4 - bit] for state in states]
        edges = [changes[index] + bit_offsets.get(name, 0.0)
                 for index in range(1, len(pattern)) if pattern[index] != pattern[index - 1]]
        waves[name] = (time, ramp_wave(time, edges, 30e-12))
    return waves


# ---------------------------------------------------------------- tests
class KnownAnswer(unittest.TestCase):

    def test_counter_delay_edge_and_states(self):
        figures = counter.measure(run(tau_c_lsb=7.0))
        self.assertAlmostEqual(figures["lsb_ps"], 12.0, delta=0.05)
        self.assertAlmostEqual(figures["tau_c_min_lsb"], 7.0, delta=0.05)
        self.assertAlmostEqual(figures["tau_c_max_lsb"], 7.0, delta=0.05)
        # a 40 ps linear ramp has a 10-90 % time of 32 ps
        self.assertAlmostEqual(figures["cnt_clk_edge_ps"], 32.0, delta=1.0)
        self.assertAlmostEqual(figures["mux_power_uw"], 120.0, delta=0.5)
        self.assertAlmostEqual(figures["counter_power_uw"], 240.0, delta=0.5)
        self.assertAlmostEqual(figures["counter_path_power_uw"], 360.0, delta=1.0)
        self.assertGreaterEqual(figures["states_in_order"], 40)
        self.assertEqual(figures["cleared_before_enable"], 1)

    def test_count_set_before_enable_reads_not_cleared(self):
        waves = run()
        time, value = waves["count1"]
        waves["count1"] = (time, np.where(time < ENABLE, VDD, value))
        self.assertEqual(counter.measure(waves)["cleared_before_enable"], 0)

    def test_path_longer_than_a_period_reads_whole(self):
        figures = counter.measure(run(tau_c_lsb=5.0, path_lsb=38.5))
        self.assertAlmostEqual(figures["node_to_count_min_lsb"], 38.5, delta=0.05)
        self.assertAlmostEqual(figures["node_to_count_max_lsb"], 38.5, delta=0.05)
        self.assertAlmostEqual(figures["tau_c_lsb"], 5.0, delta=0.05)

    def test_short_path(self):
        figures = counter.measure(run(tau_c_lsb=5.0, path_lsb=12.0))
        self.assertAlmostEqual(figures["node_to_count_max_lsb"], 12.0, delta=0.05)

    def test_trim_code_picks_its_node(self):
        for code in (1, 6):
            figures = counter.measure(run(code=code, path_lsb=20.0))
            self.assertEqual(figures["trim_code"], code)
            self.assertAlmostEqual(figures["node_to_count_max_lsb"], 20.0, delta=0.05)

    def test_duty_cycle(self):
        figures = counter.measure(run(clk_high=0.6 * PERIOD))
        self.assertAlmostEqual(figures["cnt_clk_duty"], 0.6, delta=0.005)

    def test_delay_beyond_half_a_period_stays_positive(self):
        figures = counter.measure(run(tau_c_lsb=17.0), centre=15.0)
        self.assertAlmostEqual(figures["tau_c_max_lsb"], 17.0, delta=0.05)


class WorstPick(unittest.TestCase):

    def test_farthest_from_centre_in_both_orders(self):
        late = {"count0": 2.5 * LSB, "count3": -1.5 * LSB}
        early = {"count0": -1.5 * LSB, "count3": 2.5 * LSB}
        for offsets in (late, early):
            figures = counter.measure(run(tau_c_lsb=6.0, bit_offsets=offsets))
            self.assertAlmostEqual(figures["tau_c_lsb"], 8.5, delta=0.05)
            self.assertAlmostEqual(figures["tau_c_min_lsb"], 4.5, delta=0.05)
            self.assertAlmostEqual(figures["tau_c_max_lsb"], 8.5, delta=0.05)
            self.assertAlmostEqual(figures["node_to_count_min_lsb"], 37.0, delta=0.05)
            self.assertAlmostEqual(figures["node_to_count_max_lsb"], 41.0, delta=0.05)

    def test_early_side_wins_when_it_is_farther(self):
        offsets = {"count1": -3.0 * LSB, "count2": 1.0 * LSB}
        figures = counter.measure(run(tau_c_lsb=6.0, bit_offsets=offsets))
        self.assertAlmostEqual(figures["tau_c_lsb"], 3.0, delta=0.05)


class Broken(unittest.TestCase):

    def test_skipped_state_ends_the_run(self):
        whole = counter.measure(run())["states_in_order"]
        skipped = counter.measure(run(skip_at=20))["states_in_order"]
        self.assertLess(skipped, 20)
        self.assertGreater(whole, skipped)

    def test_missing_waveform_fails(self):
        for name in ("count2", "node4", "trim1"):
            waves = run()
            del waves[name]
            with self.assertRaises(MeasureError):
                counter.measure(waves)

    def test_trim_pin_at_mid_rail_fails(self):
        waves = run()
        time = waves["trim0"][0]
        waves["trim0"] = (time, np.full(len(time), VDD / 2))
        with self.assertRaises(MeasureError):
            counter.measure(waves)

    def test_enable_that_never_rises_fails(self):
        waves = run()
        time = waves["en"][0]
        waves["en"] = (time, np.zeros(len(time)))
        with self.assertRaises(MeasureError):
            counter.measure(waves)

    def test_stopped_counter_fails(self):
        waves = run()
        time = waves["count0"][0]
        waves["count0"] = (time, np.zeros(len(time)))
        with self.assertRaises(MeasureError):
            counter.measure(waves)

    def test_clock_like_its_node_at_enable_fails(self):
        waves = run()
        time, value = waves["cnt_clk"]
        waves["cnt_clk"] = (time, np.where(time < ENABLE + 50e-12, VDD, value))
        with self.assertRaises(MeasureError):
            counter.measure(waves)

    def test_stopped_node_fails(self):
        waves = run()
        time = waves["node4"][0]
        waves["node4"] = (time, np.zeros(len(time)))
        with self.assertRaises(MeasureError):
            counter.measure(waves)


if __name__ == "__main__":
    unittest.main()
