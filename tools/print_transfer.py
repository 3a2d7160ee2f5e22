#!/usr/bin/env python3
"""Transfer table"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from gotempsense import measure  # noqa: E402


def main(folder):
    folder = pathlib.Path(folder)
    table = measure.read_table(folder / "transfer.dat", ["temp-sweep", "v(vout)"])
    temp_c, vout = table["temp-sweep"], table["v(vout)"]
    low, high = measure.read_supply_sweeps(folder, temp_c)
    reading = measure.corrected_reading(temp_c, vout)

    # one row a temperature
    print("  T (C)   VOUT (V)   at 1.62 V   at 1.98 V   3.00 mV/K x T (V)   corrected error (K)")
    for temp, value, value_low, value_high, kelvin in zip(temp_c, vout, low, high, reading):
        ideal = measure.SLOPE_TARGET * (temp + measure.KELVIN)
        print(f"{temp:7.1f}   {value:8.5f}   {value_low:9.5f}   {value_high:9.5f}   {ideal:8.5f}            "
              f"{kelvin - temp - measure.KELVIN:+7.3f}")

    # summary figures
    figures = measure.transfer_figures(temp_c, vout)
    supply = measure.supply_figures(temp_c, vout, low, high)
    print(f"slope {figures['slope']:.4f} mV/K, linearity {figures['linearity']:.3f} K, "
          f"worst error against 3.00 mV/K x T {figures['ptat_error']:.3f} %")
    print(f"supply sensitivity {supply['supply_sensitivity_cold']:+.3f} %/V at -40 C, "
          f"{supply['supply_sensitivity_room']:+.3f} %/V at 27 C, {supply['supply_sensitivity_hot']:+.3f} %/V at 125 C, "
          f"largest change {supply['supply_error']:.3f} K from 1.62 to 1.98 V")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (measure.MeasureError, IndexError) as error:
        sys.exit(f"print_transfer: {error}")
