"""Datasheet characteristics table"""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("datasheet_table", ROOT / "tools/datasheet_table.py")
datasheet_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet_table)

LIMITS = '''
[[spec]]
name = "slope"
min = 2.91
max = 3.09
unit = "mV/K"
about = "Slope"

[[spec]]
name = "noise"
max = 0.08
unit = "K"
about = "Noise"
'''


def project(tmp_path, extracted, schematic=None, supply=""):
    (tmp_path / "signoff/include").mkdir(parents=True)
    (tmp_path / "signoff/gotempsense.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff/include/benches.toml").write_text("")
    (tmp_path / "signoff/include/supply.toml").write_text(supply)
    for name, text in (("gotempsense", extracted), ("gotempsense-schematic", schematic or extracted)):
        folder = tmp_path / f"build/signoff/{name}/spec"
        folder.mkdir(parents=True)
        (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + text)
    return tmp_path


def row_line(text, netlist, row):
    return next(line for line in text.splitlines() if f"({row})" in line and netlist in line)


def test_typical_minimum_maximum_and_worst(tmp_path):
    root = project(tmp_path, "slope,tt,3.00,mV/K,x\nslope,ss,2.98,mV/K,x\nslope,ff,3.01,mV/K,x\n"
                             "noise,tt,0.05,K,x\n")
    line = row_line(datasheet_table.table(root), "extracted", "slope")
    assert "| 2.98 | 3 | 3.01 |" in line and "| met |" in line


def test_worst_of_a_two_sided_row_in_both_orders(tmp_path):
    first = project(tmp_path / "a", "slope,tt,3.00,mV/K,x\nslope,ss,2.80,mV/K,x\nslope,ff,3.05,mV/K,x\n"
                                    "noise,tt,0.05,K,x\n")
    assert "| ss | missed |" in row_line(datasheet_table.table(first), "extracted", "slope")
    second = project(tmp_path / "b", "slope,tt,3.00,mV/K,x\nslope,ss,2.95,mV/K,x\nslope,ff,3.20,mV/K,x\n"
                                     "noise,tt,0.05,K,x\n")
    assert "| ff | missed |" in row_line(datasheet_table.table(second), "extracted", "slope")


def test_a_missed_maximum_is_missed(tmp_path):
    root = project(tmp_path, "slope,tt,3.00,mV/K,x\nnoise,tt,0.09,K,x\n")
    assert "| missed |" in row_line(datasheet_table.table(root), "extracted", "noise")


def test_a_row_without_a_value_fails(tmp_path):
    root = project(tmp_path, "slope,tt,3.00,mV/K,x\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table(root)


def test_each_netlist_reads_its_own_run(tmp_path):
    root = project(tmp_path, "slope,tt,3.00,mV/K,x\nnoise,tt,0.05,K,x\n",
                   "slope,tt,2.95,mV/K,x\nnoise,tt,0.06,K,x\n")
    text = datasheet_table.table(root)
    assert "| 3 | 3 | 3 |" in row_line(text, "extracted", "slope")
    assert "| 2.95 | 2.95 | 2.95 |" in row_line(text, "schematic", "slope")


def test_an_empty_value_fails(tmp_path):
    root = project(tmp_path, "slope,tt,3.00,mV/K,x\nslope,ss,,mV/K,x\nnoise,tt,0.05,K,x\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table(root)


def test_a_garbled_value_fails(tmp_path):
    root = project(tmp_path, "slope,tt,3.0O,mV/K,x\nnoise,tt,0.05,K,x\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table(root)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(tmp_path / "values.csv")


def test_rewrite_replaces_only_between_the_markers(tmp_path):
    path = tmp_path / "datasheet.md"
    path.write_text(f"before\n{datasheet_table.BEGIN}\nold\n{datasheet_table.END}\nafter\n")
    datasheet_table.rewrite(path, "new")
    assert path.read_text() == f"before\n{datasheet_table.BEGIN}\nnew\n{datasheet_table.END}\nafter\n"


def test_rewrite_without_markers_fails(tmp_path):
    path = tmp_path / "datasheet.md"
    path.write_text("no markers\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.rewrite(path, "new")


SUPPLY = '''
[[spec]]
name = "psrr_peak"
max = 0
unit = "dB"
about = "Rejection peak"
'''


def test_a_supply_row_comes_from_the_extracted_run_alone(tmp_path):
    values = "slope,tt,3.00,mV/K,x\nnoise,tt,0.05,K,x\n"
    root = project(tmp_path, values + "psrr_peak,tt,7.3,dB,x\npsrr_peak,ff,10.3,dB,x\n", values, supply=SUPPLY)
    text = datasheet_table.table(root)
    line = row_line(text, "extracted", "psrr_peak")
    assert "| 7.3 | 7.3 | 10.3 | ff | missed |" in line
    assert not any("(psrr_peak)" in line and "schematic" in line for line in text.splitlines())


def test_a_supply_row_missing_from_the_extracted_run_fails(tmp_path):
    values = "slope,tt,3.00,mV/K,x\nnoise,tt,0.05,K,x\n"
    root = project(tmp_path, values, supply=SUPPLY)
    with pytest.raises(datasheet_table.TableError, match="psrr_peak has no value in the extracted run"):
        datasheet_table.table(root)

