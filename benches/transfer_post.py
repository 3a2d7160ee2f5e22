#!/usr/bin/env python3
"""Transfer figures"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from gotempsense import measure  # noqa: E402


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    table = measure.read_table(run / "transfer.dat", ["temp-sweep", "v(vout)", "va", "vb", "vg"])
    temp_c = table["temp-sweep"]
    figures = measure.transfer_figures(temp_c, table["v(vout)"])
    figures["offset"] = measure.offset_mv(temp_c, table["va"], table["vb"])
    figures["vg_min"] = float(table["vg"].min())
    figures["vg_max"] = float(table["vg"].max())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"transfer: {error}")
