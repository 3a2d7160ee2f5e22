"""Bench post-processing tests"""
import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from gotempsense import measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
US = 1e-6


def run_post(script, folder, temp=27):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=str(temp))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script)], env=environment,
                            capture_output=True, text=True, check=False)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# start, end of its window and column of each start in the start-up record
STARTUP_WINDOWS = [(10 * US, 80 * US, "v(vout)"), (130.1 * US, 200 * US, "v(vout)"), (20.1 * US, 260 * US, "v(vout2)"),
                   (431 * US, 551 * US, "v(vout)"), (611 * US, 731 * US, "v(vout3)")]


def startup_record(taus, final=0.9):
    # five starts with their own time constants, and a VG step response at 200 us
    time = np.linspace(0, 731 * US, 36551)
    record = {"time": time}
    for column in ("v(vout)", "v(vout2)", "v(vout3)"):
        record[column] = np.zeros_like(time)
    for tau, (start, _, column) in zip(taus, STARTUP_WINDOWS):
        after = time >= start
        record[column][after] = final - 0.2 * np.exp(-(time[after] - start) / tau)
    record["v(vg)"] = 1.0 + np.where(time < 200 * US, 0, 0.004 * (1 - np.exp(-(time - 200 * US) / 2e-6)))
    return record


@pytest.mark.parametrize("taus", [(1, 2, 3, 1.5, 2.5), (3, 2, 1, 1.5, 2.5), (1, 3, 2, 1.5, 2.5),
                                  (1, 2, 1.5, 3, 2.5), (1, 2, 1.5, 2.5, 3)])
def test_startup_reports_slowest_start(tmp_path, taus):
    write_table(tmp_path / "startup.dat", startup_record([tau * US for tau in taus], final=3.0e-3 * 300.15))
    code, figures, error = run_post("startup_post.py", tmp_path)
    assert code == 0, error
    assert figures["settle_time"] == pytest.approx(3 * math.log(0.2 / 0.3e-3), rel=0.01)
    assert figures["step_overshoot"] == pytest.approx(0.0, abs=0.01)


def test_startup_prints_each_power_cycle(tmp_path):
    write_table(tmp_path / "startup.dat", startup_record([1 * US, 1 * US, 1 * US, 2 * US, 4 * US],
                                                         final=3.0e-3 * 300.15))
    code, figures, error = run_post("startup_post.py", tmp_path)
    assert code == 0, error
    assert figures["settle_cycle_20us"] == pytest.approx(2 * math.log(0.2 / 0.3e-3), rel=0.01)
    assert figures["settle_cycle_200us"] == pytest.approx(4 * math.log(0.2 / 0.3e-3), rel=0.01)
    assert figures["settle_ramp"] == pytest.approx(math.log(0.2 / 0.3e-3), rel=0.01)


@pytest.mark.parametrize("column, after", [("v(vout2)", 0.0), ("v(vout3)", 0.0), ("v(vout)", 431 * US)])
def test_startup_fails_when_loop_never_starts(tmp_path, column, after):
    record = startup_record([1 * US] * 5, final=3.0e-3 * 300.15)
    record[column][record["time"] >= after] = 0.0
    write_table(tmp_path / "startup.dat", record)
    code, figures, error = run_post("startup_post.py", tmp_path)
    assert code != 0
    assert "settle_time" not in figures
    assert "did not start" in error


def test_startup_fails_without_power_cycle_column(tmp_path):
    record = startup_record([1 * US] * 5, final=3.0e-3 * 300.15)
    del record["v(vout3)"]
    write_table(tmp_path / "startup.dat", record)
    code, figures, _ = run_post("startup_post.py", tmp_path)
    assert code != 0 and not figures


def test_startup_fails_at_wrong_temperature(tmp_path):
    # the same record read as a 125 C run is 25 % low, so not running
    write_table(tmp_path / "startup.dat", startup_record([1 * US] * 5, final=3.0e-3 * 300.15))
    code, _, _ = run_post("startup_post.py", tmp_path, temp=125)
    assert code != 0


def test_startup_fails_on_missing_record(tmp_path):
    code, figures, _ = run_post("startup_post.py", tmp_path)
    assert code != 0 and not figures


def write_transfer(folder, slope=3.03e-3, low=0.999, high=1.002):
    # main sweep, then the same line scaled at 1.62 V and at 1.98 V
    temps = np.arange(-40.0, 126.0, 5.0)
    vout = slope * (temps + measure.KELVIN)
    va = np.full(temps.size, 0.7)
    write_table(folder / "transfer.dat", {"temp-sweep": temps, "v(vout)": vout, "va": va,
                                          "vb": va - 0.4e-3, "vg": np.linspace(0.9, 1.1, temps.size)})
    write_table(folder / "supply_low.dat", {"temp-sweep": temps, "v(vout)": vout * low})
    write_table(folder / "supply_high.dat", {"temp-sweep": temps, "v(vout)": vout * high})


def test_transfer_post_prints_figures(tmp_path):
    write_transfer(tmp_path)
    code, figures, error = run_post("transfer_post.py", tmp_path)
    assert code == 0, error
    assert figures["slope"] == pytest.approx(3.03, rel=1e-6)
    assert figures["ptat_error"] == pytest.approx(1.0, rel=1e-4)
    assert figures["offset"] == pytest.approx(0.4, rel=1e-6)
    assert figures["vg_min"] == pytest.approx(0.9)
    assert figures["vg_max"] == pytest.approx(1.1)
    assert figures["supply_sensitivity_room"] == pytest.approx(0.3 / 0.36, rel=1e-5)
    assert figures["supply_error"] == pytest.approx(0.003 * 3.03 / 3.00 * 398.15, rel=1e-5)
    assert not any(name.startswith("margin") for name in figures)


def test_transfer_post_reads_supply_sign(tmp_path):
    write_transfer(tmp_path, low=1.002, high=0.999)
    code, figures, error = run_post("transfer_post.py", tmp_path)
    assert code == 0, error
    assert figures["supply_sensitivity_cold"] == pytest.approx(-0.3 / 0.36, rel=1e-5)


def test_transfer_post_fails_without_supply_sweep(tmp_path):
    write_transfer(tmp_path)
    (tmp_path / "supply_high.dat").unlink()
    code, figures, _ = run_post("transfer_post.py", tmp_path)
    assert code != 0 and not figures


def test_transfer_post_fails_on_garbled_record(tmp_path):
    write_transfer(tmp_path)
    (tmp_path / "transfer.dat").write_text((ROOT / "tests/cases/garbled_transfer.dat").read_text())
    code, figures, _ = run_post("transfer_post.py", tmp_path)
    assert code != 0 and not figures


def test_noise_post_reads_total(tmp_path):
    temps = np.arange(-40.0, 126.0, 5.0)
    write_table(tmp_path / "noise_transfer.dat", {"temp-sweep": temps, "v(vout)": 3.0e-3 * (temps + measure.KELVIN)})
    (tmp_path / "noise_totals.txt").write_text((ROOT / "tests/cases/noise_totals_devices.txt").read_text())
    code, figures, error = run_post("noise_post.py", tmp_path)
    assert code == 0, error
    assert figures["noise_uv"] == pytest.approx(100.0)
    assert figures["noise_rms"] == pytest.approx(100e-6 / 3.0e-3)
    assert not any(name.startswith("noise_share") for name in figures)


def test_noise_post_fails_without_total(tmp_path):
    temps = np.arange(-40.0, 126.0, 5.0)
    write_table(tmp_path / "noise_transfer.dat", {"temp-sweep": temps, "v(vout)": 3.0e-3 * (temps + measure.KELVIN)})
    (tmp_path / "noise_totals.txt").write_text("inoise_total = 3.3e-02\n")
    code, figures, _ = run_post("noise_post.py", tmp_path)
    assert code != 0 and not figures


def write_headroom(path, points, dip="pair_b"):
    # every device 0.2 V clear except one, which dips to 0.05 V at one point
    columns = {"vg": np.linspace(0.95, 1.25, points)}
    for device in ["tail", "pair_a", "pair_b", "load_a", "load_b", "drive", "source", "mp3"]:
        columns[f"vds_{device}"] = np.full(points, -0.5)
        columns[f"vdsat_{device}"] = np.full(points, -0.3)
    columns[f"vds_{dip}"][points // 2] = -0.35
    write_table(path, columns)
    write_table(path.parent / "headroom_low_supply.dat",
                {"temp-sweep": np.linspace(-40, 125, points), "vds_mp3": np.full(points, -0.42),
                 "vdsat_mp3": np.full(points, -0.3)})


DEVICE_SHARES = {"mp1": 1.0, "mp2": 4.0, "mp3": 2.25, "pair": 25.0, "load": 5.0, "pnp": 29.0,
                 "r1": 5.0, "rout": 2.69, "degeneration": 2.0, "rz": 0.25, "resistors": 10.94}


def test_devices_post_prints_margins_and_shares(tmp_path):
    write_headroom(tmp_path / "headroom.dat", 34)
    (tmp_path / "noise_devices.txt").write_text((ROOT / "tests/cases/noise_totals_devices.txt").read_text())
    code, figures, error = run_post("devices_post.py", tmp_path)
    assert code == 0, error
    assert figures["margin_pair"] == pytest.approx(0.05)
    assert figures["margin_tail"] == pytest.approx(0.2)
    assert figures["margin_mp3"] == pytest.approx(0.2)
    assert figures["margin_mp3_low_supply"] == pytest.approx(0.12)
    assert figures["vg_min"] == pytest.approx(0.95)
    assert figures["vg_max"] == pytest.approx(1.25)
    for name, share in DEVICE_SHARES.items():
        assert figures[f"noise_share_{name}"] == pytest.approx(share, rel=1e-6), name


@pytest.mark.parametrize("dip, group", [("pair_a", "pair"), ("load_a", "load"), ("load_b", "load"), ("tail", "tail"),
                                        ("drive", "second_stage_n"), ("source", "second_stage_p"), ("mp3", "mp3")])
def test_devices_post_finds_each_dip(tmp_path, dip, group):
    write_headroom(tmp_path / "headroom.dat", 34, dip=dip)
    (tmp_path / "noise_devices.txt").write_text((ROOT / "tests/cases/noise_totals_devices.txt").read_text())
    code, figures, error = run_post("devices_post.py", tmp_path)
    assert code == 0, error
    margins = {name: value for name, value in figures.items()
               if name.startswith("margin_") and not name.endswith("_low_supply")}
    assert len(margins) == 6
    for name, value in margins.items():
        assert value == pytest.approx(0.05 if name == f"margin_{group}" else 0.2), name


def test_devices_post_fails_without_rz(tmp_path):
    write_headroom(tmp_path / "headroom.dat", 34)
    lines = (ROOT / "tests/cases/noise_totals_devices.txt").read_text().splitlines()
    (tmp_path / "noise_devices.txt").write_text("\n".join(line for line in lines if "xrnull" not in line) + "\n")
    code, figures, error = run_post("devices_post.py", tmp_path)
    assert code != 0 and not figures
    assert "rz" in error


def test_devices_post_fails_without_headroom(tmp_path):
    (tmp_path / "noise_devices.txt").write_text((ROOT / "tests/cases/noise_totals_devices.txt").read_text())
    code, figures, _ = run_post("devices_post.py", tmp_path)
    assert code != 0 and not figures


def write_complex(path, frequency, columns):
    names = list(columns)
    header = ["frequency"] + [name for name in names for _ in range(2)]
    lines = [" ".join(header)]
    for index, value in enumerate(frequency):
        fields = [f"{value:.12e}"]
        for name in names:
            fields += [f"{columns[name][index].real:.12e}", f"{columns[name][index].imag:.12e}"]
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")


def test_loop_post_reads_known_margin(tmp_path):
    # amplifier of gain A behind Zo, load ZL; node voltages of both injections written as ngspice would
    frequency = np.logspace(0, 8, 321)
    s = 2j * math.pi * frequency
    amplifier = 1000.0 / ((1 + s / (2 * math.pi * 1e3)) * (1 + s / (2 * math.pi * 1e6)))
    output, load = 2e3, 50e3
    core = 0.25 / (1 + s / (2 * math.pi * 2e6))

    # voltage injection of 1 V: v(vg) = v(vgamp) + 1, v(vgamp) = -A v(vg) - Zo v(vg) / ZL
    vg = 1.0 / (1 + amplifier + output / load)
    vgamp = vg - 1.0
    write_complex(tmp_path / "loop_voltage.dat", frequency, {"v(vg)": vg, "v(vgamp)": vgamp})

    # current injection of 1 A: node voltage v, current into the amplifier side v (1 + A) / Zo
    node = 1.0 / ((1 + amplifier) / output + 1 / load)
    write_complex(tmp_path / "loop_current.dat", frequency,
                  {"into_amplifier": node * (1 + amplifier) / output, "v(vg)": node,
                   "v(va)": 0.1 * core * node, "v(vb)": 1.1 * core * node})

    code, figures, error = run_post("loop_post.py", tmp_path)
    assert code == 0, error
    true_loop = amplifier * load / (load + output)
    crossover, margin, _ = measure.loop_margins(frequency, true_loop)
    assert figures["phase_margin"] == pytest.approx(margin, abs=0.2)
    assert figures["crossover"] == pytest.approx(crossover, rel=0.01)
    assert figures["vb_pole"] == pytest.approx(2e6, rel=0.01)


def test_transfer_post_fails_on_shifted_supply_sweep(tmp_path):
    write_transfer(tmp_path)
    table = measure.read_table(tmp_path / "supply_low.dat", ["temp-sweep", "v(vout)"])
    write_table(tmp_path / "supply_low.dat", {"temp-sweep": table["temp-sweep"] + 1.0, "v(vout)": table["v(vout)"]})
    code, figures, error = run_post("transfer_post.py", tmp_path)
    assert code != 0 and not figures
    assert "temperatures differ" in error


def test_devices_post_fails_without_low_supply_sweep(tmp_path):
    write_headroom(tmp_path / "headroom.dat", 34)
    (tmp_path / "headroom_low_supply.dat").unlink()
    (tmp_path / "noise_devices.txt").write_text((ROOT / "tests/cases/noise_totals_devices.txt").read_text())
    code, figures, _ = run_post("devices_post.py", tmp_path)
    assert code != 0 and not figures
