#!/usr/bin/env python3
# ptat_amp layout
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from devices import (MCON, MET1, MET2, MET3, MET4, NWELL, RES_SPACE, RPM_ENCLOSURE, SOURCE_DRAIN,  # noqa: E402
                     TAP_WIDTH, WELL_ENCLOSURE, label, mim, mos_island, rect, res_string, tap, via)

# input pair, per device (pfet_01v8_lvt, wells on VDD)
PAIR_WIDTH = 1536.0
PAIR_LENGTH = 4.0
PAIR_FINGERS = 64
PAIR_ROWS = 2

# load mirror, per device (nfet_01v8)
LOAD_WIDTH = 160.0
LOAD_LENGTH = 16.0
LOAD_FINGERS = 8
LOAD_ROWS = 2

# second stage
DRIVE_WIDTH = 226.0
DRIVE_LENGTH = 4.0
DRIVE_FINGERS = 10
SOURCE_WIDTH = 80.0
SOURCE_LENGTH = 4.0
SOURCE_FINGERS = 4

# bias leg, tail and filter capacitor
BIASP_WIDTH = 107.5
BIASP_LENGTH = 4.5
BIASP_FINGERS = 5
BIASN_WIDTH = 8.0
BIASN_LENGTH = 8.0
VBP_WIDTH = 20.0
VBP_LENGTH = 4.0
TAIL_WIDTH = 40.0
TAIL_LENGTH = 4.0
TAIL_FINGERS = 2
FILTER_CAP_WIDTH = 10.0
FILTER_CAP_LENGTH = 10.0

# power-down switches
SWITCHP_WIDTH = 1.0
SWITCHP_LENGTH = 0.5
NULL_SWITCH_WIDTH = 2.0
NULL_SWITCH_LENGTH = 0.15
ENABLEN_WIDTH = 10.0
ENABLEN_LENGTH = 0.5

# res_high_po strings as units, width and length
BIAS_RESISTOR = (16, 0.35, 6.3)
FILTER_RESISTOR = (10, 0.35, 100.0)
TAIL_RESISTOR = (1, 0.69, 6.5)
NULL_RESISTOR = (5, 0.35, 28.0)

# Miller capacitor, cap_mim_m3_1
MILLER_SIDE = 49.5
TOP_PLATE_STRAP = 1.0

DEVICE_GAP = 1.0
BUS_WIDTH = 0.4
BUS_PITCH = 0.7
RISER_WIDTH = 0.5
RISER_PITCH = 1.0
ROW_GAP = 1.2
BAND_GAP = 0.3
STRING_GAP = 1.5
MIM_GAP = 2.0

# nets that leave their row, in riser order, VG next to the capacitor's bottom plate
SPINE = ["VG", "MILLER", "NULLSTART", "FOOT", "VBPFILTER", "VBP", "BIAS", "ENABLE", "VSS", "VDD", "TAIL",
         "DIODE", "STAGE1"]

# nets joining the two pair rows beyond their right end
PAIR_SPINE = ["VDD", "TAIL", "DIODE", "STAGE1", "VA", "VB"]
PORTS = ["VDD", "VSS", "ENABLE", "VA", "VB", "VG"]


# A band of devices between two tap strips, with met2 buses below for the sources and drains and
# above for the gates. Every contact reaches its bus through a met1 vertical.
class Row:
    def __init__(self, cell, name, x0, y0, bottom, top, height, channel, tap_net, well=False):
        self.cell, self.name, self.x0, self.y0 = cell, name, x0, y0
        self.channel, self.tap_net, self.well = channel, tap_net, well
        self.bus = {}
        for index, net in enumerate(bottom):
            self.bus[("down", net)] = y0 + BUS_WIDTH / 2 + index * BUS_PITCH
        self.tap_bottom = y0 + len(bottom) * BUS_PITCH + 0.5
        self.y_diff = self.tap_bottom + TAP_WIDTH + 0.6
        self.tap_top = self.y_diff + height + 1.0
        self.base = self.tap_top + TAP_WIDTH + 0.7
        for index, net in enumerate(top):
            self.bus[("up", net)] = self.base + BUS_WIDTH / 2 + index * BUS_PITCH
        self.y1 = self.base + len(top) * BUS_PITCH
        self.links = []
        self.cursor = x0 + 1.6

    # lowest and highest edge of the buses on one side
    def band(self, side):
        return (self.y0, self.tap_bottom - 0.5) if side == "down" else (self.base, self.y1)

    # met1 from a contact at height y to the bus of net, side "down" or "up"
    def connect(self, side, x, y, net, width=0.34):
        bus = self.bus[(side, net)]
        pad = max(width, 0.35) / 2
        if side == "down":
            rect(self.cell, MET1, x - width / 2, bus - 0.175, x + width / 2, y)
        else:
            rect(self.cell, MET1, x - width / 2, y, x + width / 2, bus + 0.175)
        via(self.cell, "met1", "met2", x - pad, bus - 0.175, x + pad, bus + 0.175)
        self.links.append((side, net, x))

    # one diffusion with a finger per gate net, strips naming each source or drain stripe's net
    def mos(self, width, length, strips, gates, lvt=False, source_drain=SOURCE_DRAIN):
        if len(strips) != len(gates) + 1:
            raise SystemExit(f"ptat_amp: {len(gates)} gates need {len(gates) + 1} strips in row {self.name}")
        island = mos_island(self.cell, self.channel, self.cursor, self.y_diff, width, length, len(gates), lvt,
                            source_drain=source_drain)
        top = self.y_diff + width
        for (left, right), net in zip(island.source_drain, strips):
            self.connect("down", (left + right) / 2, top, net, source_drain)
        for (left, right), net in zip(island.gates, gates):
            self.connect("up", (left + right) / 2, top + 0.32, net)
        self.cursor = island.x1 + DEVICE_GAP

    # tap strips along the devices so far, joined at both ends and strapped to the tap net
    def close_well(self):
        left, right = self.x0, self.cursor - DEVICE_GAP + 1.3
        for bottom in (self.tap_bottom, self.tap_top):
            tap(self.cell, self.channel, left, bottom, right, bottom + TAP_WIDTH)
        for x in (left + 0.4, right - 0.4):
            for bottom in (self.tap_bottom, self.tap_top):
                rect(self.cell, MCON, x - 0.085, bottom + 0.06, x + 0.085, bottom + 0.23)
            rect(self.cell, MET1, x - 0.17, self.tap_bottom, x + 0.17, self.tap_top + TAP_WIDTH)
            self.connect("down", x, self.tap_bottom + TAP_WIDTH, self.tap_net)
        if self.well:
            rect(self.cell, NWELL, left - WELL_ENCLOSURE, self.tap_bottom - WELL_ENCLOSURE, right + WELL_ENCLOSURE,
                 self.tap_top + TAP_WIDTH + WELL_ENCLOSURE)
        self.right = right
        self.cursor = right + 2.0

    # buses from their outermost contacts to their riser, with a via2 there
    def finish(self, risers, reach):
        for (side, net), y in self.bus.items():
            xs = [x for s, n, x in self.links if s == side and n == net]
            if not xs:
                raise SystemExit(f"ptat_amp: bus {net} of row {self.name} has no contact")
            if net in risers:
                xs.append(risers[net])
                land(self.cell, risers[net], y, reach)
            rect(self.cell, MET2, min(xs) - 0.2, y - BUS_WIDTH / 2, max(xs) + 0.2, y + BUS_WIDTH / 2)


# a via2 from a bus onto the riser at x, which then reaches y
def land(cell, x, y, reach):
    via(cell, "met2", "met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    reach.setdefault(x, []).append(y)


# two-finger units of devices A and B, ABBA repeated, every other row mirrored
def interleave(fingers, rows, row):
    if fingers % (2 * rows):
        raise SystemExit(f"ptat_amp: {fingers} fingers do not split into ABBA units over {rows} rows")
    pattern = "ABBA" if row % 2 == 0 else "BAAB"
    return [pattern[index % 4] for index in range(fingers // rows)]


# a dummy at each end, between them two-finger units that share their outer stripes on common
def interdigitated(row, order, width, length, drains, gates, common, lvt=False):
    strips, fingers = [common, common], [common]
    for unit in order:
        strips += [drains[unit], common]
        fingers += [gates[unit]] * 2
    row.mos(width, length, strips + [common], fingers + [common], lvt)


def alternate(first, second, fingers):
    return [first if index % 2 == 0 else second for index in range(fingers + 1)]


def main(path):
    library = gdstk.Library("ptat_amp")
    cell = library.new_cell("ptat_amp")

    # load mirror and second-stage driver
    print("ptat_amp: nfet rows")
    load = (LOAD_WIDTH / LOAD_FINGERS, LOAD_LENGTH, {"A": "DIODE", "B": "STAGE1"}, {"A": "DIODE", "B": "DIODE"}, "VSS")
    first = Row(cell, "load_first", 0, 0, ["VSS", "DIODE", "STAGE1", "VG", "FOOT"], ["DIODE", "STAGE1", "VSS"],
                max(LOAD_WIDTH / LOAD_FINGERS, DRIVE_WIDTH / DRIVE_FINGERS), "n", "VSS")
    interdigitated(first, interleave(LOAD_FINGERS, LOAD_ROWS, 0), *load)
    first.mos(DRIVE_WIDTH / DRIVE_FINGERS, DRIVE_LENGTH, alternate("FOOT", "VG", DRIVE_FINGERS),
              ["STAGE1"] * DRIVE_FINGERS)
    first.close_well()

    second = Row(cell, "load_second", 0, first.y1 + ROW_GAP,
                 ["VSS", "DIODE", "STAGE1", "BIAS", "VBP", "NULLSTART", "FOOT"],
                 ["DIODE", "VSS", "BIAS", "VBPFILTER", "ENABLE"],
                 max(LOAD_WIDTH / LOAD_FINGERS, FILTER_CAP_WIDTH), "n", "VSS")
    interdigitated(second, interleave(LOAD_FINGERS, LOAD_ROWS, 1), *load)
    second.mos(BIASN_WIDTH, BIASN_LENGTH, ["BIAS", "VSS", "VBP"], ["BIAS", "BIAS"])
    second.mos(FILTER_CAP_WIDTH, FILTER_CAP_LENGTH, ["VSS", "VSS"], ["VBPFILTER"])
    second.mos(NULL_SWITCH_WIDTH, NULL_SWITCH_LENGTH, ["STAGE1", "NULLSTART"], ["ENABLE"], source_drain=0.45)
    second.mos(ENABLEN_WIDTH, ENABLEN_LENGTH, ["FOOT", "VSS"], ["ENABLE"])
    second.close_well()
    rows = [first, second]

    # risers right of the nfet rows, under the input pair
    spine = max(first.cursor, second.cursor) + 1.0
    risers = {net: spine + index * RISER_PITCH for index, net in enumerate(SPINE)}

    # Slot the bias row's bus bands between those of the nfet rows, since buses from both sides end
    # on the same risers.
    print("ptat_amp: bias row")
    bottom = ["VDD", "BIAS", "BIASSOURCE", "VBP", "TAIL", "TAILSOURCE", "VG", "MILLER", "NULLSTART", "VBPFILTER"]
    bias = Row(cell, "bias", max(risers.values()) + RISER_WIDTH / 2 + 1.0,
               first.band("up")[0] - BAND_GAP - len(bottom) * BUS_PITCH, bottom, ["VG", "VBP", "VBPFILTER", "ENABLE"],
               BIASP_WIDTH / BIASP_FINGERS, "p", "VDD", well=True)
    bands = [first.band("down"), bias.band("down"), first.band("up"), second.band("down"), bias.band("up"),
             second.band("up")]
    if any(lower[1] + BAND_GAP > upper[0] for lower, upper in zip(bands, bands[1:])):
        raise SystemExit("ptat_amp: the bias row's buses meet those of the nfet rows on the spine")
    bias.mos(BIASP_WIDTH / BIASP_FINGERS, BIASP_LENGTH, alternate("BIASSOURCE", "BIAS", BIASP_FINGERS),
             ["VG"] * BIASP_FINGERS, lvt=True)
    bias.mos(VBP_WIDTH, VBP_LENGTH, ["VDD", "VBP"], ["VBP"], lvt=True)
    bias.mos(TAIL_WIDTH / TAIL_FINGERS, TAIL_LENGTH, alternate("TAILSOURCE", "TAIL", TAIL_FINGERS),
             ["VBPFILTER"] * TAIL_FINGERS, lvt=True)
    bias.mos(SOURCE_WIDTH / SOURCE_FINGERS, SOURCE_LENGTH, alternate("VDD", "VG", SOURCE_FINGERS),
             ["VBPFILTER"] * SOURCE_FINGERS, lvt=True)
    bias.mos(SWITCHP_WIDTH, SWITCHP_LENGTH, ["VG", "VDD", "MILLER"], ["ENABLE", "ENABLE"])
    bias.close_well()
    rows.append(bias)

    # resistor strings standing in a column right of the bias row, both ends down on its lower buses
    print("ptat_amp: resistor column")
    x = bias.cursor
    y = bias.band("down")[0] - 0.5
    for (count, width, length), nets in ((BIAS_RESISTOR, ("VDD", "BIASSOURCE")),
                                         (FILTER_RESISTOR, ("VBP", "VBPFILTER")),
                                         (NULL_RESISTOR, ("NULLSTART", "MILLER")),
                                         (TAIL_RESISTOR, ("TAILSOURCE", "VDD"))):
        x += RPM_ENCLOSURE + width / 2
        start, end = res_string(cell, x, y, count, width, length)
        bias.connect("down", *start, nets[0])
        if count % 2 == 0:
            bias.connect("down", *end, nets[1])
        else:
            # bring the last unit's upper head down beside the string
            jog = end[0] + width / 2 + 0.45
            rect(cell, MET1, end[0] - 0.17, end[1] - 0.17, jog + 0.17, end[1] + 0.17)
            bias.connect("down", jog, end[1], nets[1])
        x += (count - 1) * (width + RES_SPACE) + width / 2 + RPM_ENCLOSURE + STRING_GAP

    # input pair above, each row in its own well on VDD
    print("ptat_amp: input pair")
    base = max(second.y1, bias.y1) + ROW_GAP
    pairs = []
    for index in range(PAIR_ROWS):
        row = Row(cell, f"pair{index}", 0, base, ["VDD", "TAIL", "DIODE", "STAGE1"], ["VA", "VB", "TAIL"],
                  PAIR_WIDTH / PAIR_FINGERS, "p", "VDD", well=True)
        interdigitated(row, interleave(PAIR_FINGERS, PAIR_ROWS, index), PAIR_WIDTH / PAIR_FINGERS, PAIR_LENGTH,
                       {"A": "DIODE", "B": "STAGE1"}, {"A": "VA", "B": "VB"}, "TAIL", lvt=True)
        row.close_well()
        pairs.append(row)
        base = row.y1 + ROW_GAP

    # Join the pair rows through risers beyond their right end, and bring the spine up to the lower
    # buses of the first row only, so that no riser crosses the pair's gates.
    reach = {}
    for row in rows:
        row.finish(risers, reach)
    pair_risers = {net: max(row.right for row in pairs) + 1.5 + index * RISER_PITCH
                   for index, net in enumerate(PAIR_SPINE)}
    for row in pairs:
        row.finish(pair_risers, reach)
    for net in ("VDD", "TAIL", "DIODE", "STAGE1"):
        land(cell, risers[net], pairs[0].bus[("down", net)], reach)

    # Miller capacitor over the nfet rows next to the spine, bottom plate on VG, top plate on MILLER
    print("ptat_amp: Miller capacitor")
    side = MILLER_SIDE
    left = risers["VG"] - RISER_WIDTH / 2 - MIM_GAP - side
    bottom = (second.y1 - side) / 2
    capacitor = mim(cell, left, bottom, side, strap_edge="right", strap_width=TOP_PLATE_STRAP)
    rect(cell, MET3, capacitor.plate[2], bottom + 2.0, risers["VG"], bottom + 6.0)
    reach[risers["VG"]].append(bottom + 4.0)
    top_plate = "MILLER"
    riser = risers[top_plate]
    bridge = (bottom + side / 2 - 1.0, bottom + side / 2 + 1.0)
    rect(cell, MET4, capacitor.strap[0], bridge[0], riser + 0.3, bridge[1])
    via(cell, "met3", "met4", riser - RISER_WIDTH / 2, bridge[0], riser + RISER_WIDTH / 2, bridge[1])
    reach[riser] += list(bridge)

    # risers, then port labels on them
    for x, ys in reach.items():
        rect(cell, MET3, x - RISER_WIDTH / 2, min(ys) - 0.3, x + RISER_WIDTH / 2, max(ys) + 0.3)
    for net in PORTS:
        x = risers[net] if net in risers else pair_risers[net]
        label(cell, net, "met3", x, (min(reach[x]) + max(reach[x])) / 2)

    box = cell.bounding_box()
    area = (box[1][0] - box[0][0]) * (box[1][1] - box[0][1])
    print(f"ptat_amp: {box[1][0] - box[0][0]:.1f} by {box[1][1] - box[0][1]:.1f} um, {area:.0f} um2")
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    print(f"ptat_amp: wrote {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: ptat_amp.py OUTPUT.gds")
    main(sys.argv[1])
