#!/usr/bin/env python3
"""Model records"""
import argparse
import json
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from gotempsense.measure import MeasureError, read_table  # noqa: E402
from model import equations  # noqa: E402
from model.equations import ModelError  # noqa: E402

AVERAGING_TIMES = np.geomspace(1e-6, 1.0, 13)
TRANSISTOR_LIMIT = 1.01e-3
TERMS = ("offset", "pnp", "mirrors", "resistors")
WIDTH = 6.4
DPI = 100


def read_record(path, samples):
    """The model bench's record, with the spread of at least the given number of samples."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing; run make model-records")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: {error}") from None
    needed = ["temp_c", "frequency", "density", "sample_temp_c", "spread_mean", "spread_sigma", "term_sigma",
              "vout_model", "samples", "block_seeds", "amplifier_seeds"]
    missing = [name for name in needed if name not in record]
    if missing:
        raise ModelError(f"{path}: no {' '.join(missing)}")
    if record["samples"] < samples:
        raise ModelError(f"{path}: {record['samples']} samples, {samples} wanted")
    return record


def spread_rows(record):
    # mean, sigma and the 3 sigma band of the corrected error at each sample temperature
    rows = []
    for index, temp_c in enumerate(record["sample_temp_c"]):
        mean = record["spread_mean"][index]
        sigma = record["spread_sigma"][index]
        terms = [record["term_sigma"][term][index] for term in TERMS]
        rows.append((temp_c, mean, sigma, mean - 3 * sigma, mean + 3 * sigma, *terms))
    return rows


def resolution_rows(record, slope, spectrum):
    """Resolution from the model's density, and from the whole circuit's up to TRANSISTOR_LIMIT.

    The model's density holds below the loop's crossover only, so short averaging times take
    the whole circuit's .noise as well; its spectrum starts at 1 Hz, too high for long times.
    """
    frequency = np.array(record["frequency"])
    density = np.array(record["density"]) / slope
    rows = []
    for time in AVERAGING_TIMES:
        transistors = None
        if time <= TRANSISTOR_LIMIT:
            transistors = equations.averaged_rms(spectrum[0], spectrum[1] / slope, time)
        rows.append((time, equations.averaged_rms(frequency, density, time), transistors))
    return rows


def read_spectrum(path):
    try:
        table = read_table(path, ["frequency", "onoise_spectrum"])
    except MeasureError as error:
        raise ModelError(str(error)) from None
    return table["frequency"], table["onoise_spectrum"]


def markdown(record, slope, spectrum):
    blocks, amplifier = record["block_seeds"], record["amplifier_seeds"]
    lines = [f"Model records: model bench at tt, core and amplifier extracted, output schematic, "
             f"{record['samples']} mismatch samples of the blocks (core and output seeds {blocks[0]} to {blocks[1]}, "
             f"amplifier seeds {amplifier[0]} to {amplifier[1]}). The mirrors term holds the degeneration "
             f"units too; the resistors term is R1 and R_out.", "",
             "| T (C) | mean (K) | sigma (K) | mean - 3 sigma (K) | mean + 3 sigma (K) | "
             + " | ".join(f"sigma {term} (K)" for term in TERMS) + " |",
             "|" + "---|" * (5 + len(TERMS))]
    for row in spread_rows(record):
        lines.append("| " + " | ".join(f"{value:.0f}" if index == 0 else f"{value:+.3f}" if index in (1, 3, 4)
                                       else f"{value:.3f}" for index, value in enumerate(row)) + " |")
    lines += ["", f"Resolution: two-sample deviation of a reading averaged over the time, at the model's "
                  f"slope {slope * 1e3:.4f} mV/K; the second column from the whole circuit's .noise "
                  f"(1 Hz to 10 MHz), up to 1 ms.", "",
              "| averaging time | model, rms (mK) | whole circuit, rms (mK) |", "|---|---|---|"]
    for time, rms, transistors in resolution_rows(record, slope, spectrum):
        whole = "" if transistors is None else f"{transistors * 1e3:.2f}"
        lines.append(f"| {time:.3g} s | {rms * 1e3:.2f} | {whole} |")
    return "\n".join(lines) + "\n"


def plots(record, slope, folder, spectrum):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    # resolution against averaging time
    rows = resolution_rows(record, slope, spectrum)
    fig, axis = pyplot.subplots(figsize=(WIDTH, 4.0), dpi=DPI)
    axis.loglog([row[0] for row in rows], [row[1] * 1e3 for row in rows], "o-", color="tab:blue", label="model")
    whole = [row for row in rows if row[2] is not None]
    axis.loglog([row[0] for row in whole], [row[2] * 1e3 for row in whole], "s--", color="tab:red",
                label="whole circuit .noise, extracted")
    axis.legend(fontsize=8)
    axis.set_xlabel("averaging time (s)")
    axis.set_ylabel("resolution, rms (mK)")
    axis.grid(True, which="both", alpha=0.3)
    axis.set_title("Resolution against averaging time (tt, 27 C)", fontsize=10)
    fig.tight_layout()
    fig.savefig(folder / "resolution.png")
    pyplot.close(fig)

    # predicted spread against temperature
    temps = np.array(record["sample_temp_c"])
    mean = np.array(record["spread_mean"])
    sigma = np.array(record["spread_sigma"])
    fig, axis = pyplot.subplots(figsize=(WIDTH, 4.0), dpi=DPI)
    axis.fill_between(temps, mean - 3 * sigma, mean + 3 * sigma, color="tab:blue", alpha=0.25,
                      label="mean +- 3 sigma")
    axis.plot(temps, mean, color="tab:blue", label="mean")
    for term, style in zip(TERMS, [":", "--", "-.", (0, (1, 3))]):
        axis.plot(temps, 3 * np.array(record["term_sigma"][term]), linestyle=style, color="grey",
                  label=f"3 sigma, {term}")
    axis.axhline(3.0, color="tab:red", linewidth=0.8)
    axis.axhline(-3.0, color="tab:red", linewidth=0.8)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("error after 27 C correction (K)")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(True, alpha=0.3)
    axis.set_title(f"Predicted spread (model, tt, {record['samples']} block mismatch samples)", fontsize=10)
    fig.tight_layout()
    fig.savefig(folder / "model_spread.png")
    pyplot.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="model.json of the records run")
    parser.add_argument("--samples", type=int, default=300)
    parser.add_argument("--spectrum", required=True,
                        help="noise_density.dat of the whole circuit (make curves)")
    parser.add_argument("--out", default=str(ROOT / "build/datasheet/model"))
    parser.add_argument("--images", default=str(ROOT / "doc/img"))
    arguments = parser.parse_args()
    try:
        record = read_record(arguments.record, arguments.samples)
        spectrum = read_spectrum(arguments.spectrum)
        slope = equations.least_squares_slope(record["temp_c"], record["vout_model"])
        text = markdown(record, slope, spectrum)
    except ModelError as error:
        sys.exit(f"model_records: {error}")
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "records.md").write_text(text)
    print(text)
    print(f"model_records: wrote {out / 'records.md'}")
    images = pathlib.Path(arguments.images)
    images.mkdir(parents=True, exist_ok=True)
    plots(record, slope, images, spectrum)
    print(f"model_records: wrote resolution.png and model_spread.png in {images}")


if __name__ == "__main__":
    main()
