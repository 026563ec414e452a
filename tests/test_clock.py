"""Tests of the benches' clock source"""

import os
import re
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import convert  # noqa: E402

VDD = 1.8


def corners(lines):
    """Times in ns and levels of the PWL clock."""
    text = " ".join(line.lstrip("+ ") for line in lines)
    body = re.search(r"pwl\((.*)\)", text).group(1).split()
    times = [float(word[:-1]) if word.endswith("n") else float(word) * 1e9 for word in body[0::2]]
    return np.array(times), np.array([float(word) for word in body[1::2]])


class Clock(unittest.TestCase):

    def test_levels_and_edges(self):
        print("clock: levels and edges of the PWL clock", flush=True)
        time, level = corners(convert.clock(VDD, 1000.0))
        self.assertTrue(np.all(np.diff(time) > 0))
        for at, expected in ((30.0, VDD), (100.0, 0.0), (0.1, VDD / 2), (62.6, VDD / 2), (125.1, VDD / 2),
                             (187.6, VDD / 2), (530.0, VDD), (600.0, 0.0)):
            self.assertAlmostEqual(float(np.interp(at, time, level)), expected, places=9, msg=f"at {at} ns")

    def test_covers_the_run(self):
        print("clock: written out past the end of the run", flush=True)
        for stop_ns in (125.0, 6750.0, 26750.0):
            time, _ = corners(convert.clock(VDD, stop_ns))
            self.assertGreaterEqual(time[-1], stop_ns)
            self.assertLess(time[-1], stop_ns + 2 * convert.CYCLE_NS)

    def test_no_end_time_fails(self):
        print("clock: a run without an end time is refused", flush=True)
        for stop_ns in (0.0, -5.0, float("nan")):
            with self.assertRaises(ValueError):
                convert.clock(VDD, stop_ns)

    def test_every_edge_gets_a_point_at_a_long_step_limit(self):
        print("clock: ngspice steps into every rising edge with a 10 ns step limit", flush=True)
        stop_ns = 6750.0
        deck = "\n".join([
            "* clock edges",
            *convert.clock(VDD, stop_ns),
            "rload clk 0 1k",
            "vslow slow 0 pwl(0 0 7u 1)",
            "rslow slow node 1k",
            "cslow node 0 1p",
            ".control",
            "set num_threads=1",
            f"tran 0.1n {stop_ns}n 0 10n",
            "wrdata clock.dat v(clk)",
            ".endc",
            ".end",
        ]) + "\n"
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "clock.sp"), "w") as handle:
                handle.write(deck)
            subprocess.run(["ngspice", "-b", "clock.sp"], cwd=folder, capture_output=True, check=True)
            time = np.loadtxt(os.path.join(folder, "clock.dat"), usecols=0) * 1e9
        edges = np.arange(convert.CYCLE_NS, stop_ns, convert.CYCLE_NS)
        missed = [edge for edge in edges if not np.any((time > edge + 0.005) & (time < edge + 0.2))]
        self.assertEqual(missed, [])


if __name__ == "__main__":
    unittest.main()
