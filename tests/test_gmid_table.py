"""Gm/ID table tests"""
import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("gmid_table", ROOT / "tools" / "gmid_table.py")
gmid_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(gmid_table)


def write_sweep(path, slope=30.0, bend=10.0):
    # ID = 1 uA x exp(slope VGS - bend VGS^2), so gm/ID = slope - 2 bend VGS
    vgs = np.arange(0.05, 1.8, 0.01)
    current = 1e-6 * np.exp(slope * vgs - bend * vgs ** 2)
    gm = current * (slope - 2 * bend * vgs)
    gds = 0.05 * current
    columns = np.column_stack([vgs, current, vgs, gm, vgs, gds])
    np.savetxt(path, columns)


def test_known_sweep_reads_back(tmp_path):
    path = tmp_path / "nfet_01v8-T27-L1.dat"
    write_sweep(path)
    rows = {row[0]: row for row in gmid_table.table_rows(path)}
    target, density, gds_per_id, gate = rows[10]
    expected_gate = (30.0 - 10) / 20.0
    expected_density = 1e-6 * np.exp(30.0 * expected_gate - 10.0 * expected_gate ** 2) / 10.0 * 1e6
    assert gate == pytest.approx(expected_gate, abs=0.005)
    assert density == pytest.approx(expected_density, rel=0.05)
    assert gds_per_id == pytest.approx(0.05, rel=1e-6)


def test_density_rises_as_gm_over_id_falls(tmp_path):
    path = tmp_path / "pfet_01v8_lvt-T27-L1.dat"
    write_sweep(path)
    rows = {row[0]: row for row in gmid_table.table_rows(path)}
    assert rows[5][1] > rows[10][1] > rows[20][1]


def test_empty_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        gmid_table.main(tmp_path)


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "nfet_01v8-T27-L1.dat"
    path.write_text("0.05 1e-9 0.05 x 0.05 1e-12\n")
    with pytest.raises(ValueError):
        gmid_table.table_rows(path)
