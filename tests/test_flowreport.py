"""Tests of the flow report reader"""

import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from lescad import flowreport  # noqa: E402
from lescad.flowreport import ReportError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    return os.path.join(CASES, name)


class RouteViolations(unittest.TestCase):

    def test_clean_and_two(self):
        self.assertEqual(flowreport.route_violations(case("route_drc_clean.rpt")), 0)
        self.assertEqual(flowreport.route_violations(case("route_drc_two.rpt")), 2)

    def test_garbled_or_missing_fails(self):
        with self.assertRaises(ReportError):
            flowreport.route_violations(case("route_drc_garbled.rpt"))
        with self.assertRaises(ReportError):
            flowreport.route_violations(case("no_such_report.rpt"))


class AntennaViolations(unittest.TestCase):

    def test_net_count(self):
        self.assertEqual(flowreport.antenna_violations(case("antenna_clean.log")), 0)
        # the last check after repair counts, and its nets, never its pins
        self.assertEqual(flowreport.antenna_violations(case("antenna_three.log")), 3)

    def test_missing_line_or_garbled_count_fails(self):
        with self.assertRaises(ReportError):
            flowreport.antenna_violations(case("antenna_missing.log"))
        with self.assertRaises(ReportError):
            flowreport.antenna_violations(case("antenna_garbled.log"))


class KlayoutViolations(unittest.TestCase):

    def test_items(self):
        self.assertEqual(flowreport.klayout_violations(case("drc_clean.lyrdb")), 0)
        self.assertEqual(flowreport.klayout_violations(case("drc_two.lyrdb")), 2)

    def test_missing_section_or_truncated_fails(self):
        with self.assertRaises(ReportError):
            flowreport.klayout_violations(case("drc_no_items.lyrdb"))
        with self.assertRaises(ReportError):
            flowreport.klayout_violations(case("drc_truncated.lyrdb"))
        with self.assertRaises(ReportError):
            flowreport.klayout_violations(case("route_drc_two.rpt"))


class CornerTiming(unittest.TestCase):

    def test_worst_of_setup_and_hold_in_both_orders(self):
        slow = flowreport.corner_timing(case("sta_slow.rpt"))
        self.assertEqual(slow["corner"], "slow")
        self.assertAlmostEqual(slow["setup_slack_ns"], 1.25)
        self.assertAlmostEqual(slow["hold_slack_ns"], 40.1)
        self.assertAlmostEqual(slow["slack_ns"], 1.25)
        fast = flowreport.corner_timing(case("sta_fast.rpt"))
        self.assertAlmostEqual(fast["slack_ns"], 0.18)
        self.assertEqual(fast["max_slew_violations"], 1)

    def test_missing_garbled_or_untimed_fails(self):
        for name in ("sta_no_hold.rpt", "sta_garbled.rpt", "sta_no_path.rpt", "sta_unconstrained.rpt",
                     "no_such_report.rpt"):
            with self.subTest(name=name), self.assertRaises(ReportError):
                flowreport.corner_timing(case(name))


class AreaAndPower(unittest.TestCase):

    def test_power_total(self):
        self.assertAlmostEqual(flowreport.total_power_w(case("sta_typical.rpt")), 21e-6, delta=1e-9)

    def test_power_missing_fails(self):
        with self.assertRaises(ReportError):
            flowreport.total_power_w(case("sta_slow.rpt"))

    def test_area_and_die(self):
        self.assertEqual(flowreport.design_area(case("final_report.log")), (2468.4, 31.0))
        self.assertEqual(flowreport.die_area(case("final.def")), (92.15, 91.28))

    def test_area_missing_fails(self):
        with self.assertRaises(ReportError):
            flowreport.design_area(case("final_report_no_area.log"))
        with self.assertRaises(ReportError):
            flowreport.die_area(case("final_report.log"))


class Summary(unittest.TestCase):

    def setUp(self):
        self.work = tempfile.mkdtemp()
        paths = flowreport.flow_paths(self.work)
        sources = {
            "route": "route_drc_two.rpt",
            "antenna": "antenna_three.log",
            "klayout": "drc_two.lyrdb",
            "final_log": "final_report.log",
            "def": "final.def",
            "slow": "sta_slow.rpt",
            "fast": "sta_fast.rpt",
            "typical": "sta_typical.rpt",
        }
        self.paths = paths
        for key, name in sources.items():
            os.makedirs(os.path.dirname(paths[key]), exist_ok=True)
            shutil.copy(case(name), paths[key])

    def tearDown(self):
        shutil.rmtree(self.work)

    def test_figures_printed(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            self.assertEqual(flowreport.main(["flowreport", self.work]), 0)
        lines = output.getvalue().splitlines()
        self.assertIn("violations = 7", lines)
        self.assertIn("slack_slow_ns = 1.2500", lines)
        self.assertIn("slack_fast_ns = 0.1800", lines)

    def test_missing_report_fails_without_figures(self):
        os.remove(self.paths["typical"])
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(flowreport.main(["flowreport", self.work]), 1)
        self.assertNotIn("=", output.getvalue())


if __name__ == "__main__":
    unittest.main()
