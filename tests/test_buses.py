"""Tests of the bus and held-gate measurements"""

import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from lescad import buses  # noqa: E402

TIME = np.linspace(0.0, 250.0, 2501)


def bump(center, height, width=2.0):
    return height * np.exp(-((TIME - center) / width) ** 2)


class Excursion(unittest.TestCase):

    def test_known_excursion(self):
        bus = 0.5 + bump(60.0, 0.08) - bump(180.0, 0.03)
        deviation, index, at = buses.excursion(TIME, bus, 0.5, [(0.0, 125.0), (125.0, 250.0)])
        self.assertAlmostEqual(deviation, 0.08, places=4)
        self.assertEqual(index, 0)
        self.assertAlmostEqual(at, 60.0, places=1)

    def test_sign_is_kept_and_larger_magnitude_wins_in_both_orders(self):
        low_first = 0.5 - bump(30.0, 0.12) + bump(160.0, 0.05)
        high_first = 0.5 + bump(30.0, 0.05) - bump(160.0, 0.12)
        deviation, index, _ = buses.excursion(TIME, low_first, 0.5, [(0.0, 125.0), (125.0, 250.0)])
        self.assertAlmostEqual(deviation, -0.12, places=4)
        self.assertEqual(index, 0)
        deviation, index, _ = buses.excursion(TIME, high_first, 0.5, [(0.0, 125.0), (125.0, 250.0)])
        self.assertAlmostEqual(deviation, -0.12, places=4)
        self.assertEqual(index, 1)

    def test_outside_the_windows_does_not_count(self):
        bus = 0.5 + bump(10.0, 0.3) + bump(100.0, 0.02)
        deviation, _, at = buses.excursion(TIME, bus, 0.5, [(20.0, 125.0)])
        self.assertAlmostEqual(deviation, 0.02, places=4)
        self.assertAlmostEqual(at, 100.0, places=1)

    def test_level_is_subtracted(self):
        # a level taken twice as far off would read 0.05 less
        bus = 0.55 + bump(60.0, 0.05)
        deviation, _, _ = buses.excursion(TIME, bus, 0.50, [(0.0, 125.0)])
        self.assertAlmostEqual(deviation, 0.10, places=4)

    def test_garbled_records_fail(self):
        bus = 0.5 + bump(60.0, 0.05)
        with self.assertRaises(buses.BusError):
            buses.excursion(TIME, bus, 0.5, [])
        with self.assertRaises(buses.BusError):
            buses.excursion(TIME, bus, 0.5, [(200.0, 300.0)])
        with self.assertRaises(buses.BusError):
            buses.excursion(TIME, bus[:-1], 0.5, [(0.0, 100.0)])
        broken = bus.copy()
        broken[40] = np.nan
        with self.assertRaises(buses.BusError):
            buses.excursion(TIME, broken, 0.5, [(0.0, 100.0)])
        with self.assertRaises(buses.BusError):
            buses.excursion(TIME, bus, float("nan"), [(0.0, 100.0)])
        with self.assertRaises(buses.BusError):
            buses.excursion(TIME[::-1], bus, 0.5, [(0.0, 100.0)])


class QuietLevel(unittest.TestCase):

    def test_mean_of_a_ramp(self):
        line = 0.4 + 0.001 * TIME
        self.assertAlmostEqual(buses.quiet_level(TIME, line, 100.0, 200.0), 0.55, places=9)

    def test_window_outside_fails(self):
        with self.assertRaises(buses.BusError):
            buses.quiet_level(TIME, np.ones_like(TIME), 200.0, 300.0)


class HeldChange(unittest.TestCase):

    def test_known_change_and_own_injection_excluded(self):
        # gc of one copier droops 2 mV in its window; the other steps 50 mV at
        # 2 ns, before its window opens at 3 ns
        quiet = 0.6 - 0.002 * np.clip((TIME - 10.0) / 100.0, 0.0, 1.0)
        injected = 0.5 + 0.05 * (TIME > 2.0) - 0.0005 * (TIME > 50.0)
        change, name, index = buses.held_change(
            TIME, {"n1_gc": quiet, "n2_gc": injected},
            {"n1_gc": [(0.0, 124.5)], "n2_gc": [(3.0, 124.5)]})
        self.assertAlmostEqual(change, -0.002, places=6)
        self.assertEqual(name, "n1_gc")
        self.assertEqual(index, 0)

    def test_larger_change_wins_in_both_orders(self):
        small = 0.5 + 0.001 * (TIME > 60.0)
        large = 0.5 - 0.004 * (TIME > 190.0)
        spans = [(0.0, 124.5), (125.0, 249.5)]
        for order in (("a", "b"), ("b", "a")):
            gates = {"a": small, "b": large} if order[0] == "a" else {"b": large, "a": small}
            change, name, index = buses.held_change(TIME, gates, {"a": spans, "b": spans})
            self.assertAlmostEqual(change, -0.004, places=6)
            self.assertEqual((name, index), ("b", 1))

    def test_missing_window_or_gate_fails(self):
        with self.assertRaises(buses.BusError):
            buses.held_change(TIME, {}, {})
        with self.assertRaises(buses.BusError):
            buses.held_change(TIME, {"a": np.ones_like(TIME)}, {})
        with self.assertRaises(buses.BusError):
            buses.held_change(TIME, {"a": np.ones_like(TIME)}, {"a": [(200.0, 300.0)]})


class Overdrive(unittest.TestCase):

    def table(self):
        # threshold rising 0.1 V per volt of source level from 0.4 V
        level = np.linspace(0.0, 1.8, 181)
        return buses.threshold_table(level, 0.4 + 0.1 * level)

    def test_known_overdrive_uses_the_lower_terminal(self):
        n = 100
        gate = np.full(n, 1.8)
        low = np.full(n, 0.5)
        high = np.full(n, 0.52)
        on = np.ones(n, dtype=bool)
        # 1.8 - 0.5 - (0.4 + 0.05) = 0.85 V, whichever terminal is named first
        self.assertAlmostEqual(buses.overdrive(gate, low, high, self.table(), on), 0.85, places=9)
        self.assertAlmostEqual(buses.overdrive(gate, high, low, self.table(), on), 0.85, places=9)

    def test_smallest_while_on(self):
        gate = np.array([1.8, 1.8, 0.0, 1.8])
        node = np.array([0.2, 0.6, 1.2, 0.4])
        on = gate > 1.0
        # the 1.2 V sample has its gate low and must not count
        expected = 1.8 - 0.6 - (0.4 + 0.06)
        self.assertAlmostEqual(buses.overdrive(gate, node, node, self.table(), on), expected, places=9)

    def test_unsorted_sweep_is_sorted(self):
        level = np.array([1.0, 0.0, 0.5])
        level_sorted, vth = buses.threshold_table(level, np.array([0.5, 0.4, 0.45]))
        self.assertEqual(list(level_sorted), [0.0, 0.5, 1.0])
        self.assertEqual(list(vth), [0.4, 0.45, 0.5])

    def test_garbled_inputs_fail(self):
        table = self.table()
        n = 4
        with self.assertRaises(buses.BusError):
            buses.overdrive(np.ones(n), np.zeros(n), np.zeros(n), table, np.zeros(n, dtype=bool))
        with self.assertRaises(buses.BusError):
            buses.overdrive(np.ones(n), np.full(n, 2.5), np.full(n, 2.5), table, np.ones(n, dtype=bool))
        with self.assertRaises(buses.BusError):
            buses.overdrive(np.ones(n), np.zeros(n + 1), np.zeros(n), table, np.ones(n, dtype=bool))
        with self.assertRaises(buses.BusError):
            buses.threshold_table(np.zeros(5), np.zeros(5))
        with self.assertRaises(buses.BusError):
            buses.threshold_table(np.array([0.0, np.nan]), np.array([0.4, 0.4]))


if __name__ == "__main__":
    unittest.main()
