#!/usr/bin/env python3
"""Start-up figures"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from gotempsense import measure  # noqa: E402

TOLERANCE = 0.3e-3
US = 1e-6

# name, output, start of the window, its end (s)
STARTS = [
    ("ramp", "v(vout)", 10 * US, 80 * US),
    ("reenable", "v(vout)", 130.1 * US, 200 * US),
    ("disabled", "v(vout2)", 20.1 * US, 260 * US),
    ("cycle_20us", "v(vout)", 431 * US, 551 * US),
    ("cycle_200us", "v(vout3)", 611 * US, 731 * US),
]
# span of the final value at the end of each window
FINAL_SPAN = {"ramp": 2 * US, "reenable": 2 * US, "disabled": 2 * US, "cycle_20us": 20 * US, "cycle_200us": 20 * US}
STEP = ("v(vg)", 200 * US, 260 * US)


def figures(run):
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise measure.MeasureError("SIGNOFF_TEMP is missing or not a number") from None
    table = measure.read_table(run / "startup.dat", ["time", "v(vout)", "v(vg)", "v(vout2)", "v(vout3)"])
    time = table["time"]
    settle = {}
    overshoot = 0.0
    for name, output, start, stop in STARTS:
        value = table[output]
        settle[name], final = measure.settle_time(time, value, start, stop, TOLERANCE, FINAL_SPAN[name])
        if not measure.is_running(final, temp_c):
            raise measure.MeasureError(
                f"{name}: VOUT settles at {final:.4f} V, not within 3 % of 3.00 mV/K x T "
                f"({measure.SLOPE_TARGET * (temp_c + measure.KELVIN):.4f} V): the loop did not start")
        window = (time >= start) & (time <= stop)
        overshoot = max(overshoot, float((value[window] - final).max()) * 1e3)
    output, start, stop = STEP
    step_overshoot = measure.overshoot_percent(time, table[output], start, stop)

    result = {"settle_time": max(settle.values()) / US}
    result.update({f"settle_{name}": value / US for name, value in settle.items()})
    result["overshoot"] = overshoot
    result["step_overshoot"] = step_overshoot
    return result


if __name__ == "__main__":
    measure.report("startup", figures)
