#!/usr/bin/env python3
"""Datasheet curves"""
import argparse
import importlib.util
import math
import pathlib
import sys

import gdstk
import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.colors import to_rgba  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from gotempsense import measure  # noqa: E402
from gotempsense.measure import MeasureError  # noqa: E402


def load_module(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


LOOP_POST = load_module(ROOT / "benches/loop_post.py")
STARTUP_POST = load_module(ROOT / "benches/startup_post.py")
NOISE_POST = load_module(ROOT / "benches/datasheet/noise_density_post.py")
PSRR_POST = load_module(ROOT / "benches/psrr_post.py")
DEVICES = load_module(ROOT / "layout/devices.py")

CONFIG = "gotempsense-curves"
MISMATCH_CONFIG = "gotempsense"
EXTRACTED = "core and amplifier extracted"
SAMPLES = 300
TRANSFER_CORNERS = ("tt", "ss", "ff")
AT_TEMPS = (-40, 27, 125)
US = 1e-6

# post figures are printed to six digits
AGREEMENT = 1e-4
# supply ramp of the start-up bench
RAMP = 10 * US

# drawing
WIDTH = 6.4
DPI = 100
MAX_BYTES = 150_000
CORNER_COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}

# layer groups of the layout plots, lowest first: name, colour, fill, outline, GDS layers
LAYERS = [
    ("nwell", "#c9b458", 0.2, True, [DEVICES.NWELL]),
    ("diff, tap", "#2ca02c", 0.55, False, [DEVICES.DIFF, DEVICES.TAP]),
    ("poly", "#d62728", 0.5, False, [DEVICES.POLY]),
    ("res (polyres)", "#222222", 0.75, False, [DEVICES.POLYRES]),
    ("rpm", "#e377c2", 0.0, True, [DEVICES.RPM]),
    ("li", "#9467bd", 0.4, False, [DEVICES.LI]),
    ("met1", "#1f77b4", 0.35, False, [DEVICES.MET1]),
    ("met2", "#ff7f0e", 0.4, False, [DEVICES.MET2]),
    ("met3", "#17becf", 0.4, False, [DEVICES.MET3]),
    ("capm", "#bcbd22", 0.5, False, [DEVICES.CAPM]),
    ("met4", "#7f7f7f", 0.3, True, [DEVICES.MET4]),
]
LAYOUT_CELLS = ("ptat_core", "ptat_amp")


# run folders

def run_folder(root, bench, corner, temp=None):
    """The run of make curves for one bench at one corner: CORNER, or CORNER_temp_T under an at-list."""
    name = corner if temp is None else f"{corner}_temp_{temp:g}"
    folder = pathlib.Path(root) / f"{bench}_{corner}" / "spec" / bench / name
    if not folder.is_dir():
        raise MeasureError(f"{folder}: missing; make curves writes it")
    return folder


def at_runs(root, bench, corner, temps=AT_TEMPS):
    """Each run of an at-list of temperatures, by folder name. A missing one fails."""
    return {f"{corner}_temp_{temp:g}": run_folder(root, bench, corner, temp) for temp in temps}


def run_label(name):
    """'ff_temp_-40' reads 'ff, -40 C'."""
    corner, separator, temp = name.partition("_temp_")
    return f"{corner}, {temp} C" if separator else corner


def run_conditions(run):
    """Corner, supply, temperature and any passives of a run, from the first line of its deck."""
    path = pathlib.Path(run) / "run.sp"
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    first = path.read_text().partition("\n")[0]
    if not first.startswith("* run at "):
        raise MeasureError(f"{path}: no '* run at' line")
    fields = first[len("* run at "):].strip().split(", ")
    if len(fields) < 3 or not fields[1].endswith(" V") or not fields[2].endswith(" C"):
        raise MeasureError(f"{path}: '{first}' is not corner, supply and temperature")
    return fields


def check_extracted(run):
    """Fail unless the run simulated the core and the amplifier from their extraction."""
    path = pathlib.Path(run) / "cells.spice"
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text().splitlines()
    for cell in ("ptat_core", "ptat_amp"):
        if not any(line.startswith(f"* {cell}, extracted") for line in lines):
            raise MeasureError(f"{path}: {cell} is not the extracted netlist")


def pick_run(runs, figure, worst):
    """Name of the run whose figure is worst, 'least' or 'greatest', and each run's figure."""
    if worst not in ("least", "greatest"):
        raise ValueError(f"worst is 'least' or 'greatest', not {worst}")
    if not runs:
        raise MeasureError(f"no runs to pick {figure} from")
    values = {name: measure.pick_figures(pathlib.Path(folder) / "post.log", [figure])[figure]
              for name, folder in runs.items()}
    choose = min if worst == "least" else max
    return choose(values, key=values.get), values


# transfer and mismatch

def read_transfer(run):
    """Temperature (C) and VOUT (V) of a transfer run, from -40 to 125 C."""
    table = measure.read_table(pathlib.Path(run) / "transfer.dat", ["temp-sweep", "v(vout)"])
    temp_c, vout = table["temp-sweep"], table["v(vout)"]
    if np.any(np.diff(temp_c) <= 0) or temp_c[0] > -40 or temp_c[-1] < 125:
        raise MeasureError(f"{run}: the sweep does not rise from -40 to 125 C")
    return temp_c, vout


def mismatch_errors(folder, count=SAMPLES, corner="tt"):
    """Temperatures and the corrected and untrimmed errors (K) of samples 1 to count, a row each.

    Every sample must be there, extracted, on the first sample's temperatures, and must agree
    with the cold and hot errors its post script printed.
    """
    folder = pathlib.Path(folder)
    missing = [index for index in range(1, count + 1) if not (folder / f"{corner}_sample_{index}").is_dir()]
    if missing:
        raise MeasureError(f"{folder}: {len(missing)} of {count} samples missing, the first "
                           f"{corner}_sample_{missing[0]}; make mismatch writes them")
    printed = measure.read_samples(folder, corner, count, ["error_cold", "error_hot"])
    temps = None
    corrected, untrimmed = [], []
    for index in range(1, count + 1):
        run = folder / f"{corner}_sample_{index}"
        check_extracted(run)
        temp_c, vout = read_transfer(run)
        if temps is None:
            temps = temp_c
        elif temp_c.shape != temps.shape or np.any(temp_c != temps):
            raise MeasureError(f"{run}: temperatures differ from sample 1's")
        error = measure.corrected_error(temp_c, vout)
        for name, temp in (("error_cold", -40.0), ("error_hot", 125.0)):
            if abs(measure.value_at(temp_c, error, temp) - printed[name][index - 1]) > AGREEMENT:
                raise MeasureError(f"{run}: {name} read here differs from its post.log")
        corrected.append(error)
        untrimmed.append(measure.untrimmed_error(temp_c, vout))
    return temps, np.array(corrected), np.array(untrimmed)


def error_band(errors):
    """Mean, sigma and mean -+ 3 sigma at each temperature, from samples given a row each."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 2:
        raise MeasureError("band: need samples by temperatures")
    spreads = [measure.spread(errors[:, column]) for column in range(errors.shape[1])]
    return {key: np.array([spread[key] for spread in spreads]) for key in ("mean", "sigma", "low", "high")}


# loop

def loop_curve(run):
    """Frequency (Hz), loop gain, crossover (Hz), phase margin and gain margin of a loop run.

    The ratios follow the loop bench's post script, whose own figures must agree.
    """
    run = pathlib.Path(run)
    voltage = measure.read_complex_table(run / "loop_voltage.dat", ["v(vg)", "v(vgamp)"])
    current = measure.read_complex_table(run / "loop_current.dat", ["into_amplifier"])
    frequency = voltage["frequency"]
    if frequency.shape != current["frequency"].shape or not np.allclose(frequency, current["frequency"]):
        raise MeasureError(f"{run}: the two injections have different frequencies")
    voltage_ratio = -voltage["v(vgamp)"] / voltage["v(vg)"]
    into_amplifier = current["into_amplifier"]
    loop_gain = measure.double_injection(voltage_ratio, into_amplifier / (1.0 - into_amplifier))
    crossover, phase_margin, gain_margin = measure.loop_margins(frequency, loop_gain)

    # compare with the post script and with what it printed for the run
    figures = LOOP_POST.figures(run)
    if not math.isclose(crossover, figures["crossover"], rel_tol=1e-9) \
            or not math.isclose(phase_margin, figures["phase_margin"], abs_tol=1e-9):
        raise MeasureError(f"{run}: loop gain read here differs from the loop bench's post script")
    printed = measure.pick_figures(run / "post.log", ["crossover", "phase_margin"])
    if not math.isclose(crossover, printed["crossover"], rel_tol=AGREEMENT) \
            or abs(phase_margin - printed["phase_margin"]) > 1e-2:
        raise MeasureError(f"{run}: loop figures read here differ from its post.log")
    return {"frequency": frequency, "loop_gain": loop_gain, "crossover": crossover,
            "phase_margin": phase_margin, "gain_margin": gain_margin}


def relative_phase(loop_gain):
    """Phase in degrees, unwrapped, with the low-frequency end brought to within 180 of zero."""
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    return phase - 360.0 * np.round(phase[0] / 360.0)


# start-up

def startup_trace(run, start="ramp"):
    """One start of a start-up run: time from the start of its supply ramp (s), VOUT (V), the end of
    the ramp and the settle time after it (s), and the final value."""
    run = pathlib.Path(run)
    _, output, begin, stop = next(entry for entry in STARTUP_POST.STARTS if entry[0] == start)
    table = measure.read_table(run / "startup.dat", ["time", output])
    settle, final = measure.settle_time(table["time"], table[output], begin, stop, STARTUP_POST.TOLERANCE,
                                        STARTUP_POST.FINAL_SPAN[start])
    printed = measure.pick_figures(run / "post.log", [f"settle_{start}"])[f"settle_{start}"]
    if abs(settle / US - printed) > AGREEMENT * max(1.0, printed):
        raise MeasureError(f"{run}: settle time read here differs from its post.log")
    ramp_start = begin - RAMP
    window = (table["time"] >= ramp_start) & (table["time"] <= stop)
    return {"time": table["time"][window] - ramp_start, "vout": table[output][window], "ramp_end": RAMP,
            "settle": settle, "final": final}


# supply rejection

def rejection_curve(run):
    """Frequency (Hz) and VOUT / VDD (dB) of a psrr run, whose peak must agree with its post.log.

    The peak comes from the psrr bench's post script, which checks the sweep.
    """
    run = pathlib.Path(run)
    figures = PSRR_POST.figures(run)
    printed = measure.pick_figures(run / "post.log", ["peak", "peak_frequency"])
    if abs(figures["peak"] - printed["peak"]) > 1e-3 \
            or not math.isclose(figures["peak_frequency"], printed["peak_frequency"], rel_tol=AGREEMENT):
        raise MeasureError(f"{run}: rejection peak read here differs from its post.log")
    table = measure.read_complex_table(run / "psrr.dat", ["v(vout)", "v(vdd)"])
    decibel = 20 * np.log10(np.abs(table["v(vout)"] / table["v(vdd)"]))
    return {"frequency": table["frequency"], "decibel": decibel, "peak": figures["peak"],
            "peak_frequency": figures["peak_frequency"]}


# layout

def layout_polygons(path, cell, layers=LAYERS):
    """Polygons (um) of a cell, references and repetitions flattened, by layer group name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing; make layout writes it")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except Exception as error:
        raise MeasureError(f"{path}: not a readable GDS ({error})") from None
    cells = {each.name: each for each in library.cells}
    if cell not in cells:
        raise MeasureError(f"{path}: no cell {cell}")
    groups = {}
    for name, _, _, _, numbers in layers:
        polygons = [polygon.points for layer, datatype in numbers
                    for polygon in cells[cell].get_polygons(layer=layer, datatype=datatype)]
        if polygons:
            groups[name] = polygons
    if not groups:
        raise MeasureError(f"{path}: {cell} has none of the drawn layers")
    (x0, y0), (x1, y1) = cells[cell].bounding_box()
    return groups, (x0, y0, x1, y1)


# drawing

def figure(rows=1, height=4.6, ratios=None):
    fig, axes = plt.subplots(rows, 1, figsize=(WIDTH, height), dpi=DPI, sharex=rows > 1, squeeze=False,
                             layout="constrained", gridspec_kw={"height_ratios": ratios} if ratios else None)
    return fig, list(axes[:, 0])


def titles(fig, axis, heading, run_line):
    fig.suptitle(heading, fontsize=11, fontweight="bold")
    axis.set_title(run_line, fontsize=8)


def save(fig, path):
    path = pathlib.Path(path)
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise MeasureError(f"{path}: {size / 1e3:.0f} kB, over {MAX_BYTES / 1e3:.0f} kB")
    print(f"curves: wrote {path}, {size / 1e3:.0f} kB", flush=True)
    return path


def draw_vout_temperature(args):
    fig, (top, bottom) = figure(2, 4.8, [2, 1])
    for corner in TRANSFER_CORNERS:
        run = run_folder(args.runs, "transfer", corner)
        check_extracted(run)
        temp_c, vout = read_transfer(run)
        colour = CORNER_COLOURS[corner]
        conditions = run_conditions(run)

        # the sweep sets the temperature, so the legend leaves out the corner's own
        label = ", ".join(conditions[:2] + conditions[3:])
        top.plot(temp_c, vout, color=colour, label=label)
        bottom.plot(temp_c, measure.untrimmed_error(temp_c, vout), color=colour)
        values = ", ".join(f"{measure.value_at(temp_c, vout, temp):.4f} V at {temp} C" for temp in AT_TEMPS)
        print(f"curves: transfer {corner}: {values}")

    # ideal line over the sweep
    ideal = np.linspace(-40, 125, 34)
    top.plot(ideal, measure.SLOPE_TARGET * (ideal + measure.KELVIN), "k--", linewidth=1,
             label="3.00 mV/K x T")
    bottom.axhline(0.0, color="k", linestyle="--", linewidth=1)
    top.set_ylabel("VOUT (V)")
    top.legend(loc="upper left", fontsize=8)
    bottom.set_ylabel("VOUT / 3.00 mV/K - T (K)", fontsize=8)
    bottom.set_xlabel("temperature (C)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    titles(fig, top, "VOUT against temperature",
           f"{CONFIG} transfer at tt, ss, ff, {EXTRACTED}")
    return [save(fig, args.out / "vout_temperature.png")]


def draw_corrected_error(args):
    folder = pathlib.Path(args.mismatch) / "spec" / "transfer"
    print(f"curves: reading {SAMPLES} mismatch samples in {folder}", flush=True)
    temps, corrected, untrimmed = mismatch_errors(folder, SAMPLES)
    fig, (top, bottom) = figure(2, 5.2)
    for axis, errors, name in ((top, corrected, "after the 27 C gain correction"),
                               (bottom, untrimmed, "untrimmed, VOUT / 3.00 mV/K - T")):
        band = error_band(errors)
        axis.fill_between(temps, band["low"], band["high"], color="tab:blue", alpha=0.25,
                          linewidth=0, label="mean -+ 3 sigma")
        axis.plot(temps, band["mean"], color="tab:blue", label="mean")
        axis.axhline(0.0, color="k", linewidth=0.8)
        axis.set_ylabel("error (K)")
        axis.text(0.02, 0.94, name, transform=axis.transAxes, fontsize=8, va="top")
        axis.grid(alpha=0.3)
        for temp in (-40.0, 27.0, 125.0):
            mean, sigma = (measure.value_at(temps, band[key], temp) for key in ("mean", "sigma"))
            print(f"curves: error {name} at {temp:g} C: mean {mean:+.3f} K, 3 sigma {3 * sigma:.3f} K")
    top.legend(loc="lower left", fontsize=8)
    bottom.set_xlabel("temperature (C)")
    titles(fig, top, "Temperature error, 300 mismatch samples",
           f"{MISMATCH_CONFIG} transfer at tt, samples 1 to {SAMPLES}, {EXTRACTED}")
    return [save(fig, args.out / "corrected_error.png")]


def draw_noise_density(args):
    run = run_folder(args.runs, "noise_density", "tt")
    check_extracted(run)
    frequency, density = NOISE_POST.read_spectrum(run / "noise_density.dat")
    if frequency[0] > 1.0 or frequency[-1] < 10e6:
        raise MeasureError(f"{run}: the spectrum does not span 1 Hz to 10 MHz")
    white, corner = NOISE_POST.flicker_fit(frequency, density)
    low, high = NOISE_POST.BAND
    band = NOISE_POST.band_rms(frequency, density, low, high)
    print(f"curves: noise {NOISE_POST.density_at(frequency, density, 10.0) * 1e6:.3f} uV/sqrt(Hz) at 10 Hz, "
          f"{NOISE_POST.density_at(frequency, density, 1e3) * 1e6:.3f} at 1 kHz, white {white * 1e6:.3f}, "
          f"1/f corner {corner:.0f} Hz, {band * 1e6:.1f} uV rms over the band")

    fig, (axis,) = figure(1, 4.4)
    axis.loglog(frequency, density * 1e6, color="tab:blue", label="output noise density")
    span = (frequency >= NOISE_POST.FIT_SPAN[0]) & (frequency <= NOISE_POST.FIT_SPAN[1])
    fit = np.sqrt(white ** 2 * (1.0 + corner / frequency[span]))
    axis.loglog(frequency[span], fit * 1e6, "k:", linewidth=1, label="fit, white and 1/f")
    axis.axhline(white * 1e6, color="k", linestyle="--", linewidth=0.8,
                 label=f"white level {white * 1e6:.2f} uV/sqrt(Hz)")
    axis.axvline(corner, color="tab:red", linestyle="--", linewidth=0.8, label=f"1/f corner {corner / 1e3:.1f} kHz")
    axis.axvspan(low, high, color="tab:orange", alpha=0.15,
                 label=f"specification band, {band * 1e6:.0f} uV rms")
    axis.set_xlim(1.0, 10e6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise density (uV/sqrt(Hz))")
    axis.grid(which="both", alpha=0.25)
    axis.legend(loc="lower left", fontsize=8)
    titles(fig, axis, "Output noise density", f"{CONFIG} noise_density at tt, 27 C, {EXTRACTED}")
    return [save(fig, args.out / "noise_density.png")]


def draw_loop_gain(args):
    runs = at_runs(args.runs, "loop", "ff")
    for run in runs.values():
        check_extracted(run)
    name, margins = pick_run(runs, "phase_margin", "least")
    print("curves: phase margin " + ", ".join(f"{value:.2f} deg at {run_label(run)}" for run, value in margins.items()))
    loop = loop_curve(runs[name])
    frequency, loop_gain = loop["frequency"], loop["loop_gain"]
    crossover, margin = loop["crossover"], loop["phase_margin"]
    conditions = ", ".join(run_conditions(runs[name]))
    print(f"curves: loop at {conditions}: crossover {crossover / 1e3:.1f} kHz, phase margin {margin:.2f} deg, "
          f"gain margin {loop['gain_margin']:.1f} dB")

    fig, (top, bottom) = figure(2, 5.0)
    top.semilogx(frequency, 20 * np.log10(np.abs(loop_gain)), color="tab:blue")
    top.axhline(0.0, color="k", linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    phase = relative_phase(loop_gain)
    bottom.semilogx(frequency, phase, color="tab:blue")
    bottom.axhline(-180.0, color="k", linewidth=0.8)
    bottom.set_ylim(-360.0, 20.0)
    bottom.set_yticks(np.arange(-360.0, 1.0, 90.0))
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.axvline(crossover, color="tab:red", linestyle="--", linewidth=0.8)
        axis.grid(which="both", alpha=0.25)
    top.annotate(f"crossover {crossover / 1e3:.0f} kHz", (crossover, 0.0), xytext=(8, 12),
                 textcoords="offset points", color="tab:red", fontsize=8)
    top.text(0.02, 0.05, f"gain margin {loop['gain_margin']:.1f} dB", transform=top.transAxes, fontsize=8)

    # margin as an arrow from -180 up to the phase at crossover
    bottom.annotate("", (crossover, margin - 180.0), xytext=(crossover, -180.0),
                    arrowprops={"arrowstyle": "<->", "color": "tab:red"})
    bottom.annotate(f"phase margin {margin:.1f} deg", (crossover, margin / 2 - 180.0), xytext=(-8, 0),
                    textcoords="offset points", ha="right", va="center", color="tab:red", fontsize=8)
    titles(fig, top, "Loop gain at the least phase margin of ff, -40 to 125 C",
           f"{CONFIG} loop at {conditions}, {EXTRACTED}")
    return [save(fig, args.out / "loop_gain.png")]


def draw_startup(args):
    runs = {**at_runs(args.runs, "startup", "tt"), **at_runs(args.runs, "startup", "ss")}
    for run in runs.values():
        check_extracted(run)
    slowest, settles = pick_run(runs, "settle_time", "greatest")
    print("curves: settle time " + ", ".join(f"{value:.2f} us at {run_label(run)}" for run, value in settles.items()))
    shown = ["tt_temp_27"] + ([slowest] if slowest != "tt_temp_27" else [])

    # the first ramp of each run shown, and the slowest run's restart after 20 us at 0 V
    curves = [(name, "ramp", colour, "-") for name, colour in zip(shown, ("tab:blue", "tab:red"))]
    curves.append((slowest, "cycle_20us", "tab:red", "--"))

    fig, (top, bottom) = figure(2, 5.2, [3, 2])
    for name, start, colour, style in curves:
        trace = startup_trace(runs[name], start)
        time = trace["time"] / US
        settle_at = (trace["ramp_end"] + trace["settle"]) / US
        what = "first ramp" if start == "ramp" else "ramp after 20 us at 0 V"
        print(f"curves: start-up at {run_label(name)}, {what}: final {trace['final']:.4f} V, within 0.3 mV "
              f"{trace['settle'] / US:.2f} us after the ramp")
        label = f"{', '.join(run_conditions(runs[name])[:3])}, {what}: {trace['settle'] / US:.1f} us"
        top.plot(time, trace["vout"], color=colour, linestyle=style, label=label)
        bottom.plot(time, (trace["vout"] - trace["final"]) * 1e3, color=colour, linestyle=style)
        for axis in (top, bottom):
            axis.axvline(settle_at, color=colour, linestyle=":", linewidth=1)
    tolerance = STARTUP_POST.TOLERANCE * 1e3
    bottom.axhspan(-tolerance, tolerance, color="k", alpha=0.1, linewidth=0, label="0.3 mV of final")
    for axis in (top, bottom):
        axis.axvline(trace["ramp_end"] / US, color="k", linestyle="--", linewidth=0.8)
        axis.grid(alpha=0.3)
        axis.set_xlim(0.0, 50.0)
    top.annotate("end of the 10 us ramp", (trace["ramp_end"] / US, 0.05), xytext=(4, 0),
                 textcoords="offset points", fontsize=8)
    top.set_ylabel("VOUT (V)")
    top.legend(loc="lower right", fontsize=8)
    slowest_starts = ", ".join(f"{settles[name]:.1f} us at {run_label(name)}" for name in shown)
    bottom.text(0.98, 0.95, f"settle_time, the slowest of each run's five starts\n{slowest_starts}",
                transform=bottom.transAxes, fontsize=7.5, va="top", ha="right")
    bottom.set_ylim(-2.0, 2.0)
    bottom.set_ylabel("VOUT - final (mV)")
    bottom.set_xlabel("time from the start of each supply ramp (us)")
    bottom.legend(loc="lower right", fontsize=8)
    titles(fig, top, "Start-up from the supply ramp",
           f"{CONFIG} startup at tt, 27 C and {run_label(slowest)} (slowest of tt, ss), {EXTRACTED}")
    return [save(fig, args.out / "startup.png")]


def draw_supply_rejection(args):
    fig, (axis,) = figure(1, 4.2)
    for corner in TRANSFER_CORNERS:
        run = run_folder(args.runs, "psrr", corner)
        check_extracted(run)
        curve = rejection_curve(run)
        label = ", ".join(run_conditions(run)[:3])
        print(f"curves: supply rejection at {label}: peak {curve['peak']:+.2f} dB at "
              f"{curve['peak_frequency'] / 1e3:.0f} kHz, {curve['decibel'][0]:.1f} dB at 10 Hz")
        axis.semilogx(curve["frequency"], curve["decibel"], color=CORNER_COLOURS[corner],
                      label=f"{label}: peak {curve['peak']:+.1f} dB at {curve['peak_frequency'] / 1e3:.0f} kHz")
    axis.axhline(0.0, color="k", linewidth=0.8)
    axis.axhline(-20.0, color="k", linestyle=":", linewidth=0.8)
    axis.text(12.0, 1.0, "0 dB row", fontsize=8)
    axis.text(12.0, -19.0, "-20 dB stretch row", fontsize=8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("VOUT / VDD (dB)")
    axis.grid(which="both", alpha=0.25)
    axis.legend(loc="lower right", fontsize=8)
    titles(fig, axis, "Gain from the supply to VOUT",
           f"{CONFIG} psrr at {', '.join(TRANSFER_CORNERS)}, {EXTRACTED}")
    return [save(fig, args.out / "supply_rejection.png")]


def draw_layout(args):
    written = []
    for cell in LAYOUT_CELLS:
        path = pathlib.Path(args.gds) / f"{cell}.gds"
        groups, (x0, y0, x1, y1) = layout_polygons(path, cell)
        print(f"curves: {cell} layout {x1 - x0:.1f} x {y1 - y0:.1f} um, "
              + ", ".join(f"{len(polygons)} {name}" for name, polygons in groups.items()))
        height = WIDTH * 0.85 * (y1 - y0) / (x1 - x0) + 1.9
        fig, (axis,) = figure(1, height)
        handles = []
        for name, colour, alpha, outline, _ in LAYERS:
            if name not in groups:
                continue
            edge = colour if outline else "none"
            axis.add_collection(PolyCollection(groups[name], facecolors=to_rgba(colour, alpha),
                                               edgecolors=edge, linewidths=0.8 if outline else 0))
            handles.append(Patch(facecolor=to_rgba(colour, alpha), edgecolor=edge, label=name))
        axis.set_xlim(x0, x1)
        axis.set_ylim(y0, y1)
        axis.set_aspect("equal")
        axis.set_xlabel("x (um)")
        axis.set_ylabel("y (um)")
        fig.legend(handles=handles, loc="outside lower center", ncols=6, fontsize=8, frameon=False)
        titles(fig, axis, f"{cell} layout",
               f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} from make layout, "
               f"{x1 - x0:.1f} x {y1 - y0:.1f} um, references flattened")
        written.append(save(fig, args.out / f"layout_{cell}.png"))
    return written


CURVES = {
    "vout_temperature": draw_vout_temperature,
    "corrected_error": draw_corrected_error,
    "noise_density": draw_noise_density,
    "loop_gain": draw_loop_gain,
    "startup": draw_startup,
    "supply_rejection": draw_supply_rejection,
    "layout": draw_layout,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curves", nargs="*", help=f"curves to draw, all by default: {' '.join(CURVES)}")
    parser.add_argument("--runs", type=pathlib.Path, default=ROOT / "build/datasheet/curves")
    parser.add_argument("--mismatch", type=pathlib.Path, default=ROOT / "build/mismatch")
    parser.add_argument("--gds", type=pathlib.Path, default=ROOT / "build/gds")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc/img")
    args = parser.parse_args()
    unknown = [name for name in args.curves if name not in CURVES]
    if unknown:
        parser.error(f"no curve {', '.join(unknown)}")
    args.out.mkdir(parents=True, exist_ok=True)

    # draw each curve, carrying on past a failed one so that one run lists every failure
    failed = []
    for name in args.curves or CURVES:
        print(f"curves: {name}", flush=True)
        try:
            CURVES[name](args)
        except MeasureError as error:
            print(f"curves: {name} failed: {error}", file=sys.stderr, flush=True)
            failed.append(name)
    if failed:
        sys.exit(f"curves: failed {', '.join(failed)}")
    print("curves: all drawn")


if __name__ == "__main__":
    main()
