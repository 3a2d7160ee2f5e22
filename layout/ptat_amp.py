#!/usr/bin/env python3
# ptat_amp layout
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from devices import (MCON, MET1, MET2, MET3, MET4, MIM_PLATE, NWELL, RES_HEAD, RES_SPACE, RPM_ENCLOSURE,  # noqa: E402
                     RPM_WIDTH, SOURCE_DRAIN, TAP_WIDTH, WELL_ENCLOSURE, label, mim, mos_island, rect, res_string, tap,
                     via)

# input pair, per device (pfet_01v8_lvt, wells on WELL)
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

# bias leg, floor, tail and filter capacitor
BIASP_WIDTH = 107.5
BIASP_LENGTH = 4.9
BIASP_FINGERS = 5
FLOOR_WIDTH = 0.42
FLOOR_LENGTH = 20.0
FLOOR_FINGERS = 4
BIASN_WIDTH = 8.0
BIASN_LENGTH = 8.0
VBP_WIDTH = 20.0
VBP_LENGTH = 4.0
TAIL_WIDTH = 40.0
TAIL_LENGTH = 4.0
TAIL_FINGERS = 2
# Draw the filter capacitor as eight fingers, so that its row ends inside the resistor column.
FILTER_CAP_WIDTH = 100.0
FILTER_CAP_LENGTH = 10.0
FILTER_CAP_FINGERS = 8
FILTER_HOLD_WIDTH = 1.0
FILTER_HOLD_LENGTH = 0.5

# well filter capacitor, well hold switch and its dummy, its delay capacitor and reset
WELL_CAP_WIDTH = 40.0
WELL_CAP_LENGTH = 16.0
WELL_CAP_FINGERS = 2
WELL_HOLD_WIDTH = 2.0
WELL_HOLD_LENGTH = 0.5
WELL_DUMMY_WIDTH = 1.0
WELL_DUMMY_LENGTH = 0.5
# Draw the delay capacitor as fifteen fingers of 16 um, to fill its row under the spine and lower
# it; the hold row moves right to keep its well clear.
DELAY_CAP_WIDTH = 240.0
DELAY_CAP_LENGTH = 16.0
DELAY_CAP_FINGERS = 15
DELAY_RESET_WIDTH = 1.0
DELAY_RESET_LENGTH = 0.5

# hold inverters, pfet and nfet widths and length of each
HOLD_FIRST = (0.5, 0.5, 4.0)
HOLD_SECOND = (1.0, 0.5, 0.5)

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
FILTER_HOLD_TAP = 8
TAIL_RESISTOR = (1, 0.69, 6.5)
NULL_RESISTOR = (5, 0.35, 28.0)
WELL_RESISTOR = (1, 0.35, 100.0)
DELAY_RESISTOR = (20, 0.35, 100.0)

# Miller capacitor, cap_mim_m3_1
MILLER_SIDE = 49.5
MILLER_WIDTH = 59.0
TOP_PLATE_STRAP = 1.0

DEVICE_GAP = 1.0
BUS_WIDTH = 0.4
BUS_PITCH = 0.7
RISER_WIDTH = 0.5
RISER_PITCH = 1.0
ROW_GAP = 0.0
BAND_GAP = 0.3
STRING_GAP = 1.5
MIM_GAP = 2.0
WELL_SPACE = 1.27
MIM_CLEARANCE = 0.5

# clearances inside a row, from the lower buses to the tap, the tap to the diffusion, the diffusion
# to the upper tap over the gate heads, and that tap to the upper buses
BAND_TAP = 0.5
TAP_DIFFUSION = 0.35
HEAD_TAP = 0.65
TAP_BAND = 0.3

# nets that leave their row, in riser order, VG next to the capacitor's bottom plate
SPINE = ["STAGE1", "DIODE", "TAIL", "WELL", "VDD", "VSS", "DISABLE", "HOLD", "HOLDB", "WELLGATE", "ENABLE",
         "BIASSOURCE", "BIAS", "VBP", "FILTERTAP8", "VBPFILTER", "FOOT", "NULLSTART", "MILLER", "VG"]

# nets joining the two pair rows beyond their right end
PAIR_SPINE = ["WELL", "TAIL", "DIODE", "STAGE1", "VA", "VB"]
PORTS = ["VDD", "VSS", "ENABLE", "DISABLE", "VA", "VB", "VG"]


# A band of devices between two tap strips, with met2 buses below for the sources and drains and
# above for the gates. Every contact reaches its bus through a met1 vertical.
class Row:
    def __init__(self, cell, name, x0, y0, bottom, top, height, channel, tap_net, well=False):
        self.cell, self.name, self.x0, self.y0 = cell, name, x0, y0
        self.channel, self.tap_net, self.well = channel, tap_net, well
        self.bus = {}
        for index, net in enumerate(bottom):
            self.bus[("down", net)] = y0 + BUS_WIDTH / 2 + index * BUS_PITCH
        self.tap_bottom = y0 + len(bottom) * BUS_PITCH + BAND_TAP
        self.y_diff = self.tap_bottom + TAP_WIDTH + TAP_DIFFUSION
        self.tap_top = self.y_diff + height + HEAD_TAP
        self.base = self.tap_top + TAP_WIDTH + TAP_BAND
        for index, net in enumerate(top):
            self.bus[("up", net)] = self.base + BUS_WIDTH / 2 + index * BUS_PITCH
        self.y1 = self.base + len(top) * BUS_PITCH
        self.links = []
        self.cursor = x0 + 1.6

    # height from the lowest bus to the highest, to place a row by its top
    @staticmethod
    def span(bottom, top, height):
        return ((len(bottom) + len(top)) * BUS_PITCH + BAND_TAP + 2 * TAP_WIDTH + TAP_DIFFUSION + height + HEAD_TAP
                + TAP_BAND)

    # lowest and highest edge of the buses on one side
    def band(self, side):
        return (self.y0, self.tap_bottom - BAND_TAP) if side == "down" else (self.base, self.y1)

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

    # one diffusion with a finger per gate net or None, strips naming each source or drain stripe's net or None
    def mos(self, width, length, strips, gates, lvt=False, source_drain=SOURCE_DRAIN):
        if len(strips) != len(gates) + 1:
            raise SystemExit(f"ptat_amp: {len(gates)} gates need {len(gates) + 1} strips in row {self.name}")
        island = mos_island(self.cell, self.channel, self.cursor, self.y_diff, width, length, len(gates), lvt,
                            source_drain=source_drain)
        top = self.y_diff + width
        for (left, right), net in zip(island.source_drain, strips):
            if net:
                self.connect("down", (left + right) / 2, top, net, source_drain)
        for (left, right), net in zip(island.gates, gates):
            if net:
                self.connect("up", (left + right) / 2, top + 0.32, net)
        self.cursor = island.x1 + DEVICE_GAP
        return island

    # Tie a gate's head to the stripe beside it in met1, running up the stripe and along the head row
    # 0.205 um above the diffusion, clear of the other stripes' met1.
    def tie(self, island, width, gate, strip):
        top = self.y_diff + width
        (left, right), (strip_left, strip_right) = island.gates[gate], island.source_drain[strip]
        rect(self.cell, MET1, strip_left, top - 0.05, strip_right, top + 0.435)
        if strip_left < left:
            rect(self.cell, MET1, strip_left, top + 0.205, right - 0.02, top + 0.435)
        else:
            rect(self.cell, MET1, left + 0.02, top + 0.205, strip_right, top + 0.435)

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


# A dummy at each end, its gate tied to its outer stripe, and between them two-finger units that share
# their outer stripes on common.
def interdigitated(row, order, width, length, drains, gates, common, lvt=False):
    strips, fingers = [common, common], [None]
    for unit in order:
        strips += [drains[unit], common]
        fingers += [gates[unit]] * 2
    island = row.mos(width, length, strips + [common], fingers + [None], lvt)
    row.tie(island, width, 0, 0)
    row.tie(island, width, len(fingers), len(fingers) + 1)


# res_high_po strings side by side from x, standing on y, both ends and any taps on the buses of one
# side of row
def stand(cell, row, side, x, y, strings):
    for (count, width, length), nets, taps in strings:
        # a lone narrow unit's rpm is widened on both sides
        widen = max(0.0, (RPM_WIDTH - width) / 2 - RPM_ENCLOSURE) if count == 1 else 0.0
        x += widen + RPM_ENCLOSURE + width / 2
        nodes = res_string(cell, x, y, count, width, length)
        start, end = nodes[0], nodes[-1]
        row.connect(side, *start, nets[0])

        # taps on the lower heads only, next to the row's buses
        for node, net in taps.items():
            if node % 2:
                raise SystemExit(f"ptat_amp: tap {net} lies on the far heads of its string")
            row.connect(side, *nodes[node], net)

        if count % 2 == 0:
            row.connect(side, *end, nets[1])
        else:
            # bring the last unit's upper head down beside the string
            jog = end[0] + width / 2 + 0.45
            rect(cell, MET1, end[0] - 0.17, end[1] - 0.17, jog + 0.17, end[1] + 0.17)
            row.connect(side, jog, end[1], nets[1])
        x += (count - 1) * (width + RES_SPACE) + width / 2 + RPM_ENCLOSURE + widen + STRING_GAP
    return x


# Find two buses, of a row left of the spine and one right of it, that come closer than BAND_GAP and
# do not end on their risers in order, the left one's first. Buses right of the spine with no riser
# start at start.
def crossing(left, right, risers, start):
    for (_, net), y in left.bus.items():
        for (_, other), y_other in right.bus.items():
            if abs(y - y_other) < BUS_WIDTH + BAND_GAP - 1e-6 and risers[net] >= risers.get(other, start):
                return net, other
    return None


def alternate(first, second, fingers):
    return [first if index % 2 == 0 else second for index in range(fingers + 1)]


def main(path):
    library = gdstk.Library("ptat_amp")
    cell = library.new_cell("ptat_amp")

    # load mirror and second-stage driver
    print("ptat_amp: nfet rows")
    load = (LOAD_WIDTH / LOAD_FINGERS, LOAD_LENGTH, {"A": "DIODE", "B": "STAGE1"}, {"A": "DIODE", "B": "DIODE"}, "VSS")
    first = Row(cell, "load_first", 0, 0, ["VSS", "DIODE", "STAGE1", "VG", "FOOT"], ["DIODE", "STAGE1"],
                max(LOAD_WIDTH / LOAD_FINGERS, DRIVE_WIDTH / DRIVE_FINGERS), "n", "VSS")
    interdigitated(first, interleave(LOAD_FINGERS, LOAD_ROWS, 0), *load)
    first.mos(DRIVE_WIDTH / DRIVE_FINGERS, DRIVE_LENGTH, alternate("FOOT", "VG", DRIVE_FINGERS),
              ["STAGE1"] * DRIVE_FINGERS)
    first.close_well()

    second = Row(cell, "load_second", 0, first.y1 + ROW_GAP,
                 ["VSS", "DIODE", "STAGE1", "BIAS", "VBP", "NULLSTART", "FOOT"],
                 ["DIODE", "BIAS", "ENABLE", "WELL"],
                 max(LOAD_WIDTH / LOAD_FINGERS, WELL_CAP_WIDTH / WELL_CAP_FINGERS), "n", "VSS")
    interdigitated(second, interleave(LOAD_FINGERS, LOAD_ROWS, 1), *load)
    second.mos(BIASN_WIDTH, BIASN_LENGTH, ["BIAS", "VSS", "VBP"], ["BIAS", "BIAS"])
    second.mos(NULL_SWITCH_WIDTH, NULL_SWITCH_LENGTH, ["STAGE1", "NULLSTART"], ["ENABLE"], source_drain=0.45)
    second.mos(ENABLEN_WIDTH, ENABLEN_LENGTH, ["FOOT", "VSS"], ["ENABLE"])
    second.mos(WELL_CAP_WIDTH / WELL_CAP_FINGERS, WELL_CAP_LENGTH, ["VSS"] * (WELL_CAP_FINGERS + 1),
               ["WELL"] * WELL_CAP_FINGERS)
    second.close_well()

    # risers right of the nfet rows, under the input pair
    spine = max(first.cursor, second.cursor) + 1.0
    risers = {net: spine + index * RISER_PITCH for index, net in enumerate(SPINE)}
    right_x0 = max(risers.values()) + RISER_WIDTH / 2 + 1.0

    # filter capacitor under the bias row, its buses below those of the first nfet row
    print("ptat_amp: filter capacitor row")
    buses = (["VDD"], ["VBPFILTER"])
    finger = FILTER_CAP_WIDTH / FILTER_CAP_FINGERS
    filter_y0 = first.band("down")[0] - BAND_GAP - len(buses[0]) * BUS_PITCH
    filter_row = Row(cell, "filter", right_x0, filter_y0, *buses, finger, "p", "VDD", well=True)
    filter_row.mos(finger, FILTER_CAP_LENGTH, ["VDD"] * (FILTER_CAP_FINGERS + 1),
                   ["VBPFILTER"] * FILTER_CAP_FINGERS, lvt=True)
    filter_row.close_well()

    # Put the delay reset and the hold inverters' nfets right of the filter capacitor, their buses
    # between the first nfet row's lower buses and the filter capacitor's gate bus.
    print("ptat_amp: hold nfet row")
    bottom = ["VSS", "WELLGATE", "HOLDB", "HOLD"]
    top = ["DISABLE", "WELLGATE", "HOLDB"]
    height = max(DELAY_RESET_WIDTH, HOLD_FIRST[1], HOLD_SECOND[1])
    switch_y0 = first.band("down")[1] + BAND_GAP
    if switch_y0 + Row.span(bottom, top, height) > filter_row.band("up")[0] - BAND_GAP:
        raise SystemExit("ptat_amp: the hold nfet row's buses meet the filter capacitor's")
    switches = Row(cell, "hold_nfet", filter_row.cursor, switch_y0, bottom, top, height, "n", "VSS")
    switches.mos(DELAY_RESET_WIDTH, DELAY_RESET_LENGTH, ["WELLGATE", "VSS"], ["DISABLE"])
    switches.mos(HOLD_FIRST[1], HOLD_FIRST[2], ["HOLDB", "VSS"], ["WELLGATE"])
    switches.mos(HOLD_SECOND[1], HOLD_SECOND[2], ["HOLD", "VSS"], ["HOLDB"])
    switches.close_well()

    # delay capacitor under the nfet rows and the spine, a pfet in accumulation in an n-well of its own
    # on VSS
    print("ptat_amp: delay capacitor row")
    buses = (["VSS"], ["WELLGATE"])
    finger = DELAY_CAP_WIDTH / DELAY_CAP_FINGERS
    delay_y1 = filter_row.band("down")[0] - BAND_GAP
    delay = Row(cell, "delay", 0, delay_y1 - Row.span(*buses, finger), *buses, finger, "p", "VSS", well=True)
    delay.mos(finger, DELAY_CAP_LENGTH, ["VSS"] * (DELAY_CAP_FINGERS + 1), ["WELLGATE"] * DELAY_CAP_FINGERS)
    delay.close_well()

    # bias floor, hold switches and the hold inverters' pfets under the filter capacitor, their buses
    # between the delay row's
    print("ptat_amp: hold row")
    bottom = ["VDD", "BIAS", "VBP", "FILTERTAP8", "WELL", "HOLDB", "HOLD"]
    top = ["DISABLE", "HOLD", "WELLGATE", "HOLDB"]
    height = max(FLOOR_WIDTH, FILTER_HOLD_WIDTH, WELL_HOLD_WIDTH, WELL_DUMMY_WIDTH, HOLD_FIRST[0], HOLD_SECOND[0])
    hold_y1 = delay.band("up")[0] - BAND_GAP
    hold_x0 = max(right_x0, delay.right + 2 * WELL_ENCLOSURE + WELL_SPACE)
    hold = Row(cell, "hold", hold_x0, hold_y1 - Row.span(bottom, top, height), bottom, top, height, "p", "VDD",
               well=True)
    # four gates in series on one diffusion, the stripes between them wired to nothing else
    hold.mos(FLOOR_WIDTH, FLOOR_LENGTH, ["BIAS"] + [None] * (FLOOR_FINGERS - 1) + ["VDD"],
             ["DISABLE"] * FLOOR_FINGERS)
    hold.mos(FILTER_HOLD_WIDTH, FILTER_HOLD_LENGTH, ["VBP", "FILTERTAP8"], ["HOLD"], lvt=True)
    hold.mos(WELL_HOLD_WIDTH, WELL_HOLD_LENGTH, ["WELL", "VDD"], ["HOLD"], lvt=True)
    hold.mos(WELL_DUMMY_WIDTH, WELL_DUMMY_LENGTH, ["WELL", "WELL"], ["HOLDB"], lvt=True)
    hold.mos(HOLD_FIRST[0], HOLD_FIRST[2], ["HOLDB", "VDD"], ["WELLGATE"])
    hold.mos(HOLD_SECOND[0], HOLD_SECOND[2], ["HOLD", "VDD"], ["HOLDB"])
    hold.close_well()

    # Slot the bias row's lower buses under the first nfet row's upper buses, since buses from both
    # sides end on the same risers, or higher, to leave the Miller capacitor room below its devices.
    print("ptat_amp: bias row")
    bottom = ["VDD", "BIAS", "BIASSOURCE", "VBP", "TAIL", "TAILSOURCE", "VG", "MILLER", "VBPFILTER", "FILTERTAP8",
              "WELL", "ENABLE", "WELLGATE"]
    top = ["VG", "VBP", "VBPFILTER", "ENABLE", "VDD", "BIASSOURCE", "NULLSTART", "MILLER"]
    slot = first.band("up")[0] - BAND_GAP - len(bottom) * BUS_PITCH
    mim_top = min(hold.y0, delay.y0) + 2 * MIM_PLATE + MILLER_SIDE
    bias_y0 = max(slot, mim_top + MIM_CLEARANCE - len(bottom) * BUS_PITCH - BAND_TAP)
    bias = Row(cell, "bias", right_x0, bias_y0, bottom, top, BIASP_WIDTH / BIASP_FINGERS, "p", "VDD", well=True)
    bias.mos(SWITCHP_WIDTH, SWITCHP_LENGTH, ["VG", "VDD", "MILLER"], ["ENABLE", "ENABLE"])
    bias.mos(BIASP_WIDTH / BIASP_FINGERS, BIASP_LENGTH, alternate("BIASSOURCE", "BIAS", BIASP_FINGERS),
             ["VG"] * BIASP_FINGERS, lvt=True)
    bias.mos(VBP_WIDTH, VBP_LENGTH, ["VDD", "VBP"], ["VBP"], lvt=True)
    bias.mos(TAIL_WIDTH / TAIL_FINGERS, TAIL_LENGTH, alternate("TAILSOURCE", "TAIL", TAIL_FINGERS),
             ["VBPFILTER"] * TAIL_FINGERS, lvt=True)
    bias.mos(SOURCE_WIDTH / SOURCE_FINGERS, SOURCE_LENGTH, alternate("VDD", "VG", SOURCE_FINGERS),
             ["VBPFILTER"] * SOURCE_FINGERS, lvt=True)
    bias.close_well()

    # check that the filter capacitor clears the heads of the resistors that stand on the bias row's
    # lower buses
    string_base = bias.band("down")[0] - 0.5
    if filter_row.y1 > string_base - RES_HEAD - 1.0:
        raise SystemExit("ptat_amp: the filter capacitor row reaches the resistor heads")

    # check that no bus left of the spine meets one right of it
    rows = [first, second, bias, filter_row, switches, delay, hold]
    for left in (first, second, delay):
        for right in (bias, filter_row, switches, hold):
            clash = crossing(left, right, risers, right_x0)
            if clash:
                raise SystemExit(f"ptat_amp: bus {clash[0]} of row {left.name} meets bus {clash[1]} of row "
                                 f"{right.name} on the spine")

    # input pair above, the two rows in wells of their own on WELL
    print("ptat_amp: input pair")
    base = max(second.y1, bias.y1) + ROW_GAP
    pairs = []
    for index in range(PAIR_ROWS):
        row = Row(cell, f"pair{index}", 0, base, ["WELL", "TAIL", "DIODE", "STAGE1"], ["VA", "VB"],
                  PAIR_WIDTH / PAIR_FINGERS, "p", "WELL", well=True)
        interdigitated(row, interleave(PAIR_FINGERS, PAIR_ROWS, index), PAIR_WIDTH / PAIR_FINGERS, PAIR_LENGTH,
                       {"A": "DIODE", "B": "STAGE1"}, {"A": "VA", "B": "VB"}, "TAIL", lvt=True)
        row.close_well()
        pairs.append(row)
        base = row.y1 + ROW_GAP

    # pair risers beyond the rows' right end
    pair_risers = {net: max(row.right for row in pairs) + 1.5 + index * RISER_PITCH
                   for index, net in enumerate(PAIR_SPINE)}

    # Stand the short strings above the bias row, beyond the pair's risers, on its upper buses, and
    # the long strings and the tail unit in a column right of both, on its lower buses.
    print("ptat_amp: resistor strings")
    end = stand(cell, bias, "up", max(pair_risers.values()) + RISER_WIDTH / 2 + 1.0, bias.y1 + 0.5 + RES_HEAD,
                ((BIAS_RESISTOR, ("VDD", "BIASSOURCE"), {}), (NULL_RESISTOR, ("NULLSTART", "MILLER"), {})))
    stand(cell, bias, "down", max(bias.cursor, end), string_base,
          ((FILTER_RESISTOR, ("VBP", "VBPFILTER"), {FILTER_HOLD_TAP: "FILTERTAP8"}),
           (TAIL_RESISTOR, ("TAILSOURCE", "VDD"), {}),
           (WELL_RESISTOR, ("VDD", "WELL"), {}),
           (DELAY_RESISTOR, ("ENABLE", "WELLGATE"), {})))

    # Join the pair rows through risers beyond their right end, and bring the spine up to the lower
    # buses of the first row only, so that no riser crosses the pair's gates.
    reach = {}
    for row in rows:
        row.finish(risers, reach)
    for row in pairs:
        row.finish(pair_risers, reach)
    for net in ("WELL", "TAIL", "DIODE", "STAGE1"):
        land(cell, risers[net], pairs[0].bus[("down", net)], reach)

    # Miller capacitor right of the spine, over the filter capacitor and the hold row and below the
    # bias row's devices, bottom plate on VG, top plate on MILLER
    print("ptat_amp: Miller capacitor")
    side = MILLER_SIDE
    left = risers["VG"] + RISER_WIDTH / 2 + MIM_GAP
    bottom = min(hold.y0, delay.y0) + MIM_PLATE
    if bottom + side + MIM_PLATE > bias.tap_bottom - MIM_CLEARANCE:
        raise SystemExit("ptat_amp: the Miller capacitor reaches the bias row's devices")
    capacitor = mim(cell, left, bottom, side, strap_edge="left", strap_width=TOP_PLATE_STRAP, width=MILLER_WIDTH)
    rect(cell, MET3, risers["VG"], bottom + 2.0, capacitor.plate[0], bottom + 6.0)
    reach[risers["VG"]].append(bottom + 4.0)
    top_plate = "MILLER"
    riser = risers[top_plate]
    bridge = (bottom + side / 2 - 1.0, bottom + side / 2 + 1.0)
    rect(cell, MET4, riser - 0.3, bridge[0], capacitor.strap[2], bridge[1])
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
