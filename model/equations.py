"""Sensor equations"""
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from gotempsense import measure  # noqa: E402
from gotempsense.measure import CORRECTION_KELVIN, KELVIN, SLOPE_TARGET  # noqa: E402

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
EMITTER_RATIO = 8


class ModelError(Exception):
    """A model input that cannot be used."""


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c, dtype=float) + KELVIN) / CHARGE


def ideal_delta_vbe(temp_c, ratio=EMITTER_RATIO, emission=1.0):
    """Delta VBE of two junctions at equal currents and a 1:ratio area."""
    return emission * thermal_voltage(temp_c) * math.log(ratio)


def output_voltage(delta_vbe, offset, r1, r_out, mirror_ratio):
    """VOUT = m (R_out / R1) (delta VBE - offset)."""
    return mirror_ratio * (r_out / r1) * (delta_vbe - offset)


def solve_current(r1, delta_vbe_at, offset, low, high, count=80):
    """Current I2 with I2 R1 = delta VBE(I2) - offset, by bisection between low and high."""
    def residual(current):
        return current * r1 - (delta_vbe_at(current) - offset)

    low_residual, high_residual = residual(low), residual(high)
    if not (np.isfinite(low_residual) and np.isfinite(high_residual)) or low_residual * high_residual > 0:
        raise ModelError(f"no PTAT current between {low:.3e} and {high:.3e} A")
    for _ in range(count):
        middle = 0.5 * (low + high)
        middle_residual = residual(middle)
        if not np.isfinite(middle_residual):
            raise ModelError(f"delta VBE is not finite at {middle:.3e} A")
        if middle_residual * low_residual > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def corrected_error(temp_c, vout):
    """Error in K after the 27 C gain correction, read as the transfer bench reads it."""
    temp_c = np.asarray(temp_c, dtype=float)
    if not np.all(np.diff(temp_c) > 0) or not temp_c[0] <= 27.0 <= temp_c[-1]:
        raise ModelError("temperatures must rise through 27 C")
    try:
        return measure.corrected_error(temp_c, vout)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


def least_squares_slope(temp_c, vout):
    slope, _ = np.polyfit(np.asarray(temp_c, dtype=float), np.asarray(vout, dtype=float), 1)
    return slope


def offset_error(temp_c, offset, delta_vbe_per_kelvin):
    """Corrected error in K from a constant offset on an ideal delta VBE."""
    kelvin = np.asarray(temp_c, dtype=float) + KELVIN
    reading = CORRECTION_KELVIN * (delta_vbe_per_kelvin * kelvin - offset) / (
        delta_vbe_per_kelvin * CORRECTION_KELVIN - offset)
    return reading - kelvin


def agreement(vout_model, vout_transistors):
    """Largest difference between model and transistors, in K at 3.00 mV/K."""
    difference = np.asarray(vout_model, dtype=float) - np.asarray(vout_transistors, dtype=float)
    if difference.size == 0 or not np.all(np.isfinite(difference)):
        raise ModelError("no finite VOUT to compare")
    return float(np.max(np.abs(difference))) / SLOPE_TARGET


def three_sigma_bound(mean, sigma):
    """The larger magnitude of mean - 3 sigma and mean + 3 sigma."""
    return float(max(abs(mean - 3 * sigma), abs(mean + 3 * sigma)))


def band_power(frequency, density, low, high):
    """Integral of a one-sided density (V/sqrt(Hz)) squared from low to high, log-log interpolated."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency[0] > low or frequency[-1] < high:
        raise ModelError(f"spectrum {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not span {low} to {high} Hz")
    grid = np.geomspace(low, high, 2000)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    return float(np.trapezoid(power, grid))


def averaged_rms(frequency, density, averaging_time):
    """Two-sample deviation of a reading averaged over averaging_time, from a one-sided density.

    The two-sample form converges for flicker noise, where the plain rms of one average
    grows without bound as the observation lengthens.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    grid = np.geomspace(frequency[0], frequency[-1], 20000)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    x = np.pi * grid * averaging_time
    weight = 2.0 * np.sin(x) ** 4 / x ** 2
    return math.sqrt(float(np.trapezoid(power * weight, grid)))


def flicker_fit(frequency, density, low, high):
    """White density and 1/f corner of S(f) = A / f + B, fitted from low to high."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    band = (frequency >= low) & (frequency <= high)
    if band.sum() < 4:
        raise ModelError(f"fewer than four noise points from {low} to {high} Hz")

    # weight each point by its own power, so the fit holds in relative terms
    basis = np.column_stack([1.0 / frequency[band], np.ones(band.sum())]) / power[band, None]
    (flicker, white), *_ = np.linalg.lstsq(basis, np.ones(band.sum()), rcond=None)
    if white <= 0 or flicker < 0:
        raise ModelError("noise spectrum does not fit A / f + B with both terms positive")
    return math.sqrt(white), flicker / white
