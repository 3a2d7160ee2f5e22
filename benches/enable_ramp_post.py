#!/usr/bin/env python3
"""Figures of EN ramped over 1 ms"""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from gotempsense import measure  # noqa: E402

TOLERANCE = 0.3e-3
US = 1e-6

# EN rises from 0.1 to 1.1 ms, holds until 1.3 ms and falls until 2.3 ms
RISE_END = 1.1e-3
FALL_START = 1.3e-3
RECORD_END = 2.4e-3


def figures(run):
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise measure.MeasureError("SIGNOFF_TEMP is missing or not a number") from None
    table = measure.read_table(run / "enable_ramp.dat", ["time", "v(vout)", "v(en)", "v(vdd)", "v(xdut.enable)"])
    time = table["time"]
    half = table["v(vdd)"] / 2

    # the trigger's output crossing half the supply, each way
    turn_on = measure.crossing_time(time, table["v(xdut.enable)"], half, rising=True)
    turn_off = measure.crossing_time(time, table["v(xdut.enable)"], half, rising=False, after=FALL_START)
    if turn_on > RISE_END:
        raise measure.MeasureError("enable ramp: the trigger did not turn on while EN rose")
    threshold_high = float(np.interp(turn_on, time, table["v(en)"]))
    threshold_low = float(np.interp(turn_off, time, table["v(en)"]))

    # VOUT from the upper threshold to the start of the fall
    settle, final = measure.settle_time(time, table["v(vout)"], turn_on, FALL_START, TOLERANCE)
    if not measure.is_running(final, temp_c):
        raise measure.MeasureError(f"enable ramp: VOUT settles at {final:.4f} V, not running")
    before = time < turn_on
    end = measure.window_mean(time, table["v(vout)"], RECORD_END - 50 * US, RECORD_END)
    return {
        "settle_time": settle / US,
        "threshold_high": threshold_high,
        "threshold_low": threshold_low,
        "hysteresis": threshold_high - threshold_low,
        "vout_before": float(table["v(vout)"][before].max()) * 1e3,
        "vout_after": end * 1e3,
    }


if __name__ == "__main__":
    measure.report("enable_ramp", figures)
