"""Block parameters and the model's operating point"""
import dataclasses
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from gotempsense.measure import MeasureError, read_table  # noqa: E402
from model import equations  # noqa: E402
from model.equations import ModelError  # noqa: E402

MIRROR_COLUMNS = ["v-sweep", "v(va)", "v(vb)", "v(xcore.emitter2)", "i(vcore)", "i(voutput)", "v(vout)"]
EMITTER_COLUMNS = ["i-sweep", "v(va)", "v(vb)", "v(xcore.emitter2)", "v(vout)"]
AMPLIFIER_COLUMNS = ["temp-sweep", "v(amp_a)", "v(amp_b)", "v(amp_g)", "v(amp_target)"]
OFFSET_BOUND = 3e-3
RATIO_TOLERANCE = 1e-9
OUTPUT_HEADROOM = 0.3


def split_sweep(values, temps):
    """Rows of a nested sweep, one block per temperature."""
    values = np.asarray(values, dtype=float)
    if values.size % len(temps):
        raise ModelError(f"{values.size} rows do not split into {len(temps)} temperatures")
    return values.reshape(len(temps), -1)


@dataclasses.dataclass
class Temperature:
    """What the block benches give at one temperature."""
    temp_c: float
    test_current: np.ndarray
    vbe_single: np.ndarray
    vbe_array: np.ndarray
    r1: float
    r_out: float
    gate: np.ndarray
    current_first: np.ndarray
    current_second: np.ndarray
    current_output: np.ndarray

    def vbe(self, curve, current):
        # interpolate VBE on the log of the current
        if current <= 0:
            raise ModelError(f"current {current:.3e} A at {self.temp_c} C")
        return float(np.interp(np.log(current), np.log(self.test_current), curve,
                               left=np.nan, right=np.nan))

    def delta_vbe(self, first, second):
        return self.vbe(self.vbe_single, first) - self.vbe(self.vbe_array, second)

    def at_current(self, values, current):
        # the mirror's state where MP2 carries current; I2 falls as VG rises
        order = np.argsort(self.current_second)
        if not self.current_second[order[0]] <= current <= self.current_second[order[-1]]:
            raise ModelError(f"{current:.3e} A is outside the gate sweep at {self.temp_c} C")
        return float(np.interp(current, self.current_second[order], np.asarray(values)[order]))


@dataclasses.dataclass
class OperatingPoint:
    temp_c: np.ndarray
    offset: np.ndarray
    delta_vbe: np.ndarray
    current: np.ndarray
    gate: np.ndarray
    common: np.ndarray
    mirror_ratio: np.ndarray
    first_ratio: np.ndarray
    r1: np.ndarray
    r_out: np.ndarray
    vout: np.ndarray


def read_blocks(folder, temps, vdd):
    """Per-temperature block parameters from mirrors.dat and emitters.dat."""
    folder = pathlib.Path(folder)
    try:
        mirrors = read_table(folder / "mirrors.dat", MIRROR_COLUMNS)
        emitters = read_table(folder / "emitters.dat", EMITTER_COLUMNS)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    mirror = {name: split_sweep(values, temps) for name, values in mirrors.items()}
    emitter = {name: split_sweep(values, temps) for name, values in emitters.items()}
    for sweep in (mirror["v-sweep"], emitter["i-sweep"]):
        if not np.allclose(sweep, sweep[0], rtol=0, atol=1e-12):
            raise ModelError("a nested sweep does not repeat one grid at every temperature")

    blocks = []
    for index, temp_c in enumerate(temps):
        current = emitter["i-sweep"][index]
        drop_r1 = emitter["v(vb)"][index] - emitter["v(xcore.emitter2)"][index]

        # take the resistors from slopes, so that leakage into the nodes drops out
        # Fit R_out only well below the supply: higher up, MP3's drain junction conducts.
        r1 = np.polyfit(current, drop_r1, 1)[0]
        below = emitter["v(vout)"][index] < vdd - OUTPUT_HEADROOM
        if below.sum() < 5:
            raise ModelError(f"fewer than five output test points below {vdd - OUTPUT_HEADROOM:.2f} V at {temp_c} C")
        r_out = np.polyfit(current[below], emitter["v(vout)"][index][below], 1)[0]
        if not (r1 > 0 and r_out > 0):
            raise ModelError(f"resistance not positive at {temp_c} C: R1 {r1:.4g}, R_out {r_out:.4g}")

        second = (mirror["v(vb)"][index] - mirror["v(xcore.emitter2)"][index]) / r1
        blocks.append(Temperature(
            temp_c=float(temp_c),
            test_current=current,
            vbe_single=emitter["v(va)"][index],
            vbe_array=emitter["v(xcore.emitter2)"][index],
            r1=float(r1),
            r_out=float(r_out),
            gate=mirror["v-sweep"][index],
            current_first=mirror["i(vcore)"][index] - second,
            current_second=second,
            current_output=mirror["i(voutput)"][index],
        ))
    return blocks


def read_offset(folder, temps):
    """Amplifier input offset VA - VB against temperature, from the servo bench."""
    try:
        table = read_table(pathlib.Path(folder) / "amplifier.dat", AMPLIFIER_COLUMNS)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    if not np.allclose(table["temp-sweep"], temps):
        raise ModelError("amplifier.dat temperatures differ from the block sweep")
    # The servo makes VG - target equal to the offset, so bound the offset itself; a few mV
    # means an amplifier that did not hold its output in the servo.
    offset = table["v(amp_a)"] - table["v(amp_b)"]
    if np.any(np.abs(offset) > OFFSET_BOUND):
        raise ModelError(f"amplifier offset up to {np.abs(offset).max() * 1e3:.3f} mV in the servo")
    return offset


def operating_point(blocks, offset, iterations=12):
    """Solve the loop at each temperature: I2 R1 = VBE1(a I2) - VBE8(I2) - offset."""
    rows = []
    for block, block_offset in zip(blocks, np.broadcast_to(offset, (len(blocks),))):
        # keep a margin inside the forced currents for MP1's share
        low = block.test_current[0] * 1.05
        high = block.test_current[-1] / 1.05
        first_ratio = 1.0
        for _ in range(iterations):
            try:
                current = equations.solve_current(
                    block.r1, lambda i, a=first_ratio: block.delta_vbe(a * i, i), block_offset, low, high)
            except ModelError as error:
                raise ModelError(f"at {block.temp_c:g} C: {error}") from None
            previous, first_ratio = first_ratio, block.at_current(block.current_first, current) / current
            if abs(first_ratio - previous) < RATIO_TOLERANCE:
                break
        else:
            raise ModelError(f"at {block.temp_c:g} C: MP1's ratio did not settle in {iterations} steps")
        mirror_ratio = block.at_current(block.current_output, current) / current
        delta_vbe = block.delta_vbe(first_ratio * current, current)
        vout = equations.output_voltage(delta_vbe, block_offset, block.r1, block.r_out, mirror_ratio)
        common = block.vbe(block.vbe_single, first_ratio * current)
        rows.append((block.temp_c, block_offset, delta_vbe, current, block.at_current(block.gate, current),
                     common, mirror_ratio, first_ratio, block.r1, block.r_out, vout))
    columns = [np.array(column) for column in zip(*rows)]
    return OperatingPoint(*columns)
