#!/usr/bin/env python3
"""Sampling capacitor settling figures"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from gotempsense import interface, measure  # noqa: E402

# Settle times are in us from the switch closing, departures in mV. Each settle_NNpf is the
# later of VOUT and the sampled voltage, and of the two pre-charges (ground is 0 V, supply VDD).


def figures(run):
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise measure.MeasureError("SIGNOFF_TEMP is missing or not a number") from None
    return interface.settling_figures(interface.read_settling(run), temp_c)


if __name__ == "__main__":
    measure.report("adc_settling", figures)
