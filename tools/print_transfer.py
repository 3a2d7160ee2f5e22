#!/usr/bin/env python3
"""Transfer table"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from gotempsense import measure  # noqa: E402


def main(folder):
    table = measure.read_table(pathlib.Path(folder) / "transfer.dat", ["temp-sweep", "v(vout)"])
    temp_c, vout = table["temp-sweep"], table["v(vout)"]
    reading = measure.corrected_reading(temp_c, vout)
    print("  T (C)   VOUT (V)   3.00 mV/K x T (V)   corrected error (K)")
    for temp, value, kelvin in zip(temp_c, vout, reading):
        ideal = measure.SLOPE_TARGET * (temp + measure.KELVIN)
        print(f"{temp:7.1f}   {value:8.5f}   {ideal:8.5f}            {kelvin - temp - measure.KELVIN:+7.3f}")
    figures = measure.transfer_figures(temp_c, vout)
    print(f"slope {figures['slope']:.4f} mV/K, linearity {figures['linearity']:.3f} K, "
          f"worst error against 3.00 mV/K x T {figures['ptat_error']:.3f} %")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (measure.MeasureError, IndexError) as error:
        sys.exit(f"print_transfer: {error}")
