"""Tests of the converter measurements"""

import math
import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from lescad import measure  # noqa: E402


class CodeError(unittest.TestCase):

    def test_known_errors(self):
        self.assertEqual(measure.code_error(512, 511), 1)
        self.assertEqual(measure.code_error(509, 511), 2)
        self.assertEqual(measure.code_error(1000, 1000), 0)

    def test_sign_does_not_matter(self):
        self.assertEqual(measure.code_error(300, 304), measure.code_error(304, 300))

    def test_input_sits_half_an_lsb_up(self):
        self.assertAlmostEqual(measure.input_current_ua(0), 20.0 / 2048)
        self.assertAlmostEqual(measure.input_current_ua(511), 511.5 * 20.0 / 1024)
        # a factor of 2 in the full scale or a missing half LSB would show here
        self.assertAlmostEqual(measure.input_current_ua(1000), 19.541015625)

    def test_worst_in_both_orders(self):
        small_first = [(300, 301), (700, 704), (23, 23)]
        large_first = list(reversed(small_first))
        for pairs in (small_first, large_first):
            error, (code_out, code_in) = measure.worst_code_error(pairs)
            self.assertEqual(error, 4)
            self.assertEqual((code_out, code_in), (700, 704))

    def test_garbled_codes_fail(self):
        for bad in (-1, 1024, 3.5, "12", None, True):
            with self.assertRaises(measure.MeasurementError):
                measure.code_error(bad, 10)
        with self.assertRaises(measure.MeasurementError):
            measure.worst_code_error([])

    def test_bits_to_code(self):
        self.assertEqual(measure.bits_to_code([1, 0, 0, 0, 0, 0, 0, 0, 0, 1]), 513)
        self.assertEqual(measure.bits_to_code([0, 1, 1, 1, 1, 1, 1, 1, 1, 1]), 511)
        with self.assertRaises(measure.MeasurementError):
            measure.bits_to_code([1, 0, 1])
        with self.assertRaises(measure.MeasurementError):
            measure.bits_to_code([1, 0, 0, 0, 0, 0, 0, 0, 0, 2])


class IdealCode(unittest.TestCase):

    def test_known_currents(self):
        self.assertEqual(measure.ideal_code(11.7), 599)
        self.assertEqual(measure.ideal_code(0.0), 0)
        # a factor of 2 in the LSB would read 299 or 1023 here
        self.assertEqual(measure.ideal_code(5.85), 299)
        self.assertEqual(measure.ideal_code(measure.input_current_ua(511)), 511)
        self.assertEqual(measure.ideal_code(measure.input_current_ua(512)), 512)

    def test_over_range_reads_full_scale(self):
        self.assertEqual(measure.ideal_code(20.0), 1023)
        self.assertEqual(measure.ideal_code(30.0), 1023)

    def test_garbled_currents_fail(self):
        for bad in (-0.01, math.nan, math.inf, "11.7", None, True):
            with self.assertRaises(measure.MeasurementError):
                measure.ideal_code(bad)


class Linearity(unittest.TestCase):

    def ideal(self):
        return np.arange(1, 1024, dtype=float)

    def test_ideal_is_flat(self):
        dnl, inl = measure.linearity(self.ideal())
        self.assertLess(np.max(np.abs(dnl)), 1e-12)
        self.assertLess(np.max(np.abs(inl)), 1e-12)

    def test_wide_code_shows_in_dnl(self):
        levels = self.ideal()
        levels[511:] += 0.5
        dnl, inl = measure.linearity(levels)
        self.assertEqual(int(np.argmax(dnl)), 510)
        self.assertAlmostEqual(dnl[510], 0.5, delta=0.01)
        self.assertAlmostEqual(np.max(inl) - np.min(inl), 0.5, delta=0.01)

    def test_bow_shows_in_inl(self):
        levels = self.ideal()
        x = np.linspace(0.0, 1.0, len(levels))
        levels += 2.0 * 4 * x * (1 - x)
        dnl, inl = measure.linearity(levels)
        self.assertAlmostEqual(np.max(inl), 2.0, delta=0.01)
        self.assertGreater(inl[511], 0)

    def test_garbled_levels_fail(self):
        with self.assertRaises(measure.MeasurementError):
            measure.linearity(self.ideal()[:-1])
        levels = self.ideal()
        levels[5] = np.nan
        with self.assertRaises(measure.MeasurementError):
            measure.linearity(levels)
        with self.assertRaises(measure.MeasurementError):
            measure.linearity(self.ideal()[::-1])


class RampTransitions(unittest.TestCase):

    LSB = 20.0 / 1024

    def ramp(self, quantizer, per_code=16):
        first, last = -0.5 * self.LSB, 1024.5 * self.LSB
        frames = per_code * 1025
        inputs = first + (last - first) * (np.arange(frames) + 0.5) / frames
        return quantizer(inputs), first, last

    def ideal(self, inputs):
        return np.clip(np.floor(inputs / self.LSB), 0, 1023).astype(int)

    def test_ideal_ramp_gives_ideal_transitions(self):
        codes, first, last = self.ramp(self.ideal)
        levels = measure.ramp_transitions(codes, first, last)
        # code k + 1 starts at (k + 1) LSB; a factor of 2 or an offset of a code would show
        self.assertLess(np.max(np.abs(levels / self.LSB - np.arange(1, 1024))), 0.1)
        dnl, inl = measure.linearity(levels)
        self.assertLess(np.max(np.abs(dnl)), 0.15)
        self.assertLess(np.max(np.abs(inl)), 0.1)

    def test_wide_code_has_positive_dnl(self):
        def quantizer(inputs):
            codes = self.ideal(inputs)
            # code 300 takes half of code 301's inputs
            codes[(inputs >= 301 * self.LSB) & (inputs < 301.5 * self.LSB)] = 300
            return codes
        codes, first, last = self.ramp(quantizer, per_code=32)
        dnl, _ = measure.linearity(measure.ramp_transitions(codes, first, last))
        self.assertAlmostEqual(dnl[299], 0.5, delta=0.1)
        self.assertAlmostEqual(dnl[300], -0.5, delta=0.1)

    def test_order_of_frames_does_not_matter(self):
        codes, first, last = self.ramp(self.ideal)
        forward = measure.ramp_transitions(codes, first, last)
        backward = measure.ramp_transitions(codes[::-1].copy(), first, last)
        self.assertTrue(np.allclose(forward, backward))

    def test_ramp_short_of_either_end_fails(self):
        codes, first, last = self.ramp(self.ideal)
        with self.assertRaises(measure.MeasurementError):
            measure.ramp_transitions(np.clip(codes, 1, 1023), first, last)
        with self.assertRaises(measure.MeasurementError):
            measure.ramp_transitions(np.clip(codes, 0, 1022), first, last)

    def test_garbled_ramps_fail(self):
        codes, first, last = self.ramp(self.ideal)
        with self.assertRaises(measure.MeasurementError):
            measure.ramp_transitions(codes[:100], first, last)
        with self.assertRaises(measure.MeasurementError):
            measure.ramp_transitions(codes.astype(float), first, last)
        with self.assertRaises(measure.MeasurementError):
            measure.ramp_transitions(codes, last, first)
        bad = codes.copy()
        bad[7] = 1024
        with self.assertRaises(measure.MeasurementError):
            measure.ramp_transitions(bad, first, last)


class Sndr(unittest.TestCase):

    def test_ideal_sine_reads_the_quantization_limit(self):
        # 6.02 N + 1.76 dB at full scale, less the 0.5 dB of back-off
        codes = measure.coherent_sine(199, 4096, -0.5)
        self.assertAlmostEqual(measure.sndr_db(codes), 6.02 * 10 + 1.76 - 0.5, delta=0.1)

    def test_ideal_sine_reads_61_46_db(self):
        # 6.02 x 10 + 1.76 - 0.5 dB for an ideal 10-bit sine at -0.5 dBFS
        codes = measure.coherent_sine(199, 4096, -0.5)
        self.assertAlmostEqual(measure.sndr_db(codes), 61.46, delta=0.3)

    def test_known_noise(self):
        rng = np.random.default_rng(7)
        n = np.arange(4096)
        sine = 100.0 * np.sin(2 * np.pi * 199 * n / 4096)
        noise = rng.normal(0.0, 1.0, len(n))
        expected = 10 * math.log10((100.0**2 / 2) / np.var(noise))
        self.assertAlmostEqual(measure.sndr_db(sine + noise), expected, delta=0.2)
        # twice the noise amplitude costs 6 dB
        self.assertAlmostEqual(measure.sndr_db(sine + 2 * noise), expected - 6.02, delta=0.2)

    def test_distortion_counts(self):
        n = np.arange(4096)
        sine = np.sin(2 * np.pi * 199 * n / 4096)
        third = 0.01 * np.sin(2 * np.pi * 3 * 199 * n / 4096)
        self.assertAlmostEqual(measure.sndr_db(sine + third), 40.0, delta=0.01)

    def test_smaller_tone_is_not_the_signal(self):
        n = np.arange(4096)
        big = np.sin(2 * np.pi * 199 * n / 4096)
        small = 0.1 * np.sin(2 * np.pi * 401 * n / 4096)
        self.assertAlmostEqual(measure.sndr_db(big + small), 20.0, delta=0.01)
        self.assertAlmostEqual(measure.sndr_db(small + big), 20.0, delta=0.01)

    def test_incoherent_record_is_refused(self):
        with self.assertRaises(measure.MeasurementError):
            measure.coherent_sine(198, 4096, -0.5)

    def test_garbled_records_fail(self):
        with self.assertRaises(measure.MeasurementError):
            measure.sndr_db([1.0, 2.0])
        with self.assertRaises(measure.MeasurementError):
            measure.sndr_db(np.full(64, np.nan))
        with self.assertRaises(measure.MeasurementError):
            measure.sndr_db(np.zeros(64))


if __name__ == "__main__":
    unittest.main()
