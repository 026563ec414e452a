"""Tests of the logic bench's reading of Icarus output"""

import os
import sys
import tempfile
import unittest
from unittest import mock

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import logic  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class LogicBenchOutput(unittest.TestCase):

    def test_clean_run(self):
        conversions, failures, lines = logic.read_summary(logic.LOGIC, case("logic_bench_pass.log"))
        self.assertEqual((conversions, failures, lines), (2071, 0, []))

    def test_failures_are_counted(self):
        conversions, failures, lines = logic.read_summary(logic.LOGIC, case("logic_bench_fail.log"))
        self.assertEqual((conversions, failures), (2071, 3))
        self.assertIn("read 963, ideal 722", lines[2])

    def test_run_cut_short_fails(self):
        with self.assertRaisesRegex(logic.LogicError, "without its summary line"):
            logic.read_summary(logic.LOGIC, case("logic_bench_cut.log"))

    def test_garbled_summary_fails(self):
        with self.assertRaisesRegex(logic.LogicError, "garbled"):
            logic.read_summary(logic.LOGIC, case("logic_bench_garbled.log"))

    def test_summary_that_disagrees_with_its_lines_fails(self):
        with self.assertRaisesRegex(logic.LogicError, "counts 0 .* printed 2"):
            logic.read_summary(logic.LOGIC, case("logic_bench_miscounted.log"))

    def test_other_testbench_summary_is_not_taken(self):
        with self.assertRaisesRegex(logic.LogicError, "without its summary line"):
            logic.read_summary(logic.LOGIC, case("reset_test_pass.log"))

    def test_two_summaries_fail(self):
        text = case("logic_bench_pass.log")
        with self.assertRaisesRegex(logic.LogicError, "2 summary lines"):
            logic.read_summary(logic.LOGIC, text + text)

    def test_empty_output_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.read_summary(logic.LOGIC, "")


class ResetTestOutput(unittest.TestCase):

    def test_clean_run(self):
        self.assertEqual(logic.read_summary(logic.RESET, case("reset_test_pass.log")), (497, 0, []))

    def test_unknowns_are_counted(self):
        checks, unknowns, lines = logic.read_summary(logic.RESET, case("reset_test_unknowns.log"))
        self.assertEqual((checks, unknowns), (497, 2))
        self.assertTrue(lines[1].endswith("cmp_sel_b is x"))

    def test_fatal_stop_fails(self):
        with self.assertRaisesRegex(logic.LogicError, "stopped with: FATAL"):
            logic.read_summary(logic.RESET, case("reset_test_fatal.log"))

    def test_garbled_count_fails(self):
        text = case("reset_test_pass.log").replace("0 unknown bits", "O unknown bits")
        with self.assertRaisesRegex(logic.LogicError, "garbled"):
            logic.read_summary(logic.RESET, text)


class MissingParts(unittest.TestCase):

    def test_missing_model_fails(self):
        with mock.patch.object(logic, "MODEL", "model/absent_model.sv"):
            with self.assertRaisesRegex(logic.LogicError, "absent_model.sv is missing"):
                logic.check_files()

    def test_compile_error_fails(self):
        with tempfile.TemporaryDirectory() as workdir:
            source = os.path.join(workdir, "broken_tb.sv")
            with open(source, "w") as handle:
                handle.write("module lescad_broken_tb;\n    initial $display(\"no semicolon\")\nendmodule\n")
            run = logic.Run("broken bench", source, "lescad_broken_tb", logic.LOGIC.summary, "FAIL ")
            # the cosim wrapper stands in for the model, so the syntax error is the only fault
            with mock.patch.object(logic, "MODEL", "rtl/lescad_seq_cosim.sv"):
                with self.assertRaisesRegex(logic.LogicError, "does not compile"):
                    logic.build(run, workdir)

    def test_missing_simulator_fails(self):
        with mock.patch.object(logic.shutil, "which", return_value=None):
            with self.assertRaisesRegex(logic.LogicError, "iverilog is not on the path"):
                logic.check_files()


if __name__ == "__main__":
    unittest.main()
