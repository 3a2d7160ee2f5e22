"""Bench measurement tests"""
import math
import pathlib

import numpy as np
import pytest

from gotempsense import measure

CASES = pathlib.Path(__file__).parent / "cases"
TEMPS = np.arange(-40.0, 126.0, 5.0)


def synthetic_vout(slope, bow_kelvin, temps=TEMPS):
    # a parabola that peaks at mid-range with a known deviation from its own best line
    kelvin = temps + measure.KELVIN
    middle = (kelvin.min() + kelvin.max()) / 2
    half = (kelvin.max() - kelvin.min()) / 2
    bow = bow_kelvin * slope * (1 - ((kelvin - middle) / half) ** 2)
    return slope * kelvin + bow


# transfer

def test_slope_and_zero_error_of_ideal_line():
    figures = measure.transfer_figures(TEMPS, 3.00e-3 * (TEMPS + measure.KELVIN))
    assert figures["slope"] == pytest.approx(3.00, abs=1e-9)
    assert figures["linearity"] == pytest.approx(0.0, abs=1e-9)
    assert figures["ptat_error"] == pytest.approx(0.0, abs=1e-9)
    assert figures["error_cold"] == pytest.approx(0.0, abs=1e-9)
    assert figures["error_hot"] == pytest.approx(0.0, abs=1e-9)


def test_slope_catches_factor_of_two():
    figures = measure.transfer_figures(TEMPS, 6.00e-3 * (TEMPS + measure.KELVIN))
    assert figures["slope"] == pytest.approx(6.00, abs=1e-9)
    assert figures["ptat_error"] == pytest.approx(100.0, abs=1e-6)


def test_negative_slope_fails():
    with pytest.raises(measure.MeasureError):
        measure.transfer_figures(TEMPS, 1.5 - 3.00e-3 * (TEMPS + measure.KELVIN))


def test_linearity_of_known_bow():
    # a parabola's deviation from its least-squares line is 2/3 of its height at the middle
    # for a dense sweep, and exactly computable here
    vout = synthetic_vout(3.0e-3, 0.6)
    kelvin = TEMPS + measure.KELVIN
    line = np.polyval(np.polyfit(kelvin, vout, 1), kelvin)
    expected = np.max(np.abs(vout - line)) / np.polyfit(kelvin, vout, 1)[0]
    figures = measure.transfer_figures(TEMPS, vout)
    assert figures["linearity"] == pytest.approx(expected, rel=1e-9)
    assert 0.3 < figures["linearity"] < 0.45


def test_bow_sign_does_not_change_linearity():
    up = measure.transfer_figures(TEMPS, synthetic_vout(3.0e-3, 0.6))["linearity"]
    down = measure.transfer_figures(TEMPS, synthetic_vout(3.0e-3, -0.6))["linearity"]
    assert up == pytest.approx(down, rel=0.02)


def test_ptat_error_picks_worst_in_both_orders():
    kelvin = TEMPS + measure.KELVIN
    # +2 % at the cold end and -1 % at the hot end, then the other way round
    tilt = np.interp(TEMPS, [-40, 125], [0.02, -0.01])
    first = measure.transfer_figures(TEMPS, 3.0e-3 * kelvin * (1 + tilt))["ptat_error"]
    assert first == pytest.approx(2.0, abs=1e-6)
    tilt_reversed = np.interp(TEMPS, [-40, 125], [-0.01, 0.02])
    second = measure.transfer_figures(TEMPS, 3.0e-3 * kelvin * (1 + tilt_reversed))["ptat_error"]
    assert second == pytest.approx(2.0, abs=1e-6)


def test_gain_error_vanishes_after_correction():
    kelvin = TEMPS + measure.KELVIN
    figures = measure.transfer_figures(TEMPS, 1.05 * 3.0e-3 * kelvin)
    assert figures["ptat_error"] == pytest.approx(5.0, abs=1e-6)
    assert figures["error_cold"] == pytest.approx(0.0, abs=1e-6)
    assert figures["error_hot"] == pytest.approx(0.0, abs=1e-6)


def test_offset_error_after_correction_has_known_sign():
    # an offset voltage added to a PTAT output reads warm when cold and cold when hot
    kelvin = TEMPS + measure.KELVIN
    figures = measure.transfer_figures(TEMPS, 3.0e-3 * kelvin + 3.0e-3)
    expected_hot = (3.0e-3 * 398.15 + 3.0e-3) * 300.15 / (3.0e-3 * 300.15 + 3.0e-3) - 398.15
    expected_cold = (3.0e-3 * 233.15 + 3.0e-3) * 300.15 / (3.0e-3 * 300.15 + 3.0e-3) - 233.15
    assert figures["error_hot"] == pytest.approx(expected_hot, abs=1e-9)
    assert figures["error_cold"] == pytest.approx(expected_cold, abs=1e-9)
    assert figures["error_hot"] < 0 < figures["error_cold"]


def test_sweep_must_reach_both_ends():
    with pytest.raises(measure.MeasureError):
        measure.transfer_figures(TEMPS[2:], 3e-3 * (TEMPS[2:] + measure.KELVIN))
    with pytest.raises(measure.MeasureError):
        measure.transfer_figures(TEMPS[:-2], 3e-3 * (TEMPS[:-2] + measure.KELVIN))


def test_offset_reads_va_minus_vb_in_both_signs():
    va = np.full(TEMPS.size, 0.700)
    assert measure.offset_mv(TEMPS, va, va - 1.0e-3) == pytest.approx(1.0, abs=1e-9)
    assert measure.offset_mv(TEMPS, va, va + 1.0e-3) == pytest.approx(-1.0, abs=1e-9)


def test_least_margin_picks_smallest_in_both_orders():
    vds = np.array([0.30, 0.12, 0.40])
    vdsat = np.array([0.10, 0.10, 0.10])
    assert measure.least_margin(vds, vdsat) == pytest.approx(0.02)
    assert measure.least_margin(vds[::-1], vdsat[::-1]) == pytest.approx(0.02)
    assert measure.least_margin(-vds, -vdsat) == pytest.approx(0.02)


# files

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.dat", ["v(vout)"])


def test_garbled_number_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "garbled_transfer.dat", ["temp-sweep", "v(vout)"])


def test_short_row_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "short_row_transfer.dat", ["temp-sweep", "v(vout)"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "two.dat"
    path.write_text(" temp-sweep v(vout)\n-40 0.7\n125 1.19\n27 0.9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["temp-sweep", "va"])


def test_complex_table_pairs_columns(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" frequency v(a) v(a)\n 1 2 3\n 10 4 5\n")
    table = measure.read_complex_table(path, ["v(a)"])
    assert table["v(a)"][1] == 4 + 5j
    path.write_text(" frequency v(a) v(b)\n 1 2 3\n 10 4 5\n")
    with pytest.raises(measure.MeasureError):
        measure.read_complex_table(path, ["v(a)"])


# start-up

def settling_record(final=0.9, step=-0.2, tau=2e-6, start=10e-6, stop=80e-6):
    time = np.linspace(0, stop, 80001)
    value = np.where(time < start, final + step, final + step * np.exp(-(time - start) / tau))
    return time, value


def test_settle_time_of_known_exponential():
    time, value = settling_record()
    settle, final = measure.settle_time(time, value, 10e-6, 80e-6, 0.3e-3)
    assert final == pytest.approx(0.9, abs=1e-9)
    assert settle == pytest.approx(2e-6 * math.log(0.2 / 0.3e-3), rel=1e-3)


def test_settle_time_scales_with_time_constant():
    short = measure.settle_time(*settling_record(tau=1e-6), 10e-6, 80e-6, 0.3e-3)[0]
    long = measure.settle_time(*settling_record(tau=2e-6), 10e-6, 80e-6, 0.3e-3)[0]
    assert long == pytest.approx(2 * short, rel=1e-3)


def test_settle_time_of_rising_and_falling_steps_agree():
    up = measure.settle_time(*settling_record(step=-0.2), 10e-6, 80e-6, 0.3e-3)[0]
    down = measure.settle_time(*settling_record(step=0.2), 10e-6, 80e-6, 0.3e-3)[0]
    assert up == pytest.approx(down, rel=1e-6)


def test_unsettled_record_fails():
    time, value = settling_record(tau=40e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 10e-6, 80e-6, 0.3e-3)


def test_dead_circuit_is_not_running():
    # a loop that never starts sits at 0 V: settled, but not a running output
    assert not measure.is_running(0.0, 27.0)
    assert measure.is_running(3.0e-3 * 300.15, 27.0)
    assert not measure.is_running(3.0e-3 * 300.15 * 1.05, 27.0)


def test_overshoot_of_second_order_step():
    damping = 0.5
    natural = 2 * math.pi * 300e3
    time = np.linspace(0, 60e-6, 60001)
    after = np.clip(time - 10e-6, 0, None)
    damped = natural * math.sqrt(1 - damping ** 2)
    response = 1 - np.exp(-damping * natural * after) * (
        np.cos(damped * after) + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * after))
    value = 1.0 + 0.004 * np.where(time < 10e-6, 0, response)
    expected = 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
    assert measure.overshoot_percent(time, value, 10e-6, 60e-6) == pytest.approx(expected, rel=0.01)

    # a falling step reads the same
    falling = 1.0 - (value - 1.0)
    assert measure.overshoot_percent(time, falling, 10e-6, 60e-6) == pytest.approx(expected, rel=0.01)


# loop

def two_pole_loop(frequency, gain=1000.0, first=1e3, second=1e6):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def test_margins_of_known_two_pole_loop():
    frequency = np.logspace(0, 8, 1601)
    loop = two_pole_loop(frequency)
    crossover, margin, gain_margin = measure.loop_margins(frequency, loop)

    # closed form: |T| = 1 at the crossover of the two-pole loop
    omega = 2 * math.pi * crossover
    exact = abs(1000 / ((1 + 1j * omega / (2 * math.pi * 1e3)) * (1 + 1j * omega / (2 * math.pi * 1e6))))
    assert exact == pytest.approx(1.0, rel=1e-3)
    expected_margin = 180 - math.degrees(math.atan(crossover / 1e3) + math.atan(crossover / 1e6))
    assert margin == pytest.approx(expected_margin, abs=0.1)
    assert 50 < margin < 60
    assert gain_margin == math.inf


def test_third_pole_gives_gain_margin():
    frequency = np.logspace(0, 9, 1801)
    loop = two_pole_loop(frequency) / (1 + 2j * math.pi * frequency / (2 * math.pi * 5e6))
    crossover, margin, gain_margin = measure.loop_margins(frequency, loop)
    assert 0 < gain_margin < 40
    assert margin < 55


def test_positive_feedback_fails():
    frequency = np.logspace(0, 8, 801)
    with pytest.raises(measure.MeasureError):
        measure.loop_margins(frequency, -two_pole_loop(frequency))


def test_double_injection_recovers_loop_with_finite_impedances():
    # amplifier side: -A v through Zo; load side: ZL; true loop gain A ZL / (ZL + Zo)
    frequency = np.logspace(0, 8, 401)
    amplifier = two_pole_loop(frequency, gain=2000.0)
    output = 1e3 * (1 + 2j * math.pi * frequency / (2 * math.pi * 1e5))
    load = 5e3 / (1 + 2j * math.pi * frequency * 5e3 * 2e-12)
    voltage_ratio = amplifier + output / load
    current_ratio = (1 + amplifier) * load / output
    expected = amplifier * load / (load + output)
    recovered = measure.double_injection(voltage_ratio, current_ratio)
    assert np.allclose(recovered, expected, rtol=1e-9)

    # either ratio alone is wrong here
    assert not np.allclose(voltage_ratio, expected, rtol=0.05)


def test_pole_frequency_of_single_pole():
    frequency = np.logspace(0, 8, 801)
    response = 0.3 / (1 + 1j * frequency / 1.5e6)
    assert measure.pole_frequency(frequency, response) == pytest.approx(1.5e6, rel=1e-3)
    assert measure.pole_frequency(frequency, response * -2) == pytest.approx(1.5e6, rel=1e-3)


# noise

def test_noise_totals_sum_generators_by_device():
    totals = measure.read_noise_totals(CASES / "noise_totals_small.txt")
    assert totals["onoise_total"] == pytest.approx(5e-5)
    assert totals["xdut.xcore.xmp1"] == pytest.approx(3e-5)
    assert totals["xdut.xcore.xq1"] == pytest.approx(4e-5)
    assert totals["xdut.xcore.xr1a"] == pytest.approx(5e-6)
    shares = measure.noise_shares(totals, totals["onoise_total"], {
        "mirror": r"xdut\.xcore\.xmp", "pnp": r"xdut\.xcore\.xq"})
    assert shares["mirror"] == pytest.approx(36.0)
    assert shares["pnp"] == pytest.approx(64.0)


def test_noise_group_with_no_device_fails():
    totals = measure.read_noise_totals(CASES / "noise_totals_small.txt")
    with pytest.raises(measure.MeasureError):
        measure.noise_shares(totals, totals["onoise_total"], {"pair": r"xdut\.xamp\.xm1"})


def test_garbled_noise_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_noise_totals(CASES / "noise_totals_garbled.txt")


def test_noise_in_kelvin():
    assert measure.noise_kelvin(240e-6, 3.0) == pytest.approx(0.08)
    assert measure.noise_kelvin(240e-6, 6.0) == pytest.approx(0.04)
    with pytest.raises(measure.MeasureError):
        measure.noise_kelvin(240e-6, -3.0)
