"""Tool script tests"""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_summary(folder, samples):
    result = subprocess.run([sys.executable, str(ROOT / "tools/mismatch_summary.py"), str(folder),
                             "--samples", str(samples)], capture_output=True, text=True, check=False)
    rows = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 9 and fields[1:3] == ["1", "to"]:
            rows[(fields[0], int(fields[3]))] = [float(field) for field in fields[4:8]]
    return result.returncode, rows, result.stdout + result.stderr


def write_samples(folder, cold_values):
    # offset and hot error follow the cold error at fixed ratios so every column is known
    for index, cold in enumerate(cold_values, start=1):
        run = folder / f"tt_sample_{index}"
        run.mkdir(parents=True)
        run.joinpath("post.log").write_text(
            f"slope = 3.0\nerror_cold = {cold!r}\nerror_hot = {-2 * cold!r}\noffset = {0.5 * cold!r}\n"
            f"error_cold_low_supply = {cold + 1.0!r}\nerror_hot_low_supply = {-3 * cold!r}\n"
            f"error_cold_high_supply = {cold - 1.0!r}\nerror_hot_high_supply = {3 * cold!r}\n")


def test_summary_of_known_samples(tmp_path):
    write_samples(tmp_path, [1.0, 2.0, 3.0, 4.0])
    code, rows, output = run_summary(tmp_path, 4)
    assert code == 0, output
    sigma = (5.0 / 3.0) ** 0.5
    mean, spread, low, high = rows[("error_cold", 4)]
    assert mean == pytest.approx(2.5, abs=1e-3)
    assert spread == pytest.approx(sigma, abs=1e-3)
    assert low == pytest.approx(2.5 - 3 * sigma, abs=1e-3)
    assert high == pytest.approx(2.5 + 3 * sigma, abs=1e-3)
    assert rows[("error_hot", 4)][0] == pytest.approx(-5.0, abs=1e-3)
    assert rows[("error_hot", 4)][1] == pytest.approx(2 * sigma, abs=1e-3)
    assert rows[("offset", 4)][1] == pytest.approx(sigma / 2, abs=1e-3)
    assert rows[("error_cold_low_supply", 4)][0] == pytest.approx(3.5, abs=1e-3)
    assert rows[("error_cold_high_supply", 4)][0] == pytest.approx(1.5, abs=1e-3)
    assert rows[("error_hot_low_supply", 4)][0] == pytest.approx(-7.5, abs=1e-3)
    assert rows[("error_hot_high_supply", 4)][1] == pytest.approx(3 * sigma, abs=1e-3)


def test_summary_windows_take_the_first_samples(tmp_path):
    # samples 31 to 40 are far out, so only the second window may see them
    write_samples(tmp_path, [0.1 * (index % 3) for index in range(30)] + [10.0] * 10)
    code, rows, output = run_summary(tmp_path, 40)
    assert code == 0, output
    assert rows[("error_cold", 30)][0] == pytest.approx(0.1, abs=1e-3)
    assert rows[("error_cold", 40)][0] == pytest.approx(2.575, abs=1e-3)
    assert ("error_cold", 300) not in rows


def test_summary_fails_on_missing_sample(tmp_path):
    write_samples(tmp_path, [1.0, 2.0, 3.0])
    code, rows, output = run_summary(tmp_path, 4)
    assert code != 0 and not rows
    assert "tt_sample_4" in output


@pytest.mark.parametrize("case", ["short_post.log", "garbled_post.log", "failed_post.log"])
def test_summary_fails_on_bad_sample(tmp_path, case):
    write_samples(tmp_path, [1.0, 2.0, 3.0, 4.0])
    (tmp_path / "tt_sample_3/post.log").write_text((CASES / case).read_text())
    code, rows, output = run_summary(tmp_path, 4)
    assert code != 0 and not rows
    assert "tt_sample_3" in output
