"""ADC interface measurements"""
import math
import pathlib
import re

import numpy as np

from gotempsense import measure

SETTLE_TOLERANCE = 0.3e-3
FINAL_SPAN = 2e-6
DRIFT_SPAN = 10e-6
DRIFT_SHARE = 0.1
EXCURSION_MARGIN = 10e-3
MISMATCH_TEMPS = (-40.0, 27.0, 125.0)
SAMPLE_PICOFARADS = (1, 2, 5)
PRECHARGES = {"ground": 0, "supply": 1}
US = 1e-6

# start of each start-up event in the start-up bench, its output and the end of its window (s)
STARTS = {
    "ramp": ("v(vout)", 0.0, 80 * US),
    "reenable": ("v(vout)", 130.1 * US, 200 * US),
    "disabled": ("v(vout2)", 20.1 * US, 260 * US),
}

_PRINTED = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(?:\s+(?:from|to|at)\s*=.*)?")


# run logs

def read_printed(path, names):
    """Named figures that ngspice printed into a run log, as 'name = value' or a meas line.

    Every name must appear once with a finite value. Other lines of the log are left alone.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: missing")
    wanted = {name.lower(): name for name in names}
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = _PRINTED.fullmatch(line.strip())
        if not match or match.group(1).lower() not in wanted:
            continue
        name = wanted[match.group(1).lower()]
        try:
            value = float(match.group(2))
        except ValueError:
            raise measure.MeasureError(f"{path}:{number}: bad value {match.group(2)} for {name}") from None
        if not math.isfinite(value):
            raise measure.MeasureError(f"{path}:{number}: non-finite value for {name}")
        if name in found:
            raise measure.MeasureError(f"{path}:{number}: {name} printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def find_run(folder, corner, temp=None):
    """The run of a corner under a bench's folder: CORNER alone, or CORNER_temp_T at temperature temp."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise measure.MeasureError(f"{folder}: missing")
    if temp is None:
        run = folder / corner
        if not run.is_dir():
            raise measure.MeasureError(f"{run}: missing")
        return run
    prefix = f"{corner}_temp_"
    runs = []
    for run in folder.iterdir():
        if not run.name.startswith(prefix):
            continue
        try:
            if float(run.name[len(prefix):]) == temp:
                runs.append(run)
        except ValueError:
            continue
    if not runs:
        raise measure.MeasureError(f"{folder}: no run at {corner}, {temp:g} C")
    if len(runs) > 1:
        raise measure.MeasureError(f"{folder}: {len(runs)} runs at {corner}, {temp:g} C")
    return runs[0]


def netlist_of(run):
    """Which blocks a run simulated from their extraction, from the header lines of its cells.spice."""
    path = pathlib.Path(run) / "cells.spice"
    if not path.is_file():
        raise measure.MeasureError(f"{path}: missing")
    text = path.read_text()
    extracted = [cell for cell in ("ptat_core", "ptat_amp") if f"* {cell}, extracted" in text]
    if len(extracted) == 2:
        return "core and amplifier extracted"
    if extracted:
        return f"{extracted[0]} extracted"
    return "schematic"


# sampling capacitor settling

def closing_time(time, gate, level):
    """Time at which a switch's gate first rises through level, interpolated."""
    time = np.asarray(time, dtype=float)
    gate = np.asarray(gate, dtype=float)
    if gate.size < 2 or gate.size != time.size:
        raise measure.MeasureError("closing: need matching time and gate points")
    if gate[0] >= level:
        raise measure.MeasureError("closing: the switch is closed from the start")
    above = np.nonzero(gate >= level)[0]
    if above.size == 0:
        raise measure.MeasureError("closing: the switch never closes")
    index = above[0]
    g0, g1 = gate[index - 1], gate[index]
    t0, t1 = time[index - 1], time[index]
    return t0 + (t1 - t0) * (level - g0) / (g1 - g0)


def settle_after(time, value, start, stop, tolerance=SETTLE_TOLERANCE, final_span=FINAL_SPAN,
                 drift_span=DRIFT_SPAN):
    """Settle time and final value as measure.settle_time takes them, on a tail that no longer drifts.

    The final value is the mean of the last final_span. A record that still drifts by more than a
    tenth of the tolerance over its last drift_span would move that mean, so it fails.
    """
    settle, final = measure.settle_time(time, value, start, stop, tolerance, final_span)
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    tail = (time >= stop - drift_span) & (time <= stop)
    drift = float(np.ptp(value[tail]))
    if drift > DRIFT_SHARE * tolerance:
        raise measure.MeasureError(
            f"settle: still drifting, {drift * 1e3:.3g} mV over the last {drift_span * 1e6:g} us")
    return settle, final


def worst(values):
    """The label and value of the largest of labelled values; the first label wins a tie."""
    if not values:
        raise measure.MeasureError("worst: no values")
    label = max(values, key=lambda key: values[key])
    return label, values[label]


def sampling_settle(table, tolerance=SETTLE_TOLERANCE):
    """Settling of VOUT and the sampled voltage after the sampling switch closes.

    Returns the later of the two settle times (s), VOUT's final value, and VOUT's largest
    departure from it after closing (V, signed).
    """
    time = table["time"]
    gate = table["v(phi)"]
    start = closing_time(time, gate, 0.5 * float(np.max(gate)))
    stop = float(time[-1])
    settle_vout, final = settle_after(time, table["v(vout)"], start, stop, tolerance)
    settle_sample, _ = settle_after(time, table["v(sample)"], start, stop, tolerance)
    after = time >= start
    departure = table["v(vout)"][after] - final
    return max(settle_vout, settle_sample), final, float(departure[np.argmax(np.abs(departure))])


def settling_figures(tables, temp_c):
    """Settle time (us) for each sampling capacitor, the worse of both pre-charges, and each one's.

    tables maps (picofarad, precharge) to a record with time, v(vout), v(sample) and v(phi).
    The departure figures are VOUT's largest move after closing (mV).
    """
    result = {}
    for picofarad in sorted({key[0] for key in tables}):
        settles = {}
        for precharge in PRECHARGES:
            if (picofarad, precharge) not in tables:
                raise measure.MeasureError(f"settling: no record of {picofarad} pF pre-charged to {precharge}")
            settle, final, departure = sampling_settle(tables[picofarad, precharge])
            if not measure.is_running(final, temp_c):
                raise measure.MeasureError(
                    f"settling: VOUT settles at {final:.4f} V with {picofarad} pF from {precharge}, "
                    f"not within 3 % of 3.00 mV/K x T: the IP is not running")
            settles[precharge] = settle
            result[f"settle_{picofarad}pf_{precharge}"] = settle / US
            result[f"departure_{picofarad}pf_{precharge}"] = departure * 1e3
        result[f"settle_{picofarad}pf"] = worst(settles)[1] / US
    return result


def read_settling(run, picofarads=SAMPLE_PICOFARADS):
    """Records of the settling bench, one for each sampling capacitor and pre-charge."""
    run = pathlib.Path(run)
    columns = ["time", "v(vout)", "v(sample)", "v(phi)"]
    return {(picofarad, precharge): measure.read_table(run / f"settling_{picofarad}pf_{level}.dat", columns)
            for picofarad in picofarads for precharge, level in PRECHARGES.items()}


# output resistance

def impedance_at(frequency, impedance, at):
    """Impedance at a frequency of the sweep, which must hold that point."""
    frequency = np.asarray(frequency, dtype=float)
    points = np.nonzero(np.isclose(frequency, at, rtol=1e-6, atol=0))[0]
    if points.size != 1:
        raise measure.MeasureError(f"impedance: the sweep has no point at {at:g} Hz")
    return complex(np.asarray(impedance)[points[0]])


# start-up excursion

def excursion(time, value, start, stop, margin=EXCURSION_MARGIN, final_span=FINAL_SPAN):
    """Peak of a start within start to stop and how far and how long it stays above its final value.

    The final value is the mean of the last final_span. Returns the peak (V), its time after start
    (s), its height above the final value (V), the time spent more than margin above the final
    value (s), the time after start at which it last comes down within margin (s, 0 if it never
    rises that far) and the final value (V).
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 3 or time.size != value.size or np.any(np.diff(time) < 0):
        raise measure.MeasureError("excursion: need increasing time, one value each")
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"excursion: window {start:g} to {stop:g} s outside the record")
    tail = (time >= stop - final_span) & (time <= stop)
    if np.count_nonzero(tail) < 2:
        raise measure.MeasureError("excursion: too few points to take the final value")
    final = float(np.mean(value[tail]))
    window = np.nonzero((time >= start) & (time <= stop))[0]
    peak = window[np.argmax(value[window])]

    # add up the time above final + margin, crossings interpolated
    above = value[window] - (final + margin)
    times = time[window]
    if above[-1] > 0:
        raise measure.MeasureError("excursion: still above the final value at the end of the window")
    width = 0.0
    end = start
    for index in range(len(window) - 1):
        a0, a1 = above[index], above[index + 1]
        step = times[index + 1] - times[index]
        if a0 > 0 and a1 > 0:
            width += step
        elif a0 > 0 or a1 > 0:
            share = max(a0, a1) / abs(a1 - a0)
            width += step * share
            if a0 > 0:
                end = times[index] + step * share
    return {
        "peak": float(value[peak]),
        "peak_time": float(time[peak]) - start,
        "height": float(value[peak]) - final,
        "width": width,
        "end": end - start,
        "final": final,
    }


def startup_excursions(table, starts=STARTS):
    """Excursion figures of each start in a start-up record: V, us after its start, mV, us."""
    result = {}
    for name, (column, start, stop) in starts.items():
        if column not in table:
            raise measure.MeasureError(f"excursion: no column {column}")
        found = excursion(table["time"], table[column], start, stop)
        result[f"{name}_peak"] = found["peak"]
        result[f"{name}_peak_time"] = found["peak_time"] / US
        result[f"{name}_excursion"] = found["height"] * 1e3
        result[f"{name}_excursion_width"] = found["width"] / US
        result[f"{name}_excursion_end"] = found["end"] / US
        result[f"{name}_final"] = found["final"]
    return result


# untrimmed and corrected spread

def sample_errors(temp_c, vout, temps=MISMATCH_TEMPS):
    """Untrimmed error VOUT / 3.00 mV/K - T and the error after the 27 C correction, K, at each temperature."""
    temp_c = np.asarray(temp_c, dtype=float)
    vout = np.asarray(vout, dtype=float)
    untrimmed = measure.untrimmed_error(temp_c, vout)
    corrected = measure.corrected_error(temp_c, vout)
    return {
        "untrimmed": {temp: measure.value_at(temp_c, untrimmed, temp) for temp in temps},
        "corrected": {temp: measure.value_at(temp_c, corrected, temp) for temp in temps},
    }


def mismatch_errors(folder, corner, count, temps=MISMATCH_TEMPS):
    """Errors of samples 1 to count from their transfer.dat, by kind and temperature. A missing sample fails."""
    folder = pathlib.Path(folder)
    if count < 2:
        raise measure.MeasureError("mismatch: need at least two samples")
    missing = [index for index in range(1, count + 1)
               if not (folder / f"{corner}_sample_{index}" / "transfer.dat").is_file()]
    if missing:
        raise measure.MeasureError(
            f"{folder}: {len(missing)} of {count} samples have no transfer.dat "
            f"(first {corner}_sample_{missing[0]}); rerun make mismatch")
    errors = {kind: {temp: [] for temp in temps} for kind in ("untrimmed", "corrected")}
    for index in range(1, count + 1):
        table = measure.read_table(folder / f"{corner}_sample_{index}" / "transfer.dat", ["temp-sweep", "v(vout)"])
        sample = sample_errors(table["temp-sweep"], table["v(vout)"], temps)
        for kind, values in sample.items():
            for temp, value in values.items():
                errors[kind][temp].append(value)
    return {kind: {temp: np.array(values) for temp, values in by_temp.items()} for kind, by_temp in errors.items()}


def spread_table(errors):
    """measure.spread of each kind at each temperature."""
    return {kind: {temp: measure.spread(values) for temp, values in by_temp.items()}
            for kind, by_temp in errors.items()}
