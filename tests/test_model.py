"""Tests of the model's parameter files and runs"""

import os
import re
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from lescad import measure  # noqa: E402
from lescad import model  # noqa: E402


def ideal():
    return model.read_params(model.IDEAL)


class ParameterFiles(unittest.TestCase):

    def test_ideal_file_holds_every_key(self):
        values = ideal()
        self.assertEqual(set(values), set(model.KEYS))
        self.assertEqual(values["iref_ua"], 20.0)
        self.assertEqual(values["sensor_r_mohm"], 10.0)
        self.assertEqual(values["noise"], 0)

    def test_written_file_reads_back(self):
        values = dict(ideal(), copy_n_error_20ua_pct=0.0123, unit_src1_ratio=0.99876, noise=1, noise_seed=42)
        text = model.format_params(values, "test", ["a note"])
        self.assertTrue(text.startswith("# test\n# a note\n"))
        self.assertEqual(model.parse_params(text), values)

    def test_keys_match_the_model(self):
        with open(os.path.join(model.ROOT, "model", "lescad_adc_model.sv")) as handle:
            source = handle.read()
        listed = re.search(r"string keys \[NUM_KEYS\] = '\{(.*?)\};", source, re.S).group(1)
        self.assertEqual(tuple(re.findall(r'"(\w+)"', listed)), model.KEYS)
        count = int(re.search(r"localparam int NUM_KEYS = (\d+);", source).group(1))
        self.assertEqual(count, len(model.KEYS))

    def test_garbled_files_fail(self):
        text = model.format_params(ideal(), "test")
        cases = {
            "missing key": text.replace("noise_seed", "# noise_seed"),
            "unknown key": text + "extra_gain 1\n",
            "repeated key": text + "iref_ua 20\n",
            "unparsable value": text.replace("iref_ua                 20", "iref_ua 2x0"),
            "three words": text.replace("iref_ua                 20", "iref_ua 20 uA"),
            "switch not 0 or 1": text.replace("noise                   0", "noise 0.5"),
            "seed not whole": text.replace("noise_seed              1", "noise_seed 1.5"),
            "infinite value": text.replace("iref_ua                 20", "iref_ua inf"),
        }
        for name, garbled in cases.items():
            with self.subTest(name), self.assertRaises(model.ModelError):
                model.parse_params(garbled)
        with self.assertRaises(model.ModelError):
            model.read_params(os.path.join(model.ROOT, "tests", "cases", "no_such.params"))

    def test_writer_refuses_incomplete_values(self):
        values = ideal()
        del values["b1_late"]
        with self.assertRaises(model.ModelError):
            model.format_params(values, "test")
        with self.assertRaises(model.ModelError):
            model.format_params(dict(ideal(), noise=2), "test")


class ModelRuns(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.vvp = model.build(os.path.join(cls.folder.name, "lescad_model.vvp"))

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def params(self, **changes):
        return model.write_params(dict(ideal(), **changes), os.path.join(self.folder.name, "test.params"), "test")

    def convert(self, code_in, params):
        print(f"model: code {code_in}", flush=True)
        return int(model.run(self.vvp, params, 2, offset_ua=measure.input_current_ua(code_in))[-1])

    def test_ideal_file_reads_mid_code_inputs_exactly(self):
        for code_in in (0, 1, 23, 300, 511, 512, 700, 1000, 1022, 1023):
            self.assertEqual(self.convert(code_in, model.IDEAL), code_in)

    def test_input_offset_moves_the_code_by_its_sign(self):
        lsb_na = 1e3 * measure.LSB_UA
        self.assertEqual(self.convert(600, self.params(input_offset_na=-10 + lsb_na)), 601)
        self.assertEqual(self.convert(600, self.params(input_offset_na=-10 - lsb_na)), 599)

    def test_sensor_shunt_adds_its_current(self):
        # 0.2 V across 10 Mohm is 20 nA, one LSB more than the ideal file's 10 nA, which it removes
        self.assertEqual(self.convert(600, self.params(input_drop_v=0.2)), 601)

    def test_copy_error_moves_the_code(self):
        # an N copy that gives 0.2 % of Iref too much shifts the first residue by 40 nA, two LSB
        code = self.convert(600, self.params(copy_n_error_10ua_pct=0.1, copy_n_error_20ua_pct=0.1))
        self.assertIn(code, (601, 602, 603))

    def test_model_refuses_a_garbled_file(self):
        path = os.path.join(self.folder.name, "garbled.params")
        with open(path, "w") as handle:
            handle.write(model.format_params(ideal(), "test").replace("b1_late", "b1_later"))
        with self.assertRaises(model.ModelError):
            model.run(self.vvp, path, 1, offset_ua=5.0)


if __name__ == "__main__":
    unittest.main()
