#!/usr/bin/env python3
"""Noise figures"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from gotempsense import measure  # noqa: E402


def figures(run):
    sweep = measure.read_table(run / "noise_transfer.dat", ["temp-sweep", "v(vout)"])
    slope = measure.transfer_figures(sweep["temp-sweep"], sweep["v(vout)"])["slope"]
    total = measure.read_noise_total(run / "noise_totals.txt")
    return {"noise_rms": measure.noise_kelvin(total, slope), "noise_uv": total * 1e6}


if __name__ == "__main__":
    measure.report("noise", figures)
