#!/usr/bin/env python3
"""Supply step figures"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from gotempsense import measure  # noqa: E402

TOLERANCE = 0.3e-3
US = 1e-6

# each step from the start of its 1 us edge to the next edge or the end
STEPS = {"rise": (60 * US, 130 * US), "fall": (130 * US, 200 * US)}


def figures(run):
    table = measure.read_table(run / "linestep.dat", ["time", "v(vout)", "v(vdd)", "v(xdut.vg)", "v(xdut.xstart.sense)"])
    steps = measure.step_figures(table["time"], table["v(vout)"], STEPS, TOLERANCE)
    result = {"settle_time": max(steps["settle_rise"], steps["settle_fall"]) / US}
    result.update({name: value / US for name, value in steps.items() if name.startswith("settle_")})
    result.update({name: value * 1e3 for name, value in steps.items() if name.startswith("excursion_")})

    # the pull-down's gate against its source over both steps
    window = table["time"] >= STEPS["rise"][0]
    margin = table["v(xdut.xstart.sense)"][window] - table["v(xdut.vg)"][window]
    result["sense_margin"] = float(margin.min())
    return result


if __name__ == "__main__":
    measure.report("linestep", figures)
