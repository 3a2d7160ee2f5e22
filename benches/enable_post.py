#!/usr/bin/env python3
"""Figures of EN held between the rails"""
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from gotempsense import measure  # noqa: E402

US = 1e-6

# last 50 us of the record
WINDOW = (100 * US, 150 * US)


def figures(run):
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise measure.MeasureError("SIGNOFF_TEMP is missing or not a number") from None
    table = measure.read_table(run / "enable.dat", ["time", "v(vout)", "idd", "idd_running", "v(vouton)"])
    time = table["time"]
    window = (time >= WINDOW[0]) & (time <= WINDOW[1])
    if np.count_nonzero(window) < 10:
        raise measure.MeasureError("enable: too few points in the last 50 us")

    # the running copy must run, or its current is no reference
    running_vout = measure.window_mean(time, table["v(vouton)"], *WINDOW)
    if not measure.is_running(running_vout, temp_c):
        raise measure.MeasureError(f"enable: the running copy reads {running_vout:.4f} V")

    vout = measure.window_mean(time, table["v(vout)"], *WINDOW)
    error, running = measure.enable_state(vout, temp_c)
    idd = measure.window_mean(time, table["idd"], *WINDOW)
    idd_running = measure.window_mean(time, table["idd_running"], *WINDOW)
    crowbar = idd - idd_running if running else idd
    return {
        "vout_ripple": float(np.ptp(table["v(vout)"][window])) * 1e3,
        "state_error": error,
        "running": 1.0 if running else 0.0,
        "idd": idd * 1e6,
        "crowbar": crowbar * 1e6,
    }


if __name__ == "__main__":
    measure.report("enable", figures)
