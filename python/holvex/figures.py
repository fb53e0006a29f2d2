"""Datasheet plots from the run folders of a signoff run of the column."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from holvex import design, fit, ngspice

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
NOISE_TERMS = {"fe_ota_af": "front-end OTA", "fe_switches_af": "front-end switches",
               "int1_af": "integrator 1", "int1_load_af": "integrator 1's devices\n(not in the total)",
               "bias_af": "bias", "clock_af": "clock", "bench_af": "bench", "cm_imbalance_af": "CM imbalance"}
FULL_SCALE_FF = 1e15 * design.FULL_SCALE
WORD_RATE_HZ = 4000
WORD_FULL_SCALE = 2 ** 21
SPECTRUM_WORDS = 1024  # model_sndr's record, after its first eight words
SPECTRUM_SKIP = 8


def figures_of(path):
    if not path.is_file():
        sys.exit(f"figures: no {path}")
    return ngspice.read_figures(path.read_text())


def read_densities(run, corner):
    figures = figures_of(run / "spec" / "column_read" / corner / "command.log")
    try:
        return [figures[f"density_{index}"] for index in range(len(design.READ_CAPACITANCES))]
    except KeyError as missing:
        sys.exit(f"figures: column_read at {corner} printed no {missing}")


def front_end_sweep(run, corner):
    log = (run / "spec" / "fe_transfer" / corner / "run.log")
    if not log.is_file():
        sys.exit(f"figures: no {log}")
    lines = [line for line in log.read_text().splitlines() if re.match(r"(pixel|vout)_\d+ =", line)]
    figures = ngspice.read_figures("\n".join(lines))
    points = sorted(int(name.split("_")[1]) for name in figures if name.startswith("pixel_"))
    if len(points) < 3:
        sys.exit(f"figures: fe_transfer at {corner} holds {len(points)} pixel values")
    pixels = np.array([figures[f"pixel_{k}"] for k in points])
    outputs = np.array([figures[f"vout_{k}"] for k in points])
    return pixels, outputs


def noise_terms(run, corner):
    figures = figures_of(run / "spec" / "fe_noise" / f"{corner}_temp_125" / "command.log")
    missing = [name for name in (*NOISE_TERMS, "noise_af") if name not in figures]
    if missing:
        sys.exit(f"figures: fe_noise at {corner} printed no {', '.join(missing)}")
    return figures


def model_words(run, corner):
    path = run / "spec" / "model_sndr" / corner / "model" / "words.txt"
    if not path.is_file():
        sys.exit(f"figures: no {path}")
    words = np.array([int(line) for line in path.read_text().split()], dtype=float)
    if words.size < SPECTRUM_SKIP + SPECTRUM_WORDS:
        sys.exit(f"figures: {path} holds {words.size} words")
    return words[SPECTRUM_SKIP:SPECTRUM_SKIP + SPECTRUM_WORDS]


def plot_spectrum(run, out, pyplot):
    figure, axes = pyplot.subplots(figsize=(8, 3.2), dpi=100)
    frequencies = np.fft.rfftfreq(SPECTRUM_WORDS, 1 / WORD_RATE_HZ)
    for corner in CORNERS:
        words = model_words(run, corner) / WORD_FULL_SCALE
        amplitude = np.abs(np.fft.rfft(words - words.mean())) * 2 / SPECTRUM_WORDS
        level = 20 * np.log10(np.maximum(amplitude / amplitude.max(), 1e-12))
        axes.plot(frequencies[1:], level[1:], color=COLOURS[corner], linewidth=0.8, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dB against the sine")
    axes.set_ylim(-120, 5)
    axes.set_title("model: -6 dBFS capacitance sine at 246 Hz, 1024 words at 4 kS/s, no window")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "sndr_spectrum.png")


def plot_transfer(run, out, pyplot):
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    pixels_ff = 1e15 * np.array(design.READ_CAPACITANCES)
    for corner in CORNERS:
        densities = np.array(read_densities(run, corner))
        line = np.interp(pixels_ff, pixels_ff[[0, -1]], densities[[0, -1]])
        span = densities[-1] - densities[0]
        left.plot(pixels_ff, densities, "o-", color=COLOURS[corner], label=corner)
        right.plot(pixels_ff, 100 * (densities - line) / span, "o-", color=COLOURS[corner],
                   label=f"read, {corner}")
        sweep_pixels, sweep_outputs = front_end_sweep(run, corner)
        slope, intercept = np.polyfit(sweep_pixels, sweep_outputs, 1)
        residual = sweep_outputs - (slope * sweep_pixels + intercept)
        right.plot(1e15 * sweep_pixels, 100 * residual / (slope * design.FULL_SCALE), "--",
                   color=COLOURS[corner], label=f"front end, {corner}")
    left.set_xlabel("pixel (fF)")
    left.set_ylabel("bitstream density")
    left.set_title("column read, 255-cycle window")
    left.legend(fontsize=8)
    left.grid(alpha=0.3)
    right.set_xlabel("pixel (fF)")
    right.set_ylabel("error (% of full scale)")
    right.set_title("read: end-point fit, front end: best fit")
    right.legend(fontsize=7, ncol=2)
    right.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "transfer.png")


def plot_noise(run, out, pyplot):
    figure, axes = pyplot.subplots(figsize=(8, 3.6), dpi=100)
    width = 0.8 / len(CORNERS)
    labels = [*NOISE_TERMS.values(), "total"]
    for offset, corner in enumerate(CORNERS):
        figures = noise_terms(run, corner)
        values = [figures[name] for name in NOISE_TERMS] + [figures["noise_af"]]
        axes.bar(np.arange(len(values)) + (offset - 1) * width, values, width, color=COLOURS[corner],
                 label=f"{corner}, 125 C")
    axes.axhline(12, color="black", linewidth=0.8, linestyle=":", label="limit, 12 aF")
    axes.set_xticks(np.arange(len(labels)), labels, rotation=25, fontsize=7)
    axes.set_ylabel("aF rms in 2 kHz")
    axes.set_title("input-referred noise estimate by source")
    axes.legend(fontsize=8)
    axes.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "noise_terms.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a signoff run folder of the column, such as build/signoff/column")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    plot_transfer(arguments.run, arguments.out, pyplot)
    plot_noise(arguments.run, arguments.out, pyplot)
    plot_spectrum(arguments.run, arguments.out, pyplot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
