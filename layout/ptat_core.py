#!/usr/bin/env python3
# ptat_core layout
import os
import pathlib
import sys

import gdstk

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "tools"))

from devices import (LI, MCON, MET1, MET2, MET3, RES_HEAD, RES_MARGIN, RES_SPACE, VIA1, cuts, label, mos_row,  # noqa: E402
                     rect, res_high_po, series_links, via)
from write_core_blocks import (DEGENERATION_UNITS, DRAIN_SERIES_UNITS, MIRROR_FINGERS, MIRROR_L,  # noqa: E402
                               MIRROR_W, R1_UNITS, SEGMENT_L, SEGMENT_W, SOURCE_DRAIN)

PNP_NAME = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
PNP_GDS = "sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp/" + PNP_NAME + ".gds"
PNP_PITCH = 6.44
PNP_SIZE = 6.7

# mirror row, two fingers to an island
FINGER_W = MIRROR_W / MIRROR_FINGERS
MIRROR_ORDER = "D" + "ABBA" * (MIRROR_FINGERS // 4) + "D"
BUSES = ["VA", "DRAIN1", "SOURCE1", "SOURCE2", "DRAIN2", "VB"]
BUS_NETS = {"A": ("SOURCE1", "DRAIN1"), "B": ("SOURCE2", "DRAIN2")}
BUS_Y = 2.0
BUS_PITCH = 1.6
BUS_HALF = 0.5

# resistor array, R1 in the middle of the two interleaved strings
STRING_ORDER = "ABBA" * (DEGENERATION_UNITS // 4)
RESISTOR_ORDER = "D" + STRING_ORDER + "R" * R1_UNITS + STRING_ORDER + "D"
RESISTOR_Y = -11.5
TRACK_HALF = 0.2
TOP_TRACKS = {"A": 6.0, "B": 6.8, "R": 7.6}
BOTTOM_TRACKS = {"A": -6.0, "R": -6.0, "B": -6.8}
EXIT_Y = 8.6
EMITTER2_Y = -7.8
GROUND_Y = -9.0
ARRAY_GAP = 3.0

# drain strings, one block each side of the centre, the half unit outermost
DRAIN_SEGMENTS = DRAIN_SERIES_UNITS + 2
DRAIN_TRACK = 0.5
DRAIN_EXIT = 1.5


def read_pnp(library):
    source = gdstk.read_gds(pathlib.Path(os.environ["PDK_ROOT"]) / PNP_GDS)
    pnp = next(cell for cell in source.cells if cell.name == PNP_NAME)
    library.add(pnp)
    return pnp


def draw_mirrors(top):
    row = mos_row(top, "p", 0, 0, FINGER_W, MIRROR_L, MIRROR_ORDER, fingers=2, lvt=True,
                  source_drain=SOURCE_DRAIN)
    left, right = row.box[0], row.box[2]

    # buses across the row
    buses = {}
    for index, name in enumerate(BUSES):
        middle = BUS_Y + index * BUS_PITCH
        rect(top, MET2, left, middle - BUS_HALF, right, middle + BUS_HALF)
        buses[name] = middle

    # sources and drains onto their buses
    for island in row.islands:
        if island.role == "D":
            continue
        source, drain = BUS_NETS[island.role]
        for index, (x0, x1) in enumerate(island.source_drain):
            middle = buses[drain if index % 2 else source]
            cuts(top, VIA1, 0.15, 0.17, x0, middle - BUS_HALF, x1, middle + BUS_HALF, 0.07, 0.1)

    # gate strap
    active = [island for island in row.islands if island.role != "D"]
    strap = (active[0].gates[0][0], row.head[0], active[-1].gates[-1][1], row.head[0] + 0.6)
    rect(top, MET1, *strap)
    label(top, "VG", "met1", (strap[0] + strap[2]) / 2, (strap[1] + strap[3]) / 2)
    label(top, "VDD", "met1", left + 1.0, (row.rail[0] + row.rail[1]) / 2)
    label(top, "VA", "met2", left + 1.0, buses["VA"])
    label(top, "VB", "met2", left + 1.0, buses["VB"])
    return row, buses


def drop(top, x, y, bus_y):
    # Drop from a bus in met3, which crosses the row and the rail freely.
    rect(top, MET3, x - 0.4, y, x + 0.4, bus_y + BUS_HALF)
    via(top, "met2", "met3", x - 0.4, bus_y - BUS_HALF, x + 0.4, bus_y + BUS_HALF)


def draw_resistors(top, row, buses, x, emitter2_x):
    y = RESISTOR_Y
    units = res_high_po(top, x, y, len(RESISTOR_ORDER), SEGMENT_W, SEGMENT_L)
    positions = {role: [index for index, letter in enumerate(RESISTOR_ORDER) if letter == role] for role in "ABR"}
    half = units[0].top[2] - units[0].x

    def stub(index, side, to_y):
        unit = units[index]
        pad = unit.top if side == "top" else unit.bottom
        rect(top, MET1, pad[0], min(pad[1], to_y), pad[2], max(pad[3], to_y))

    # series links on one track per string
    ends = {}
    for role in "ABR":
        # start at the top head of the first unit
        links, end = series_links(positions[role], first="bottom")
        for side, first, second in links:
            track = y + (TOP_TRACKS if side == "top" else BOTTOM_TRACKS)[role]
            for index in (first, second):
                stub(index, side, track + (TRACK_HALF if side == "top" else -TRACK_HALF))
                via(top, "met1", "met2", units[index].x - half, track - TRACK_HALF, units[index].x + half,
                    track + TRACK_HALF)
            rect(top, MET2, units[first].x - half, track - TRACK_HALF, units[second].x + half, track + TRACK_HALF)
        ends[role] = (positions[role][0], positions[role][-1], end)

    # supply ends up to the rail
    for role in "AB":
        stub(ends[role][0], "top", row.rail[0] + 0.1)

    # source ends and R1's top up to the buses
    for index, bus in ((ends["A"][1], "SOURCE1"), (ends["B"][1], "SOURCE2"), (ends["R"][0], "VB")):
        stub(index, "top", y + EXIT_Y)
        x_exit = units[index].x
        via(top, "met1", "met3", x_exit - 0.4, y + EXIT_Y - 0.4, x_exit + 0.4, y + EXIT_Y + 0.4)
        drop(top, x_exit, y + EXIT_Y - 0.4, buses[bus])

    # R1's low end to the Q2 ring
    last = ends["R"][1]
    stub(last, "bottom", y + EMITTER2_Y - 0.3)
    via(top, "met1", "met2", units[last].x - half, y + EMITTER2_Y - 0.3, units[last].x + half,
        y + EMITTER2_Y + 0.3)
    rect(top, MET2, units[last].x - half, y + EMITTER2_Y - 0.3, emitter2_x, y + EMITTER2_Y + 0.3)

    # dummies shorted and grounded
    for index in (0, len(units) - 1):
        rect(top, MET1, units[index].x - half, y + GROUND_Y, units[index].x + half, units[index].top[3])
    return units


def draw_drain_strings(top, buses, center_x, y):
    pitch = SEGMENT_W + RES_SPACE
    x = center_x - (2 * DRAIN_SEGMENTS - 1) * pitch / 2
    units = res_high_po(top, x, y, 2 * DRAIN_SEGMENTS, SEGMENT_W, SEGMENT_L)

    def tie(indices, side):
        pads = [getattr(units[index], side) for index in indices]
        x0, x1 = min(pad[0] for pad in pads), max(pad[2] for pad in pads)
        if side == "top":
            rect(top, MET1, x0, pads[0][3] - 0.3, x1, pads[0][3])
        else:
            rect(top, MET1, x0, pads[0][1], x1, pads[0][1] + 0.3)

    sides = (("DRAIN1", "VA", list(range(DRAIN_SEGMENTS)), -1),
             ("DRAIN2", "VB", list(range(2 * DRAIN_SEGMENTS - 1, DRAIN_SEGMENTS - 1, -1)), 1))
    for drain, end, chain, outward in sides:
        # half unit: two outer units in parallel, then the series units inward
        tie(chain[:2], "top")
        tie(chain[:3], "bottom")
        for step in range(DRAIN_SERIES_UNITS - 1):
            tie(chain[2 + step:4 + step], "top" if step % 2 == 0 else "bottom")

        # the parallel end up to its amplifier input bus
        outer = units[chain[0]]
        via(top, "met1", "met3", outer.x - 0.4, outer.top[3] - 0.8, outer.x + 0.4, outer.top[3])
        drop(top, outer.x, outer.top[3] - 0.8, buses[end])

        # the drain end back outward in met2, then up to the mirror's drain bus
        inner = units[chain[-1]].bottom
        track = (inner[1], inner[1] + 2 * DRAIN_TRACK)
        via(top, "met1", "met2", inner[0], track[0], inner[2], track[1])
        x_exit = outer.x + outward * DRAIN_EXIT
        rect(top, MET2, min(inner[0], x_exit - 0.4), track[0], max(inner[2], x_exit + 0.4), track[1])
        via(top, "met2", "met3", x_exit - 0.4, track[0], x_exit + 0.4, track[1])
        drop(top, x_exit, track[0], buses[drain])
    return units


def draw_pnp_array(top, pnp, x, y, buses, ground_from, ground_y):
    centers = [x + PNP_SIZE / 2 + index * PNP_PITCH for index in range(3)]
    rows = [y + PNP_SIZE / 2 + index * PNP_PITCH for index in range(3)]
    for column in range(3):
        for line in range(3):
            origin = (x + column * PNP_PITCH, y + line * PNP_PITCH)
            top.add(gdstk.Reference(pnp, origin))

            # bridge base ring to collector ring on four sides
            ox, oy = origin
            for x0, y0, x1, y1 in ((5.70, 3.15, 6.12, 3.55), (0.58, 3.15, 1.0, 3.55),
                                   (3.15, 5.70, 3.55, 6.12), (3.15, 0.58, 3.55, 1.0)):
                rect(top, LI, ox + x0, oy + y0, ox + x1, oy + y1)

    # collector rings strapped to VSS round the array
    size = 2 * PNP_PITCH + PNP_SIZE
    inner, outer = 0.18, 0.58
    sides = ((x + inner, y + inner, x + outer, y + size - inner),
             (x + size - outer, y + inner, x + size - inner, y + size - inner),
             (x + inner, y + inner, x + size - inner, y + outer),
             (x + inner, y + size - outer, x + size - inner, y + size - inner))
    for x0, y0, x1, y1 in sides:
        rect(top, MET1, x0, y0, x1, y1)
        vertical = y1 - y0 > x1 - x0
        cuts(top, MCON, 0.17, 0.19, x0, y0, x1, y1, 0.115 if vertical else 0.6, 0.6 if vertical else 0.115)
    rect(top, MET1, ground_from, ground_y - 0.3, x + outer, ground_y + 0.3)
    label(top, "VSS", "met1", ground_from + 0.5, ground_y)

    # Q2 emitters joined in a ring through the eight outer units
    width = 0.5
    rect(top, MET1, centers[0] - width, rows[0] - width, centers[2] + width, rows[0] + width)
    rect(top, MET1, centers[0] - width, rows[2] - width, centers[2] + width, rows[2] + width)
    rect(top, MET1, centers[0] - width, rows[0] - width, centers[0] + width, rows[2] + width)
    rect(top, MET1, centers[2] - width, rows[0] - width, centers[2] + width, rows[2] + width)

    # land R1's EMITTER2 route on the ring
    via(top, "met1", "met2", centers[0] - 0.5, rows[1] - 0.3, centers[0] + 0.5, rows[1] + 0.3)

    # Q1 emitter up to the VA bus
    via(top, "met1", "met3", centers[1] - 0.5, rows[1] - 0.5, centers[1] + 0.5, rows[1] + 0.5)
    drop(top, centers[1], rows[1], buses["VA"])


def main():
    if MIRROR_FINGERS % 4 or DEGENERATION_UNITS % 4:
        raise SystemExit("ptat_core: ABBA needs the mirror fingers and degeneration units in fours")
    target = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path("build/gds/ptat_core.gds")
    library = gdstk.Library("ptat_core")
    top = library.new_cell("ptat_core")
    pnp = read_pnp(library)

    print(f"ptat_core: mirror row {MIRROR_ORDER}, {MIRROR_FINGERS} fingers of {FINGER_W:g} um per device")
    row, buses = draw_mirrors(top)

    # centre the resistor and pnp arrays under the row
    resistor_span = (len(RESISTOR_ORDER) - 1) * (SEGMENT_W + RES_SPACE)
    margin = SEGMENT_W / 2 + RES_MARGIN
    pnp_span = 2 * PNP_PITCH + PNP_SIZE
    lower = 2 * margin + resistor_span + ARRAY_GAP + pnp_span
    start = (row.box[0] + row.box[2]) / 2 - lower / 2
    resistor_x = start + margin
    pnp_x = resistor_x + resistor_span + margin + ARRAY_GAP
    pnp_y = RESISTOR_Y + EMITTER2_Y - PNP_PITCH - PNP_SIZE / 2

    print(f"ptat_core: resistor array {RESISTOR_ORDER}")
    draw_resistors(top, row, buses, resistor_x, pnp_x + PNP_SIZE / 2)
    print("ptat_core: pnp array, Q1 in the middle")
    draw_pnp_array(top, pnp, pnp_x, pnp_y, buses, resistor_x - SEGMENT_W / 2, RESISTOR_Y + GROUND_Y)

    # drain strings in a row of their own under the arrays, exits clear of them on either side
    drain_y = pnp_y - ARRAY_GAP - SEGMENT_L / 2 - RES_HEAD - 1.0
    print(f"ptat_core: drain strings, {DRAIN_SERIES_UNITS} units and a half each")
    draw_drain_strings(top, buses, (row.box[0] + row.box[2]) / 2, drain_y)

    target.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(target)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"ptat_core: wrote {target}, {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
