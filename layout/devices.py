# Drawing primitives for sky130
import math
from dataclasses import dataclass, field

import gdstk

GRID = 0.005

# drawing layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
RPM = (86, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

# label layers of the routing levels
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
METAL = {"li": LI, "met1": MET1, "met2": MET2, "met3": MET3, "met4": MET4}
LEVELS = ["li", "met1", "met2", "met3", "met4"]

# cut above each level, with its size, space and the enclosures below and above
CUT = {
    "li": (MCON, 0.17, 0.19, 0.0, 0.06),
    "met1": (VIA1, 0.15, 0.17, 0.085, 0.085),
    "met2": (VIA2, 0.2, 0.2, 0.085, 0.065),
    "met3": (VIA3, 0.2, 0.2, 0.09, 0.065),
}

# contacts to diffusion and poly
LICON_SIZE = 0.17
LICON_SPACE = 0.17
SOURCE_DRAIN = 0.29
POLY_ENDCAP = 0.13
GATE_HEAD = 0.485
IMPLANT_ENCLOSURE = 0.125
LVTN_ENCLOSURE = 0.18
WELL_ENCLOSURE = 0.2
TAP_WIDTH = 0.29
TAP_GAP = 0.3
SHORT_GATE = 0.33
SHORT_HEAD = 0.33

# res_high_po heads, unit spacing, and the rpm and psdm beyond the poly
RES_HEAD = 2.08
RES_SPACE = 0.48
RPM_ENCLOSURE = 0.29
RPM_WIDTH = 1.27
RES_PSDM = 0.485
RES_MARGIN = RPM_ENCLOSURE + RES_PSDM

# cap_mim_m3_1 plates and the via3 array under its top plate
MIM_PLATE = 0.2
MIM_VIA_MARGIN = 0.14


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, size, space, x0, y0, x1, y1, margin_x=0.0, margin_y=0.0):
    pitch = size + space
    columns = max(1, math.floor((x1 - x0 - 2 * margin_x - size) / pitch + 1e-6) + 1)
    rows = max(1, math.floor((y1 - y0 - 2 * margin_y - size) / pitch + 1e-6) + 1)
    start_x = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
    start_y = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            x = start_x + column * pitch
            y = start_y + row * pitch
            rect(cell, layer, x, y, x + size, y + size)
    return columns * rows


# Stack every level from lower to upper over one box, with cuts filling it.
def via(cell, lower, upper, x0, y0, x1, y1):
    first, last = LEVELS.index(lower), LEVELS.index(upper)
    for level in LEVELS[first:last + 1]:
        rect(cell, METAL[level], x0, y0, x1, y1)
    for level in LEVELS[first:last]:
        layer, size, space, below, above = CUT[level]
        margin = max(below, above)
        cuts(cell, layer, size, space, x0, y0, x1, y1, margin, margin)


def label(cell, text, level, x, y):
    layer = LABEL[level]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


# A contacted tap of the body's type: an n-tap for channel "p", a p-tap for "n".
def tap(cell, channel, x0, y0, x1, y1, implant=True):
    rect(cell, TAP, x0, y0, x1, y1)
    if implant:
        rect(cell, NSDM if channel == "p" else PSDM, x0 - IMPLANT_ENCLOSURE, y0 - IMPLANT_ENCLOSURE,
             x1 + IMPLANT_ENCLOSURE, y1 + IMPLANT_ENCLOSURE)
    horizontal = x1 - x0 > y1 - y0
    margin_x, margin_y = (0.12, 0.06) if horizontal else (0.06, 0.12)
    cuts(cell, LICON, LICON_SIZE, LICON_SPACE, x0, y0, x1, y1, margin_x, margin_y)
    if horizontal:
        middle = (y0 + y1) / 2
        rect(cell, LI, x0, middle - 0.085, x1, middle + 0.085)
    else:
        middle = (x0 + x1) / 2
        rect(cell, LI, middle - 0.085, y0, middle + 0.085, y1)


@dataclass
class Island:
    role: str
    x0: float
    x1: float
    source_drain: list = field(default_factory=list)
    gates: list = field(default_factory=list)


@dataclass
class Row:
    islands: list
    diffusion: tuple
    head: tuple
    rail: tuple
    box: tuple


# One diffusion of `fingers` gates with contacted heads at the top, met1 over every source and drain.
def mos_island(cell, channel, x, y, width, length, fingers, lvt=False, role="", source_drain=SOURCE_DRAIN):
    span = fingers * length + (fingers + 1) * source_drain
    island = Island(role, x, x + span)
    rect(cell, DIFF, x, y, x + span, y + width)
    rect(cell, PSDM if channel == "p" else NSDM, x - IMPLANT_ENCLOSURE, y - IMPLANT_ENCLOSURE,
         x + span + IMPLANT_ENCLOSURE, y + width + IMPLANT_ENCLOSURE)
    if lvt:
        rect(cell, LVTN, x - LVTN_ENCLOSURE, y - LVTN_ENCLOSURE, x + span + LVTN_ENCLOSURE,
             y + width + LVTN_ENCLOSURE)

    # source and drain stripes
    for index in range(fingers + 1):
        left = x + index * (length + source_drain)
        right = left + source_drain
        middle = (left + right) / 2
        cuts(cell, LICON, LICON_SIZE, LICON_SPACE, left, y, right, y + width, 0.06, 0.06)
        rect(cell, LI, middle - 0.085, y - 0.02, middle + 0.085, y + width + 0.02)
        cuts(cell, MCON, 0.17, 0.19, left, y, right, y + width, 0.06, 0.06)
        rect(cell, MET1, left, y, right, y + width)
        island.source_drain.append((left, right))

    # gates, each with a contact row on its head
    top = y + width
    # one npc strip over the island where pieces per gate would come closer than their spacing
    npc_half = max(length / 2 - 0.095, LICON_SIZE / 2 + 0.1)
    npc_strip = length + source_drain - 2 * npc_half < 0.27
    if npc_strip:
        rect(cell, NPC, x, top + 0.135, x + span, top + 0.505)
    for index in range(fingers):
        left = x + source_drain + index * (length + source_drain)
        right = left + length
        middle = (left + right) / 2
        rect(cell, POLY, left, y - POLY_ENDCAP, right, top + GATE_HEAD)
        if not npc_strip:
            rect(cell, NPC, middle - npc_half, top + 0.135, middle + npc_half, top + 0.505)

        # Widen a gate shorter than SHORT_GATE into a head that encloses one licon. Give such a device
        # with several fingers source_drain of 0.45 um or more, or neighbouring heads break poly spacing.
        if length < SHORT_GATE:
            left, right = middle - SHORT_HEAD / 2, middle + SHORT_HEAD / 2
            rect(cell, POLY, left, top + 0.15, right, top + GATE_HEAD)
            head = (middle - 0.145, middle + 0.145)
        else:
            head = (left + 0.02, right - 0.02)
        cuts(cell, LICON, LICON_SIZE, LICON_SPACE, left, top + 0.235, right, top + 0.405, 0.2, 0)
        rect(cell, LI, left, top + 0.235, right, top + 0.405)
        cuts(cell, MCON, 0.17, 0.19, left, top + 0.235, right, top + 0.405, 0.2, 0)
        rect(cell, MET1, head[0], top + 0.205, head[1], top + 0.435)
        island.gates.append((middle - length / 2, middle + length / 2))
    return island


# One island for each letter of `pattern`, a tap strip between every two and a tap ring round them.
# A tap beside every island keeps long fingers within the 15 um latch-up reach (LU.2, LU.3) and gives
# every finger the same surroundings. "D" islands are dummies tied to the met1 rail below the ring;
# the caller wires the others, whose gate heads all lie in the band `head`.
def mos_row(cell, channel, x, y, width, length, pattern, fingers=2, lvt=False, rail=1.5, well=True,
            source_drain=SOURCE_DRAIN):
    span = fingers * length + (fingers + 1) * source_drain
    bottom = y - 0.51 - TAP_WIDTH
    top = y + width + 1.0
    islands = []
    cursor = x
    for role in pattern:
        tap(cell, channel, cursor, bottom, cursor + TAP_WIDTH, top + TAP_WIDTH)
        cursor += TAP_WIDTH + TAP_GAP
        islands.append(mos_island(cell, channel, cursor, y, width, length, fingers, lvt, role, source_drain))
        cursor += span + TAP_GAP
    tap(cell, channel, cursor, bottom, cursor + TAP_WIDTH, top + TAP_WIDTH)
    right = cursor + TAP_WIDTH

    # ring, bottom side strapped to the rail
    for island in islands:
        left = island.x0 - TAP_GAP
        tap(cell, channel, left, bottom, island.x1 + TAP_GAP, bottom + TAP_WIDTH, implant=False)
        tap(cell, channel, left, top, island.x1 + TAP_GAP, top + TAP_WIDTH, implant=False)
    rect(cell, NSDM if channel == "p" else PSDM, x - IMPLANT_ENCLOSURE, bottom - IMPLANT_ENCLOSURE,
         right + IMPLANT_ENCLOSURE, bottom + TAP_WIDTH + IMPLANT_ENCLOSURE)
    rect(cell, NSDM if channel == "p" else PSDM, x - IMPLANT_ENCLOSURE, top - IMPLANT_ENCLOSURE,
         right + IMPLANT_ENCLOSURE, top + TAP_WIDTH + IMPLANT_ENCLOSURE)
    rect(cell, LI, x, bottom, right, bottom + TAP_WIDTH)
    rect(cell, LI, x, top + 0.06, right, top + TAP_WIDTH - 0.06)
    cuts(cell, MCON, 0.17, 0.19, x, bottom, right, bottom + TAP_WIDTH, 0.1, 0.06)
    rail_top = bottom + TAP_WIDTH + 0.03
    rect(cell, MET1, x, rail_top - rail, right, rail_top)

    # dummies tied to the rail
    head = (y + width + 0.205, y + width + 0.435)
    for island in islands:
        if island.role != "D":
            continue
        rect(cell, MET1, island.x0, head[0], island.x1, head[1])
        for left, right_edge in island.source_drain:
            rect(cell, MET1, left, rail_top - 0.1, right_edge, head[1])

    if well and channel == "p":
        rect(cell, NWELL, x - WELL_ENCLOSURE, bottom - WELL_ENCLOSURE, right + WELL_ENCLOSURE,
             top + TAP_WIDTH + WELL_ENCLOSURE)
    box = (x, rail_top - rail, right, top + TAP_WIDTH)
    return Row(islands, (y, y + width), head, (rail_top - rail, rail_top), box)


@dataclass
class Resistor:
    x: float
    top: tuple
    bottom: tuple


# res_high_po units side by side, centred on y, under one rpm, each with met1 pads on both heads.
def res_high_po(cell, x, y, count, width=0.69, length=6.5, space=RES_SPACE):
    pitch = width + space
    half = length / 2 + RES_HEAD
    units = []
    for index in range(count):
        center = x + index * pitch
        left, right = center - width / 2, center + width / 2
        rect(cell, POLY, left, y - half, right, y + half)
        rect(cell, POLYRES, left, y - length / 2, right, y + length / 2)
        rect(cell, NPC, left - 0.095, y - half - 0.095, right + 0.095, y + half + 0.095)
        pads = []
        for sign in (1, -1):
            near, far = y + sign * length / 2, y + sign * (length / 2 + 2.0)
            rect(cell, LICON, center - 0.095, near, center + 0.095, far)
            near_li, far_li = y + sign * (length / 2 - 0.08), y + sign * half
            rect(cell, LI, left, near_li, right, far_li)
            cuts(cell, MCON, 0.17, 0.19, left, near_li, right, far_li, 0.08, 0.09)
            pad_half = max(width / 2 - 0.05, 0.145)
            near_pad, far_pad = y + sign * (length / 2 - 0.055), y + sign * (half - 0.03)
            box = (center - pad_half, min(near_pad, far_pad), center + pad_half, max(near_pad, far_pad))
            rect(cell, MET1, *box)
            pads.append(box)
        units.append(Resistor(center, pads[0], pads[1]))

    # one rpm and psdm over the whole array
    left = x - width / 2 - RPM_ENCLOSURE
    right = x + (count - 1) * pitch + width / 2 + RPM_ENCLOSURE
    # widen a lone narrow unit's rpm to its minimum width
    if right - left < RPM_WIDTH:
        middle = (left + right) / 2
        left, right = middle - RPM_WIDTH / 2, middle + RPM_WIDTH / 2
    rect(cell, RPM, left, y - half - 0.2, right, y + half + 0.2)
    rect(cell, PSDM, left - RES_PSDM, y - half - 0.775, right + RES_PSDM, y + half + 0.775)
    return units


# Pair neighbouring units head to head, on alternate sides starting with `first`, and give the side
# where the last unit's free head lies.
def series_links(units, first="top"):
    other = {"top": "bottom", "bottom": "top"}
    links = [(first if index % 2 == 0 else other[first], units[index], units[index + 1])
             for index in range(len(units) - 1)]
    end = other[links[-1][0]] if links else first
    return links, end


# res_high_po units in series, joined head to head in met1, bodies running up from y. The string
# starts on the bottom head of the first unit; gives a pad centre for each of its count + 1 nodes,
# node k lying between units k and k + 1, on the top heads for odd k and the bottom heads for even k.
def res_string(cell, x, y, count, width, length):
    units = res_high_po(cell, x, y + length / 2, count, width, length)
    links, end = series_links(units)
    pads = [units[0].bottom]
    for side, first, second in links:
        if side == "top":
            rect(cell, MET1, first.top[0], first.top[3] - 0.3, second.top[2], first.top[3])
        else:
            rect(cell, MET1, first.bottom[0], first.bottom[1], second.bottom[2], first.bottom[1] + 0.3)
        pads.append(getattr(first, side))
    pads.append(getattr(units[-1], end))
    return [((pad[0] + pad[2]) / 2, (pad[1] + pad[3]) / 2) for pad in pads]


@dataclass
class Mim:
    plate: tuple
    strap: tuple


# cap_mim_m3_1 with its capm from (x, y), the met3 bottom plate round it, and the top plate reached
# through a met4 strap along the left or right edge.
# Keep the met4 to a strap. Magic counts met4 over the bottom plate inside the capm as wiring
# capacitance besides the MIM's own, so a full top plate would count about 4.5 % of it a second time.
def mim(cell, x, y, side, strap_edge="left", strap_width=1.0, width=None):
    width = side if width is None else width
    rect(cell, CAPM, x, y, x + width, y + side)
    plate = (x - MIM_PLATE, y - MIM_PLATE, x + width + MIM_PLATE, y + side + MIM_PLATE)
    rect(cell, MET3, *plate)
    if strap_edge == "left":
        strap = (x + MIM_PLATE, y + MIM_PLATE, x + MIM_PLATE + strap_width, y + side - MIM_PLATE)
    else:
        strap = (x + width - MIM_PLATE - strap_width, y + MIM_PLATE, x + width - MIM_PLATE, y + side - MIM_PLATE)
    rect(cell, MET4, *strap)
    cuts(cell, VIA3, 0.2, 0.2, *strap, MIM_VIA_MARGIN, MIM_VIA_MARGIN)
    return Mim(plate, strap)
