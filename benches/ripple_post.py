#!/usr/bin/env python3
"""Ripple figures"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from gotempsense import measure  # noqa: E402

US = 1e-6

# quiet window before the ripple starts, and the window of the shift (s)
QUIET = (2 * US, 10 * US)
SHIFTED = (80 * US, 130 * US)

# span of each half of the drift, whole periods at every ripple frequency the bench runs
DRIFT_SPAN = 20 * US


def figures(run):
    table = measure.read_table(run / "ripple.dat", ["time", "v(vout)", "v(vdd)"])
    return measure.ripple_figures(table["time"], table["v(vout)"], QUIET, SHIFTED, DRIFT_SPAN)


if __name__ == "__main__":
    measure.report("ripple", figures)
