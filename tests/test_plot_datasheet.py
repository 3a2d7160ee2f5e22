"""Datasheet curve tests"""
import importlib.util
import math
import pathlib
import shutil
import subprocess
import sys

import gdstk
import numpy as np
import pytest

from gotempsense import measure
from gotempsense.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
US = 1e-6
TEMPS = np.arange(-40.0, 126.0, 5.0)


SPEC = importlib.util.spec_from_file_location("plot_datasheet", ROOT / "tools/plot_datasheet.py")
plot = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot)
noise_post = plot.NOISE_POST


# writers of runs as ngspice and signoff leave them

def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def write_complex(path, frequency, columns):
    names = list(columns)
    lines = [" ".join(["frequency"] + [name for name in names for _ in range(2)])]
    for index, value in enumerate(frequency):
        fields = [f"{value:.12e}"]
        for name in names:
            fields += [f"{columns[name][index].real:.12e}", f"{columns[name][index].imag:.12e}"]
        lines.append(" ".join(fields))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def write_post(run, figures):
    run.mkdir(parents=True, exist_ok=True)
    (run / "post.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))


def signoff_files(run, conditions="tt, 1.8 V, 27 C"):
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "curves_extracted_cells.spice", run / "cells.spice")
    (run / "run.sp").write_text(f"* run at {conditions}\n.temp 27\n")


def known_corrected(slope, offset, temp_c):
    # VOUT = slope T + offset, scaled to read 300.15 K at 27 C
    kelvin = np.asarray(temp_c) + 273.15
    return (slope * kelvin + offset) * 300.15 / (slope * 300.15 + offset) - kelvin


def write_transfer(run, slope=3.0e-3, offset=0.0, conditions="tt, 1.8 V, 27 C"):
    signoff_files(run, conditions)
    vout = slope * (TEMPS + 273.15) + offset
    write_table(run / "transfer.dat", {"temp-sweep": TEMPS, "v(vout)": vout, "va": vout, "vb": vout, "vg": vout})
    cold, hot = known_corrected(slope, offset, [-40.0, 125.0])
    write_post(run, {"slope": slope * 1e3, "error_cold": cold, "error_hot": hot})


def write_samples(folder, offsets, slope=3.0e-3):
    for index, offset in enumerate(offsets, start=1):
        write_transfer(folder / f"tt_sample_{index}", slope, offset)


def two_pole_loop(frequency, gain, first, second):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def write_loop(run, gain=1000.0, first=1e3, second=1e6, conditions="ff, 1.98 V, -40 C, res low, cap low"):
    # equal voltage and current ratios of 2 T + 1 make double injection give T exactly
    signoff_files(run, conditions)
    frequency = np.logspace(0, 8, 321)
    loop = two_pole_loop(frequency, gain, first, second)
    ratio = 2 * loop + 1
    write_complex(run / "loop_voltage.dat", frequency, {"v(vg)": np.ones_like(loop), "v(vgamp)": -ratio})
    core = 0.25 / (1 + 1j * frequency / 2e6)
    write_complex(run / "loop_current.dat", frequency,
                  {"into_amplifier": ratio / (1 + ratio), "v(vg)": np.ones_like(loop),
                   "v(va)": 0.1 * core, "v(vb)": 1.1 * core})
    crossover, margin, _ = measure.loop_margins(frequency, loop)
    write_post(run, {"phase_margin": margin, "crossover": crossover})


def write_startup(run, tau, final=0.9, conditions="tt, 1.8 V, 27 C", restart_tau=None):
    # first ramp from 0 s, and a restart whose ramp starts at 421 us, with its own time constant
    signoff_files(run, conditions)
    restart_tau = restart_tau or tau
    time = np.linspace(0, 731 * US, 7311)
    vout = np.where(time < 10 * US, final * time / (10 * US), final - 0.2 * np.exp(-(time - 10 * US) / tau))
    vout = np.where(time < 421 * US, vout, np.where(time < 431 * US, final * (time - 421 * US) / (10 * US),
                                                    final - 0.2 * np.exp(-(time - 431 * US) / restart_tau)))
    write_table(run / "startup.dat", {"time": time, "v(vout)": vout, "v(vg)": np.ones_like(time),
                                      "v(vout2)": vout, "v(vout3)": vout})

    # the post script prints what measure.settle_time reads from the same record
    settle = measure.settle_time(time, vout, 10 * US, 80 * US, 0.3e-3)[0] / US
    restart = measure.settle_time(time, vout, 431 * US, 551 * US, 0.3e-3, 20 * US)[0] / US
    write_post(run, {"settle_time": max(settle, restart), "settle_ramp": settle, "settle_cycle_20us": restart})


def flicker_spectrum(frequency, white, corner, rolloff=1e6):
    return white * np.sqrt(1 + corner / frequency) / np.sqrt(1 + (frequency / rolloff) ** 2)


def band_power(white, corner, low, high):
    return white ** 2 * ((high - low) + corner * math.log(high / low))


def write_noise(run, white=1e-6, corner=2e3):
    signoff_files(run)
    frequency = np.logspace(0, 7, 141)
    write_table(run / "noise_density.dat",
                {"frequency": frequency, "onoise_spectrum": flicker_spectrum(frequency, white, corner)})
    (run / "noise_band.txt").write_text(f"onoise_total = {math.sqrt(band_power(white, corner, 10, 1e4)):.9e}\n")


def write_gds(path, cell):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    child = library.new_cell(f"{cell}_device")
    child.add(gdstk.rectangle((0, 0), (2, 2), layer=68, datatype=20))
    child.add(gdstk.rectangle((-1, -1), (3, 3), layer=64, datatype=20))
    top = library.new_cell(cell)
    top.add(gdstk.rectangle((0, 0), (30, 1), layer=66, datatype=20))
    top.add(gdstk.Reference(child, (10, 5)))
    top.add(gdstk.Reference(child, (20, 5)))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def write_tree(root, samples=plot.SAMPLES):
    """Every run that make curves and make mismatch leave, with known answers."""
    runs, mismatch, gds = root / "runs", root / "mismatch", root / "gds"
    supplies = {"tt": "1.8 V", "ss": "1.62 V", "ff": "1.98 V"}
    for corner, slope in (("tt", 3.0e-3), ("ss", 2.98e-3), ("ff", 3.02e-3)):
        write_transfer(runs / f"transfer_{corner}/spec/transfer/{corner}", slope,
                       conditions=f"{corner}, {supplies[corner]}, 27 C")
    write_noise(runs / "noise_density_tt/spec/noise_density/tt")
    for temp, gain in zip(plot.AT_TEMPS, (1000.0, 2000.0, 1500.0)):
        write_loop(runs / f"loop_ff/spec/loop/ff_temp_{temp}", gain, conditions=f"ff, 1.98 V, {temp} C")
    for corner, taus in (("tt", (4, 5, 4.5)), ("ss", (6, 7, 6.5))):
        for temp, tau in zip(plot.AT_TEMPS, taus):
            write_startup(runs / f"startup_{corner}/spec/startup/{corner}_temp_{temp}", tau * US,
                          conditions=f"{corner}, {supplies[corner]}, {temp} C")
    for corner, peak_db in (("tt", 7.0), ("ss", 6.5), ("ff", 9.5)):
        run = runs / f"psrr_{corner}/spec/psrr/{corner}"
        write_rejection(run, peak_db)
        signoff_files(run, conditions=f"{corner}, {supplies[corner]}, 27 C")
    rng = np.random.default_rng(5)
    write_samples(mismatch / "spec/transfer", rng.normal(0.0, 1e-3, samples))
    for cell in plot.LAYOUT_CELLS:
        write_gds(gds / f"{cell}.gds", cell)
    return runs, mismatch, gds


def run_plotter(root, runs, mismatch, gds, *curves):
    result = subprocess.run([sys.executable, str(ROOT / "tools/plot_datasheet.py"), *curves, "--runs", str(runs),
                             "--mismatch", str(mismatch), "--gds", str(gds), "--out", str(root / "img")],
                            capture_output=True, text=True, check=False)
    return result.returncode, result.stdout + result.stderr


# error band

def test_band_of_known_samples():
    # the second temperature doubles the first and the third flips its sign
    samples = np.array([[1.0, 2.0, -1.0], [2.0, 4.0, -2.0], [3.0, 6.0, -3.0], [4.0, 8.0, -4.0]])
    band = plot.error_band(samples)
    sigma = math.sqrt(5.0 / 3.0)
    assert band["mean"] == pytest.approx([2.5, 5.0, -2.5])
    assert band["sigma"] == pytest.approx([sigma, 2 * sigma, sigma])
    assert band["low"] == pytest.approx([2.5 - 3 * sigma, 5.0 - 6 * sigma, -2.5 - 3 * sigma])
    assert band["high"] == pytest.approx([2.5 + 3 * sigma, 5.0 + 6 * sigma, -2.5 + 3 * sigma])


@pytest.mark.parametrize("samples", [[1.0, 2.0, 3.0], [[1.0, 2.0]], [[1.0, math.nan], [2.0, 3.0]]])
def test_band_fails_on_bad_samples(samples):
    with pytest.raises(MeasureError):
        plot.error_band(samples)


# mismatch samples

def test_mismatch_errors_of_known_offsets(tmp_path):
    offsets = [-2e-3, -1e-3, 1e-3, 2e-3]
    write_samples(tmp_path, offsets)
    temps, corrected, untrimmed = plot.mismatch_errors(tmp_path, 4)
    assert temps == pytest.approx(TEMPS)
    for row, offset in enumerate(offsets):
        assert untrimmed[row] == pytest.approx(np.full(TEMPS.size, offset / 3e-3))
        assert corrected[row] == pytest.approx(known_corrected(3e-3, offset, TEMPS), abs=1e-9)
    assert corrected[:, TEMPS == 27.0] == pytest.approx(0.0, abs=1e-9)
    assert corrected[0, 0] < 0 < corrected[3, 0]
    band = plot.error_band(untrimmed)
    assert band["sigma"] == pytest.approx(np.full(TEMPS.size, math.sqrt(10.0 / 3.0) / 3.0))


def test_mismatch_fails_on_missing_sample(tmp_path):
    write_samples(tmp_path, [-2e-3, -1e-3, 1e-3, 2e-3])
    shutil.rmtree(tmp_path / "tt_sample_3")
    with pytest.raises(MeasureError, match="1 of 4 samples missing, the first tt_sample_3"):
        plot.mismatch_errors(tmp_path, 4)


def test_mismatch_fails_on_garbled_sample(tmp_path):
    write_samples(tmp_path, [-2e-3, -1e-3, 1e-3, 2e-3])
    shutil.copy(CASES / "curves_garbled_transfer.dat", tmp_path / "tt_sample_2/transfer.dat")
    with pytest.raises(MeasureError, match="tt_sample_2"):
        plot.mismatch_errors(tmp_path, 4)


def test_mismatch_fails_on_schematic_sample(tmp_path):
    write_samples(tmp_path, [-2e-3, -1e-3, 1e-3, 2e-3])
    shutil.copy(CASES / "curves_schematic_cells.spice", tmp_path / "tt_sample_4/cells.spice")
    with pytest.raises(MeasureError, match="tt_sample_4.*not the extracted"):
        plot.mismatch_errors(tmp_path, 4)


def test_mismatch_fails_when_post_disagrees(tmp_path):
    write_samples(tmp_path, [-2e-3, -1e-3, 1e-3, 2e-3])
    write_transfer(tmp_path / "tt_sample_2", 3e-3, 5e-3)
    write_post(tmp_path / "tt_sample_2", {"error_cold": 0.5, "error_hot": -0.5})
    with pytest.raises(MeasureError, match="tt_sample_2: error_cold"):
        plot.mismatch_errors(tmp_path, 4)


def test_mismatch_fails_on_other_temperatures(tmp_path):
    write_samples(tmp_path, [-2e-3, -1e-3, 1e-3, 2e-3])
    table = measure.read_table(tmp_path / "tt_sample_3/transfer.dat", ["temp-sweep", "v(vout)"])
    write_table(tmp_path / "tt_sample_3/transfer.dat",
                {"temp-sweep": table["temp-sweep"] + 0.5, "v(vout)": table["v(vout)"]})
    with pytest.raises(MeasureError, match="tt_sample_3"):
        plot.mismatch_errors(tmp_path, 4)


# run folders and the corner picker

@pytest.mark.parametrize("margins, least, greatest", [
    ((64.0, 62.8, 63.0), "ff_temp_27", "ff_temp_-40"),
    ((62.8, 64.0, 63.0), "ff_temp_-40", "ff_temp_27"),
    ((63.0, 64.0, 62.8), "ff_temp_125", "ff_temp_27"),
])
def test_picker_takes_the_worst_run(tmp_path, margins, least, greatest):
    for temp, margin in zip(plot.AT_TEMPS, margins):
        write_post(tmp_path / f"loop_ff/spec/loop/ff_temp_{temp}", {"phase_margin": margin})
    runs = plot.at_runs(tmp_path, "loop", "ff")
    name, values = plot.pick_run(runs, "phase_margin", "least")
    assert name == least
    assert values[least] == min(margins)
    assert plot.pick_run(runs, "phase_margin", "greatest")[0] == greatest


def test_picker_fails_without_the_figure(tmp_path):
    for temp in plot.AT_TEMPS:
        write_post(tmp_path / f"loop_ff/spec/loop/ff_temp_{temp}", {"phase_margin": 60.0})
    shutil.copy(CASES / "curves_loop_no_margin.log", tmp_path / "loop_ff/spec/loop/ff_temp_125/post.log")
    with pytest.raises(MeasureError, match="ff_temp_125.*no phase_margin"):
        plot.pick_run(plot.at_runs(tmp_path, "loop", "ff"), "phase_margin", "least")
    with pytest.raises(ValueError):
        plot.pick_run(plot.at_runs(tmp_path, "loop", "ff"), "phase_margin", "worst")


def test_missing_run_fails(tmp_path):
    for temp in (-40, 125):
        write_post(tmp_path / f"startup_ss/spec/startup/ss_temp_{temp}", {"settle_time": 20.0})
    with pytest.raises(MeasureError, match="ss_temp_27: missing"):
        plot.at_runs(tmp_path, "startup", "ss")
    with pytest.raises(MeasureError, match="transfer_tt/spec/transfer/tt: missing"):
        plot.run_folder(tmp_path, "transfer", "tt")


def test_run_labels():
    assert plot.run_label("ff_temp_-40") == "ff, -40 C"
    assert plot.run_label("tt") == "tt"


def test_run_conditions(tmp_path):
    signoff_files(tmp_path, "ss, 1.62 V, -40 C, res high, cap high")
    assert plot.run_conditions(tmp_path) == ["ss", "1.62 V", "-40 C", "res high", "cap high"]
    (tmp_path / "run.sp").write_text("* run at tt, 27 C\n")
    with pytest.raises(MeasureError, match="not corner, supply and temperature"):
        plot.run_conditions(tmp_path)
    (tmp_path / "run.sp").write_text("gotempsense transfer\n")
    with pytest.raises(MeasureError, match="no '\\* run at' line"):
        plot.run_conditions(tmp_path)


@pytest.mark.parametrize("case, error", [("curves_extracted_cells.spice", None),
                                         ("curves_schematic_cells.spice", "ptat_core is not the extracted"),
                                         (None, "cells.spice: missing")])
def test_extraction_check(tmp_path, case, error):
    if case:
        shutil.copy(CASES / case, tmp_path / "cells.spice")
    if error is None:
        plot.check_extracted(tmp_path)
    else:
        with pytest.raises(MeasureError, match=error):
            plot.check_extracted(tmp_path)


# transfer

def test_transfer_errors_of_known_line():
    vout = 3.03e-3 * (TEMPS + 273.15) - 1.5e-3
    untrimmed = measure.untrimmed_error(TEMPS, vout)
    assert untrimmed == pytest.approx(0.01 * (TEMPS + 273.15) - 0.5)
    assert measure.corrected_error(TEMPS, vout) == pytest.approx(known_corrected(3.03e-3, -1.5e-3, TEMPS))


def test_transfer_fails_on_short_sweep(tmp_path):
    write_table(tmp_path / "transfer.dat", {"temp-sweep": TEMPS[:-2], "v(vout)": 3e-3 * (TEMPS[:-2] + 273.15)})
    with pytest.raises(MeasureError, match="does not rise from -40 to 125 C"):
        plot.read_transfer(tmp_path)


# loop

def test_loop_of_known_two_poles(tmp_path):
    write_loop(tmp_path, 1000.0, 1e3, 1e6)

    # |T| = 1 where (1 + u / p1^2)(1 + u / p2^2) = A^2, u the square of the frequency
    first, second = 1e3, 1e6
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - 1000.0 ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
    loop = plot.loop_curve(tmp_path)
    assert loop["crossover"] == pytest.approx(crossover, rel=0.01)
    assert loop["phase_margin"] == pytest.approx(margin, abs=0.2)
    assert abs(loop["loop_gain"][0]) == pytest.approx(1000.0, rel=1e-3)
    phase = plot.relative_phase(loop["loop_gain"])
    assert phase[0] == pytest.approx(0.0, abs=0.1)
    assert phase[-1] == pytest.approx(-180.0, abs=1.0)


def test_loop_fails_when_post_log_disagrees(tmp_path):
    write_loop(tmp_path)
    write_post(tmp_path, {"phase_margin": 45.0, "crossover": 1e6})
    with pytest.raises(MeasureError, match="post.log"):
        plot.loop_curve(tmp_path)


def test_loop_fails_on_missing_injection(tmp_path):
    write_loop(tmp_path)
    (tmp_path / "loop_current.dat").unlink()
    with pytest.raises(MeasureError, match="loop_current.dat: missing"):
        plot.loop_curve(tmp_path)


# start-up

@pytest.mark.parametrize("tau", [2 * US, 4 * US])
def test_startup_settle_of_known_exponential(tmp_path, tau):
    write_startup(tmp_path, tau)
    trace = plot.startup_trace(tmp_path)
    assert trace["settle"] == pytest.approx(tau * math.log(0.2 / 0.3e-3), rel=0.01)
    assert trace["final"] == pytest.approx(0.9, abs=1e-6)
    assert trace["ramp_end"] == pytest.approx(10 * US)


def test_startup_restart_read_from_its_own_ramp(tmp_path):
    write_startup(tmp_path, 2 * US, restart_tau=3 * US)
    trace = plot.startup_trace(tmp_path, "cycle_20us")
    assert trace["settle"] == pytest.approx(3 * US * math.log(0.2 / 0.3e-3), rel=0.01)
    assert trace["ramp_end"] == pytest.approx(10 * US)
    assert trace["time"][0] == pytest.approx(0.0, abs=1e-12)
    assert trace["vout"][0] == pytest.approx(0.0, abs=1e-9)


def test_startup_fails_when_post_log_disagrees(tmp_path):
    write_startup(tmp_path, 2 * US)
    write_post(tmp_path, {"settle_time": 30.0, "settle_ramp": 30.0})
    with pytest.raises(MeasureError, match="settle time read here differs"):
        plot.startup_trace(tmp_path)


# supply rejection

def write_rejection(run, peak_db, peak_frequency=2e5):
    frequency = np.logspace(1, 7, 241)
    s = 1j * frequency / peak_frequency
    ratio = 10 ** (-40 / 20) + 10 ** (peak_db / 20) * 2 * s / (1 + s) ** 2
    vdd = np.full(frequency.size, 0.98 + 0.01j)
    write_complex(run / "psrr.dat", frequency, {"v(vout)": ratio * vdd, "v(vdd)": vdd})
    decibel = 20 * np.log10(np.abs(ratio))
    write_post(run, {"peak": decibel.max(), "peak_frequency": frequency[decibel.argmax()]})


@pytest.mark.parametrize("peak_db", [-12.0, 6.0])
def test_rejection_of_known_resonance(tmp_path, peak_db):
    write_rejection(tmp_path, peak_db)
    curve = plot.rejection_curve(tmp_path)
    assert curve["peak"] == pytest.approx(peak_db, abs=0.4)
    assert curve["peak_frequency"] == pytest.approx(2e5, rel=0.06)
    assert curve["decibel"][0] == pytest.approx(-40.0, abs=0.5)


def test_rejection_fails_when_post_log_disagrees(tmp_path):
    write_rejection(tmp_path, 6.0)
    write_post(tmp_path, {"peak": -6.0, "peak_frequency": 2e5})
    with pytest.raises(MeasureError, match="rejection peak read here differs"):
        plot.rejection_curve(tmp_path)


def test_rejection_fails_on_missing_record(tmp_path):
    write_post(tmp_path, {"peak": 6.0, "peak_frequency": 2e5})
    with pytest.raises(MeasureError, match="psrr.dat"):
        plot.rejection_curve(tmp_path)


# noise

def test_noise_fit_of_known_spectrum():
    frequency = np.logspace(0, 7, 141)
    white, corner = noise_post.flicker_fit(frequency, flicker_spectrum(frequency, 0.9e-6, 2.5e3))
    assert white == pytest.approx(0.9e-6, rel=1e-3)
    assert corner == pytest.approx(2.5e3, rel=1e-2)


def test_noise_fit_fails_on_other_shape():
    frequency = np.logspace(0, 7, 141)
    with pytest.raises(MeasureError, match="misses the spectrum"):
        noise_post.flicker_fit(frequency, 1e-6 * (1 + 1e3 / frequency))


@pytest.mark.parametrize("white, corner", [(1e-6, 0.0), (1e-6, 1e3), (2e-6, 1e3)])
def test_noise_band_of_known_spectrum(white, corner):
    frequency = np.logspace(0, 7, 141)
    density = white * np.sqrt(1 + corner / frequency)
    band = noise_post.band_rms(frequency, density, 10.0, 1e4)
    assert band == pytest.approx(math.sqrt(band_power(white, corner, 10.0, 1e4)), rel=1e-3)
    assert noise_post.density_at(frequency, density, 1e3) == pytest.approx(white * math.sqrt(1 + corner / 1e3))


def test_noise_figures_of_known_run(tmp_path):
    write_noise(tmp_path, 0.9e-6, 2.5e3)
    figures = noise_post.figures(tmp_path)
    assert figures["white_density"] == pytest.approx(0.9, rel=1e-3)
    assert figures["flicker_corner"] == pytest.approx(2.5e3, rel=1e-2)
    assert figures["density_10hz"] == pytest.approx(0.9 * math.sqrt(1 + 250), rel=1e-3)
    assert figures["band_noise_uv"] == pytest.approx(figures["ngspice_band_uv"], rel=1e-3)


def test_noise_fails_when_total_is_a_power(tmp_path):
    # a total written in V^2 rather than V rms is far from the spectrum's integral
    write_noise(tmp_path)
    total = measure.read_noise_total(tmp_path / "noise_band.txt")
    (tmp_path / "noise_band.txt").write_text(f"onoise_total = {total * total:.9e}\n")
    with pytest.raises(MeasureError, match="ngspice gives"):
        noise_post.figures(tmp_path)


def test_noise_fails_on_garbled_spectrum(tmp_path):
    shutil.copy(CASES / "curves_garbled_spectrum.dat", tmp_path / "noise_density.dat")
    with pytest.raises(MeasureError, match="non-finite"):
        noise_post.read_spectrum(tmp_path / "noise_density.dat")


# layout

def test_layout_flattens_references(tmp_path):
    write_gds(tmp_path / "ptat_core.gds", "ptat_core")
    groups, box = plot.layout_polygons(tmp_path / "ptat_core.gds", "ptat_core")
    assert sorted(groups) == ["met1", "nwell", "poly"]
    corners = sorted(tuple(polygon.min(axis=0)) for polygon in groups["met1"])
    assert corners == [pytest.approx((10.0, 5.0)), pytest.approx((20.0, 5.0))]
    assert box == pytest.approx((0.0, 0.0, 30.0, 8.0))


def test_layout_fails_on_bad_input(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        plot.layout_polygons(tmp_path / "ptat_core.gds", "ptat_core")
    shutil.copy(CASES / "curves_not_a_gds.txt", tmp_path / "ptat_core.gds")
    with pytest.raises(MeasureError, match="not a readable GDS"):
        plot.layout_polygons(tmp_path / "ptat_core.gds", "ptat_core")
    write_gds(tmp_path / "ptat_amp.gds", "ptat_amp")
    with pytest.raises(MeasureError, match="no cell ptat_core"):
        plot.layout_polygons(tmp_path / "ptat_amp.gds", "ptat_core")


# the whole plotter

def test_plotter_draws_every_curve(tmp_path):
    runs, mismatch, gds = write_tree(tmp_path)
    code, output = run_plotter(tmp_path, runs, mismatch, gds)
    assert code == 0, output
    names = ["vout_temperature", "corrected_error", "noise_density", "loop_gain", "startup",
             "supply_rejection", "layout_ptat_core", "layout_ptat_amp"]
    for name in names:
        size = (tmp_path / "img" / f"{name}.png").stat().st_size
        assert 0 < size < plot.MAX_BYTES
    assert "loop at ff, 1.98 V, 27 C: crossover" in output
    assert "start-up at ss, 27 C" in output
    assert "supply rejection at ff, 1.98 V, 27 C: peak +9.5" in output


def test_plotter_fails_on_one_missing_sample(tmp_path):
    runs, mismatch, gds = write_tree(tmp_path)
    shutil.rmtree(mismatch / "spec/transfer/tt_sample_137")
    code, output = run_plotter(tmp_path, runs, mismatch, gds)
    assert code != 0
    assert "1 of 300 samples missing, the first tt_sample_137" in output
    assert "curves: failed corrected_error" in output
    assert (tmp_path / "img/loop_gain.png").is_file()


def test_plotter_fails_on_missing_runs(tmp_path):
    code, output = run_plotter(tmp_path, tmp_path / "runs", tmp_path / "mismatch", tmp_path / "gds")
    assert code != 0
    assert "curves: failed vout_temperature, corrected_error, noise_density, loop_gain, startup, supply_rejection, layout" in output
