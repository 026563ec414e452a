"""Tests of the held-gate capacitance report"""

import os
import re
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from lescad.heldcaps import NetlistError, report  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "heldcaps_quad.spice")

# Whole gate capacitance of the case, from the kit's figures typed in again
MIM_10 = 2.00 * 10 * 10 + 0.19 * 40
MIM_5 = 2.00 * 5 * 5 + 0.19 * 20
COX_N = 3.9 * 8.854e-12 / 4.148e-9 * 1e3
COX_P = 3.9 * 8.854e-12 / 4.23e-9 * 1e3


def share(foreign, wiring, mim, gate):
    return 100 * foreign / (wiring + mim + gate)


class HeldCaps(unittest.TestCase):

    def netlist(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.remove, handle.name)
        return handle.name

    def swapped(self):
        """The case with the members of each pair exchanged."""
        with open(CASE) as handle:
            text = handle.read()
        return self.netlist(re.sub(r"\b(x?[np])([12])_", lambda match: f"{match[1]}{3 - int(match[2])}_", text))

    def test_shares_against_own_rail(self):
        print("\nheldcaps: shares of the hand-written quad")
        lines, figures = report(CASE)
        self.assertTrue(all(line.startswith("# ") for line in lines))
        self.assertAlmostEqual(figures["n1_gc_wiring_share_pct"], share(0.1, 20.1, MIM_10, 10 * COX_N), places=5)
        self.assertAlmostEqual(figures["n1_gf_wiring_share_pct"], share(0.05, 5.05, MIM_5, 2 * COX_N), places=5)
        self.assertAlmostEqual(figures["n2_gf_wiring_share_pct"], share(0.2, 5.2, MIM_5, 2 * COX_N), places=5)
        self.assertAlmostEqual(figures["p1_gc_wiring_share_pct"], share(2.0, 32.0, MIM_10, 10 * COX_P), places=5)
        self.assertAlmostEqual(figures["p1_gf_wiring_share_pct"], share(1.5, 11.5, MIM_5, COX_P), places=5)
        self.assertAlmostEqual(figures["p2_gf_wiring_share_pct"], share(0.5, 10.5, MIM_5, COX_P), places=5)

    def test_worst_share_and_partner_in_both_orders(self):
        print("\nheldcaps: worst picks with the members in both orders")
        for path, worst_p, worst_n in ((CASE, "p1_gf", "n2_gf"), (self.swapped(), "p2_gf", "n1_gf")):
            _, figures = report(path)
            self.assertAlmostEqual(figures["p_wiring_share_pct"], share(1.5, 11.5, MIM_5, COX_P), places=5)
            self.assertAlmostEqual(figures["n_wiring_share_pct"], share(0.2, 5.2, MIM_5, 2 * COX_N), places=5)
            self.assertEqual(figures["p_wiring_share_pct"], figures[f"{worst_p}_wiring_share_pct"])
            self.assertEqual(figures["n_wiring_share_pct"], figures[f"{worst_n}_wiring_share_pct"])
            self.assertAlmostEqual(figures["n_gc_partner_pct"], 100 * 1.0 / 20.1, places=5)
            self.assertAlmostEqual(figures["p_gf_partner_pct"], 100 * 1.0 / 10.5, places=5)
            self.assertAlmostEqual(figures["partner_mismatch_pct"], 100 * 1.0 / 10.5, places=5)
            self.assertAlmostEqual(figures["coupling_asymmetry_af"], 1000.0, places=3)

    def test_missing_file_fails(self):
        print("\nheldcaps: a missing netlist")
        with self.assertRaises(NetlistError):
            report("/nonexistent/cells.spice")

    def test_netlist_without_quad_fails(self):
        print("\nheldcaps: a netlist without the quad")
        with self.assertRaises(NetlistError):
            report(self.netlist(".subckt lescad_inv a y\nC1 a y 1f\n.ends lescad_inv\n"))

    def test_missing_held_net_fails(self):
        print("\nheldcaps: a held net with no capacitance")
        with open(CASE) as handle:
            text = handle.read()
        text = "\n".join(line for line in text.splitlines() if not (line.startswith("Cw") and "xp2_gf" in line))
        with self.assertRaises(NetlistError):
            report(self.netlist(text))

    def test_garbled_capacitor_fails(self):
        print("\nheldcaps: a capacitor without a value")
        with open(CASE) as handle:
            text = handle.read()
        for garbled in ("Cw18 xp2_gf vdda ten", "Cw18 xp2_gf vdda"):
            with self.assertRaises(NetlistError):
                report(self.netlist(text.replace("Cw18 xp2_gf vdda 10f", garbled)))

    def test_unterminated_quad_fails(self):
        print("\nheldcaps: a quad without .ends")
        with open(CASE) as handle:
            text = handle.read()
        with self.assertRaises(NetlistError):
            report(self.netlist(text.replace(".ends lescad_quad", "")))


if __name__ == "__main__":
    unittest.main()
