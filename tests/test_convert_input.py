"""Tests of the convert bench's input, as a code or as a current"""

import os
import sys
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import convert  # noqa: E402
from lescad import measure  # noqa: E402


class ConversionInput(unittest.TestCase):

    def test_code_places_the_middle_of_the_code(self):
        iin_ua, code = convert.conversion_input({"SIGNOFF_CODE_IN": "409"})
        self.assertEqual(code, 409)
        self.assertAlmostEqual(iin_ua, 409.5 * 20.0 / 1024)

    def test_current_gives_its_ideal_code(self):
        self.assertEqual(convert.conversion_input({"SIGNOFF_IIN_UA": "11.7"}), (11.7, 599))
        self.assertEqual(convert.conversion_input({"SIGNOFF_IIN_UA": "11.7", "SIGNOFF_CODE_IN": "599"}), (11.7, 599))
        self.assertEqual(convert.conversion_input({"SIGNOFF_IIN_UA": "30"}), (30.0, 1023))

    def test_code_that_contradicts_the_current_fails(self):
        for code in ("598", "600", "409"):
            with self.assertRaises(SystemExit):
                convert.conversion_input({"SIGNOFF_IIN_UA": "11.7", "SIGNOFF_CODE_IN": code})

    def test_missing_or_garbled_input_fails(self):
        for environment in ({}, {"SIGNOFF_CODE_IN": "409.5"}, {"SIGNOFF_CODE_IN": "four"},
                            {"SIGNOFF_IIN_UA": "11,7"}, {"SIGNOFF_IIN_UA": ""}):
            with self.assertRaises(SystemExit):
                convert.conversion_input(environment)
        with self.assertRaises(measure.MeasurementError):
            convert.conversion_input({"SIGNOFF_IIN_UA": "-1"})


if __name__ == "__main__":
    unittest.main()
