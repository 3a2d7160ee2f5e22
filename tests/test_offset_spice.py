"""Offset read-back on the transistors"""
import os
import pathlib
import shutil
import subprocess

import pytest

from gotempsense import measure

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_series_source_reads_back_in_both_polarities(tmp_path):
    library = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert library.is_file(), f"kit library {library} missing"
    assert shutil.which("ngspice"), "ngspice missing"

    # place the deck two levels below the root so that its includes resolve
    folder = ROOT / "build" / "offset"
    folder.mkdir(parents=True, exist_ok=True)
    deck = (ROOT / "tests/cases/offset_source.sp").read_text()
    title, _, body = deck.partition("\n")
    (folder / "run.sp").write_text(f"{title}\n.lib {library} tt\n{body}")

    # bin multi-finger devices on W/nf, as the kit's own ngspice start-up file does
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300, check=False)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    names = ["temp-sweep"] + [f"v({node}{index})" for index in range(3) for node in ("va", "vb")]
    table = measure.read_table(folder / "offset_source.dat", names)
    temp = table["temp-sweep"]
    base = measure.offset_mv(temp, table["v(va0)"], table["v(vb0)"])
    positive = measure.offset_mv(temp, table["v(va1)"], table["v(vb1)"]) - base
    negative = measure.offset_mv(temp, table["v(va2)"], table["v(vb2)"]) - base
    print(f"offset read-back: reference {base:+.4f} mV, +1.00 mV reads {positive:+.4f}, "
          f"-1.00 mV reads {negative:+.4f}")
    assert positive == pytest.approx(1.00, abs=0.05)
    assert negative == pytest.approx(-1.00, abs=0.05)
