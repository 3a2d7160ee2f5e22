#!/usr/bin/env python3
"""Noise figures"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from gotempsense import measure  # noqa: E402

GROUPS = {
    "mp1": r"xdut\.xcore\.xmp1\b",
    "mp2": r"xdut\.xcore\.xmp2\b",
    "mp3": r"xdut\.xout\.xmp3\b",
    "pair": r"xdut\.xamp\.xin[ab]\b",
    "load": r"xdut\.xamp\.xload[ab]\b",
    "pnp": r"xdut\.xcore\.xq",
}


def figures(run):
    sweep = measure.read_table(run / "noise_transfer.dat", ["temp-sweep", "v(vout)"])
    slope = measure.transfer_figures(sweep["temp-sweep"], sweep["v(vout)"])["slope"]
    totals = measure.read_noise_totals(run / "noise_totals.txt")
    total = totals.pop("onoise_total")
    result = {"noise_rms": measure.noise_kelvin(total, slope), "noise_uv": total * 1e6}
    for name, share in measure.noise_shares(totals, total, GROUPS).items():
        result[f"noise_share_{name}"] = share
    return result


if __name__ == "__main__":
    measure.report("noise", figures)
