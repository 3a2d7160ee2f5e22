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


def test_supply_sensitivity_of_known_change():
    # 1.62 V reads 0.5 % low and 1.98 V 1 % high: 1.5 % over 0.36 V everywhere
    vout = 3.0e-3 * (TEMPS + measure.KELVIN)
    figures = measure.supply_figures(TEMPS, vout, vout * 0.995, vout * 1.01)
    for name in ("cold", "room", "hot"):
        assert figures[f"supply_sensitivity_{name}"] == pytest.approx(1.5 / 0.36, rel=1e-9)
    assert figures["supply_error"] == pytest.approx(0.015 * 398.15, rel=1e-9)


def test_supply_sensitivity_sign_follows_the_supply():
    vout = 3.0e-3 * (TEMPS + measure.KELVIN)
    falling = measure.supply_figures(TEMPS, vout, vout + 1.0e-3, vout - 1.0e-3)
    assert falling["supply_sensitivity_room"] == pytest.approx(-100 * 2.0e-3 / 0.36 / (3.0e-3 * 300.15))
    assert falling["supply_error"] == pytest.approx(2.0 / 3.0)


def test_supply_sensitivity_is_relative_to_the_corner_supply():
    vout = 3.0e-3 * (TEMPS + measure.KELVIN)
    single = measure.supply_figures(TEMPS, vout, vout - 0.5e-3, vout + 0.5e-3)
    double = measure.supply_figures(TEMPS, 2 * vout, vout - 0.5e-3, vout + 0.5e-3)
    assert double["supply_sensitivity_hot"] == pytest.approx(single["supply_sensitivity_hot"] / 2)
    assert double["supply_error"] == pytest.approx(single["supply_error"])


def test_supply_error_picks_largest_in_both_orders():
    # +1 mV at -40 C and -2 mV at 125 C, then the other way round
    vout = 3.0e-3 * (TEMPS + measure.KELVIN)
    change = np.interp(TEMPS, [-40, 125], [1.0e-3, -2.0e-3])
    first = measure.supply_figures(TEMPS, vout, vout, vout + change)
    assert first["supply_error"] == pytest.approx(2.0 / 3.0)
    assert first["supply_sensitivity_cold"] > 0 > first["supply_sensitivity_hot"]
    change = np.interp(TEMPS, [-40, 125], [-2.0e-3, 1.0e-3])
    second = measure.supply_figures(TEMPS, vout, vout, vout + change)
    assert second["supply_error"] == pytest.approx(2.0 / 3.0)
    assert second["supply_sensitivity_cold"] < 0 < second["supply_sensitivity_hot"]


def test_supply_sweep_that_misses_an_end_fails():
    vout = 3.0e-3 * (TEMPS + measure.KELVIN)
    with pytest.raises(measure.MeasureError):
        measure.supply_figures(TEMPS[:-2], vout[:-2], vout[:-2], vout[:-2])
    with pytest.raises(measure.MeasureError):
        measure.supply_figures(TEMPS, vout, vout[:-1], vout)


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


def test_figures_read_back():
    path = CASES / "garbled_post.log"
    with pytest.raises(measure.MeasureError):
        measure.read_figures(path)
    figures = measure.read_figures(CASES / "short_post.log")
    assert figures == {"slope": 2.9993, "linearity": 0.2747, "error_cold": 0.2827}


def test_figures_missing_from_a_run_fail():
    with pytest.raises(measure.MeasureError):
        measure.pick_figures(CASES / "short_post.log", ["error_cold", "error_hot"])
    with pytest.raises(measure.MeasureError):
        measure.pick_figures(CASES / "failed_post.log", ["error_cold"])


@pytest.mark.parametrize("text", ["", "slope = 3\nslope = 3\n", "slope = nan\n", "slope 3\n",
                                  "slope = 3 mV/K\n"])
def test_bad_figure_files_fail(tmp_path, text):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_figures(path)


# mismatch

def write_samples(folder, values, corner="tt"):
    # one post.log a sample, as signoff lays out a bench's runs
    for index, (cold, hot, offset) in enumerate(values, start=1):
        run = folder / f"{corner}_sample_{index}"
        run.mkdir(parents=True)
        run.joinpath("post.log").write_text(
            f"slope = 3.0\nerror_cold = {cold!r}\nerror_hot = {hot!r}\noffset = {offset!r}\n")


def test_spread_of_known_samples():
    spread = measure.spread([1.0, 2.0, 3.0, 4.0])
    sigma = math.sqrt(5.0 / 3.0)
    assert spread["mean"] == pytest.approx(2.5)
    assert spread["sigma"] == pytest.approx(sigma)
    assert spread["low"] == pytest.approx(2.5 - 3 * sigma)
    assert spread["high"] == pytest.approx(2.5 + 3 * sigma)
    assert measure.spread([2.0, 4.0, 6.0, 8.0])["sigma"] == pytest.approx(2 * sigma)
    assert measure.spread([-1.0, -2.0, -3.0, -4.0])["high"] == pytest.approx(-2.5 + 3 * sigma)


def test_spread_needs_two_samples():
    with pytest.raises(measure.MeasureError):
        measure.spread([1.0])


def test_samples_read_in_order(tmp_path):
    write_samples(tmp_path, [(0.1, 0.5, 0.2), (-0.3, 0.7, -0.4), (0.2, 0.4, 0.3)])
    samples = measure.read_samples(tmp_path, "tt", 3, ["error_cold", "offset"])
    assert list(samples["error_cold"]) == [0.1, -0.3, 0.2]
    assert list(samples["offset"]) == [0.2, -0.4, 0.3]


def test_missing_short_or_garbled_sample_fails(tmp_path):
    write_samples(tmp_path, [(0.1, 0.5, 0.2), (-0.3, 0.7, -0.4), (0.2, 0.4, 0.3)])
    with pytest.raises(measure.MeasureError, match="sample_4"):
        measure.read_samples(tmp_path, "tt", 4, ["error_cold"])
    (tmp_path / "tt_sample_2/post.log").write_text((CASES / "short_post.log").read_text())
    with pytest.raises(measure.MeasureError, match="sample_2"):
        measure.read_samples(tmp_path, "tt", 3, ["error_cold", "offset"])
    (tmp_path / "tt_sample_2/post.log").write_text((CASES / "garbled_post.log").read_text())
    with pytest.raises(measure.MeasureError, match="sample_2"):
        measure.read_samples(tmp_path, "tt", 3, ["error_cold"])


# crossings

def write_run(folder, bench, run, text):
    path = folder / "spec" / bench / run
    path.mkdir(parents=True)
    path.joinpath("post.log").write_text(text)


def test_crossing_line_orders_temperatures(tmp_path):
    for temp, margin in [("125", 61.5), ("-40", 66.25), ("27", 64.0)]:
        write_run(tmp_path, "loop", f"sf_low_temp_{temp}", f"phase_margin = {margin}\ncrossover = 1e5\n")
    write_run(tmp_path, "loop", "sf_low_passives_high_temp_27", "phase_margin = 10\ncrossover = 1e5\n")
    line = measure.crossing_line(tmp_path, "sf_low", "loop")
    assert line.index("-40 C: phase_margin 66.25") < line.index("27 C: phase_margin 64 ") < line.index(
        "125 C: phase_margin 61.5")
    assert "phase_margin 10 " not in line


def test_crossing_line_of_a_failed_run_fails(tmp_path):
    write_run(tmp_path, "transfer", "ss_low", (CASES / "failed_post.log").read_text())
    with pytest.raises(measure.MeasureError):
        measure.crossing_line(tmp_path, "ss_low", "transfer")
    with pytest.raises(measure.MeasureError):
        measure.crossing_line(tmp_path, "ff_low", "transfer")


def test_crossing_line_orders_ripple_frequencies(tmp_path):
    for frequency, shift in [("2000000.0", -0.15), ("100000.0", 0.05)]:
        write_run(tmp_path, "ripple", f"sf_low_ripple_frequency_{frequency}", f"shift = {shift}\nripple = 1.5\n")
    line = measure.crossing_line(tmp_path, "sf_low", "ripple")
    assert line.index("ripple_frequency 100000: shift 0.05") < line.index("ripple_frequency 2e+06: shift -0.15")


def test_crossings_table_runs_supply_benches_at_skewed_crossings(tmp_path, capsys):
    for crossing in ["tt_high", "sf_high"]:
        write_run(tmp_path / crossing / "transfer", "transfer", crossing,
                  "slope = 3.01\nlinearity = 0.3\nptat_error = 0.4\nsupply_error = 0.8\n")
    assert measure.crossings_table(tmp_path, ["tt_high"], ["transfer"], ["psrr"]) == 0
    assert measure.crossings_table(tmp_path, ["sf_high"], ["transfer"], ["psrr"]) == 1
    assert "sf_high" in capsys.readouterr().out.split("failed")[0].splitlines()[-1]


def test_crossings_table_reports_failure(tmp_path, capsys):
    write_run(tmp_path / "tt_high" / "transfer", "transfer", "tt_high",
              "slope = 3.01\nlinearity = 0.3\nptat_error = 0.4\nsupply_error = 0.8\n")
    assert measure.crossings_table(tmp_path, ["tt_high"], ["transfer"], []) == 0
    assert "slope 3.01" in capsys.readouterr().out
    assert measure.crossings_table(tmp_path, ["tt_high"], ["transfer", "loop"], []) == 1
    assert "failed" in capsys.readouterr().out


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


def test_noise_shares_by_element_kind():
    totals = measure.read_noise_totals(CASES / "noise_totals_devices.txt", keep_kind=True)
    total = totals.pop("onoise_total")
    assert totals["r.xdut.xcore.xr1_2"] == pytest.approx(2e-5)
    assert totals["renable"] == pytest.approx(1e-6)
    shares = measure.noise_shares(totals, total, {
        "resistors": r"r\.xdut\.", "pnp": r"q\.", "mirrors": r"m\.xdut\.x(core|out)\.xmp"})
    assert shares["resistors"] == pytest.approx(10.94, rel=1e-6)
    assert shares["pnp"] == pytest.approx(29.0, rel=1e-6)
    assert shares["mirrors"] == pytest.approx(7.25, rel=1e-6)


def test_noise_total_alone():
    assert measure.read_noise_total(CASES / "noise_totals_devices.txt") == pytest.approx(1e-4)
    with pytest.raises(measure.MeasureError):
        measure.read_noise_total(CASES / "noise_totals_garbled.txt")
    with pytest.raises(measure.MeasureError):
        measure.read_noise_total(CASES / "short_post.log")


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


@pytest.mark.xfail(strict=True, reason="listed miss: settle_time takes a slow drift that stays within tolerance "
                                       "of the last 2 us as settled (found by the interface characterisation)")
def test_settle_time_rejects_a_record_still_drifting():
    time = np.linspace(0.0, 100e-6, 1001)
    value = 0.9 + 10.0 * time
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 0.0, 100e-6, 0.3e-3)
