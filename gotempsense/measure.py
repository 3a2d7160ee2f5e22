"""Bench measurements"""
import math
import os
import pathlib
import re
import sys

import numpy as np

SLOPE_TARGET = 3.00e-3
KELVIN = 273.15
CORRECTION_KELVIN = 300.15
RUNNING_TOLERANCE = 0.03
SUPPLY_LOW = 1.62
SUPPLY_HIGH = 1.98
SUPPLY_TEMPS = {"cold": -40.0, "room": 27.0, "hot": 125.0}


class MeasureError(Exception):
    """A measurement that cannot be made from its input."""


def _text_lines(path):
    # the lines of a file that must exist, numbered from 1
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    return list(enumerate(path.read_text().splitlines(), start=1))


def _read_rows(path):
    # header names and a float array, one row a line, every row as wide as the header
    lines = [line for _, line in _text_lines(path) if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    return header, data


def _column_index(path, names, column):
    lowered = [name.lower() for name in names]
    if column.lower() not in lowered:
        raise MeasureError(f"{path}: no column {column} (has {' '.join(names)})")
    return lowered.index(column.lower())


def read_table(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    names, data = _read_rows(path)
    return {column: data[:, _column_index(path, names, column)] for column in columns}


def read_complex_table(path, columns):
    """Read an AC wrdata file; each complex vector has a real and an imaginary column."""
    header, data = _read_rows(path)
    if len(header) < 3 or len(header) % 2 == 0:
        raise MeasureError(f"{path}: header is not a scale and pairs of columns")
    names = header[1::2]
    if [name.lower() for name in header[2::2]] != [name.lower() for name in names]:
        raise MeasureError(f"{path}: header does not pair real and imaginary columns")
    table = {"frequency": data[:, 0]}
    for column in columns:
        index = 1 + 2 * _column_index(path, names, column)
        table[column] = data[:, index] + 1j * data[:, index + 1]
    return table


def run_folder():
    """The folder of the bench run that a post script reads."""
    return pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))


def report(bench, main):
    """Run a post script's main, print its figures as 'name = value', and fail on a bad input."""
    try:
        figures = main(run_folder())
    except MeasureError as error:
        sys.exit(f"{bench}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def read_figures(path):
    """Figures printed by a post script as 'name = number', one a line. Any other line fails."""
    figures = {}
    for number, line in _text_lines(path):
        if not line.strip():
            continue
        name, separator, value = line.partition(" = ")
        name = name.strip()
        if not separator or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise MeasureError(f"{path}:{number}: not a figure line: {line.strip()}")
        try:
            figure = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: bad value {value.strip()}") from None
        if not math.isfinite(figure):
            raise MeasureError(f"{path}:{number}: non-finite value for {name}")
        if name in figures:
            raise MeasureError(f"{path}:{number}: {name} printed twice")
        figures[name] = figure
    if not figures:
        raise MeasureError(f"{path}: no figures")
    return figures


def pick_figures(path, names):
    """The named figures of one run. A missing one fails."""
    figures = read_figures(path)
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return {name: figures[name] for name in names}


# transfer

def transfer_figures(temp_c, vout):
    """Slope, linearity, PTAT error and corrected errors of VOUT against temperature."""
    temp_c = np.asarray(temp_c, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if temp_c.size < 3 or temp_c.size != vout.size:
        raise MeasureError("transfer: need matching temperature and VOUT points")
    if temp_c.min() > -40 or temp_c.max() < 125:
        raise MeasureError("transfer: sweep does not reach -40 and 125 C")
    if np.any(np.diff(temp_c) <= 0):
        raise MeasureError("transfer: temperatures not increasing")
    kelvin = temp_c + KELVIN

    # least-squares line
    slope, intercept = np.polyfit(kelvin, vout, 1)
    if slope <= 0:
        raise MeasureError(f"transfer: slope {slope * 1e3:.4g} mV/K is not positive")
    linearity = np.max(np.abs(vout - (slope * kelvin + intercept))) / slope

    # untrimmed error against 3.00 mV/K x T
    ptat_error = np.max(np.abs(vout / (SLOPE_TARGET * kelvin) - 1.0)) * 100.0

    # single-point correction at 27 C
    reading = corrected_reading(temp_c, vout)
    error = reading - kelvin
    return {
        "slope": slope * 1e3,
        "linearity": linearity,
        "ptat_error": ptat_error,
        "error_cold": float(np.interp(-40.0, temp_c, error)),
        "error_hot": float(np.interp(125.0, temp_c, error)),
    }


def corrected_reading(temp_c, vout):
    """Scale VOUT so that it reads 300.15 K at 27 C; returns kelvin."""
    vout_27 = float(np.interp(27.0, temp_c, vout))
    if vout_27 <= 0:
        raise MeasureError("transfer: VOUT at 27 C is not positive")
    return np.asarray(vout) * CORRECTION_KELVIN / vout_27


def corrected_error(temp_c, vout):
    """Reading after the 27 C gain correction less the temperature, in K."""
    return corrected_reading(temp_c, vout) - (np.asarray(temp_c, dtype=float) + KELVIN)


def untrimmed_error(temp_c, vout):
    """VOUT read at 3.00 mV/K with no correction, less the temperature, in K."""
    return np.asarray(vout, dtype=float) / SLOPE_TARGET - (np.asarray(temp_c, dtype=float) + KELVIN)


def value_at(temp_c, values, temp):
    temp_c = np.asarray(temp_c, dtype=float)
    values = np.asarray(values, dtype=float)
    if temp_c.size < 2 or temp_c.size != values.size or np.any(np.diff(temp_c) <= 0):
        raise MeasureError("need increasing temperatures, one value each")
    if not temp_c.min() <= temp <= temp_c.max():
        raise MeasureError(f"no point at {temp} C")
    return float(np.interp(temp, temp_c, values))


def offset_mv(temp_c, va, vb):
    """Amplifier input offset as VA - VB at 27 C, in mV."""
    return value_at(temp_c, np.asarray(va) - np.asarray(vb), 27.0) * 1e3


def supply_figures(temp_c, vout, vout_low, vout_high, span=SUPPLY_HIGH - SUPPLY_LOW):
    """VOUT's supply sensitivity at -40, 27 and 125 C, and the largest change over the range in K.

    Sensitivity is the change from the low to the high supply over the span, in %/V of VOUT at the
    corner's own supply. supply_error is the largest change's magnitude read at 3.00 mV/K.
    """
    if span <= 0:
        raise MeasureError("supply: span is not positive")
    result = {}
    largest = 0.0
    for name, temp in SUPPLY_TEMPS.items():
        nominal = value_at(temp_c, vout, temp)
        if nominal <= 0:
            raise MeasureError(f"supply: VOUT at {temp:g} C is not positive")
        change = value_at(temp_c, vout_high, temp) - value_at(temp_c, vout_low, temp)
        result[f"supply_sensitivity_{name}"] = 100.0 * change / span / nominal
        largest = max(largest, abs(change) / SLOPE_TARGET)
    result["supply_error"] = largest
    return result


def read_supply_sweeps(folder, temp_c):
    """VOUT of the sweeps at the low and the high supply, which must share the main sweep's temperatures."""
    folder = pathlib.Path(folder)
    sweeps = []
    for name in ("supply_low.dat", "supply_high.dat"):
        sweep = read_table(folder / name, ["temp-sweep", "v(vout)"])
        if sweep["temp-sweep"].size != np.size(temp_c) or (sweep["temp-sweep"] != temp_c).any():
            raise MeasureError(f"{folder / name}: temperatures differ from the main sweep's")
        sweeps.append(sweep["v(vout)"])
    return tuple(sweeps)


def least_margin(vds, vdsat):
    """Least VDS - VDSAT over a sweep, from magnitudes so either polarity reads the same."""
    return float(np.min(np.abs(vds) - np.abs(vdsat)))


# start-up

def is_running(vout, temp_c):
    """True when VOUT lies within 3 % of 3.00 mV/K x T."""
    target = SLOPE_TARGET * (temp_c + KELVIN)
    return abs(vout / target - 1.0) <= RUNNING_TOLERANCE


def settle_time(time, value, start, stop, tolerance, final_span=2e-6):
    """Time after start at which value enters and stays within tolerance of its final value.

    The final value is the mean over the last final_span before stop.
    Returns (settle time, final value).
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 3 or np.any(np.diff(time) < 0):
        raise MeasureError("settle: time must be increasing")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"settle: window {start:g} to {stop:g} s outside the record")
    window = (time >= start) & (time <= stop)
    tail = (time >= stop - final_span) & (time <= stop)
    if np.count_nonzero(tail) < 2:
        raise MeasureError("settle: too few points to take the final value")
    final = float(np.mean(value[tail]))
    outside = np.nonzero(window & (np.abs(value - final) > tolerance))[0]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if time[last] >= stop - final_span:
        raise MeasureError("settle: still moving at the end of the window")

    # interpolate the crossing into the band
    t0, t1 = time[last], time[last + 1]
    e0, e1 = abs(value[last] - final), abs(value[last + 1] - final)
    crossing = t0 if e0 == e1 else t0 + (t1 - t0) * (e0 - tolerance) / (e0 - e1)
    return crossing - start, final


def overshoot_percent(time, value, start, stop, final_span=2e-6):
    """Peak excursion beyond the final change, in % of that change, for a step at start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    before = (time >= start - final_span) & (time < start)
    after = (time >= stop - final_span) & (time <= stop)
    if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
        raise MeasureError("overshoot: too few points before the step or at its end")
    initial = float(np.mean(value[before]))
    final = float(np.mean(value[after]))
    change = final - initial
    if change == 0:
        raise MeasureError("overshoot: the step moved nothing")
    window = (time >= start) & (time <= stop)
    excursion = (value[window] - initial) / change
    return max(0.0, float(np.max(excursion)) - 1.0) * 100.0


# supply ripple and steps

def window_mean(time, value, start, stop):
    """Time-weighted mean of value from start to stop (s)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 3 or time.size != value.size or np.any(np.diff(time) < 0):
        raise MeasureError("mean: need increasing times, one value each")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"mean: window {start:g} to {stop:g} s outside the record")
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    if times.size < 4:
        raise MeasureError("mean: too few points in the window")
    area = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)
    return float(area / (stop - start))


def ripple_figures(time, vout, quiet, shifted, drift_span, quiet_tolerance=0.1e-3):
    """Shift of VOUT's mean under ripple (K at 3.00 mV/K) and its peak-to-peak ripple (mV).

    quiet and shifted are (start, stop) windows before and after the ripple starts. VOUT must
    hold within quiet_tolerance over the quiet window, or the reference is not settled. The
    drift compares the means over the first and the last drift_span of the shifted window,
    which must hold a whole number of ripple periods.
    """
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    before = (time >= quiet[0]) & (time <= quiet[1])
    if np.count_nonzero(before) < 2:
        raise MeasureError("ripple: too few points in the quiet window")
    if np.ptp(vout[before]) > quiet_tolerance:
        raise MeasureError(f"ripple: VOUT moves {np.ptp(vout[before]) * 1e3:.3g} mV before the ripple starts")
    reference = window_mean(time, vout, *quiet)
    mean = window_mean(time, vout, *shifted)
    after = (time >= shifted[0]) & (time <= shifted[1])
    if not 0 < drift_span <= 0.5 * (shifted[1] - shifted[0]):
        raise MeasureError("ripple: the drift span must fit twice in the shifted window")
    drift = (window_mean(time, vout, shifted[1] - drift_span, shifted[1])
             - window_mean(time, vout, shifted[0], shifted[0] + drift_span))
    return {
        "shift": (mean - reference) / SLOPE_TARGET,
        "ripple": float(np.ptp(vout[after])) * 1e3,
        "shift_drift": drift / SLOPE_TARGET,
        "vout_quiet": reference,
    }


def rejection_figures(frequency, ratio, lowest=10.0, highest=10e6):
    """Largest and lowest-frequency gain from the supply to VOUT, in dB, over lowest to highest (Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.abs(np.asarray(ratio))
    if frequency.size < 3 or frequency.size != gain.size or np.any(np.diff(frequency) <= 0):
        raise MeasureError("rejection: need increasing frequencies, one value each")
    if frequency[0] > lowest * 1.001 or frequency[-1] < highest * 0.999:
        raise MeasureError(f"rejection: sweep does not cover {lowest:g} to {highest:g} Hz")
    if np.any(gain <= 0):
        raise MeasureError("rejection: zero gain")
    decibel = 20 * np.log10(gain)
    peak = int(np.argmax(decibel))
    return {
        "peak": float(decibel[peak]),
        "peak_frequency": float(frequency[peak]),
        "low": float(np.interp(np.log10(lowest), np.log10(frequency), decibel)),
    }


def step_figures(time, vout, steps, tolerance):
    """Settle time (s) and largest excursion (V) of VOUT after each supply step.

    steps maps a name to the (start, stop) window of one step, from the start of its edge.
    """
    result = {}
    for name, (start, stop) in steps.items():
        settle, final = settle_time(time, vout, start, stop, tolerance)
        window = (np.asarray(time) >= start) & (np.asarray(time) <= stop)
        result[f"settle_{name}"] = settle
        result[f"excursion_{name}"] = float(np.max(np.abs(np.asarray(vout)[window] - final)))
    return result


def crossing_time(time, value, level, rising, after=0.0):
    """First time after a given time at which value crosses level in the given direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    level = np.broadcast_to(np.asarray(level, dtype=float), value.shape)
    above = value > level
    for index in range(1, time.size):
        if time[index] <= after:
            continue
        if above[index] == rising and above[index - 1] != rising:
            d0 = value[index - 1] - level[index - 1]
            d1 = value[index] - level[index]
            return float(time[index - 1] + (time[index] - time[index - 1]) * d0 / (d0 - d1))
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing after {after:g} s")


def enable_state(vout, temp_c, off_level=10e-3):
    """The error of VOUT (%) against the state it shows: 0 when off (below off_level), else
    against 3.00 mV/K x T; and whether it runs."""
    if vout < off_level:
        return 0.0, False
    target = SLOPE_TARGET * (temp_c + KELVIN)
    return abs(vout / target - 1.0) * 100.0, True


# loop

def double_injection(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's voltage and current injection ratios."""
    tv = np.asarray(voltage_ratio)
    ti = np.asarray(current_ratio)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def loop_margins(frequency, loop_gain):
    """Crossover (Hz), phase margin (deg) and gain margin (dB) of a loop gain."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain)
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1.0:
        raise MeasureError("loop: gain below 1 at the lowest frequency")
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0:
        raise MeasureError("loop: no crossover within the sweep")
    index = below[0]
    crossover = _log_crossing(frequency, np.log10(magnitude), index, 0.0)
    phase = np.unwrap(np.angle(loop_gain))
    phase = phase - _low_frequency_phase(phase)

    # negative feedback has T near +|T| at low frequency, so the margin is 180 + phase
    phase_at_crossover = np.interp(np.log10(crossover), np.log10(frequency[index - 1:index + 1]),
                                   phase[index - 1:index + 1])
    phase_margin = 180.0 + math.degrees(phase_at_crossover)

    # gain margin where the phase reaches -180 relative to low frequency
    relative = np.degrees(phase)
    past = np.nonzero(relative <= -180.0)[0]
    if past.size == 0:
        gain_margin = math.inf
    else:
        point = past[0]
        if point == 0:
            raise MeasureError("loop: phase already at -180 at the lowest frequency")
        at = _log_crossing(frequency, relative, point, -180.0)
        gain_db = np.interp(np.log10(at), np.log10(frequency), 20 * np.log10(magnitude))
        gain_margin = -float(gain_db)
    return crossover, phase_margin, gain_margin


def _low_frequency_phase(phase):
    # a loop gain of the right sign sits at 0 (not 180) at low frequency
    start = phase[0]
    if abs(math.remainder(start, 2 * math.pi)) > math.pi / 2:
        raise MeasureError("loop: loop gain is negative at low frequency (positive feedback)")
    return start - math.remainder(start, 2 * math.pi)


def _log_crossing(frequency, values, index, level):
    f0, f1 = math.log10(frequency[index - 1]), math.log10(frequency[index])
    v0, v1 = values[index - 1], values[index]
    return 10 ** (f0 + (f1 - f0) * (v0 - level) / (v0 - v1))


def pole_frequency(frequency, response):
    """-3 dB frequency of a low-pass response, against its lowest-frequency value."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if magnitude[0] == 0:
        raise MeasureError("pole: zero response at the lowest frequency")
    relative = 20 * np.log10(magnitude / magnitude[0])
    below = np.nonzero(relative <= -3.0103)[0]
    if below.size == 0:
        raise MeasureError("pole: response does not fall 3 dB within the sweep")
    return _log_crossing(frequency, relative, below[0], -3.0103)


# noise

def noise_kelvin(noise_rms_volt, slope_mv_per_k):
    if slope_mv_per_k <= 0:
        raise MeasureError("noise: slope is not positive")
    return noise_rms_volt / (slope_mv_per_k * 1e-3)


_DEVICE_PREFIX = re.compile(r"^onoise_total[._](?:([a-z])\.)?")


def _noise_values(path):
    # every onoise_total line of a noise2 'print', by name
    values = {}
    for number, line in _text_lines(path):
        if not line.startswith("onoise_total"):
            continue
        name, separator, value = line.partition("=")
        if not separator:
            raise MeasureError(f"{path}:{number}: no value")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: bad value {value.strip()}") from None
        if not math.isfinite(values[name.strip()]):
            raise MeasureError(f"{path}:{number}: non-finite value")
    if "onoise_total" not in values:
        raise MeasureError(f"{path}: no onoise_total line")
    return values


def read_noise_total(path):
    """Integrated output noise (V rms) of the whole circuit, from ngspice's noise2 'print'."""
    total = _noise_values(path)["onoise_total"]
    if total <= 0:
        raise MeasureError(f"{path}: onoise_total is not positive")
    return total


def read_noise_totals(path, keep_kind=False):
    """Integrated output noise (V rms) of each device, from ngspice's noise2 'print all'.

    ngspice lists each noise generator under its element's name plus a suffix; an element's
    total is the name that no shorter name prefixes. A resistor's head and body add in power.
    With keep_kind, a device inside a subcircuit keeps its element letter (r.xdut.xcore.xr1_1).
    """
    values = _noise_values(path)
    totals = {"onoise_total": values.pop("onoise_total")}
    names = set(values)
    power = {}
    for name in sorted(names):
        if _is_component(names, name):
            continue
        match = _DEVICE_PREFIX.match(name)
        if not match:
            raise MeasureError(f"{path}: unexpected noise name {name}")
        element = name[match.end():]
        device = element.rsplit(".", 1)[0] if "." in element else element
        if not device:
            raise MeasureError(f"{path}: unexpected noise name {name}")
        if keep_kind and match.group(1):
            device = f"{match.group(1)}.{device}"
        power[device] = power.get(device, 0.0) + values[name] ** 2
    if not power:
        raise MeasureError(f"{path}: no device noise lines")
    totals.update({device: math.sqrt(value) for device, value in power.items()})
    return totals


def _is_component(names, name):
    # a generator's name extends its element's total name
    cut = max(name.rfind("."), name.rfind("_"))
    while cut > 0:
        if name[:cut] in names:
            return True
        cut = max(name.rfind(".", 0, cut), name.rfind("_", 0, cut))
    return False


def noise_shares(device_noise, total, groups):
    """Share of the output noise power, in %, of each named group of devices."""
    if total <= 0:
        raise MeasureError("noise: total is not positive")
    shares = {}
    for name, pattern in groups.items():
        members = [value for device, value in device_noise.items() if re.match(pattern, device)]
        if not members:
            raise MeasureError(f"noise: no device matches group {name}")
        shares[name] = 100.0 * sum(value ** 2 for value in members) / total ** 2
    return shares


# mismatch

def read_samples(folder, corner, count, names):
    """Named figures of samples 1 to count at one corner, each from its run's post.log."""
    if count < 2:
        raise MeasureError("mismatch: need at least two samples")
    folder = pathlib.Path(folder)
    samples = {name: [] for name in names}
    for index in range(1, count + 1):
        figures = pick_figures(folder / f"{corner}_sample_{index}" / "post.log", names)
        for name in names:
            samples[name].append(figures[name])
    return {name: np.array(values) for name, values in samples.items()}


def spread(values):
    """Mean, sigma (n - 1 in the divisor, as signoff takes it) and mean -+ 3 sigma of samples."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError("mismatch: need at least two samples")
    if not np.all(np.isfinite(values)):
        raise MeasureError("mismatch: non-finite sample")
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return {"mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma}


# crossings

MAIN_FIGURES = {
    "transfer": ["slope", "linearity", "ptat_error", "supply_error"],
    "loop": ["phase_margin", "crossover"],
    "startup": ["settle_time", "step_overshoot"],
    "ripple": ["shift", "ripple"],
    "psrr": ["peak", "peak_frequency"],
    "linestep": ["settle_time", "sense_margin"],
    "enable_ramp": ["threshold_high", "threshold_low", "hysteresis", "settle_time"],
}


AT_PARAMETERS = ("temp", "ripple_frequency", "enable_fraction")
SUPPLY_BENCHES = ("ripple", "psrr", "linestep", "enable_ramp")
SKEWED_PREFIXES = ("sf_", "fs_")


def _run_point(crossing, name):
    # run folders are CROSSING, or CROSSING_PARAMETER_VALUE for each value of a row's at-list
    if name == crossing:
        return None
    prefix = f"{crossing}_"
    if not name.startswith(prefix):
        return False
    parameter, _, value = name[len(prefix):].rpartition("_")
    if parameter not in AT_PARAMETERS:
        return False
    try:
        return parameter, float(value)
    except ValueError:
        return False


def crossing_line(folder, crossing, bench, names=None):
    """One table line: the main figures of each run of a bench at one crossing."""
    names = names or MAIN_FIGURES[bench]
    runs = pathlib.Path(folder) / "spec" / bench
    if not runs.is_dir():
        raise MeasureError(f"{runs}: missing")
    found = []
    for run in runs.iterdir():
        point = _run_point(crossing, run.name)
        if point is not False:
            found.append((("", -math.inf) if point is None else point, point, run))
    if not found:
        raise MeasureError(f"{runs}: no run at {crossing}")
    parts = []
    for _, point, run in sorted(found, key=lambda item: item[0]):
        figures = pick_figures(run / "post.log", names)
        values = "  ".join(f"{name} {figures[name]:.5g}" for name in names)
        if point is None:
            parts.append(values)
        elif point[0] == "temp":
            parts.append(f"{point[1]:g} C: {values}")
        else:
            parts.append(f"{point[0]} {point[1]:g}: {values}")
    return f"{crossing:<32} {bench:<9} " + " | ".join(parts)


def crossings_table(root, crossings, benches=("transfer", "loop", "startup"), skewed_benches=SUPPLY_BENCHES):
    """Print a line per crossing and bench from root/CROSSING/BENCH, and return 1 if any failed.

    skewed_benches run at the sf and fs crossings only.
    """
    failed = 0
    for crossing in crossings:
        wanted = list(benches) + (list(skewed_benches) if crossing.startswith(SKEWED_PREFIXES) else [])
        for bench in wanted:
            try:
                print(crossing_line(pathlib.Path(root) / crossing / bench, crossing, bench))
            except MeasureError as error:
                print(f"{crossing:<32} {bench:<9} failed: {error}")
                failed = 1
    return failed
