#!/usr/bin/env python3
"""Mismatch summary"""
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from gotempsense import measure  # noqa: E402

FIGURES = {"error_cold": "K", "error_hot": "K", "offset": "mV",
           "error_cold_low_supply": "K", "error_hot_low_supply": "K",
           "error_cold_high_supply": "K", "error_hot_high_supply": "K"}
WINDOWS = [30, 300]


def summary(folder, corner, count, windows=WINDOWS):
    """Lines of the table: mean, sigma and mean -+ 3 sigma of each figure over samples 1 to N."""
    samples = measure.read_samples(folder, corner, count, list(FIGURES))
    lines = [f"{'figure':<24}{'samples':>12}{'mean':>10}{'sigma':>10}{'mean - 3 sigma':>16}{'mean + 3 sigma':>16}  unit"]
    for window in sorted({min(window, count) for window in windows}):
        for name, unit in FIGURES.items():
            spread = measure.spread(samples[name][:window])
            lines.append(f"{name:<24}{f'1 to {window}':>12}{spread['mean']:>+10.3f}{spread['sigma']:>10.3f}"
                         f"{spread['low']:>+16.3f}{spread['high']:>+16.3f}  {unit}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the bench's runs, as spec/transfer under signoff's --out folder")
    parser.add_argument("--samples", type=int, required=True, help="samples the run was asked for")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    # read every sample, then print the table
    print(f"mismatch: reading {args.samples} samples at {args.corner} in {args.folder}", flush=True)
    try:
        lines = summary(args.folder, args.corner, args.samples)
    except measure.MeasureError as error:
        sys.exit(f"mismatch: {error}")
    if args.samples < max(WINDOWS):
        print(f"mismatch: only {args.samples} samples, so the windows stop at {args.samples}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
