#!/usr/bin/env python3
"""Gm/ID tables"""
import pathlib
import sys

import numpy as np

GMID_POINTS = [5, 8, 10, 12, 15, 18, 20, 22]
WIDTH = 10.0


def read_sweep(path):
    data = np.loadtxt(path)
    vgs, current, gm, gds = data[:, 0], np.abs(data[:, 1]), np.abs(data[:, 3]), np.abs(data[:, 5])
    return vgs, current, gm, gds


def table_rows(path):
    vgs, current, gm, gds = read_sweep(path)
    gmid = gm / current

    # keep the falling branch above the subthreshold plateau
    peak = int(np.argmax(gmid))
    vgs, current, gmid, gds = vgs[peak:], current[peak:], gmid[peak:], gds[peak:]
    order = np.argsort(gmid)
    rows = []
    for target in GMID_POINTS:
        if not gmid.min() <= target <= gmid.max():
            rows.append((target, None, None, None))
            continue
        density = np.interp(target, gmid[order], current[order]) / WIDTH * 1e6
        gds_per_id = np.interp(target, gmid[order], (gds / current)[order])
        gate = np.interp(target, gmid[order], vgs[order])
        rows.append((target, density, gds_per_id, gate))
    return rows


def main(folder):
    folder = pathlib.Path(folder)
    sweeps = sorted(folder.glob("*.dat"))
    if not sweeps:
        sys.exit(f"gmid: no sweep files in {folder}")
    lines = [f"# gm/ID table, corner {folder.name}, VDS 0.6 V, W {WIDTH:g} um",
             "# device temp L gm/ID ID/W(uA/um) gds/ID(1/V) VGS(V)"]
    for path in sweeps:
        device, temp, length = path.stem.split("-T")[0], path.stem.split("-T")[1].split("-L")[0], path.stem.split("-L")[1]
        for target, density, gds_per_id, gate in table_rows(path):
            if density is None:
                lines.append(f"{device} {temp} {length} {target} - - -")
            else:
                lines.append(f"{device} {temp} {length} {target} {density:.4g} {gds_per_id:.4g} {gate:.3f}")
    out = folder / "gmid_table.txt"
    out.write_text("\n".join(lines) + "\n")
    print(f"gmid: wrote {out} ({len(lines) - 2} rows)")


if __name__ == "__main__":
    main(sys.argv[1])
