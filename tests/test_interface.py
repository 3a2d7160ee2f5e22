"""ADC interface measurement tests"""
import json
import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from gotempsense import interface, measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
US = 1e-6
TOLERANCE = 0.3e-3
TEMPS = np.arange(-40.0, 126.0, 5.0)
EXTRACTED_CELLS = "* The cells of bench x\n* ptat_core, extracted by Magic\n* ptat_amp, extracted by Magic\n"


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def sampling_record(tau, step, final=0.9, close=2 * US, stop=62 * US, points=62001):
    # VOUT and the sampled voltage jump by step when the gate rises at close, then settle with tau
    time = np.linspace(0, stop, points)
    after = time >= close
    vout = np.where(after, final + step * np.exp(-(time - close) / tau), final)
    sample = np.where(after, vout, 0.0)
    phi = np.where(time >= close, 1.8, 0.0)
    return {"time": time, "v(vout)": vout, "v(sample)": sample, "v(phi)": phi}


def hump(time, start, rise, fall, height):
    # a triangle of the given height, rising from start for rise and falling for fall
    up = (time - start) / rise
    down = 1.0 - (time - start - rise) / fall
    return height * np.clip(np.minimum(up, down), 0.0, None)


# settling after the switch closes

def test_rc_step_settles_at_tau_log_step_over_tolerance():
    record = sampling_record(tau=1.5 * US, step=-0.45)
    settle, final, departure = interface.sampling_settle(record)
    assert final == pytest.approx(0.9, abs=1e-9)
    assert settle == pytest.approx(1.5 * US * math.log(0.45 / TOLERANCE), rel=2e-3)
    assert departure == pytest.approx(-0.45, rel=1e-3)


def test_settle_catches_factor_of_two_in_tau():
    short = interface.sampling_settle(sampling_record(tau=1 * US, step=0.3))[0]
    long = interface.sampling_settle(sampling_record(tau=2 * US, step=0.3))[0]
    assert long == pytest.approx(2 * short, rel=2e-3)


def test_settle_counts_from_the_gate_edge():
    early = interface.sampling_settle(sampling_record(tau=1 * US, step=0.3, close=2 * US))[0]
    late = interface.sampling_settle(sampling_record(tau=1 * US, step=0.3, close=12 * US))[0]
    assert late == pytest.approx(early, rel=2e-3)


def test_slower_sampled_voltage_sets_the_settle_time():
    record = sampling_record(tau=1 * US, step=0.3)
    slow = sampling_record(tau=2 * US, step=0.3)
    record["v(sample)"] = slow["v(sample)"]
    settle = interface.sampling_settle(record)[0]
    assert settle == pytest.approx(2 * US * math.log(0.3 / TOLERANCE), rel=2e-3)


def test_record_still_drifting_fails():
    # settles into the band of its own tail mean, but the tail still moves
    record = sampling_record(tau=1 * US, step=0.3)
    record["v(vout)"] = record["v(vout)"] + 5e-6 * record["time"] / US
    with pytest.raises(measure.MeasureError, match="drifting"):
        interface.sampling_settle(record)


def test_record_too_slow_for_its_window_fails():
    with pytest.raises(measure.MeasureError):
        interface.sampling_settle(sampling_record(tau=20 * US, step=0.3))


def test_switch_that_never_closes_fails():
    time = np.linspace(0, 10 * US, 101)
    with pytest.raises(measure.MeasureError, match="never closes"):
        interface.closing_time(time, np.zeros_like(time), 0.9)


def test_closing_time_interpolates_the_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert interface.closing_time(time, np.array([0.0, 0.0, 1.8, 1.8]), 0.9) == pytest.approx(1.5)


@pytest.mark.parametrize("ground_tau, supply_tau", [(1 * US, 2 * US), (2 * US, 1 * US)])
def test_settling_takes_the_worse_precharge_in_both_orders(ground_tau, supply_tau):
    final = 3.0e-3 * 300.15
    scale = {1: 1.0, 5: 1.5}
    tables = {}
    for picofarad in (1, 5):
        tables[picofarad, "ground"] = sampling_record(ground_tau * scale[picofarad], -0.3, final=final)
        tables[picofarad, "supply"] = sampling_record(supply_tau * scale[picofarad], 0.3, final=final)
    figures = interface.settling_figures(tables, 27.0)
    for picofarad in (1, 5):
        ground = ground_tau * scale[picofarad] * math.log(0.3 / TOLERANCE) / US
        supply = supply_tau * scale[picofarad] * math.log(0.3 / TOLERANCE) / US
        assert figures[f"settle_{picofarad}pf_ground"] == pytest.approx(ground, rel=2e-3)
        assert figures[f"settle_{picofarad}pf_supply"] == pytest.approx(supply, rel=2e-3)
        assert figures[f"settle_{picofarad}pf"] == pytest.approx(max(ground, supply), rel=2e-3)
        assert figures[f"settle_{picofarad}pf"] == max(figures[f"settle_{picofarad}pf_ground"],
                                                       figures[f"settle_{picofarad}pf_supply"])
        assert figures[f"departure_{picofarad}pf_ground"] == pytest.approx(-300, rel=1e-3)
        assert figures[f"departure_{picofarad}pf_supply"] == pytest.approx(300, rel=1e-3)


def test_settling_of_a_dead_output_fails():
    tables = {(1, precharge): sampling_record(1 * US, 0.3, final=0.0) for precharge in ("ground", "supply")}
    with pytest.raises(measure.MeasureError, match="not running"):
        interface.settling_figures(tables, 27.0)


def test_settling_missing_a_precharge_fails():
    tables = {(1, "ground"): sampling_record(1 * US, 0.3, final=3.0e-3 * 300.15)}
    with pytest.raises(measure.MeasureError, match="supply"):
        interface.settling_figures(tables, 27.0)


@pytest.mark.parametrize("values, label", [({"a": 1.0, "b": 2.0}, "b"), ({"a": 2.0, "b": 1.0}, "a")])
def test_worst_picks_largest_in_both_orders(values, label):
    assert interface.worst(values) == (label, 2.0)


# start-up excursion

def test_excursion_of_known_height_and_width():
    time = np.linspace(0, 80 * US, 80001)
    value = 0.9 + hump(time, 3 * US, 2 * US, 2 * US, 0.5)
    found = interface.excursion(time, value, 0.0, 80 * US)
    assert found["final"] == pytest.approx(0.9, abs=1e-12)
    assert found["peak"] == pytest.approx(1.4, abs=1e-6)
    assert found["peak_time"] == pytest.approx(5 * US, abs=2e-9)
    assert found["height"] == pytest.approx(0.5, abs=1e-6)
    # above 10 mV for all but 0.01 / 0.5 of each 2 us side
    assert found["width"] == pytest.approx(4 * US * (1 - 0.01 / 0.5), rel=1e-6)
    assert found["end"] == pytest.approx(7 * US - 2 * US * 0.01 / 0.5, rel=1e-6)


def test_excursion_of_two_humps_adds_their_widths():
    time = np.linspace(0, 80 * US, 80001)
    value = 0.9 + hump(time, 3 * US, 1 * US, 1 * US, 0.11) + hump(time, 20 * US, 1 * US, 1 * US, 0.11)
    found = interface.excursion(time, value, 0.0, 80 * US)
    assert found["width"] == pytest.approx(2 * 2 * US * (1 - 0.01 / 0.11), rel=1e-6)
    assert found["end"] == pytest.approx(22 * US - 1 * US * 0.01 / 0.11, rel=1e-6)


def test_excursion_below_final_has_no_width():
    time = np.linspace(0, 80 * US, 8001)
    value = 0.9 - hump(time, 3 * US, 2 * US, 2 * US, 0.5)
    found = interface.excursion(time, value, 0.0, 80 * US)
    assert found["width"] == 0.0 and found["end"] == 0.0
    assert found["height"] == pytest.approx(0.0, abs=1e-12)


def test_excursion_times_count_from_the_window_start():
    time = np.linspace(0, 200 * US, 200001)
    value = 0.9 + hump(time, 133 * US, 2 * US, 2 * US, 0.5)
    found = interface.excursion(time, value, 130 * US, 200 * US)
    assert found["peak_time"] == pytest.approx(5 * US, abs=2e-9)


def test_excursion_still_moving_at_the_end_fails():
    time = np.linspace(0, 80 * US, 8001)
    value = 0.9 + np.where(time > 79.5 * US, 0.1, 0.0)
    with pytest.raises(measure.MeasureError):
        interface.excursion(time, value, 0.0, 80 * US)


def startup_table(time, final=3.0e-3 * 300.15):
    vout = np.full_like(time, final)
    vout += hump(time, 3 * US, 2 * US, 2 * US, 0.5) + hump(time, 131 * US, 2 * US, 2 * US, 0.3)
    vout2 = final + hump(time, 21 * US, 2 * US, 4 * US, 0.4)
    return {"time": time, "v(vout)": vout, "v(vg)": np.ones_like(time), "v(vout2)": vout2}


def test_startup_excursions_of_each_start():
    figures = interface.startup_excursions(startup_table(np.linspace(0, 260 * US, 26001)))
    assert figures["ramp_excursion"] == pytest.approx(500, rel=1e-6)
    assert figures["ramp_peak_time"] == pytest.approx(5, rel=1e-6)
    assert figures["reenable_excursion"] == pytest.approx(300, rel=1e-6)
    assert figures["reenable_peak_time"] == pytest.approx(2.9, rel=1e-6)
    assert figures["disabled_excursion"] == pytest.approx(400, rel=1e-6)
    assert figures["disabled_excursion_width"] == pytest.approx(6 * (1 - 0.01 / 0.4), rel=1e-4)


# untrimmed and corrected spread

OFFSETS = [-1.0, 0.0, 1.0, 2.0]


def write_mismatch(folder, offsets=OFFSETS):
    # each sample reads T + offset, so its untrimmed error is the offset at every temperature
    for index, offset in enumerate(offsets, start=1):
        run = folder / f"tt_sample_{index}"
        run.mkdir(parents=True)
        write_table(run / "transfer.dat", {"temp-sweep": TEMPS, "v(vout)": 3.0e-3 * (TEMPS + 273.15 + offset)})
        run.joinpath("cells.spice").write_text(EXTRACTED_CELLS)


def test_spread_of_known_samples(tmp_path):
    write_mismatch(tmp_path)
    spread = interface.spread_table(interface.mismatch_errors(tmp_path, "tt", len(OFFSETS)))
    sigma = math.sqrt(5.0 / 3.0)
    for temp in (-40.0, 27.0, 125.0):
        untrimmed = spread["untrimmed"][temp]
        assert untrimmed["mean"] == pytest.approx(0.5, abs=1e-9)
        assert untrimmed["sigma"] == pytest.approx(sigma, abs=1e-9)
        assert untrimmed["low"] == pytest.approx(0.5 - 3 * sigma, abs=1e-9)
        assert untrimmed["high"] == pytest.approx(0.5 + 3 * sigma, abs=1e-9)

        # the 27 C correction scales T + d to read 300.15 K at 27 C
        kelvin = temp + 273.15
        corrected = [(kelvin + offset) * 300.15 / (300.15 + offset) - kelvin for offset in OFFSETS]
        assert spread["corrected"][temp]["mean"] == pytest.approx(np.mean(corrected), abs=1e-9)
        assert spread["corrected"][temp]["sigma"] == pytest.approx(np.std(corrected, ddof=1), abs=1e-9)
    assert spread["corrected"][27.0]["sigma"] == pytest.approx(0.0, abs=1e-9)
    assert spread["corrected"][125.0]["mean"] < 0 < spread["corrected"][-40.0]["mean"]


def test_gain_error_is_untrimmed_only():
    vout = 1.02 * 3.0e-3 * (TEMPS + 273.15)
    errors = interface.sample_errors(TEMPS, vout)
    assert errors["untrimmed"][125.0] == pytest.approx(0.02 * 398.15, rel=1e-9)
    assert errors["untrimmed"][-40.0] == pytest.approx(0.02 * 233.15, rel=1e-9)
    assert errors["corrected"][125.0] == pytest.approx(0.0, abs=1e-9)


def test_missing_sample_fails_clearly(tmp_path):
    write_mismatch(tmp_path)
    shutil.rmtree(tmp_path / "tt_sample_3")
    with pytest.raises(measure.MeasureError, match="1 of 4 samples .*tt_sample_3"):
        interface.mismatch_errors(tmp_path, "tt", 4)


def test_garbled_sample_fails(tmp_path):
    write_mismatch(tmp_path)
    shutil.copy(CASES / "garbled_transfer.dat", tmp_path / "tt_sample_2" / "transfer.dat")
    with pytest.raises(measure.MeasureError, match="tt_sample_2"):
        interface.mismatch_errors(tmp_path, "tt", 4)


# run logs and run folders

def test_printed_figures_of_a_supply_run():
    figures = interface.read_printed(CASES / "interface_supply_run.log", ["idd", "idd_off"])
    assert figures == {"idd": pytest.approx(25.48724), "idd_off": pytest.approx(5.702045)}


@pytest.mark.parametrize("case, message", [("interface_garbled_run.log", "bad value"),
                                           ("interface_failed_run.log", "no idd_off")])
def test_garbled_or_failed_run_log_fails(case, message):
    with pytest.raises(measure.MeasureError, match=message):
        interface.read_printed(CASES / case, ["idd", "idd_off"])


def test_figure_printed_twice_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("idd = 1.0\nidd = 2.0\n")
    with pytest.raises(measure.MeasureError, match="twice"):
        interface.read_printed(log, ["idd"])


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        interface.read_printed(tmp_path / "run.log", ["idd"])


@pytest.mark.parametrize("name", ["tt_temp_-40", "tt_temp_-40.0"])
def test_run_found_by_temperature(tmp_path, name):
    for folder in (name, "tt_temp_27.0", "ss_temp_-40.0", "tt"):
        (tmp_path / folder).mkdir()
    assert interface.find_run(tmp_path, "tt", -40.0).name == name
    assert interface.find_run(tmp_path, "tt").name == "tt"


def test_missing_run_fails(tmp_path):
    (tmp_path / "tt_temp_27.0").mkdir()
    with pytest.raises(measure.MeasureError, match="no run at tt, 125 C"):
        interface.find_run(tmp_path, "tt", 125.0)
    with pytest.raises(measure.MeasureError, match="missing"):
        interface.find_run(tmp_path / "absent", "tt", 27.0)


def test_impedance_needs_its_frequency():
    frequency = np.array([10.0, 100.0])
    assert interface.impedance_at(frequency, np.array([180e3 + 0j, 170e3 + 0j]), 10.0) == 180e3
    with pytest.raises(measure.MeasureError):
        interface.impedance_at(frequency, np.array([180e3, 170e3]), 1.0)


def test_netlist_read_from_the_cells(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED_CELLS)
    assert interface.netlist_of(tmp_path) == "core and amplifier extracted"
    (tmp_path / "cells.spice").write_text("* ptat_core\n* ptat_amp\n")
    assert interface.netlist_of(tmp_path) == "schematic"


# posts and the collector

def run_script(path, *arguments, environment=None):
    result = subprocess.run([sys.executable, str(ROOT / path), *arguments], capture_output=True, text=True,
                            check=False, env=dict(os.environ, **(environment or {})))
    return result.returncode, result.stdout, result.stderr


def test_settling_post_prints_each_capacitor(tmp_path):
    final = 3.0e-3 * 300.15
    for picofarad in (1, 2, 5):
        for level, step in ((0, -0.3), (1, 0.3)):
            write_table(tmp_path / f"settling_{picofarad}pf_{level}.dat",
                        sampling_record(picofarad * US, step, final=final))
    code, output, error = run_script("benches/datasheet/adc_settling_post.py",
                                     environment={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27"})
    assert code == 0, error
    (tmp_path / "post.log").write_text(output)
    figures = measure.read_figures(tmp_path / "post.log")
    assert figures["settle_5pf"] == pytest.approx(5 * math.log(0.3 / TOLERANCE), rel=2e-3)


def test_settling_post_fails_on_a_missing_record(tmp_path):
    code, output, error = run_script("benches/datasheet/adc_settling_post.py",
                                     environment={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27"})
    assert code != 0 and not output
    assert "settling_1pf_0.dat" in error


def test_output_resistance_post_of_known_rc(tmp_path):
    frequency = np.logspace(1, 8, 141)
    impedance = 180e3 / (1 + 2j * math.pi * frequency * 180e3 * 5e-12)
    write_table(tmp_path / "output_impedance.dat",
                {"frequency": frequency, "v(vout)": impedance.real, "v(vout) ": impedance.imag})
    (tmp_path / "run.log").write_text(f"vout_dc = {3.0e-3 * 300.15:.9e}\n")
    code, output, error = run_script("benches/datasheet/adc_output_resistance_post.py",
                                     environment={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27"})
    assert code == 0, error
    (tmp_path / "post.log").write_text(output)
    figures = measure.read_figures(tmp_path / "post.log")
    assert figures["output_resistance"] == pytest.approx(180.0, rel=1e-4)
    assert figures["output_pole"] == pytest.approx(1e-3 / (2 * math.pi * 180e3 * 5e-12), rel=0.01)


CORNERS = ["tt", "ss", "ff"]
RUN_TEMPS = ["-40.0", "27.0", "125.0"]


def write_run(folder, files):
    folder.mkdir(parents=True)
    folder.joinpath("cells.spice").write_text(EXTRACTED_CELLS)
    for name, text in files.items():
        folder.joinpath(name).write_text(text)


def synthetic_root(root):
    # every run the collector reads, with figures that say where they come from
    settle_figures = "".join(f"settle_{p}pf = {p}\nsettle_{p}pf_ground = {p}\nsettle_{p}pf_supply = {p / 2}\n"
                             f"departure_{p}pf_ground = -{p}\ndeparture_{p}pf_supply = {p}\n" for p in (1, 2, 5))
    time = np.linspace(0, 260 * US, 2601)
    for index, corner in enumerate(CORNERS):
        for temp in RUN_TEMPS:
            runs = {bench: root / f"{bench}_{corner}" / "spec" / bench / f"{corner}_temp_{temp}"
                    for bench in ("adc_output_resistance", "adc_settling", "startup", "supply")}
            write_run(runs["adc_output_resistance"], {"post.log": "output_resistance = 180\noutput_pole = 177\n"})
            slow = 10 * (index + 1) if temp == "125.0" else 1
            write_run(runs["adc_settling"], {"post.log": settle_figures.replace("settle_5pf_ground = 5",
                                                                               f"settle_5pf_ground = {5 * slow}")})
            write_run(runs["startup"], {"post.log": "settle_time = 20\n"})
            write_table(runs["startup"] / "startup.dat", startup_table(time))
            write_run(runs["supply"], {"run.log": "idd = 25.5 from= 9e-05 to= 1e-04\n"
                                                  "idd_off = 5.7 from= 2.9e-04 to= 3e-04\n"})
        write_run(root / f"transfer_{corner}" / "spec" / "transfer" / corner,
                  {"post.log": "slope = 3\nsupply_sensitivity_cold = 0.15\nsupply_sensitivity_room = 0.16\n"
                               "supply_sensitivity_hot = 0.76\nsupply_error = 1.09\n"})
    write_mismatch(root / "mismatch")


def run_collector(root):
    return run_script("tools/datasheet_interface.py", str(root), "--mismatch", str(root / "mismatch"),
                      "--samples", str(len(OFFSETS)))


def test_collector_writes_every_figure(tmp_path):
    synthetic_root(tmp_path)
    code, output, error = run_collector(tmp_path)
    assert code == 0, error
    result = json.loads((tmp_path / "figures.json").read_text())
    figures = result["figures"]
    assert len(figures) == 9 * (2 + 15 + 18 + 2) + 3 * 4
    assert {figure["netlist"] for figure in figures} == {"core and amplifier extracted"}
    assert all(figure["run"] for figure in figures)
    worst = {row["figure"]: row for row in result["worst_settling"]}
    assert worst["settle_5pf"]["value"] == 150
    assert (worst["settle_5pf"]["corner"], worst["settle_5pf"]["temp"], worst["settle_5pf"]["precharge"]) == \
        ("ff", 125.0, "ground")
    assert worst["settle_1pf"]["precharge"] == "ground"
    spread = {(row["kind"], row["temp"]): row for row in result["spread"]}
    assert spread["untrimmed", -40.0]["mean"] == pytest.approx(0.5, abs=1e-9)
    assert "| ff | 125 |" in output and "### Error spread" in output


@pytest.mark.parametrize("damage", ["missing run", "garbled post", "missing sample"])
def test_collector_fails_on_a_missing_or_garbled_run(tmp_path, damage):
    synthetic_root(tmp_path)
    (tmp_path / "figures.json").write_text("{}")
    if damage == "missing run":
        shutil.rmtree(tmp_path / "adc_settling_ss" / "spec" / "adc_settling" / "ss_temp_27.0")
        expected = "no run at ss, 27 C"
    elif damage == "garbled post":
        run = tmp_path / "adc_output_resistance_tt" / "spec" / "adc_output_resistance" / "tt_temp_-40.0"
        shutil.copy(CASES / "interface_garbled_post.log", run / "post.log")
        expected = "bad value"
    else:
        shutil.rmtree(tmp_path / "mismatch" / "tt_sample_4")
        expected = "tt_sample_4"
    code, output, error = run_collector(tmp_path)
    assert code != 0
    assert expected in error
    assert not (tmp_path / "figures.json").exists()
