"""Tests of the supply-ripple transfers"""

import cmath
import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from lescad import ripple  # noqa: E402
from lescad.spicedata import SimulationError  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def polar(magnitude, degrees):
    return cmath.rect(magnitude, math.radians(degrees))


class Deviation(unittest.TestCase):

    def test_lagging_line_on_vdda(self):
        # |1 - exp(-j 10 deg)| = 2 sin(5 deg)
        self.assertAlmostEqual(ripple.deviation_pct(polar(1.0, -10), "vdda"), 17.431, places=3)
        # the magnitude alone would read 1 %
        self.assertAlmostEqual(ripple.deviation_pct(polar(0.99, -10), "vdda"), 17.373, places=3)

    def test_small_transfer_on_each_rail(self):
        self.assertAlmostEqual(ripple.deviation_pct(0.02, "vssa"), 2.0)
        self.assertAlmostEqual(ripple.deviation_pct(0.02, "vdda"), 98.0)
        self.assertAlmostEqual(ripple.deviation_pct(polar(0.02, 90), "vssa"), 2.0)

    def test_following_line_on_each_rail(self):
        self.assertAlmostEqual(ripple.deviation_pct(1.0, "vdda"), 0.0)
        self.assertAlmostEqual(ripple.deviation_pct(1.0, "vssa"), 100.0)
        # a line that moves against the ripple deviates twice over
        self.assertAlmostEqual(ripple.deviation_pct(-1.0, "vdda"), 200.0)

    def test_unknown_rail_or_number_fails(self):
        with self.assertRaises(ValueError):
            ripple.deviation_pct(0.5, "vddd")
        with self.assertRaises(SimulationError):
            ripple.deviation_pct(complex(float("nan"), 0), "vssa")


class Worst(unittest.TestCase):

    def test_worst_in_both_orders(self):
        pairs = [("n1_gf", 0.42), ("vxn", 6.18), ("n2_gc", 0.16)]
        for order in (pairs, list(reversed(pairs))):
            self.assertEqual(ripple.worst(dict(order)), ("vxn", 6.18))

    def test_no_share_or_bad_share_fails(self):
        with self.assertRaises(SimulationError):
            ripple.worst({})
        with self.assertRaises(SimulationError):
            ripple.worst({"vbn": float("nan"), "vcn": 1.0})
        with self.assertRaises(SimulationError):
            ripple.worst({"vbn": -0.1})


class Log(unittest.TestCase):

    LOG = ("Circuit: * Lescad ripple\n"
           " Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
           "vxn = 6.1e-02 -1.2e-02\n"
           "p1_gf = 9.7496e-01 -1.7191e-01\n")

    def test_reads_real_and_imaginary_parts(self):
        transfers = ripple.read_transfers(self.LOG, ["vxn", "p1_gf"])
        self.assertEqual(transfers["vxn"], complex(0.061, -0.012))
        self.assertAlmostEqual(ripple.deviation_pct(transfers["p1_gf"], "vdda"), 17.37, places=2)

    def test_echo_lines_name_the_label(self):
        lines = ripple.echo_lines("n1_gc", "xadc.xquad.xn1_gc")
        self.assertIn("let re_n1_gc = real(v(xadc.xquad.xn1_gc))", lines)
        self.assertEqual(lines[-1], 'echo "n1_gc = $&re_n1_gc $&im_n1_gc"')

    def test_missing_label_fails(self):
        with self.assertRaises(SimulationError):
            ripple.read_transfers(self.LOG, ["vcn"])
        with self.assertRaises(SimulationError):
            ripple.read_transfers("", ["vxn"])

    def test_garbled_line_fails(self):
        for line in ("vxn = 6.1e-02", "vxn = nan 0", "vxn = 0.1 j0.2", "vxn = $&re_vxn $&im_vxn",
                     "vxn = 0.1 0.2 0.3"):
            with self.assertRaises(SimulationError, msg=line):
                ripple.read_transfers(line + "\n", ["vxn"])

    def test_repeated_label_fails(self):
        with self.assertRaises(SimulationError):
            ripple.read_transfers(self.LOG + "vxn = 0 0\n", ["vxn"])


class MemoryRatio(unittest.TestCase):

    def test_copier_netlists(self):
        for kind, ratio in (("n", 1 / 10), ("p", 1 / 20)):
            with open(os.path.join(ROOT, "spice", f"lescad_copier_{kind}.spice")) as handle:
                self.assertAlmostEqual(ripple.memory_ratio(handle.read()), ratio)

    def test_length_counts(self):
        text = "xmc x gc vssa vssa nfet w=20 l=4\nxmf x gf vssa vssa nfet w=2 l=1\n"
        self.assertAlmostEqual(ripple.memory_ratio(text), 0.4)

    def test_missing_or_garbled_memory_fails(self):
        for text in ("xmc x gc vssa vssa nfet w=20 l=4\n", "xmc x gc 0 0 n w=20 l=4\nxmf x gf 0 0 n w=2\n",
                     "xmc x gc 0 0 n w=20 l=4\nxmf x gf 0 0 n w=two l=4\n", ""):
            with self.assertRaises(SimulationError, msg=text):
                ripple.memory_ratio(text)


if __name__ == "__main__":
    unittest.main()
