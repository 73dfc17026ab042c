# ============================================================================
# sibrail_fold.py  folded-cascode summing stage block
# ============================================================================
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dv
from devices import column, grow, pad, snap, span, strip_via, track, via, wire


# ---------------------------------------------------------------- placement (um)
SOURCE_W, SOURCE_L = 27, 9           # top source unit
CASCODE_W, CASCODE_L = 48, 2         # top cascode unit
BOTTOM_W, BOTTOM_L = 24, 1           # bottom cascode finger
BOTTOM_NF = 4                        # fingers, merged into one W=96 by LVS
MIRROR_W, MIRROR_L = 37.8, 11.5      # bottom mirror unit

WELL_SPACE = 2.0                     # n-wells on different nets
DEEP_SPACE = 4.6                     # n-well to the n-well ring of a deep n-well
ISO_OVERHEAD = 2.61                  # device box to the outer edge of isolation()
RING_OVERHEAD = 1.04                 # device box to the n-well edge of an n ring
PLATE_ROOM = 0.6                     # extra ring gap on the gate side
TAP_COLUMN = 1.01                    # tap between two devices, with its gaps

# rows of the top-source array, 0 dummy, 1 TOP1, 2 TOP2
SOURCE_ROWS = [
    [0, 1, 2, 1, 2, 1, 2, 1, 2, 1, 2, 0],
    [0, 2, 1, 2, 1, 2, 1, 2, 1, 2, 1, 0],
]
MIRROR_ROW = [0, 1, 2, 2, 1, 0]      # 1 BOT1, 2 BOT2
MIRROR_BREAKS = (2, 4)               # p-tap columns before these units


# ---------------------------------------------------------------- drawing helpers
def plate(cell, bars, low, high):
    """met1 over a run of gate bars, from y low to y high."""
    return wire(cell, "met1", bars[0].left, low, bars[-1].right, high)


def tap_bar(cell, x1, y1, x2, y2, kind):
    """Straight tap with licon, li1, mcon and met1, its ends abutting a ring."""
    box = wire(cell, "tap", x1, y1, x2, y2)
    wire(cell, "li1", x1, y1, x2, y2)
    wire(cell, "met1", x1, y1, x2, y2)
    wire(cell, "psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    # cuts kept 0.25 from the ends, clear of the ring's own
    horizontal = box.width() > box.height()
    for layer, space, side in (("licon", 170, 0.12), ("mcon", 190, 0.06)):
        if horizontal:
            area = grow(box, -0.25, -side, -0.25, -side)
        else:
            area = grow(box, -side, -0.25, -side, -0.25)
        nm_box = db.Box(dv.nm(area.left), dv.nm(area.bottom), dv.nm(area.right), dv.nm(area.top))
        dv.cuts(cell, layer, nm_box, 170, space)
    return box


def row(cell, x, y, kind, w, l, count, gate, breaks=()):
    devices = []
    for i in range(count):
        shift = TAP_COLUMN * sum(1 for index in breaks if index <= i)
        devices.append(dv.mos(cell, snap(x + i * (l + 0.98) + shift), y, kind, w, l, gate=gate))
    return devices


# ---------------------------------------------------------------- block
def draw(layout):
    cell = layout.create_cell("sibrail_fold")
    source_pitch = SOURCE_L + 0.98
    cascode_pitch = CASCODE_L + 0.98
    mirror_pitch = MIRROR_L + 0.98
    bottom_width = BOTTOM_NF * (BOTTOM_L + 0.29) + 0.69

    # band columns, left to right
    cascode_left = RING_OVERHEAD
    cascode_width = 4 * cascode_pitch
    iso_left = cascode_left + cascode_width + RING_OVERHEAD + DEEP_SPACE + ISO_OVERHEAD
    mirror_left = iso_left + bottom_width + ISO_OVERHEAD + 1.0 + 0.71
    mirror_width = len(MIRROR_ROW) * mirror_pitch + len(MIRROR_BREAKS) * TAP_COLUMN
    iso_right = mirror_left + mirror_width + 0.71 + 1.0 + ISO_OVERHEAD
    cascode_right = iso_right + bottom_width + ISO_OVERHEAD + DEEP_SPACE + RING_OVERHEAD
    centre = (cascode_left + cascode_right + cascode_width) / 2

    # track heights
    mirror_y = 4.0
    y_vss = mirror_y + 3.6
    y_y1 = mirror_y + MIRROR_W + 1.0
    y_out1 = y_y1 - 2.1
    y_bot1 = y_out1 - 6.0
    y_bot2 = y_bot1 - 6.0
    y_top = 38.7
    y_vbnc = 0.3
    y_vbpc = -3.7
    bottom_y = y_y1 + 1.0 - BOTTOM_W

    # top cascodes, one n-well a side on its source
    cascodes = []
    for left in (cascode_left, cascode_right):
        units = row(cell, left + 0.2, 0, "pfet", CASCODE_W, CASCODE_L, 4, "bottom")
        ring = dv.tap_ring(cell, grow(span(units), bottom=PLATE_ROOM), "n")
        cascodes.append((units, ring))

    # bottom cascodes, each in its own isolated p-well
    bottoms = []
    for left in (iso_left, iso_right):
        unit = dv.mos(cell, snap(left + 0.2), bottom_y, "nfet", BOTTOM_W, BOTTOM_L, nf=BOTTOM_NF, gate="bottom")
        body, well = dv.isolation(cell, grow(unit.bbox, bottom=PLATE_ROOM))
        strip = unit.sources[0]
        wire(cell, "met1", body.sides["left"].left, bottom_y + 2.0, strip.right, bottom_y + 3.0)
        bottoms.append((unit, body, well))

    # bottom mirror, D A B B A D
    mirror = row(cell, mirror_left + 0.2, mirror_y, "nfet", MIRROR_W, MIRROR_L, len(MIRROR_ROW), "top", MIRROR_BREAKS)
    mirror_ring = dv.tap_ring(cell, grow(span(mirror), top=0.9), "p")

    # latch-up taps between the mirror units, stopping short of the gate bars
    for index in MIRROR_BREAKS:
        x = mirror[index - 1].bbox.right + 0.3
        tap_bar(cell, x, mirror_ring.sides["bottom"].top, x + 0.41, mirror_y + MIRROR_W, "p")

    # top sources, two rows with an n-tap between them for latch-up
    array_width = len(SOURCE_ROWS[0]) * source_pitch
    array_left = snap(centre - array_width / 2)
    deep_top = max(bottoms[0][2].extent.top + DEEP_SPACE, cascodes[0][1].extent.top + WELL_SPACE)
    row_y = [snap(deep_top + RING_OVERHEAD + PLATE_ROOM + 0.83)]
    row_y.append(snap(row_y[0] + SOURCE_W + 0.33 + TAP_COLUMN + 0.33))
    sources = [row(cell, array_left + 0.2, row_y[0], "pfet", SOURCE_W, SOURCE_L, 12, "bottom"),
               row(cell, array_left + 0.2, row_y[1], "pfet", SOURCE_W, SOURCE_L, 12, "top")]
    array = dv.tap_ring(cell, grow(span(sources[0]) + span(sources[1]), bottom=PLATE_ROOM, top=PLATE_ROOM), "n")
    y = row_y[0] + SOURCE_W + 0.33 + 0.3
    tap_bar(cell, array.sides["left"].right, y, array.sides["right"].left, y + 0.41, "n")

    # ---------------------------------------------------------------- top-source wiring
    array_sides = array.sides
    top1_x = snap(array_sides["left"].left - 1.1)
    top2_x = snap(array_sides["right"].right + 1.1)
    vbp_x = snap(cascodes[0][1].sides["left"].left - 0.7)
    for r, pattern in enumerate(SOURCE_ROWS):
        y0 = row_y[r]
        y_vdd, y_top1, y_top2 = y0 + 2.1, y0 + 6.0, y0 + 10.0
        track(cell, array_sides["left"].left, array_sides["right"].right, y_vdd, 1.2)
        via(cell, array_sides["left"].left, y_vdd - 0.6, array_sides["left"].right, y_vdd + 0.6)
        via(cell, array_sides["right"].left, y_vdd - 0.6, array_sides["right"].right, y_vdd + 0.6)
        track(cell, top1_x - 0.4, sources[r][-2].drains[0].right, y_top1, 0.8)
        track(cell, sources[r][1].sources[0].left, top2_x + 0.4, y_top2, 0.8)
        via(cell, top1_x - 0.4, y_top1 - 0.4, top1_x + 0.4, y_top1 + 0.4)
        via(cell, top2_x - 0.4, y_top2 - 0.4, top2_x + 0.4, y_top2 + 0.4)
        for unit, net in zip(sources[r], pattern):
            strip_via(cell, unit.sources[0], y_vdd, 1.2)
            if net == 0:
                strip_via(cell, unit.drains[0], y_vdd, 1.2)
            else:
                strip_via(cell, unit.drains[0], (y_top1, y_top2)[net - 1], 0.8)

    # VBP plates below and above the array, dummy gates to the ring
    for r, units in enumerate(sources):
        bar = units[0].gates[0]
        if r == 0:
            low, high = array_sides["bottom"].top + 0.2, bar.top
        else:
            low, high = bar.bottom, array_sides["top"].bottom - 0.2
        vbp = plate(cell, [units[1].gates[0], units[-2].gates[0]], low, high)
        wire(cell, "met1", array_sides["left"].left, bar.bottom, bar.right, bar.top)
        wire(cell, "met1", units[-1].gates[0].left, bar.bottom, array_sides["right"].right, bar.top)
        y_vbp = (low + high) / 2
        via(cell, vbp.left, low, vbp.left + 1.0, high)
        track(cell, vbp_x - 0.3, vbp.left + 1.0, y_vbp, 0.8)
        via(cell, vbp_x - 0.3, y_vbp - 0.4, vbp_x + 0.3, y_vbp + 0.4)
    vbp_top = y_vbp + 0.4

    # ---------------------------------------------------------------- cascode wiring
    for side, (units, ring) in enumerate(cascodes):
        sides = ring.sides
        track(cell, sides["left"].left, sides["right"].right, y_top, 0.8)
        via(cell, sides["left"].left, y_top - 0.4, sides["left"].right, y_top + 0.4)
        via(cell, sides["right"].left, y_top - 0.4, sides["right"].right, y_top + 0.4)
        # Every other unit is mirrored so that drains face drains, which
        # keeps OUT1 and Y1 clear of the source strips.
        y_drain = (y_y1, y_out1)[side]
        for index, unit in enumerate(units):
            source, drain = unit.strips if index % 2 == 0 else unit.strips[::-1]
            strip_via(cell, source, y_top, 0.8)
            strip_via(cell, drain, y_drain, 0.8)
        gate = plate(cell, [units[0].gates[0], units[-1].gates[0]], sides["bottom"].top + 0.2, units[0].gates[0].top)
        x = (gate.left + gate.right) / 2
        via(cell, x - 0.5, gate.bottom, x + 0.5, gate.top)
        column(cell, x, y_vbpc - 0.3, gate.top, 1.0, "met2")
        via(cell, x - 0.5, y_vbpc - 0.3, x + 0.5, y_vbpc + 0.3)

    # TOP1 and TOP2 columns from the array down to the cascode rings
    ring_top = cascodes[0][1].sides["top"]
    for x in (top1_x, top2_x):
        column(cell, x, ring_top.bottom, row_y[1] + 10.4, 0.8, "met1")

    # VBPC line
    gates = [cascodes[0][0][0].gates[0], cascodes[1][0][-1].gates[0]]
    track(cell, (gates[0].left + gates[0].right) / 2 - 0.5, (gates[1].left + gates[1].right) / 2 + 0.5, y_vbpc, 0.6, "met1")

    # ---------------------------------------------------------------- bottom cascode wiring
    for side, (unit, body, well) in enumerate(bottoms):
        y_source = (y_bot1, y_bot2)[side]
        y_drain = (y_y1, y_out1)[side]
        for strip in unit.sources:
            strip_via(cell, strip, y_source, 0.8)
        for strip in unit.drains:
            strip_via(cell, strip, y_drain, 0.8)
        bar = unit.gates[0]
        gate = wire(cell, "met1", bar.left, body.sides["bottom"].top + 0.2, bar.right, bar.top)
        x = (gate.left + gate.right) / 2
        via(cell, gate.left, gate.bottom, gate.right, gate.top)
        column(cell, x, y_vbnc - 0.3, gate.top, 0.8, "met2")
        column(cell, x, well.sides["top"].bottom, array_sides["bottom"].top, 1.0, "met1")
    xs = [(unit.gates[0].left + unit.gates[0].right) / 2 for unit, body, well in bottoms]
    track(cell, xs[0] - 0.4, xs[1] + 0.4, y_vbnc, 0.6)

    # ---------------------------------------------------------------- mirror wiring
    sides = mirror_ring.sides
    track(cell, sides["left"].left, sides["right"].right, y_vss, 1.2)
    via(cell, sides["left"].left, y_vss - 0.6, sides["left"].right, y_vss + 0.6)
    via(cell, sides["right"].left, y_vss - 0.6, sides["right"].right, y_vss + 0.6)
    for unit, net in zip(mirror, MIRROR_ROW):
        strip_via(cell, unit.sources[0], y_vss, 1.2)
        if net == 0:
            strip_via(cell, unit.drains[0], y_vss, 1.2)
        else:
            strip_via(cell, unit.drains[0], (y_bot1, y_bot2)[net - 1], 0.8)
    bars = [unit.gates[0] for unit in mirror]
    y1_plate = plate(cell, bars[1:-1], bars[1].bottom, y_y1 + 0.6)
    wire(cell, "met1", sides["left"].left, bars[0].bottom, bars[0].right, bars[0].top)
    wire(cell, "met1", bars[-1].left, bars[-1].bottom, sides["right"].right, bars[-1].top)
    via(cell, y1_plate.left, y_y1 - 0.4, y1_plate.left + 1.0, y_y1 + 0.4)

    # Y1 track
    track(cell, cascodes[0][0][0].drains[0].left, y1_plate.left + 1.0, y_y1, 0.8)

    # ---------------------------------------------------------------- guard ring and ports
    inner = db.DBox(snap(vbp_x - 0.8), -7.1, snap(cascodes[1][1].extent.right + 1.2), snap(array.extent.top + 1.0))
    guard = dv.tap_ring(cell, inner, "p", gap=0)
    edge = guard.extent
    wire(cell, "hvi", edge.left, edge.bottom, edge.right, edge.top)

    # left edge; BOT1 runs on to the end of BOT2 so that both carry the same wire
    bot_end = bottoms[1][0].sources[-1].right
    for net, y in (("TOP1", row_y[0] + 6.0), ("TOP2", row_y[0] + 10.0), ("BOT1", y_bot1), ("BOT2", y_bot2)):
        box = pad(cell, edge.left + 0.5, y - 1.0, 2.0, net)
        if net == "TOP1":
            track(cell, box.left, top1_x, y, 0.8)
        elif net == "TOP2":
            track(cell, box.left, sources[0][1].sources[0].right, y, 0.8)
        else:
            track(cell, box.left, bot_end, y, 0.8)

    # right edge
    box = pad(cell, edge.right - 2.5, y_out1 - 1.0, 2.0, "OUT1")
    track(cell, bottoms[1][0].drains[0].left, box.right, y_out1, 0.8)

    # bottom edge
    y_pad = edge.bottom + 0.5
    box = pad(cell, vbp_x - 1.0, y_pad, 2.0, "VBP")
    column(cell, vbp_x, y_pad + 1.0, vbp_top, 0.6, "met1")
    via(cell, vbp_x - 0.3, y_pad + 1.0, vbp_x + 0.3, y_pad + 1.9)
    x = mirror[2].bbox.left - 8.0
    box = pad(cell, x - 1.0, y_pad, 2.0, "VBPC")
    column(cell, x, box.top, y_vbpc + 0.3, 1.0, "met2")
    via(cell, x - 0.5, y_vbpc - 0.3, x + 0.5, y_vbpc + 0.3)
    x = mirror[2].bbox.left + 2.0
    box = pad(cell, x - 1.0, y_pad, 2.0, "VBNC")
    column(cell, x, box.top, y_vbnc + 0.3, 1.0, "met2")
    x = mirror[3].bbox.left + 4.0
    box = pad(cell, x - 1.5, y_pad, 3.0, "VSS")
    via(cell, box.left, box.bottom, box.right, box.top, "met1", "met2")

    # mirror ring to the VSS pad, on met1 across VBNC and on met2 across VBPC
    column(cell, x, sides["bottom"].bottom, -1.0, 1.0, "met1")
    via(cell, x - 0.5, -1.9, x + 0.5, -1.0)
    column(cell, x, box.top, -1.0, 1.0, "met2")

    # top edge
    box = pad(cell, centre - 1.5, edge.top - 3.5, 3.0, "VDD")
    via(cell, box.left, array_sides["top"].bottom, box.right, array_sides["top"].top)

    cell.transform(db.DTrans(-edge.left, -edge.bottom))
    return cell
