#!/usr/bin/env python3
"""Datasheet interface figures"""
import argparse
import json
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from gotempsense import interface, measure  # noqa: E402

CONFIG = "tools/datasheet_interface.toml"
CORNERS = ["tt", "ss", "ff"]
TEMPS = [-40.0, 27.0, 125.0]
SAMPLES = 300
MISMATCH = "build/mismatch/spec/transfer"
MISMATCH_RUN = "make mismatch: signoff/gotempsense.toml transfer --corner tt --samples 300"


def settling_units():
    units = {}
    for picofarad in interface.SAMPLE_PICOFARADS:
        units[f"settle_{picofarad}pf"] = "us"
        for precharge in interface.PRECHARGES:
            units[f"settle_{picofarad}pf_{precharge}"] = "us"
            units[f"departure_{picofarad}pf_{precharge}"] = "mV"
    return units


def excursion_units():
    units = {}
    for start in interface.STARTS:
        units.update({f"{start}_peak": "V", f"{start}_peak_time": "us", f"{start}_excursion": "mV",
                      f"{start}_excursion_width": "us", f"{start}_excursion_end": "us", f"{start}_final": "V"})
    return units


# figures of each group with their units, in the order of the tables
OUTPUT_RESISTANCE = {"output_resistance": "kOhm", "output_pole": "kHz"}
SETTLING = settling_units()
EXCURSION = excursion_units()
SUPPLY_SENSITIVITY = {"supply_sensitivity_cold": "%/V", "supply_sensitivity_room": "%/V",
                      "supply_sensitivity_hot": "%/V", "supply_error": "K"}
SUPPLY_CURRENT = {"idd": "uA", "idd_off": "nA"}

TITLES = {
    "output_resistance": "Output resistance at VOUT, AC current into VOUT, 5 pF load",
    "settling": "Sampling capacitor settling to 0.3 mV after the switch closes, "
                "Cs pre-charged to 0 V (ground) or VDD (supply)",
    "excursion": "VOUT excursion at start-up: supply ramp (peak time from 0 s) and EN rising (from the EN edge)",
    "supply_sensitivity": "Supply sensitivity of VOUT over 1.62 to 1.98 V",
    "supply_current": "Supply current enabled and 200 us after EN falls",
}


class Collector:
    """Figures of every run, and the problems met reading them."""

    def __init__(self, root):
        self.root = pathlib.Path(root)
        self.figures = []
        self.problems = []

    def run_of(self, bench, corner, temp):
        folder = self.root / f"{bench}_{corner}" / "spec" / bench
        return interface.find_run(folder, corner, temp)

    def add(self, group, bench, corner, temp, run, values, units):
        netlist = interface.netlist_of(run)
        for name, unit in units.items():
            if name not in values:
                raise measure.MeasureError(f"{run}: no {name}")
            self.figures.append({
                "group": group, "figure": name, "value": values[name], "unit": unit,
                "corner": corner, "temp": temp, "config": CONFIG, "bench": bench,
                "netlist": netlist, "run": str(run),
            })

    def collect(self, group, bench, corners, temps, read, units):
        print(f"interface: reading {bench} for {group}", file=sys.stderr, flush=True)
        for corner in corners:
            for temp in temps:
                try:
                    run = self.run_of(bench, corner, temp)
                    self.add(group, bench, corner, temp, run, read(run), units)
                except measure.MeasureError as error:
                    self.problems.append(f"{group}: {error}")


def post_figures(units):
    return lambda run: measure.pick_figures(run / "post.log", list(units))


def read_excursion(run):
    # the bench's own post must have passed, so the record is one of a running IP
    measure.pick_figures(run / "post.log", ["settle_time"])
    table = measure.read_table(run / "startup.dat", ["time", "v(vout)", "v(vg)", "v(vout2)"])
    return interface.startup_excursions(table)


def read_spread(folder, samples):
    print(f"interface: reading {samples} mismatch samples in {folder}", file=sys.stderr, flush=True)
    errors = interface.mismatch_errors(folder, "tt", samples)
    netlist = interface.netlist_of(pathlib.Path(folder) / "tt_sample_1")
    rows = []
    for kind, by_temp in interface.spread_table(errors).items():
        for temp, spread in by_temp.items():
            rows.append({"kind": kind, "temp": temp, "unit": "K", "samples": samples, **spread,
                         "run": f"{MISMATCH_RUN} ({folder}, samples 1 to {samples})", "netlist": netlist})
    return rows


def worst_settling(figures):
    """Largest settle time of each sampling capacitor over corners and temperatures, and its pre-charge."""
    result = []
    for picofarad in interface.SAMPLE_PICOFARADS:
        cases = {}
        for figure in figures:
            for precharge in interface.PRECHARGES:
                if figure["figure"] == f"settle_{picofarad}pf_{precharge}":
                    cases[(figure["corner"], figure["temp"], precharge)] = figure["value"]
        if not cases:
            raise measure.MeasureError(f"settling: no settle time for {picofarad} pF")
        (corner, temp, precharge), value = interface.worst(cases)
        result.append({"figure": f"settle_{picofarad}pf", "value": value, "unit": "us",
                       "corner": corner, "temp": temp, "precharge": precharge})
    return result


def ranges(figures):
    """Least and greatest value of each figure, and where each occurs."""
    result = {}
    for figure in figures:
        entry = result.setdefault(figure["figure"], {"unit": figure["unit"], "least": None, "greatest": None})
        where = {"value": figure["value"], "corner": figure["corner"], "temp": figure["temp"]}
        if entry["least"] is None or figure["value"] < entry["least"]["value"]:
            entry["least"] = where
        if entry["greatest"] is None or figure["value"] > entry["greatest"]["value"]:
            entry["greatest"] = where
    return result


def temperature_text(temp):
    return "sweep" if temp is None else f"{temp:g}"


def markdown(figures, spread, settling, root):
    lines = [f"Runs of {CONFIG} under {root}, and the mismatch run in {MISMATCH}.", ""]
    for group, title in TITLES.items():
        members = [figure for figure in figures if figure["group"] == group]
        names = list(dict.fromkeys(figure["figure"] for figure in members))
        units = {figure["figure"]: figure["unit"] for figure in members}
        lines += [f"### {title}", "",
                  "| Corner | Temp (C) | " + " | ".join(f"{name} ({units[name]})" for name in names)
                  + " | Netlist | Run |",
                  "|---|---|" + "---|" * len(names) + "---|---|"]
        by_run = {}
        for figure in members:
            by_run.setdefault((figure["corner"], figure["temp"], figure["run"], figure["netlist"]), {})[
                figure["figure"]] = figure["value"]
        for (corner, temp, run, netlist), values in by_run.items():
            lines.append(f"| {corner} | {temperature_text(temp)} | "
                         + " | ".join(f"{values[name]:.4g}" for name in names) + f" | {netlist} | {run} |")
        lines.append("")

    # add the worst settling and the spread
    lines += ["### Worst settle time over corners, temperatures and pre-charges", "",
              "| Cs | Settle (us) | Corner | Temp (C) | Pre-charge |", "|---|---|---|---|---|"]
    for row in settling:
        lines.append(f"| {row['figure']} | {row['value']:.4g} | {row['corner']} | {row['temp']:g} "
                     f"| {row['precharge']} |")
    lines += ["", f"### Error spread over {spread[0]['samples']} samples at tt, {spread[0]['netlist']} "
              f"({spread[0]['run']})", "",
              "| Error | Temp (C) | Mean (K) | Sigma (K) | Mean - 3 sigma (K) | Mean + 3 sigma (K) |",
              "|---|---|---|---|---|---|"]
    for row in spread:
        lines.append(f"| {row['kind']} | {row['temp']:g} | {row['mean']:+.3f} | {row['sigma']:.3f} | "
                     f"{row['low']:+.3f} | {row['high']:+.3f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", help="the folder of the runs, BENCH_CORNER for each bench and corner")
    parser.add_argument("--mismatch", default=MISMATCH, help="the transfer runs of make mismatch")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args()
    root = pathlib.Path(args.root)
    output = root / "figures.json"
    output.unlink(missing_ok=True)

    # read every group, keeping each problem
    collector = Collector(root)
    collector.collect("output_resistance", "adc_output_resistance", CORNERS, TEMPS,
                      post_figures(OUTPUT_RESISTANCE), OUTPUT_RESISTANCE)
    collector.collect("settling", "adc_settling", CORNERS, TEMPS, post_figures(SETTLING), SETTLING)
    collector.collect("excursion", "startup", CORNERS, TEMPS, read_excursion, EXCURSION)
    collector.collect("supply_sensitivity", "transfer", CORNERS, [None],
                      post_figures(SUPPLY_SENSITIVITY), SUPPLY_SENSITIVITY)
    collector.collect("supply_current", "supply", CORNERS, TEMPS,
                      lambda run: interface.read_printed(run / "run.log", list(SUPPLY_CURRENT)), SUPPLY_CURRENT)
    spread = []
    settling = []
    try:
        spread = read_spread(args.mismatch, args.samples)
    except measure.MeasureError as error:
        collector.problems.append(f"spread: {error}")
    try:
        settling = worst_settling(collector.figures)
    except measure.MeasureError as error:
        collector.problems.append(str(error))

    # fail on any problem, before writing anything
    if collector.problems:
        for problem in collector.problems:
            print(f"interface: {problem}", file=sys.stderr)
        count = len(collector.problems)
        sys.exit(f"interface: {count} problem{'' if count == 1 else 's'}, no figures written")

    # write the figures, then print the tables
    result = {"config": CONFIG, "figures": collector.figures, "worst_settling": settling,
              "ranges": ranges(collector.figures), "spread": spread}
    output.write_text(json.dumps(result, indent=1) + "\n")
    print(f"interface: wrote {len(collector.figures)} figures to {output}", file=sys.stderr)
    print(markdown(collector.figures, spread, settling, root))


if __name__ == "__main__":
    main()
