"""Tests of the spectrum and noise-sequence scripts."""

import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import noise_sequence  # noqa: E402
import spectrum  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
COUNT = 2 ** 17


def tone(bin_number, amplitude=0.5):
    n = np.arange(COUNT)
    return amplitude * np.sin(2 * np.pi * bin_number * n / COUNT + 0.3)


def expected_sndr(amplitude, sigma, osr):
    """A white noise of variance sigma^2 puts sigma^2 / osr into the band."""
    return 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 / osr))


class Sndr(unittest.TestCase):
    # A wide band (osr 8, 8192 bins) keeps the noise reading within 0.1 dB.
    def test_sine_with_known_noise(self):
        sigma = 1e-3
        noise = np.random.default_rng(7).standard_normal(COUNT) * sigma
        value, _, _ = spectrum.sndr(tone(1001) + noise, 1001, osr=8)
        self.assertAlmostEqual(value, expected_sndr(0.5, sigma, 8), delta=0.5)

    def test_louder_noise_reads_lower(self):
        noise = np.random.default_rng(7).standard_normal(COUNT) * 2e-3
        value, _, _ = spectrum.sndr(tone(1001) + noise, 1001, osr=8)
        self.assertAlmostEqual(value, expected_sndr(0.5, 2e-3, 8), delta=0.5)

    def test_tone_off_a_bin(self):
        sigma = 1e-3
        noise = np.random.default_rng(11).standard_normal(COUNT) * sigma
        value, signal, _ = spectrum.sndr(tone(1001.37) + noise, 1001, osr=8)
        self.assertAlmostEqual(value, expected_sndr(0.5, sigma, 8), delta=0.5)
        self.assertAlmostEqual(10 * np.log10(signal / 0.125), 0.0, delta=0.1)

    def test_wrong_tone_bin_reads_the_tone_as_noise(self):
        noise = np.random.default_rng(7).standard_normal(COUNT) * 1e-3
        value, _, _ = spectrum.sndr(tone(1001) + noise, 2001, osr=8)
        self.assertLess(value, 0)

    def test_ideal_loop_bits_in_the_modulator_band(self):
        # second-order loop of the architecture, its bitstream at -6 dBFS
        y1 = y2 = 0.0
        v = -1.0
        bits = np.empty(COUNT)
        u = tone(29)
        for n in range(COUNT):
            y2 += 0.15 * y1 - 0.045 * v
            y1 += 0.15 * (u[n] - v)
            v = 1.0 if y2 >= 0 else -1.0
            bits[n] = v
        value, signal, _ = spectrum.sndr(bits, 29)
        self.assertAlmostEqual(10 * np.log10(signal / 0.5), -6.02, delta=0.05)
        self.assertGreater(value, 105)

    def test_tone_outside_the_band_fails(self):
        with self.assertRaises(ValueError):
            spectrum.sndr(tone(500), 500)

    def test_record_not_a_power_of_two_fails(self):
        with self.assertRaises(ValueError):
            spectrum.sndr(tone(29)[:100000], 29)


def with_third(level_dbc, phase=1.1):
    n = np.arange(COUNT)
    third = 0.5 * 10 ** (level_dbc / 20) * np.sin(2 * np.pi * 87 * n / COUNT + phase)
    return tone(29) + third


class Harmonic(unittest.TestCase):
    # Within 0.2 dB when the harmonic stands 30 dB above the noise in its bins
    def test_known_third_harmonic(self):
        noise = np.random.default_rng(5).standard_normal(COUNT) * 1e-6
        value, floor = spectrum.harmonic(with_third(-95.0) + noise, 29)
        self.assertAlmostEqual(value, -95.0, delta=0.2)
        self.assertLess(floor, value - 30)

    def test_louder_harmonic_reads_higher(self):
        quiet, _ = spectrum.harmonic(with_third(-100.0), 29)
        loud, _ = spectrum.harmonic(with_third(-94.0, phase=0.2), 29)
        self.assertAlmostEqual(loud - quiet, 6.0, delta=0.2)

    def test_second_harmonic_is_not_read_as_third(self):
        n = np.arange(COUNT)
        second = 0.5e-4 * np.sin(2 * np.pi * 58 * n / COUNT)
        value, _ = spectrum.harmonic(tone(29) + second, 29)
        self.assertLess(value, -130)

    def test_noise_alone_reads_its_floor(self):
        # nine windowed bins scatter by about 3 dB, so sixteen records are averaged
        readings = []
        floors = []
        for seed in range(16):
            noise = np.random.default_rng(seed).standard_normal(COUNT) * 1e-4
            value, floor = spectrum.harmonic(tone(29) + noise, 29)
            readings.append(10 ** (value / 10))
            floors.append(10 ** (floor / 10))
        self.assertAlmostEqual(10 * np.log10(np.mean(readings) / np.mean(floors)), 0.0, delta=1.0)

    def test_harmonic_outside_the_band_fails(self):
        with self.assertRaises(ValueError):
            spectrum.harmonic(tone(45), 45)

    def test_garbled_bits_fail_before_any_figure(self):
        with self.assertRaises(ValueError):
            spectrum.main([os.path.join(CASES, "bits_garbled.txt"), "29"])


class Bits(unittest.TestCase):
    def test_reads_bits_as_signs(self):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            handle.write("1\n0\n1\n")
        try:
            self.assertEqual(list(spectrum.read_bits(handle.name)), [1.0, -1.0, 1.0])
        finally:
            os.unlink(handle.name)

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            spectrum.read_bits(os.path.join(CASES, "no_such_bits.txt"))

    def test_garbled_bits_fail(self):
        with self.assertRaises(ValueError):
            spectrum.read_bits(os.path.join(CASES, "bits_garbled.txt"))

    def test_empty_bits_fail(self):
        with self.assertRaises(ValueError):
            spectrum.read_bits(os.path.join(CASES, "empty.txt"))


class NoiseSequence(unittest.TestCase):
    def test_flat_density_gives_its_variance(self):
        frequencies = np.logspace(0, 8, 81)
        density = np.full(81, 1e-14)
        coloured, white = noise_sequence.sequence(COUNT, 3, frequencies, density, 4e-10)
        self.assertAlmostEqual(np.var(coloured) / (1e-14 * 75e3), 1.0, delta=0.03)
        self.assertAlmostEqual(np.var(white) / 4e-10, 1.0, delta=0.03)

    def test_flicker_is_in_the_band(self):
        frequencies = np.logspace(0, 8, 81)
        density = 1e-12 / frequencies
        estimate = noise_sequence.in_band(frequencies, density)
        self.assertAlmostEqual(estimate / (1e-12 * np.log(146.484375)), 1.0, delta=0.01)

    def test_chopping_moves_flicker_out_of_the_band(self):
        frequencies = np.logspace(0, 8, 81)
        density = 1e-12 / frequencies
        top = 75e3
        expected = 1e-12 * np.log((top - 1.0) / (top - 146.484375))
        estimate = noise_sequence.in_band_chopped(frequencies, density)
        self.assertAlmostEqual(estimate / expected, 1.0, delta=0.01)

    def test_chopped_sequence_matches_its_estimate(self):
        # the model multiplies OTA1's sequence by +-1 each period
        frequencies = np.logspace(0, 8, 81)
        density = 1e-12 / frequencies + 1e-16
        coloured, _ = noise_sequence.sequence(COUNT, 4, frequencies, density, 0.0)
        signs = np.where(np.arange(COUNT) % 2 == 0, 1.0, -1.0)
        for sequence, estimate in ((coloured, noise_sequence.in_band(frequencies, density)),
                                   (coloured * signs, noise_sequence.in_band_chopped(frequencies, density))):
            power = np.abs(np.fft.rfft(sequence)) ** 2 * 2 / COUNT ** 2
            band = np.sum(power[1:COUNT // (2 * 512) + 1])
            self.assertAlmostEqual(band / estimate, 1.0, delta=0.25)

    def test_sequence_file_has_two_columns(self):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            pass
        try:
            noise_sequence.write_sequence(handle.name, np.array([1.2e-6, -2.4e-6]), np.array([0.0, 1.2e-6]), 1.2)
            table = np.loadtxt(handle.name)
            np.testing.assert_allclose(table, [[1e-6, 0.0], [-2e-6, 1e-6]])
        finally:
            os.unlink(handle.name)

    def test_garbled_table_fails(self):
        with self.assertRaises(ValueError):
            noise_sequence.read_noise(os.path.join(CASES, "noise_negative.txt"))


if __name__ == "__main__":
    unittest.main()
