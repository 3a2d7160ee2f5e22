#!/usr/bin/env python3
"""Loop figures"""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from gotempsense import measure  # noqa: E402


def figures(run):
    voltage = measure.read_complex_table(run / "loop_voltage.dat", ["v(vg)", "v(vgamp)"])
    current = measure.read_complex_table(run / "loop_current.dat", ["into_amplifier", "v(vg)", "v(va)", "v(vb)"])
    if not np.allclose(voltage["frequency"], current["frequency"]):
        raise measure.MeasureError("loop: the two injections have different frequencies")

    # voltage ratio and current ratio (injected current is 1 A)
    voltage_ratio = -voltage["v(vgamp)"] / voltage["v(vg)"]
    into_amplifier = current["into_amplifier"]
    current_ratio = into_amplifier / (1.0 - into_amplifier)
    loop_gain = measure.double_injection(voltage_ratio, current_ratio)
    crossover, phase_margin, gain_margin = measure.loop_margins(voltage["frequency"], loop_gain)

    # core response from VG to the amplifier's inputs, from the run where VG stays one node
    core = (current["v(vb)"] - current["v(va)"]) / current["v(vg)"]
    vb_pole = measure.pole_frequency(voltage["frequency"], core)

    return {
        "phase_margin": phase_margin,
        "crossover": crossover,
        "gain_margin": gain_margin,
        "vb_pole": vb_pole,
        "vb_pole_ratio": vb_pole / crossover,
        "dc_loop_gain": 20 * np.log10(abs(loop_gain[0])),
    }


if __name__ == "__main__":
    measure.report("loop", figures)
