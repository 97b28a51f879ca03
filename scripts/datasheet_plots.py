"""Datasheet curves: the model's output spectrum and SNDR against input level."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import spectrum  # noqa: E402


def plot_spectrum(bits_path, tone_bin, title, output):
    bits = spectrum.read_bits(bits_path)
    value, _, _ = spectrum.sndr(bits, tone_bin)
    power, window = spectrum.power_spectrum(bits)
    noise_bandwidth = len(bits) * np.sum(window ** 2) / np.sum(window) ** 2
    frequencies = np.fft.rfftfreq(len(bits), 1 / spectrum.SAMPLE_RATE)
    # dBFS of a tone; noise reads per bin, over the window's noise bandwidth
    level = 10 * np.log10(np.maximum(power / noise_bandwidth, 1e-30) / 0.5)

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(frequencies[1:], level[1:], linewidth=0.5, color="tab:blue")
    band = spectrum.SAMPLE_RATE / (2 * spectrum.OSR)
    axes.axvline(band, color="tab:red", linewidth=0.8, linestyle="--")
    axes.text(band * 1.1, -20, "146.5 Hz", color="tab:red", fontsize=8)
    axes.set_xlim(1, spectrum.SAMPLE_RATE / 2)
    axes.set_ylim(-180, 0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS per bin")
    axes.set_title(f"{title}, SNDR {value:.1f} dB in band", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


def plot_levels(table_path, title, output):
    levels = []
    values = []
    with open(table_path) as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            levels.append(float(row["level_dbfs"]))
            values.append(float(row["sndr_db"]))
    if len(levels) < 2:
        raise ValueError(f"{table_path}: fewer than two levels")

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(levels, values, marker="o", markersize=3, color="tab:blue")
    axes.axhline(80, color="tab:red", linewidth=0.8, linestyle="--")
    axes.text(levels[0], 81.5, "80 dB at -6 dBFS", color="tab:red", fontsize=8)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main(arguments):
    if len(arguments) == 5 and arguments[0] == "spectrum":
        plot_spectrum(arguments[1], int(arguments[2]), arguments[3], arguments[4])
    elif len(arguments) == 4 and arguments[0] == "levels":
        plot_levels(arguments[1], arguments[2], arguments[3])
    else:
        print("usage: datasheet_plots.py spectrum BITS TONE_BIN TITLE PNG\n"
              "       datasheet_plots.py levels TABLE_CSV TITLE PNG", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
