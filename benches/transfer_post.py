#!/usr/bin/env python3
"""Transfer figures"""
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


def figures(run):
    table = measure.read_table(run / "transfer.dat", ["temp-sweep", "v(vout)", "va", "vb", "vg"])
    temp_c = table["temp-sweep"]
    result = measure.transfer_figures(temp_c, table["v(vout)"])
    result["offset"] = measure.offset_mv(temp_c, table["va"], table["vb"])
    result["vg_min"] = float(table["vg"].min())
    result["vg_max"] = float(table["vg"].max())

    # least VSD - VDSAT over the sweep
    headroom = measure.read_table(run / "headroom.dat",
                                  [f"{kind}_{device}" for device in DEVICES for kind in ("vds", "vdsat")])
    for group, devices in HEADROOM.items():
        result[f"margin_{group}"] = min(
            measure.least_margin(headroom[f"vds_{device}"], headroom[f"vdsat_{device}"]) for device in devices)
    return result


if __name__ == "__main__":
    measure.report("transfer", figures)
