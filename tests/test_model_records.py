"""Model records"""
import importlib.util
import json
import pathlib

import pytest

from model.equations import ModelError

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_records", ROOT / "tools/model_records.py")
model_records = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_records)


def record(samples=300):
    terms = {term: [0.1, 0.2] for term in model_records.TERMS + ("all",)}
    return {"temp_c": [-40.0, 125.0], "frequency": [1.0, 10.0], "density": [1e-6, 1e-6],
            "sample_temp_c": [-40.0, 125.0], "spread_mean": [0.5, -0.25], "spread_sigma": [0.5, 0.75],
            "term_sigma": terms, "vout_model": [0.7, 1.19], "samples": samples,
            "block_seeds": [200001, 200000 + samples], "amplifier_seeds": [100001, 100000 + samples]}


def test_spread_rows_give_the_three_sigma_band_of_either_sign(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps(record()))
    rows = model_records.spread_rows(model_records.read_record(path, 300))
    assert rows[0][:5] == pytest.approx((-40.0, 0.5, 0.5, -1.0, 2.0))
    assert rows[1][:5] == pytest.approx((125.0, -0.25, 0.75, -2.5, 2.0))


def test_a_record_with_fewer_samples_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps(record(samples=30)))
    with pytest.raises(ModelError):
        model_records.read_record(path, 300)


def test_a_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(ModelError):
        model_records.read_record(tmp_path / "model.json", 300)
    (tmp_path / "model.json").write_text('{"temp_c": [1, 2')
    with pytest.raises(ModelError):
        model_records.read_record(tmp_path / "model.json", 300)


def test_a_record_without_its_spread_fails(tmp_path):
    text = record()
    del text["spread_sigma"]
    (tmp_path / "model.json").write_text(json.dumps(text))
    with pytest.raises(ModelError):
        model_records.read_record(tmp_path / "model.json", 300)


def test_resolution_of_white_noise_from_both_spectra():
    # 3 uV/sqrt(Hz) read at 3 mV/K is 1 mK/sqrt(Hz); averaged over tau it is 1 mK / sqrt(2 tau)
    import numpy as np
    frequency = np.geomspace(1e-3, 1e9, 400)
    text = record()
    text["frequency"], text["density"] = frequency.tolist(), [3e-6] * frequency.size
    spectrum = (np.geomspace(1.0, 1e9, 300), np.full(300, 3e-6))
    rows = model_records.resolution_rows(text, 3e-3, spectrum)
    for time, model, whole in rows:
        assert model == pytest.approx(1e-3 / (2 * time) ** 0.5, rel=0.02)
        if time <= 1e-3:
            assert whole == pytest.approx(1e-3 / (2 * time) ** 0.5, rel=0.02)
        else:
            assert whole is None


def test_a_missing_spectrum_fails(tmp_path):
    with pytest.raises(ModelError):
        model_records.read_spectrum(tmp_path / "noise_density.dat")
