#!/usr/bin/env python3
"""Device margins and noise shares"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from gotempsense import measure  # noqa: E402

HEADROOM = {
    "tail": ["tail"],
    "pair": ["pair_a", "pair_b"],
    "load": ["load_a", "load_b"],
    "second_stage_n": ["drive"],
    "second_stage_p": ["source"],
    "mp3": ["mp3"],
}
DEVICES = [device for devices in HEADROOM.values() for device in devices]

# noise groups by element letter and schematic name
GROUPS = {
    "mp1": r"m\.xdut\.xcore\.xmp1$",
    "mp2": r"m\.xdut\.xcore\.xmp2$",
    "mp3": r"m\.xdut\.xout\.xmp3$",
    "pair": r"m\.xdut\.xamp\.xin[ab]$",
    "load": r"m\.xdut\.xamp\.xload[ab]$",
    "pnp": r"q\.xdut\.xcore\.xq",
    "r1": r"r\.xdut\.xcore\.xr1_\d+$",
    "rout": r"r\.xdut\.xout\.xrout",
    "degeneration": r"r\.xdut\.x(core|out)\.xrsource\d_\d+$",
    "rz": r"r\.xdut\.xamp\.xrnull\d+$",
    "resistors": r"r\.xdut\.",
}


def figures(run):
    # least VSD - VDSAT and the VG range over the sweep
    columns = ["vg"] + [f"{kind}_{device}" for device in DEVICES for kind in ("vds", "vdsat")]
    headroom = measure.read_table(run / "headroom.dat", columns)
    result = {"vg_min": float(headroom["vg"].min()), "vg_max": float(headroom["vg"].max())}
    for group, devices in HEADROOM.items():
        result[f"margin_{group}"] = min(
            measure.least_margin(headroom[f"vds_{device}"], headroom[f"vdsat_{device}"]) for device in devices)

    # MP3 at 1.62 V
    low = measure.read_table(run / "headroom_low_supply.dat", ["vds_mp3", "vdsat_mp3"])
    result["margin_mp3_low_supply"] = measure.least_margin(low["vds_mp3"], low["vdsat_mp3"])

    # shares of the output noise power
    totals = measure.read_noise_totals(run / "noise_devices.txt", keep_kind=True)
    total = totals.pop("onoise_total")
    for name, share in measure.noise_shares(totals, total, GROUPS).items():
        result[f"noise_share_{name}"] = share
    return result


if __name__ == "__main__":
    measure.report("devices", figures)
