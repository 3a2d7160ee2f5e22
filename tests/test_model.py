"""Model equations and block readers"""
import math
import pathlib

import numpy as np
import pytest

from gotempsense import measure
from model import bench, blocks, equations
from model.equations import ModelError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
TEMPS = np.arange(-40.0, 126.0, 5.0)
R1 = 10.8e3
R_OUT = 180e3
DELTA_VBE_PER_KELVIN = equations.BOLTZMANN / equations.CHARGE * math.log(8)


def ideal_block(temp_c, mirror_ratio=1.0, scale=1.0, first_ratio=1.0):
    # ideal junctions at a 1:8 area, linear mirrors, no leakage
    current = np.linspace(1e-6, 12e-6, 111)
    thermal = float(equations.thermal_voltage(temp_c))
    saturation = 1e-16 * scale
    return blocks.Temperature(
        temp_c=float(temp_c), test_current=current,
        vbe_single=thermal * np.log(current / saturation),
        vbe_array=thermal * np.log(current / (8 * saturation)),
        r1=R1, r_out=R_OUT, gate=1.5 - 1e4 * current,
        current_first=first_ratio * current, current_second=current.copy(),
        current_output=mirror_ratio * current)


def ideal_blocks(**keywords):
    return [ideal_block(temp_c, **keywords) for temp_c in TEMPS]


def write_table(path, names, columns):
    rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


# equations with known answers

def test_ideal_delta_vbe_rises_by_k_over_q_ln8_per_kelvin():
    step = equations.ideal_delta_vbe(28.0) - equations.ideal_delta_vbe(27.0)
    assert step == pytest.approx(DELTA_VBE_PER_KELVIN, rel=1e-9)
    assert DELTA_VBE_PER_KELVIN == pytest.approx(179.192e-6, rel=1e-5)


def test_ideal_blocks_give_the_resistor_ratio_times_delta_vbe():
    point = blocks.operating_point(ideal_blocks(mirror_ratio=1.01), 0.0)
    expected = 1.01 * R_OUT / R1 * equations.ideal_delta_vbe(TEMPS)
    assert point.vout == pytest.approx(expected, rel=1e-6)
    assert point.current == pytest.approx(equations.ideal_delta_vbe(TEMPS) / R1, rel=1e-6)


def test_mp1_ratio_multiplies_the_single_junction_current():
    # a = I1 / I2 = 1.02 gives delta VBE = VT ln(8 x 1.02), not ln(8 / 1.02)
    point = blocks.operating_point(ideal_blocks(first_ratio=1.02), 0.0)
    expected = equations.thermal_voltage(TEMPS) * math.log(8 * 1.02)
    assert point.first_ratio == pytest.approx(np.full(TEMPS.size, 1.02), rel=1e-6)
    assert point.delta_vbe == pytest.approx(expected, rel=1e-6)
    assert point.vout == pytest.approx(R_OUT / R1 * expected, rel=1e-6)


@pytest.mark.parametrize("offset, expected", [(1e-3, 1.8565), (-1e-3, -1.7888)])
def test_known_offset_gives_known_corrected_error_at_125c(offset, expected):
    # error = offset (T - T0) / (c T0 - offset), c = k/q ln 8, T0 = 300.15 K
    point = blocks.operating_point(ideal_blocks(), offset)
    error = equations.corrected_error(TEMPS, point.vout)
    assert error[-1] == pytest.approx(expected, abs=2e-3)
    assert equations.offset_error(125.0, offset, DELTA_VBE_PER_KELVIN) == pytest.approx(expected, abs=2e-3)


def test_corrected_error_is_zero_at_27c_and_for_an_exact_ptat_line():
    vout = 2.5e-3 * (TEMPS + equations.KELVIN)
    assert np.max(np.abs(equations.corrected_error(TEMPS, vout))) < 1e-9
    assert np.max(np.abs(measure.untrimmed_error(TEMPS, 3.0e-3 * (TEMPS + equations.KELVIN)))) < 1e-9


def test_white_noise_averaged_gives_the_known_rms():
    frequency = np.geomspace(1e-3, 1e9, 400)
    density = np.full_like(frequency, 1e-6)
    for time in (1e-6, 1e-3, 1.0):
        expected = 1e-6 / math.sqrt(2 * time)
        assert equations.averaged_rms(frequency, density, time) == pytest.approx(expected, rel=0.02)


def test_flicker_noise_averaged_gives_the_two_sample_floor():
    # S = A / f gives a two-sample variance of 2 ln2 A at any averaging time
    frequency = np.geomspace(1e-6, 1e9, 600)
    density = np.sqrt(1e-10 / frequency)
    for time in (1e-3, 1e-1):
        assert equations.averaged_rms(frequency, density, time) == pytest.approx(
            math.sqrt(2 * math.log(2) * 1e-10), rel=0.02)


def test_band_power_of_white_noise():
    frequency = np.geomspace(1.0, 1e6, 200)
    density = np.full_like(frequency, 2e-6)
    assert equations.band_power(frequency, density, 10.0, 10e3) == pytest.approx(4e-12 * 9990.0, rel=1e-3)


def test_band_outside_the_spectrum_fails():
    frequency = np.geomspace(100.0, 1e6, 50)
    with pytest.raises(ModelError):
        equations.band_power(frequency, np.ones_like(frequency), 10.0, 10e3)


def test_flicker_fit_finds_white_level_and_corner():
    frequency = np.geomspace(1.0, 10e3, 41)
    density = np.sqrt(1e-12 * (1 + 2500.0 / frequency))
    white, corner = equations.flicker_fit(frequency, density, 1.0, 10e3)
    assert white == pytest.approx(1e-6, rel=1e-6)
    assert corner == pytest.approx(2500.0, rel=1e-6)


def test_agreement_takes_the_largest_difference_of_either_sign():
    base = np.array([0.7, 0.9, 1.2])
    assert equations.agreement(base + [0.0, 0.3e-3, -0.6e-3], base) == pytest.approx(0.2)
    assert equations.agreement(base + [0.0, -0.6e-3, 0.3e-3], base) == pytest.approx(0.2)


def test_three_sigma_bound_of_either_sign():
    assert equations.three_sigma_bound(0.5, 0.5) == pytest.approx(2.0)
    assert equations.three_sigma_bound(-0.5, 0.5) == pytest.approx(2.0)


def test_solve_current_without_a_root_fails():
    with pytest.raises(ModelError):
        equations.solve_current(R1, lambda current: 0.2, 0.0, 1e-6, 1e-5)


def test_mixed_takes_one_term_from_the_sample():
    nominal = ideal_blocks()
    sample = ideal_blocks(mirror_ratio=1.02, scale=2.0)
    mirrors = bench.mixed(nominal, sample, "mirrors")
    assert mirrors[0].current_output == pytest.approx(sample[0].current_output)
    assert mirrors[0].vbe_single == pytest.approx(nominal[0].vbe_single)
    pnp = bench.mixed(nominal, sample, "pnp")
    assert pnp[0].vbe_single == pytest.approx(sample[0].vbe_single)
    assert pnp[0].current_output == pytest.approx(nominal[0].current_output)


def test_spread_splits_a_known_offset_into_the_offset_term():
    nominal = ideal_blocks()
    offsets = [np.full(TEMPS.size, 1e-3), np.full(TEMPS.size, -1e-3)]
    errors, drawn = bench.spread_figures(TEMPS, nominal, np.zeros(TEMPS.size),
                                         [(ideal_blocks(), offset) for offset in offsets])
    assert errors["offset"][:, -1] == pytest.approx([1.8566, -1.7888], abs=2e-3)
    assert errors["all"][:, -1] == pytest.approx(errors["offset"][:, -1], abs=1e-9)
    for term in ("pnp", "mirrors", "resistors"):
        assert np.max(np.abs(errors[term])) < 1e-9
    assert drawn == pytest.approx([1e-3, -1e-3])


def test_spread_puts_a_mirror_draw_in_the_mirrors_term_only():
    # a constant MP1 ratio is PTAT and the correction removes it, so let it drift with temperature
    drifting = [ideal_block(temp_c, first_ratio=1 + 2e-4 * (temp_c - 27.0)) for temp_c in TEMPS]
    errors, _ = bench.spread_figures(TEMPS, ideal_blocks(), np.zeros(TEMPS.size),
                                     [(drifting, np.zeros(TEMPS.size))])
    expected = (TEMPS[-1] + equations.KELVIN) * math.log(8 * (1 + 2e-4 * 98)) / math.log(8) - (
        TEMPS[-1] + equations.KELVIN)
    assert errors["mirrors"][0, -1] == pytest.approx(expected, rel=0.01)
    assert np.max(np.abs(errors["offset"])) < 1e-9 and np.max(np.abs(errors["pnp"])) < 1e-9


def test_sample_seeds_stay_clear_of_the_sign_off_samples_and_of_each_other():
    # the sign-off's transfer samples take seeds 1 to 300; the model's 300 records samples must not
    blocks_range = range(bench.BLOCK_SEED + 1, bench.BLOCK_SEED + 301)
    amplifier_range = range(bench.AMPLIFIER_SEED + 1, bench.AMPLIFIER_SEED + 301)
    assert not set(blocks_range) & set(range(1, 301))
    assert not set(amplifier_range) & set(range(1, 301))
    assert not set(blocks_range) & set(amplifier_range)


# noise

def test_output_noise_adds_the_gate_noise_through_the_output_mirror(tmp_path):
    frequency = np.geomspace(1e-3, 1e8, 20)
    ones = np.ones_like(frequency)
    names = ["frequency", "onoise_spectrum", "inoise_spectrum"]
    # core: 0.3 V/V from VG to VA - VB, 1 uV/sqrt(Hz) at VG; output: 4 V/V, 0.1 uV own
    write_table(tmp_path / "core_noise.dat", names, [frequency, 0.3e-6 * ones, 1e-6 * ones])
    write_table(tmp_path / "output_noise.dat", names, [frequency, 0.1e-6 * ones, 0.025e-6 * ones])
    write_table(tmp_path / "amplifier_noise.dat", names, [frequency, 0.6e-6 * ones, 0.6e-6 * ones])
    _, density = bench.output_noise(tmp_path)
    gate = math.sqrt(1e-12 + (0.6e-6 / 0.3) ** 2)
    assert density == pytest.approx(math.sqrt((4 * gate) ** 2 + 0.01e-12) * ones, rel=1e-6)


def test_missing_noise_spectrum_fails(tmp_path):
    with pytest.raises(ModelError):
        bench.output_noise(tmp_path)


# readers

def write_blocks(folder, vdd=1.8, temps=(27.0, 28.0), clamp=None):
    current = np.linspace(2e-6, 10e-6, 9)
    gate = np.linspace(0.9, 1.3, 5)
    rows = {name: [] for name in blocks.EMITTER_COLUMNS}
    mirror_rows = {name: [] for name in blocks.MIRROR_COLUMNS}
    for temp_c in temps:
        thermal = float(equations.thermal_voltage(temp_c))
        vbe_array = thermal * np.log(current / 8e-16)
        vout = R_OUT * current
        if clamp is not None:
            vout = np.minimum(vout, clamp)
        for name, values in zip(blocks.EMITTER_COLUMNS, [current, thermal * np.log(current / 1e-16),
                                                         vbe_array + R1 * current, vbe_array, vout]):
            rows[name].extend(values)
        second = 1e-5 - 5e-6 * (gate - 0.9) / 0.4
        array = thermal * np.log(second / 8e-16)
        for name, values in zip(blocks.MIRROR_COLUMNS, [gate, array + R1 * second, array + R1 * second, array,
                                                        2.02 * second, second, R_OUT * second]):
            mirror_rows[name].extend(values)
    write_table(folder / "emitters.dat", blocks.EMITTER_COLUMNS, [rows[name] for name in blocks.EMITTER_COLUMNS])
    write_table(folder / "mirrors.dat", blocks.MIRROR_COLUMNS,
                [mirror_rows[name] for name in blocks.MIRROR_COLUMNS])


def test_read_blocks_takes_resistors_from_slopes(tmp_path):
    write_blocks(tmp_path)
    block_list = blocks.read_blocks(tmp_path, [27.0, 28.0], 1.8)
    assert block_list[0].r1 == pytest.approx(R1, rel=1e-6)
    assert block_list[1].r_out == pytest.approx(R_OUT, rel=1e-6)
    assert block_list[0].current_first == pytest.approx(1.02 * block_list[0].current_second, rel=1e-6)


def test_read_blocks_fits_the_output_resistor_below_the_supply_only(tmp_path):
    # MP3's drain junction clamps VOUT above the supply; those points must not bend R_out
    write_blocks(tmp_path, clamp=1.6)
    block_list = blocks.read_blocks(tmp_path, [27.0, 28.0], 1.8)
    assert block_list[0].r_out == pytest.approx(R_OUT, rel=1e-6)


def test_read_blocks_with_a_missing_file_fails(tmp_path):
    with pytest.raises(ModelError):
        blocks.read_blocks(tmp_path, [27.0], 1.8)


def test_read_blocks_with_a_garbled_file_fails(tmp_path):
    write_blocks(tmp_path)
    (tmp_path / "mirrors.dat").write_text((CASES / "model_garbled_mirrors.dat").read_text())
    with pytest.raises(ModelError):
        blocks.read_blocks(tmp_path, [27.0, 28.0], 1.8)


def test_read_blocks_with_rows_for_other_temperatures_fails(tmp_path):
    write_blocks(tmp_path)
    with pytest.raises(ModelError):
        blocks.read_blocks(tmp_path, [27.0, 28.0, 29.0, 30.0], 1.8)


def test_read_offset_reads_va_minus_vb(tmp_path):
    temps = [-40.0, 27.0, 125.0]
    write_table(tmp_path / "amplifier.dat", blocks.AMPLIFIER_COLUMNS,
                [temps, [0.8, 0.7, 0.55], [0.79995, 0.70002, 0.55], [1.10005, 1.17998, 1.28], [1.1, 1.18, 1.28]])
    assert blocks.read_offset(tmp_path, temps) == pytest.approx([50e-6, -20e-6, 0.0], abs=1e-9)


def test_read_offset_beyond_its_bound_fails(tmp_path):
    (tmp_path / "amplifier.dat").write_text((CASES / "model_servo_missed.dat").read_text())
    with pytest.raises(ModelError):
        blocks.read_offset(tmp_path, [-40.0, 27.0, 125.0])


def test_sample_header_switches_mismatch_on_with_its_seed():
    header = "* tt\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n"
    corner = bench.Corner(pathlib.Path("."), header, pathlib.Path("cells.spice"), 1.8)
    text = corner.sample_header(7)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text and "seed=1 " not in text


def test_sample_header_without_a_mismatch_switch_fails():
    corner = bench.Corner(pathlib.Path("."), "* nokit\n.temp 27\n", pathlib.Path("cells.spice"), 1.8)
    with pytest.raises(ModelError):
        corner.sample_header(1)


def test_model_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(ModelError):
        bench.Corner.from_environment()
