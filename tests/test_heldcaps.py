"""Tests of the held-gate capacitance report"""

import json
import os
import re
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from lescad.heldcaps import NetlistError, report  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "heldcaps_quad.spice")
DEVICES = os.path.join(os.path.dirname(__file__), "cases", "heldcaps_devices.json")

# Whole gate capacitance of the case, from the kit's figures typed in again
MIM_10 = 2.00 * 10 * 10 + 0.19 * 40
MIM_5 = 2.00 * 5 * 5 + 0.19 * 20
COX_N = 3.9 * 8.854e-12 / 4.148e-9 * 1e3
COX_P = 3.9 * 8.854e-12 / 4.23e-9 * 1e3


def share(foreign, wiring, mim, gate):
    return 100 * foreign / (wiring + mim + gate)


def exchanged(text):
    """The members of each pair exchanged in a netlist or devices file."""
    return re.sub(r"\b(x?[np])([12])_", lambda match: f"{match[1]}{3 - int(match[2])}_", text)


class HeldCaps(unittest.TestCase):

    def netlist(self, text, suffix=".spice"):
        handle = tempfile.NamedTemporaryFile("w", suffix=suffix, delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.remove, handle.name)
        return handle.name

    def swapped(self):
        """The case and its devices with the members of each pair exchanged."""
        with open(CASE) as handle:
            netlist = self.netlist(exchanged(handle.read()))
        with open(DEVICES) as handle:
            return netlist, self.netlist(exchanged(handle.read()), ".json")

    def devices(self, change):
        """The devices file after change(couplings)."""
        with open(DEVICES) as handle:
            found = json.load(handle)
        change(found["couplings"])
        return self.netlist(json.dumps(found), ".json")

    def test_shares_against_own_rail(self):
        print("\nheldcaps: wiring and device shares of the hand-written quad")
        lines, figures = report(CASE, DEVICES)
        self.assertTrue(all(line.startswith("# ") for line in lines))
        expected = {
            "n1_gc": (0.05, 0.05, 20.1, MIM_10, 10 * COX_N), "n1_gf": (0.03, 0.02, 5.05, MIM_5, 2 * COX_N),
            "n2_gc": (0.05, 0.05, 21.1, MIM_10, 10 * COX_N), "n2_gf": (0.19, 0.01, 5.2, MIM_5, 2 * COX_N),
            "p1_gc": (1.5, 0.5, 32.0, MIM_10, 10 * COX_P), "p1_gf": (1.2, 0.3, 11.5, MIM_5, COX_P),
            "p2_gc": (0.5, 0.5, 31.0, MIM_10, 10 * COX_P), "p2_gf": (0.05, 0.45, 10.5, MIM_5, COX_P),
        }
        for gate, (wiring, device, quad, mim, oxide) in expected.items():
            self.assertAlmostEqual(figures[f"{gate}_wiring_share_pct"], share(wiring, quad, mim, oxide), places=6, msg=gate)
            self.assertAlmostEqual(figures[f"{gate}_device_share_pct"], share(device, quad, mim, oxide), places=6, msg=gate)

    def test_worst_share_and_partner_in_both_orders(self):
        print("\nheldcaps: worst picks with the members in both orders")
        for (netlist, devices), first, second in (((CASE, DEVICES), "1", "2"), (self.swapped(), "2", "1")):
            _, figures = report(netlist, devices)
            self.assertAlmostEqual(figures["p_wiring_share_pct"], share(1.2, 11.5, MIM_5, COX_P), places=6)
            self.assertAlmostEqual(figures["n_wiring_share_pct"], share(0.19, 5.2, MIM_5, 2 * COX_N), places=6)
            self.assertAlmostEqual(figures["p_device_share_pct"], share(0.45, 10.5, MIM_5, COX_P), places=6)
            self.assertAlmostEqual(figures["n_device_share_pct"], share(0.02, 5.05, MIM_5, 2 * COX_N), places=6)
            self.assertEqual(figures["p_wiring_share_pct"], figures[f"p{first}_gf_wiring_share_pct"])
            self.assertEqual(figures["n_wiring_share_pct"], figures[f"n{second}_gf_wiring_share_pct"])
            self.assertEqual(figures["p_device_share_pct"], figures[f"p{second}_gf_device_share_pct"])
            self.assertEqual(figures["n_device_share_pct"], figures[f"n{first}_gf_device_share_pct"])
            self.assertAlmostEqual(figures["n_gc_partner_pct"], 100 * 1.0 / 20.1, places=5)
            self.assertAlmostEqual(figures["p_gf_partner_pct"], 100 * 1.0 / 10.5, places=5)
            self.assertAlmostEqual(figures["partner_mismatch_pct"], 100 * 1.0 / 10.5, places=5)
            self.assertAlmostEqual(figures["coupling_asymmetry_af"], 1000.0, places=3)

    def test_missing_devices_fail(self):
        print("\nheldcaps: a missing devices file")
        with self.assertRaises(NetlistError):
            report(CASE, "/nonexistent/lescad_quad_devices.json")

    def test_garbled_devices_fail(self):
        print("\nheldcaps: garbled devices files")
        for text in ("", "{\"couplings\": ", "[]", "{}", "{\"couplings\": {}}", "{\"couplings\": {\"xp1_gf\": 3}}"):
            with self.assertRaises(NetlistError, msg=text):
                report(CASE, self.netlist(text, ".json"))

        def word(couplings):
            couplings["xp1_gf"]["vssa"] = couplings["vssa"]["xp1_gf"] = "0.3f"

        def negative(couplings):
            couplings["xp1_gf"]["vssa"] = couplings["vssa"]["xp1_gf"] = -3e-16

        def one_way(couplings):
            del couplings["vssa"]["xp1_gf"]

        def held_gate_missing(couplings):
            del couplings["xn2_gf"]
            del couplings["vssa"]["xn2_gf"]
            del couplings["xn2_x"]

        for change in (word, negative, one_way, held_gate_missing):
            with self.assertRaises(NetlistError, msg=change.__name__):
                report(CASE, self.devices(change))

    def test_missing_file_fails(self):
        print("\nheldcaps: a missing netlist")
        with self.assertRaises(NetlistError):
            report("/nonexistent/cells.spice", DEVICES)

    def test_netlist_without_quad_fails(self):
        print("\nheldcaps: a netlist without the quad")
        with self.assertRaises(NetlistError):
            report(self.netlist(".subckt lescad_inv a y\nC1 a y 1f\n.ends lescad_inv\n"), DEVICES)

    def test_missing_held_net_fails(self):
        print("\nheldcaps: a held net with no capacitance")
        with open(CASE) as handle:
            text = handle.read()
        text = "\n".join(line for line in text.splitlines() if not (line.startswith("Cw") and "xp2_gf" in line))
        with self.assertRaises(NetlistError):
            report(self.netlist(text), DEVICES)

    def test_garbled_capacitor_fails(self):
        print("\nheldcaps: a capacitor without a value")
        with open(CASE) as handle:
            text = handle.read()
        for garbled in ("Cw18 xp2_gf vdda ten", "Cw18 xp2_gf vdda"):
            with self.assertRaises(NetlistError):
                report(self.netlist(text.replace("Cw18 xp2_gf vdda 10f", garbled)), DEVICES)

    def test_unterminated_quad_fails(self):
        print("\nheldcaps: a quad without .ends")
        with open(CASE) as handle:
            text = handle.read()
        with self.assertRaises(NetlistError):
            report(self.netlist(text.replace(".ends lescad_quad", "")), DEVICES)


if __name__ == "__main__":
    unittest.main()
