"""Block benches, the model and the whole circuit at one corner"""
import argparse
import concurrent.futures
import dataclasses
import json
import os
import pathlib
import re
import string
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from gotempsense.measure import MeasureError, read_table  # noqa: E402
from model import blocks, equations  # noqa: E402
from model.equations import ModelError  # noqa: E402

DECKS = ROOT / "benches" / "model"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
FINE = {"temp_step": 5, "gate_step": "1m", "test_step": "0.1u"}
COARSE = {"temp_step": 15, "gate_step": "2m", "test_step": "0.2u"}
NOISE_BAND = (10.0, 10e3)
BLOCK_SEED = 200000
AMPLIFIER_SEED = 100000
TERMS = {
    "pnp": ["test_current", "vbe_single", "vbe_array"],
    "resistors": ["r1", "r_out"],
    "mirrors": ["gate", "current_first", "current_second", "current_output"],
}


def temperatures(step):
    return np.arange(-40.0, 125.0 + 0.5 * step, step)


@dataclasses.dataclass
class Corner:
    folder: pathlib.Path
    header: str
    netlist: pathlib.Path
    vdd: float

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise ModelError(f"not run by signoff: {' '.join(missing)} unset")
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        for path in (header, netlist):
            if not path.is_file():
                raise ModelError(f"{path}: missing")
        return cls(pathlib.Path(os.environ["SIGNOFF_DIR"]), header.read_text(), netlist,
                   float(os.environ["SIGNOFF_VDD"]))

    def sample_header(self, seed):
        """The corner's header with the kit's mismatch switched on and its own seed."""
        text, switches = re.subn(r"(?m)^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1", self.header)
        text, seeds = re.subn(r"(?m)^\.option seed=\d+\s*$", f".option seed={seed}", text)
        if switches != 1 or seeds != 1:
            raise ModelError("header has no single mismatch switch and seed line to set")
        return text


def deck_text(name, values):
    # fill a deck chunk; a placeholder left without a value is an error
    return string.Template((DECKS / name).read_text()).substitute(values)


def run_deck(folder, title, header, netlist, chunks):
    """Write and run one ngspice deck; any error in its log fails the model bench."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "header.spice").write_text(header)
    body = "\n".join(chunks)
    (folder / "run.sp").write_text(
        f"{title}\n.include header.spice\n.include {netlist}\n{body}\n.end\n")
    print(f"model: running {folder.relative_to(folder.parents[1])}", flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            check=False)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise ModelError(f"{folder}: ngspice failed ({result.returncode}): {' | '.join(errors[:3])}")


def block_values(vdd, grid):
    return {
        "gate_start": f"{vdd - 0.95:.4f}", "gate_stop": f"{vdd - 0.30:.4f}", "gate_step": grid["gate_step"],
        "gate_off": f"{vdd + 0.3:.4f}",
        "test_start": "2u", "test_stop": "10u", "test_step": grid["test_step"],
        "temp_step": grid["temp_step"],
    }


def table(temps, values):
    return ", ".join(f"{t:g}, {v:.6f}" for t, v in zip(temps, values))


def servo_values(point, grid):
    # the running gate and common-mode voltages on the grid's own temperatures
    temps = temperatures(grid["temp_step"])
    return {"common_table": table(temps, np.interp(temps, point.temp_c, point.common)),
            "gate_table": table(temps, np.interp(temps, point.temp_c, point.gate)),
            "temp_step": grid["temp_step"]}


def noise_values(point, temp_c):
    return {"common_running": f"{np.interp(temp_c, point.temp_c, point.common):.6f}",
            "gate_running": f"{np.interp(temp_c, point.temp_c, point.gate):.6f}"}


def read_spectrum(path):
    try:
        spectrum = read_table(path, ["frequency", "onoise_spectrum", "inoise_spectrum"])
    except MeasureError as error:
        raise ModelError(str(error)) from None
    return spectrum["frequency"], spectrum["onoise_spectrum"], spectrum["inoise_spectrum"]


def output_noise(folder):
    """Output density: the gate noise of the loop through the output mirror, plus its own noise.

    Below crossover the loop holds VA - VB at the amplifier's input noise, so the gate carries
    the amplifier's noise over the core's gain and the core's own noise referred to the gate.
    """
    frequency, core_out, core_in = read_spectrum(folder / "core_noise.dat")
    frequency_output, output_out, output_in = read_spectrum(folder / "output_noise.dat")
    frequency_amplifier, _, amplifier_in = read_spectrum(folder / "amplifier_noise.dat")
    if not (np.allclose(frequency, frequency_output) and np.allclose(frequency, frequency_amplifier)):
        raise ModelError("noise spectra have different frequencies")
    core_gain = core_out / core_in
    output_gain = output_out / output_in
    gate = np.sqrt(core_in ** 2 + (amplifier_in / core_gain) ** 2)
    density = np.sqrt((output_gain * gate) ** 2 + output_out ** 2)
    return frequency, density


def model_vout(block_list, offset):
    return blocks.operating_point(block_list, offset).vout


def mixed(nominal, sample, term):
    # the nominal blocks with one term taken from a mismatch sample
    return [dataclasses.replace(base, **{name: getattr(drawn, name) for name in TERMS[term]})
            for base, drawn in zip(nominal, sample)]


def spread_figures(temps, nominal, nominal_offset, samples):
    """Corrected error per sample from the model, in all and term by term."""
    errors = {"all": [], "offset": []}
    errors.update({term: [] for term in TERMS})
    offsets = []
    for sample_blocks, sample_offset in samples:
        errors["all"].append(equations.corrected_error(temps, model_vout(sample_blocks, sample_offset)))
        errors["offset"].append(equations.corrected_error(temps, model_vout(nominal, sample_offset)))
        for term in TERMS:
            vout = model_vout(mixed(nominal, sample_blocks, term), nominal_offset)
            errors[term].append(equations.corrected_error(temps, vout))
        offsets.append(np.interp(27.0, temps, sample_offset - nominal_offset))
    return {name: np.array(values) for name, values in errors.items()}, np.array(offsets)


def nominal_run(corner, temp_c):
    """Block benches at the corner with no mismatch, and the model's operating point."""
    temps = temperatures(FINE["temp_step"])
    folder = corner.folder / "blocks"
    run_deck(folder, "gotempsense model, core and output mirror", corner.header, corner.netlist,
             [deck_text("blocks.sp", block_values(corner.vdd, FINE))])
    block_list = blocks.read_blocks(folder, temps, corner.vdd)
    first_point = blocks.operating_point(block_list, 0.0)

    # run the amplifier at the gate and common-mode voltages that the blocks give
    amplifier = corner.folder / "amplifier"
    run_deck(amplifier, "gotempsense model, amplifier offset", corner.header, corner.netlist,
             [deck_text("amplifier.sp", servo_values(first_point, FINE))])
    offset = blocks.read_offset(amplifier, temps)
    noise = corner.folder / "noise"
    run_deck(noise, "gotempsense model, block noise", corner.header, corner.netlist,
             [deck_text("noise.sp", noise_values(first_point, temp_c))])
    return temps, block_list, offset, blocks.operating_point(block_list, offset), noise


def sample_run(corner, temps, chunks, seed):
    folder = corner.folder / f"sample_{seed}"
    block_chunk, amplifier_chunk = chunks
    run_deck(folder / "blocks", f"gotempsense model, blocks, sample {seed}",
             corner.sample_header(BLOCK_SEED + seed), corner.netlist, [block_chunk])
    run_deck(folder / "amplifier", f"gotempsense model, amplifier, sample {seed}",
             corner.sample_header(AMPLIFIER_SEED + seed), corner.netlist, [amplifier_chunk])
    return blocks.read_blocks(folder / "blocks", temps, corner.vdd), blocks.read_offset(folder / "amplifier", temps)


def sample_runs(corner, nominal_point, count, jobs=1):
    """Block benches with the kit's mismatch on the coarse grid, samples 1 to count.

    The blocks deck draws the core first, as the whole circuit does, so it takes seeds far
    from the sign-off's samples, whose draws it would otherwise repeat. The amplifier's deck
    takes a third range, so that no two devices share their numbers.
    """
    temps = temperatures(COARSE["temp_step"])
    chunks = (deck_text("blocks.sp", block_values(corner.vdd, COARSE)),
              deck_text("amplifier.sp", servo_values(nominal_point, COARSE)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda seed: sample_run(corner, temps, chunks, seed), range(1, count + 1)))
    return temps, results


def whole_circuit(corner):
    temps = temperatures(FINE["temp_step"])
    folder = corner.folder / "transfer"
    top = (ROOT / "ip" / "gotempsense.spice").read_text()
    run_deck(folder, "gotempsense model, whole circuit", corner.header, corner.netlist,
             [top, deck_text("transfer.sp", {"temp_step": FINE["temp_step"]})])
    try:
        result = read_table(folder / "transfer.dat", ["temp-sweep", "v(vout)", "va", "vb", "vg"])
    except MeasureError as error:
        raise ModelError(str(error)) from None
    if not np.allclose(result["temp-sweep"], temps):
        raise ModelError("transfer.dat temperatures differ from the model's")
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=None,
                        help="mismatch samples of the blocks (default: 30 at the typical corner, else none)")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once for the samples")
    arguments = parser.parse_args()
    corner = Corner.from_environment()
    corner_name = os.environ.get("SIGNOFF_CORNER", "")
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "27"))
    count = arguments.samples if arguments.samples is not None else (30 if corner_name == "tt" else 0)

    # model at the corner
    temps, block_list, offset, point, folder = nominal_run(corner, temp_c)
    slope = equations.least_squares_slope(temps, point.vout)
    error = equations.corrected_error(temps, point.vout)

    # offset sensitivity at 125 C, both signs
    plus = equations.corrected_error(temps, model_vout(block_list, offset + 1e-3))
    minus = equations.corrected_error(temps, model_vout(block_list, offset - 1e-3))
    sensitivity = 0.5 * (plus[-1] - minus[-1])

    # noise from the block spectra
    frequency, density = output_noise(folder)
    noise_volt = equations.band_power(frequency, density, *NOISE_BAND) ** 0.5
    noise_rms = noise_volt / slope
    white, corner_frequency = equations.flicker_fit(frequency, density, 1.0, 10e3)
    resolution = {name: equations.averaged_rms(frequency, density / slope, time)
                  for name, time in (("resolution_1us", 1e-6), ("resolution_1ms", 1e-3))}

    # whole circuit on the transistors
    transfer = whole_circuit(corner)
    transistor_error = equations.corrected_error(temps, transfer["v(vout)"])

    figures = {
        "agreement": equations.agreement(point.vout, transfer["v(vout)"]),
        "agreement_corrected": float(np.max(np.abs(error - transistor_error))),
        "slope": slope * 1e3,
        "transistor_slope": equations.least_squares_slope(temps, transfer["v(vout)"]) * 1e3,
        "delta_vbe_room": float(np.interp(27.0, temps, point.delta_vbe)) * 1e3,
        "offset_room": float(np.interp(27.0, temps, offset)) * 1e3,
        "mirror_ratio_hot": float(point.mirror_ratio[-1]),
        "mirror_ratio_cold": float(point.mirror_ratio[0]),
        "resistor_ratio": float(np.interp(27.0, temps, point.r_out / point.r1)),
        "error_cold": float(error[0]),
        "error_hot": float(error[-1]),
        "offset_sensitivity": sensitivity,
        "noise_rms": noise_rms,
        "noise_white": white * 1e6,
        "flicker_corner": corner_frequency,
        **resolution,
    }
    record = {"temp_c": temps.tolist(), "vout_model": point.vout.tolist(),
              "vout_transistors": transfer["v(vout)"].tolist(), "error_model": error.tolist(),
              "offset": offset.tolist(), "delta_vbe": point.delta_vbe.tolist(),
              "mirror_ratio": point.mirror_ratio.tolist(), "first_ratio": point.first_ratio.tolist(),
              "r1": point.r1.tolist(), "r_out": point.r_out.tolist(), "current": point.current.tolist(),
              "frequency": frequency.tolist(), "density": density.tolist()}

    # predicted spread from the blocks' own mismatch
    if count:
        sample_temps, samples = sample_runs(corner, point, count, arguments.jobs)
        coarse = [block for block in block_list if block.temp_c in set(sample_temps)]
        coarse_offset = np.interp(sample_temps, temps, offset)
        errors, offsets = spread_figures(sample_temps, coarse, coarse_offset, samples)
        everything = errors["all"]
        mean, sigma = everything.mean(axis=0), everything.std(axis=0, ddof=1)
        figures.update({
            "spread_cold": equations.three_sigma_bound(mean[0], sigma[0]),
            "spread_hot": equations.three_sigma_bound(mean[-1], sigma[-1]),
            "sigma_cold": float(sigma[0]),
            "sigma_hot": float(sigma[-1]),
            "offset_sigma": float(offsets.std(ddof=1)) * 1e3,
        })
        for term, values in errors.items():
            if term != "all":
                figures[f"sigma_hot_{term}"] = float(values[:, -1].std(ddof=1))
        record.update({"sample_temp_c": sample_temps.tolist(), "samples": count,
                       "block_seeds": [BLOCK_SEED + 1, BLOCK_SEED + count],
                       "amplifier_seeds": [AMPLIFIER_SEED + 1, AMPLIFIER_SEED + count],
                       "spread_mean": mean.tolist(), "spread_sigma": sigma.tolist(),
                       "term_sigma": {term: values.std(axis=0, ddof=1).tolist()
                                      for term, values in errors.items()}})
    else:
        print(f"model: no mismatch samples at corner {corner_name}; the spread is predicted at tt")

    (corner.folder / "model.json").write_text(json.dumps(record))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        sys.exit(f"model: {error}")
