"""Supply ripple, rejection, step and enable post-processing tests"""
import math

import numpy as np
import pytest

from gotempsense import measure
from test_posts import ROOT, run_post, write_complex, write_table

US = 1e-6


def ripple_record(shift, amplitude=1e-3, frequency=1e6, quiet_drift=0.0):
    time = np.linspace(0, 130 * US, 26001)
    vout = 0.9 + quiet_drift * time / (10 * US)
    on = time >= 10 * US
    vout = np.where(on, 0.9 + shift + amplitude * np.sin(2 * math.pi * frequency * (time - 10 * US)), vout)
    return {"time": time, "v(vout)": vout, "v(vdd)": 1.8 + 0.05 * on * np.sin(2 * math.pi * frequency * time)}


@pytest.mark.parametrize("shift, frequency", [(-0.3e-3, 1e6), (0.6e-3, 1e6), (0.6e-3, 1e5)])
def test_ripple_post_reads_shift_and_its_sign(tmp_path, shift, frequency):
    write_table(tmp_path / "ripple.dat", ripple_record(shift, frequency=frequency))
    code, figures, error = run_post("ripple_post.py", tmp_path)
    assert code == 0, error
    assert figures["shift"] == pytest.approx(shift / 3e-3, abs=1e-3)
    assert figures["ripple"] == pytest.approx(2.0, rel=1e-3)
    assert figures["shift_drift"] == pytest.approx(0.0, abs=1e-3)


def test_ripple_post_reads_a_drifting_mean(tmp_path):
    record = ripple_record(0.0, frequency=1e5)
    record["v(vout)"] = record["v(vout)"] + np.where(record["time"] >= 80 * US, 0.3e-3 * (record["time"] - 80 * US) / (50 * US), 0.0)
    write_table(tmp_path / "ripple.dat", record)
    code, figures, error = run_post("ripple_post.py", tmp_path)
    assert code == 0, error
    # the two 20 us windows sit 30 us apart on a 0.3 mV in 50 us ramp: 0.18 mV, 0.06 K
    assert figures["shift_drift"] == pytest.approx(0.06, abs=2e-3)


def test_ripple_post_fails_when_not_settled_before_ripple(tmp_path):
    write_table(tmp_path / "ripple.dat", ripple_record(0.0, quiet_drift=1e-3))
    code, figures, error = run_post("ripple_post.py", tmp_path)
    assert code != 0 and not figures
    assert "before the ripple" in error


def test_ripple_post_fails_on_missing_record(tmp_path):
    code, figures, _ = run_post("ripple_post.py", tmp_path)
    assert code != 0 and not figures


def rejection_record(peak_db, peak_frequency=2e5, low_db=-40.0):
    frequency = np.logspace(1, 7, 241)
    s = 1j * frequency / peak_frequency
    # a low-frequency floor plus a resonance whose magnitude at its centre is peak_db
    resonance = 10 ** (peak_db / 20) * s / (1 + s) ** 2 * 2
    ratio = 10 ** (low_db / 20) + resonance
    vdd = np.full(frequency.size, 0.99 + 0j)
    return frequency, {"v(vout)": ratio * vdd, "v(vdd)": vdd}


@pytest.mark.parametrize("peak_db", [-12.0, 3.0])
def test_psrr_post_reads_peak_and_low(tmp_path, peak_db):
    frequency, columns = rejection_record(peak_db)
    write_complex(tmp_path / "psrr.dat", frequency, columns)
    code, figures, error = run_post("psrr_post.py", tmp_path)
    assert code == 0, error
    assert figures["peak"] == pytest.approx(peak_db, abs=0.4)
    assert figures["peak_frequency"] == pytest.approx(2e5, rel=0.06)
    assert figures["low"] == pytest.approx(-40.0, abs=0.2)


def test_psrr_post_fails_on_short_sweep(tmp_path):
    frequency, columns = rejection_record(-12.0)
    keep = frequency <= 1e6
    write_complex(tmp_path / "psrr.dat", frequency[keep], {name: value[keep] for name, value in columns.items()})
    code, figures, error = run_post("psrr_post.py", tmp_path)
    assert code != 0 and not figures
    assert "does not cover" in error


def test_psrr_post_fails_on_garbled_record(tmp_path):
    (tmp_path / "psrr.dat").write_text((ROOT / "tests/cases/garbled_transfer.dat").read_text())
    code, figures, _ = run_post("psrr_post.py", tmp_path)
    assert code != 0 and not figures


def linestep_record(rise_tau, fall_tau, sense_dip=0.0):
    time = np.linspace(0, 200 * US, 20001)
    vout = np.full(time.size, 0.9)
    for start, stop, tau, sign in [(60 * US, 130 * US, rise_tau, 1), (130 * US, 200 * US, fall_tau, -1)]:
        # each disturbance starts at the end of its 1 us edge
        window = (time > start + 1 * US) & (time <= stop)
        vout[window] = 0.9 + sign * 0.1 * np.exp(-(time[window] - start - 1 * US) / tau)
    vg = np.full(time.size, 1.0)
    sense = np.full(time.size, 1.8)
    sense[time > 140 * US] = 1.8 - sense_dip
    return {"time": time, "v(vout)": vout, "v(vdd)": np.full(time.size, 1.8), "v(xdut.vg)": vg,
            "v(xdut.xstart.sense)": sense}


@pytest.mark.parametrize("rise_tau, fall_tau", [(2 * US, 4 * US), (4 * US, 2 * US)])
def test_linestep_post_reports_slower_step(tmp_path, rise_tau, fall_tau):
    write_table(tmp_path / "linestep.dat", linestep_record(rise_tau, fall_tau))
    code, figures, error = run_post("linestep_post.py", tmp_path)
    assert code == 0, error
    slowest = 1 + 4 * math.log(0.1 / 0.3e-3)
    assert figures["settle_time"] == pytest.approx(slowest, rel=0.01)
    assert figures["excursion_rise"] == pytest.approx(100.0, rel=0.01)
    assert figures["sense_margin"] == pytest.approx(0.8)


def test_linestep_post_reads_pull_down_drive(tmp_path):
    write_table(tmp_path / "linestep.dat", linestep_record(2 * US, 2 * US, sense_dip=1.2))
    code, figures, error = run_post("linestep_post.py", tmp_path)
    assert code == 0, error
    assert figures["sense_margin"] == pytest.approx(-0.4)


def test_linestep_post_fails_without_sense(tmp_path):
    record = linestep_record(2 * US, 2 * US)
    del record["v(xdut.xstart.sense)"]
    write_table(tmp_path / "linestep.dat", record)
    code, figures, _ = run_post("linestep_post.py", tmp_path)
    assert code != 0 and not figures


def enable_record(vout, idd, idd_running=25e-6, running_vout=0.9, wobble=0.0):
    time = np.linspace(0, 150 * US, 7501)
    return {"time": time, "v(vout)": vout + wobble * np.sin(2 * math.pi * time / (10 * US)),
            "idd": np.full(time.size, idd), "idd_running": np.full(time.size, idd_running),
            "v(vouton)": np.full(time.size, running_vout)}


def test_enable_post_reads_running_state(tmp_path):
    write_table(tmp_path / "enable.dat", enable_record(0.9 * 1.02, 28e-6))
    code, figures, error = run_post("enable_post.py", tmp_path)
    assert code == 0, error
    assert figures["running"] == 1
    assert figures["state_error"] == pytest.approx(100 * (0.918 / (3e-3 * 300.15) - 1), rel=1e-4)
    assert figures["crowbar"] == pytest.approx(3.0, rel=1e-6)
    assert figures["idd"] == pytest.approx(28.0, rel=1e-6)


def test_enable_post_reads_off_state_and_oscillation(tmp_path):
    write_table(tmp_path / "enable.dat", enable_record(5e-3, 1.5e-6, wobble=2e-3))
    code, figures, error = run_post("enable_post.py", tmp_path)
    assert code == 0, error
    assert figures["running"] == 0
    assert figures["state_error"] == 0
    assert figures["crowbar"] == pytest.approx(1.5, rel=1e-6)
    assert figures["vout_ripple"] == pytest.approx(4.0, rel=1e-3)


def test_enable_post_reads_half_on_output_as_wrong(tmp_path):
    write_table(tmp_path / "enable.dat", enable_record(0.45, 12e-6))
    code, figures, error = run_post("enable_post.py", tmp_path)
    assert code == 0, error
    assert figures["state_error"] == pytest.approx(100 * (1 - 0.45 / (3e-3 * 300.15)), rel=1e-4)


def test_enable_post_fails_when_reference_is_dead(tmp_path):
    write_table(tmp_path / "enable.dat", enable_record(0.9, 25e-6, running_vout=0.0))
    code, figures, error = run_post("enable_post.py", tmp_path)
    assert code != 0 and not figures
    assert "running copy" in error


def ramp_record(high=1.1, low=0.7, tau=3 * US, final=0.9):
    time = np.linspace(0, 2.4e-3, 24001)
    en = np.interp(time, [0, 0.1e-3, 1.1e-3, 1.3e-3, 2.3e-3, 2.4e-3], [0, 0, 1.8, 1.8, 0, 0])
    rising = time <= 1.2e-3
    on = np.where(rising, en >= high, en > low)
    enable = np.where(on, 1.8, 0.0)
    turn_on = 0.1e-3 + 1e-3 * high / 1.8
    vout = np.where(on, final - 0.5 * np.exp(-(time - turn_on) / tau), 0.0)
    return {"time": time, "v(vout)": vout, "v(en)": en, "v(vdd)": np.full(time.size, 1.8), "v(xdut.enable)": enable}


@pytest.mark.parametrize("high, low", [(1.1, 0.7), (0.95, 0.85)])
def test_enable_ramp_post_reads_thresholds(tmp_path, high, low):
    write_table(tmp_path / "enable_ramp.dat", ramp_record(high, low))
    code, figures, error = run_post("enable_ramp_post.py", tmp_path)
    assert code == 0, error
    assert figures["threshold_high"] == pytest.approx(high, abs=0.005)
    assert figures["threshold_low"] == pytest.approx(low, abs=0.005)
    assert figures["hysteresis"] == pytest.approx(high - low, abs=0.01)
    assert figures["settle_time"] == pytest.approx(3 * math.log(0.5 / 0.3e-3), rel=0.05)


def test_enable_ramp_post_fails_when_trigger_never_turns_on(tmp_path):
    record = ramp_record()
    record["v(xdut.enable)"] = np.zeros_like(record["time"])
    write_table(tmp_path / "enable_ramp.dat", record)
    code, figures, _ = run_post("enable_ramp_post.py", tmp_path)
    assert code != 0 and not figures


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert measure.window_mean(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)


@pytest.mark.parametrize("rising, expected", [(True, 0.3), (False, 0.7)])
def test_crossing_time_each_way(rising, expected):
    time = np.linspace(0, 1, 101)
    value = np.where(time < 0.5, time, 1 - time) * 2
    assert measure.crossing_time(time, value, 0.6, rising=rising) == pytest.approx(expected, abs=1e-9)
