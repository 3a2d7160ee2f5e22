#!/usr/bin/env python3
"""Output resistance figures"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from gotempsense import interface, measure  # noqa: E402

LOW_FREQUENCY = 10.0

# output_resistance is |VOUT| / 1 A at 10 Hz in kOhm, output_pole its -3 dB frequency in kHz


def figures(run):
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise measure.MeasureError("SIGNOFF_TEMP is missing or not a number") from None

    # check the operating point runs before reading its impedance
    vout = interface.read_printed(run / "run.log", ["vout_dc"])["vout_dc"]
    if not measure.is_running(vout, temp_c):
        raise measure.MeasureError(f"VOUT is {vout:.4f} V, not within 3 % of 3.00 mV/K x T: the IP is not running")

    table = measure.read_complex_table(run / "output_impedance.dat", ["v(vout)"])
    impedance = interface.impedance_at(table["frequency"], table["v(vout)"], LOW_FREQUENCY)
    return {
        "output_resistance": abs(impedance) / 1e3,
        "output_pole": measure.pole_frequency(table["frequency"], table["v(vout)"]) / 1e3,
    }


if __name__ == "__main__":
    measure.report("adc_output_resistance", figures)
