#!/usr/bin/env python3
"""Supply rejection figures"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from gotempsense import measure  # noqa: E402


def figures(run):
    table = measure.read_complex_table(run / "psrr.dat", ["v(vout)", "v(vdd)"])
    return measure.rejection_figures(table["frequency"], table["v(vout)"] / table["v(vdd)"])


if __name__ == "__main__":
    measure.report("psrr", figures)
