"""Seeded noise sequence for the loop model, from OTA1's .noise and kT/C.

ngspice's devices are silent in a transient, so the model replays the noise
that a .noise run and kT/C give. Every figure printed here is such an
estimate, not a measurement of a clocked circuit.
"""

import sys

import numpy as np

SAMPLE_RATE = 150e3
OSR = 512
BOLTZMANN = 1.380649e-23
CS1 = 1.5e-12
BETA = 0.85            # Ci1 / (Ci1 + Cs1 + Cp) in phase 2
FLICKER_FROM = 1.0     # Hz; the specification counts flicker from 1 Hz


def read_noise(path):
    """Frequency, input-referred and output noise densities from wrdata."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 3 or table.shape[0] < 10:
        raise ValueError(f"{path}: expected rows of frequency, inoise, onoise")
    if not np.all(np.isfinite(table)) or np.any(table[:, 1:] <= 0):
        raise ValueError(f"{path}: a density is not a positive number")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: frequencies do not rise")
    return table[:, 0], table[:, 1] ** 2, table[:, 2] / table[:, 1]


def density_at(frequencies, densities, at):
    """Power density by log-log interpolation, held below the first point."""
    return np.exp(np.interp(np.log(at), np.log(frequencies), np.log(densities)))


def folded_variance(frequencies, densities, gains):
    """OTA noise above fs/2 that phase 2's closed loop passes to the sample.

    With about 90 degrees of open-loop phase there, |T|^2 = (b A)^2 / (1 + (b A)^2).
    """
    above = frequencies >= SAMPLE_RATE / 2
    loop = (BETA * gains[above]) ** 2
    passed = densities[above] * loop / (1 + loop)
    return np.trapezoid(passed, frequencies[above])


def in_band(frequencies, densities):
    grid = np.linspace(FLICKER_FROM, SAMPLE_RATE / (2 * OSR), 2000)
    return np.trapezoid(density_at(frequencies, densities, grid), grid)


def in_band_chopped(frequencies, densities):
    """The sequence's share in the band once the chopper's alternate signs
    have moved each frequency f below fs/2 to fs/2 - f."""
    top = SAMPLE_RATE / 2
    grid = np.linspace(top - SAMPLE_RATE / (2 * OSR), top - FLICKER_FROM, 2000)
    return np.trapezoid(density_at(frequencies, densities, grid), grid)


def sequence(count, seed, frequencies, densities, white_variance):
    """Gaussian samples whose one-sided density follows the OTA's below fs/2,
    nothing below 1 Hz, plus white noise of the given variance."""
    generator = np.random.default_rng(seed)
    bins = np.fft.rfftfreq(count, 1 / SAMPLE_RATE)
    shape = np.zeros(len(bins))
    inside = bins >= FLICKER_FROM
    shape[inside] = np.sqrt(density_at(frequencies, densities, bins[inside]) * SAMPLE_RATE / 2)
    coloured = np.fft.irfft(np.fft.rfft(generator.standard_normal(count)) * shape, count)
    white = generator.standard_normal(count) * np.sqrt(white_variance)
    return coloured, white


def write_sequence(path, ota1, ktc, vdd):
    """Two columns in fractions of full scale, OTA1's noise and kT/C.

    The model chops only the first, so the two must stay apart."""
    np.savetxt(path, np.column_stack((ota1, ktc)) / vdd, fmt="%.6e")


def main(arguments):
    if len(arguments) != 6:
        print("usage: noise_sequence.py NOISE_TABLE VDD TEMP_C COUNT SEED OUTPUT", file=sys.stderr)
        return 2
    path, vdd, temperature, count, seed, output = arguments
    vdd = float(vdd)
    kelvin = float(temperature) + 273.15
    count = int(count)
    seed = int(seed)

    frequencies, densities, gains = read_noise(path)
    ktc = 4 * BOLTZMANN * kelvin / CS1
    folded = folded_variance(frequencies, densities, gains)
    coloured, folded_white = sequence(count, seed, frequencies, densities, folded)
    ktc_white = np.random.default_rng(seed + 1).standard_normal(count) * np.sqrt(ktc)
    write_sequence(output, coloured + folded_white, ktc_white, vdd)

    # kT/C and the folded white part are the same in both modes
    plain = in_band(frequencies, densities)
    chopped = in_band_chopped(frequencies, densities)
    for suffix, band in (("", plain), ("_chop", chopped)):
        ota_band = band + folded / OSR
        print(f"noise_ota1{suffix}_uv = {1e6 * np.sqrt(ota_band):.4g}")
        print(f"noise_ota1_flicker_band{suffix}_uv = {1e6 * np.sqrt(band):.4g}")
        print(f"noise_total{suffix}_uv = {1e6 * np.sqrt(ktc / OSR + ota_band):.4g}")
    print(f"noise_ktc_uv = {1e6 * np.sqrt(ktc / OSR):.4g}")
    print(f"noise_ota1_folded_uv = {1e6 * np.sqrt(folded / OSR):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
