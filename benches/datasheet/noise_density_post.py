#!/usr/bin/env python3
"""Noise density figures"""
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from gotempsense import measure  # noqa: E402

BAND = (10.0, 10e3)
FIT_SPAN = (1.0, 10e3)
FIT_TOLERANCE = 0.1
TOTAL_TOLERANCE = 0.02


def read_spectrum(path):
    """Frequency (Hz) and output noise density (V/sqrt(Hz)) of a noise1 wrdata file."""
    table = measure.read_table(path, ["frequency", "onoise_spectrum"])
    frequency, density = table["frequency"], table["onoise_spectrum"]
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError(f"{path}: frequencies not increasing")
    if frequency[0] <= 0 or np.any(density <= 0):
        raise measure.MeasureError(f"{path}: frequency or density not positive")
    return frequency, density


def density_at(frequency, density, at):
    """Density at one frequency, interpolated on log axes."""
    if not frequency[0] <= at <= frequency[-1]:
        raise measure.MeasureError(f"noise: {at:g} Hz outside the sweep")
    return float(10 ** np.interp(math.log10(at), np.log10(frequency), np.log10(density)))


def band_rms(frequency, density, low, high):
    """Noise integrated from low to high, each step taken as a power law between its points."""
    if not frequency[0] <= low < high <= frequency[-1]:
        raise measure.MeasureError(f"noise: band {low:g} to {high:g} Hz outside the sweep")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    power = np.array([density_at(frequency, density, point) for point in points]) ** 2
    total = 0.0
    for f0, f1, s0, s1 in zip(points[:-1], points[1:], power[:-1], power[1:]):
        exponent = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(exponent + 1.0) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (exponent + 1.0) * ((f1 / f0) ** (exponent + 1.0) - 1.0)
    return math.sqrt(total)


def flicker_fit(frequency, density, low=FIT_SPAN[0], high=FIT_SPAN[1]):
    """White density (V/sqrt(Hz)) and 1/f corner (Hz) from a fit of A/f + B to the power.

    Each point weighs by its own power, so the fit holds the white floor as well as the
    flicker rise. Fails when the fit misses a point by more than FIT_TOLERANCE.
    """
    span = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(span) < 4:
        raise measure.MeasureError(f"noise: fewer than four points from {low:g} to {high:g} Hz")
    power = density[span] ** 2
    rows = np.column_stack((1.0 / frequency[span], np.ones(power.size))) / power[:, None]
    flicker, white = np.linalg.lstsq(rows, np.ones(power.size), rcond=None)[0]
    if flicker <= 0 or white <= 0:
        raise measure.MeasureError("noise: the fit gives no flicker rise over a white floor")
    miss = np.max(np.abs((flicker / frequency[span] + white) / power - 1.0))
    if miss > FIT_TOLERANCE:
        raise measure.MeasureError(f"noise: A/f + B misses the spectrum by {miss * 100:.1f} %")
    return math.sqrt(white), flicker / white


def figures(run):
    frequency, density = read_spectrum(run / "noise_density.dat")
    white, corner = flicker_fit(frequency, density)
    band = band_rms(frequency, density, *BAND)

    # the spectrum's integral must agree with ngspice's own total over the band
    total = measure.read_noise_total(run / "noise_band.txt")
    if abs(band / total - 1.0) > TOTAL_TOLERANCE:
        raise measure.MeasureError(f"noise: the spectrum integrates to {band * 1e6:.4g} uV, "
                                   f"ngspice gives {total * 1e6:.4g} uV over the band")
    return {
        "density_10hz": density_at(frequency, density, 10.0) * 1e6,
        "density_1khz": density_at(frequency, density, 1e3) * 1e6,
        "white_density": white * 1e6,
        "flicker_corner": corner,
        "band_noise_uv": band * 1e6,
        "ngspice_band_uv": total * 1e6,
    }


if __name__ == "__main__":
    measure.report("noise_density", figures)
