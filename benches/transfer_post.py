#!/usr/bin/env python3
"""Transfer figures"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from gotempsense import measure  # noqa: E402


def figures(run):
    table = measure.read_table(run / "transfer.dat", ["temp-sweep", "v(vout)", "va", "vb", "vg"])
    temp_c = table["temp-sweep"]
    result = measure.transfer_figures(temp_c, table["v(vout)"])
    result["offset"] = measure.offset_mv(temp_c, table["va"], table["vb"])
    result["vg_min"] = float(table["vg"].min())
    result["vg_max"] = float(table["vg"].max())

    # supply sensitivity from the sweeps at both ends of the range
    low, high = measure.read_supply_sweeps(run, temp_c)
    result.update(measure.supply_figures(temp_c, table["v(vout)"], low, high))

    # corrected errors with the correction and the reading at each end of the range
    for name, sweep in (("low_supply", low), ("high_supply", high)):
        errors = measure.transfer_figures(temp_c, sweep)
        result[f"error_cold_{name}"] = errors["error_cold"]
        result[f"error_hot_{name}"] = errors["error_hot"]
    return result


if __name__ == "__main__":
    measure.report("transfer", figures)
