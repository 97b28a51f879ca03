"""SNDR and third harmonic of a bitstream in the signal band, and the output spectrum for plots."""

import sys

import numpy as np
from scipy.signal import windows

SAMPLE_RATE = 150e3
OSR = 512

# A 4-term Blackman-Harris window keeps the tone's leakage 92 dB down outside
# its main lobe of +-4 bins, so the tone takes bins k-4 to k+4 and DC bins 0
# to 4 are left out. The noise is every other bin up to N / (2 OSR).
TONE_HALF_WIDTH = 4
DC_BINS = 5


def read_bits(path):
    """Bits as +-1 from a file of one 0 or 1 a line."""
    with open(path) as handle:
        lines = handle.read().split()
    if not lines:
        raise ValueError(f"{path}: no bits")
    bits = np.empty(len(lines))
    for index, text in enumerate(lines):
        if text not in ("0", "1"):
            raise ValueError(f"{path}: line {index + 1} is not a bit: {text!r}")
        bits[index] = 1.0 if text == "1" else -1.0
    return bits


def power_spectrum(samples):
    """One-sided power of each bin, scaled so that a full-scale sine reads 0.5."""
    count = len(samples)
    window = windows.blackmanharris(count, sym=False)
    spectrum = np.fft.rfft(samples * window)
    return np.abs(spectrum) ** 2 * 2.0 / (np.sum(window) ** 2), window


def sndr(samples, tone_bin, osr=OSR):
    """SNDR in dB, the tone's power and the in-band noise power."""
    count = len(samples)
    if count & (count - 1):
        raise ValueError(f"{count} samples: the record must be a power of two")
    band_bins = count // (2 * osr)
    if not DC_BINS + TONE_HALF_WIDTH <= tone_bin <= band_bins - TONE_HALF_WIDTH:
        raise ValueError(f"tone bin {tone_bin} is not inside the band of {band_bins} bins")

    power, window = power_spectrum(samples)
    # The window spreads white noise over its equivalent noise bandwidth.
    noise_bandwidth = count * np.sum(window ** 2) / np.sum(window) ** 2

    tone = slice(tone_bin - TONE_HALF_WIDTH, tone_bin + TONE_HALF_WIDTH + 1)
    signal = np.sum(power[tone]) / noise_bandwidth
    band = np.zeros(len(power), dtype=bool)
    band[DC_BINS:band_bins + 1] = True
    band[tone] = False
    noise = np.sum(power[band]) / noise_bandwidth
    if not noise > 0:
        raise ValueError("no noise in the band")
    return 10 * np.log10(signal / noise), signal, noise


def harmonic(samples, tone_bin, order=3, osr=OSR):
    """A harmonic against the tone in dBc, and the noise floor under it.

    The harmonic takes the same +-4 bins as the tone, so the noise in those
    bins is read with it. The floor is that share of noise, from the mean of
    the band's other bins, and a harmonic near its floor is not resolved."""
    count = len(samples)
    band_bins = count // (2 * osr)
    centre = order * tone_bin
    if order < 2 or centre + TONE_HALF_WIDTH > band_bins:
        raise ValueError(f"harmonic {order} of bin {tone_bin} is not inside the band of {band_bins} bins")
    sndr(samples, tone_bin, osr)

    power, _ = power_spectrum(samples)
    tone = slice(tone_bin - TONE_HALF_WIDTH, tone_bin + TONE_HALF_WIDTH + 1)
    window = slice(centre - TONE_HALF_WIDTH, centre + TONE_HALF_WIDTH + 1)
    rest = np.zeros(len(power), dtype=bool)
    rest[DC_BINS:band_bins + 1] = True
    rest[tone] = False
    rest[window] = False
    signal = np.sum(power[tone])
    floor = np.mean(power[rest]) * (2 * TONE_HALF_WIDTH + 1)
    return 10 * np.log10(np.sum(power[window]) / signal), 10 * np.log10(floor / signal)


def main(arguments):
    if len(arguments) != 2:
        print("usage: spectrum.py BITS_FILE TONE_BIN", file=sys.stderr)
        return 2
    bits = read_bits(arguments[0])
    tone_bin = int(arguments[1])
    value, signal, noise = sndr(bits, tone_bin)
    hd3, floor = harmonic(bits, tone_bin)
    print(f"sndr_db = {value:.3f}")
    print(f"signal_dbfs = {10 * np.log10(signal / 0.5):.3f}")
    print(f"noise_dbfs = {10 * np.log10(noise / 0.5):.3f}")
    print(f"hd3_dbc = {hd3:.2f}")
    print(f"hd3_floor_dbc = {floor:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
