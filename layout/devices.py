# ============================================================================
# devices.py  MOS, tap, via, MIM and poly-resistor drawing for SKY130
# ============================================================================
# Every function draws flat into the cell it is given, in um, and returns the
# drawn terminals as db.DBox in that cell's coordinates. Dimensions must sit
# on the 5 nm grid; an off-grid value raises ValueError.

import os
from dataclasses import dataclass, field

import klayout.db as db

# ---------------------------------------------------------------- layers
LAYERS = {
    "dnwell":  (64, 18), "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44),
    "poly":    (66, 20), "polyres": (66, 13), "licon": (66, 44),
    "li1":     (67, 20), "mcon":  (67, 44), "met1":  (68, 20), "via":   (68, 44),
    "met2":    (69, 20), "via2":  (69, 44), "met3":  (70, 20), "via3":  (70, 44),
    "met4":    (71, 20), "capm":  (89, 44), "nsdm":  (93, 44), "psdm":  (94, 20),
    "hvi":     (75, 20), "npc":   (95, 20), "rpm":   (86, 20),
}
PIN_LAYERS = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
TEXT_LAYERS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

METALS = ["li1", "met1", "met2", "met3", "met4"]

# cut between METALS[i] and METALS[i+1]: layer, size, space, enclosure (nm)
CUTS = [
    ("mcon", 170, 190, 60),
    ("via",  150, 170, 85),
    ("via2", 200, 200, 85),
    ("via3", 200, 200, 90),
]
MIN_WIDTH = {"li1": 170, "met1": 140, "met2": 140, "met3": 300, "met4": 300}

# ---------------------------------------------------------------- rules used (nm)
LICON = 170
LICON_SPACE = 170
SD_LENGTH = 290          # source/drain strip along the channel
DIFF_LICON = 60          # diffusion enclosure of licon
LI_LICON = 80            # li end enclosure of licon
POLY_LICON = 80          # poly bar enclosure of its licons across the bar
POLY_BAR = 330           # gate contact bar height
BAR_GAP = 300            # diffusion edge to gate contact bar
ENDCAP = 130             # poly past diffusion without a bar
DEVICE_MARGIN = 200      # implant and hvi margin around a MOS; units may abut
TAP_WIDTH = 410
HVI_MARGIN = 350         # hvi past a tap ring
NWELL_TAP = 330          # n-well enclosure of an n-tap
SDM_TAP = 125            # implant enclosure of a tap
DNW_INSIDE = 1050        # n-well ring inside the deep n-well edge (rule 1.03)
DNW_OUTSIDE = 450        # n-well ring outside the deep n-well edge (rule 0.4)
PWELL_TO_NWELL = 400     # p-tap ring to the isolating n-well ring


def nm(value):
    """um to integer nm, refusing values off the 5 nm grid."""
    n = round(value * 1000)
    if abs(value * 1000 - n) > 1e-6 or n % 5:
        raise ValueError(f"{value} um is off the 5 nm grid")
    return n


def um(box):
    return db.DBox(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def rect(cell, layer, box):
    """Draw an integer-nm db.Box on a named layer; returns the box."""
    layout = cell.layout()
    cell.shapes(layout.layer(*LAYERS[layer])).insert(box)
    return box


def draw(cell, layer, x1, y1, x2, y2):
    """Draw a rectangle given in um on a named layer; returns it as db.DBox."""
    return um(rect(cell, layer, db.Box(nm(x1), nm(y1), nm(x2), nm(y2))))


def cuts(cell, layer, box, size, space):
    """Fill an nm box with square cuts, centred on the 5 nm grid; returns the count."""
    counts = []
    for length in (box.width(), box.height()):
        if length < size:
            raise ValueError(f"{layer} does not fit in {um(box)}")
        counts.append((length + space) // (size + space))
    offsets = [((length - (n * size + (n - 1) * space)) // 2) // 5 * 5
               for length, n in zip((box.width(), box.height()), counts)]
    for i in range(counts[0]):
        for j in range(counts[1]):
            x = box.left + offsets[0] + i * (size + space)
            y = box.bottom + offsets[1] + j * (size + space)
            rect(cell, layer, db.Box(x, y, x + size, y + size))
    return counts[0] * counts[1]


def _grow(box, by):
    return db.Box(box.left - by, box.bottom - by, box.right + by, box.top + by)


def _to_nm(box):
    if isinstance(box, db.Box):
        return box
    return db.Box(nm(box.left), nm(box.bottom), nm(box.right), nm(box.top))


# ---------------------------------------------------------------- via stack
def via_stack(cell, box, bottom="li1", top="met1"):
    """Cuts and metal from layer bottom to layer top (li1..met4) over box (db.DBox, um).

    Every metal between gets the box, grown about its centre where a cut or
    the layer's width needs more. Returns {layer: db.DBox} of the metals drawn.
    """
    low, high = sorted((METALS.index(bottom), METALS.index(top)))
    area = _to_nm(box)
    for index in range(low, high):
        layer, size, space, enclosure = CUTS[index]
        need = size + 2 * enclosure
        grow_x = max(0, (need - area.width() + 9) // 10 * 5)
        grow_y = max(0, (need - area.height() + 9) // 10 * 5)
        area = db.Box(area.left - grow_x, area.bottom - grow_y, area.right + grow_x, area.top + grow_y)
    drawn = {}
    for index in range(low, high + 1):
        metal = METALS[index]
        shape = area
        short = MIN_WIDTH[metal]
        if shape.width() < short or shape.height() < short:
            gx = max(0, (short - shape.width() + 9) // 10 * 5)
            gy = max(0, (short - shape.height() + 9) // 10 * 5)
            shape = db.Box(shape.left - gx, shape.bottom - gy, shape.right + gx, shape.top + gy)
        drawn[metal] = um(rect(cell, metal, shape))
        if index < high:
            layer, size, space, enclosure = CUTS[index]
            cuts(cell, layer, _grow(area, -enclosure), size, space)
    return drawn


# ---------------------------------------------------------------- labels
def label(cell, layer, box, net):
    """Pin shape over box (db.DBox) on a metal's pin layer, with the net's text at its centre."""
    layout = cell.layout()
    area = _to_nm(box)
    cell.shapes(layout.layer(*PIN_LAYERS[layer])).insert(area)
    text = db.Text(net, db.Trans(area.center().x, area.center().y))
    cell.shapes(layout.layer(*TEXT_LAYERS[layer])).insert(text)


# ---------------------------------------------------------------- MOS
@dataclass
class Mos:
    kind: str
    w: float
    l: float
    nf: int
    gates: list = field(default_factory=list)     # met1 gate bars, bottom first
    strips: list = field(default_factory=list)    # met1 source/drain strips, left to right
    diff: db.DBox = None
    bbox: db.DBox = None                          # implant and hvi outline

    @property
    def sources(self):
        """Even strips; the odd ones are drains (shared between fingers)."""
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]


def _contact_column(cell, x, y1, y2):
    """licon, li1, mcon and met1 over a diffusion column from y1 to y2 (nm); returns met1."""
    column = db.Box(x, y1 + DIFF_LICON, x + LICON, y2 - DIFF_LICON)
    count = (column.height() + LICON_SPACE) // (LICON + LICON_SPACE)
    used = count * LICON + (count - 1) * LICON_SPACE
    low = column.bottom + ((column.height() - used) // 2) // 5 * 5
    for i in range(count):
        y = low + i * (LICON + LICON_SPACE)
        rect(cell, "licon", db.Box(x, y, x + LICON, y + LICON))
    li = rect(cell, "li1", db.Box(x, low - LI_LICON, x + LICON, low + used + LI_LICON))
    return _mcon_column(cell, li)


def _mcon_column(cell, li):
    """mcons along a li1 strip, covered by met1 with 60 nm all round; returns met1."""
    size, space, enclosure = 170, 190, 60
    vertical = li.height() >= li.width()
    length = li.height() if vertical else li.width()
    count = (length + space) // (size + space)
    used = count * size + (count - 1) * space
    start = ((length - used) // 2) // 5 * 5
    boxes = []
    for i in range(count):
        offset = start + i * (size + space)
        if vertical:
            x = li.left + (li.width() - size) // 2 // 5 * 5
            boxes.append(db.Box(x, li.bottom + offset, x + size, li.bottom + offset + size))
        else:
            y = li.bottom + (li.height() - size) // 2 // 5 * 5
            boxes.append(db.Box(li.left + offset, y, li.left + offset + size, y + size))
    for one in boxes:
        rect(cell, "mcon", one)
    outline = db.Box(boxes[0].left, boxes[0].bottom, boxes[-1].right, boxes[-1].top)
    return rect(cell, "met1", _grow(outline, enclosure))


def _gate_bar(cell, x1, x2, y):
    """Poly bar from x1 to x2 with its bottom at y (nm), contacted to met1; returns met1."""
    rect(cell, "poly", db.Box(x1, y, x2, y + POLY_BAR))
    row = db.Box(x1 + 50, y + POLY_LICON, x2 - 50, y + POLY_LICON + LICON)
    count = (row.width() + LICON_SPACE) // (LICON + LICON_SPACE)
    used = count * LICON + (count - 1) * LICON_SPACE
    low = row.left + ((row.width() - used) // 2) // 5 * 5
    for i in range(count):
        x = low + i * (LICON + LICON_SPACE)
        rect(cell, "licon", db.Box(x, row.bottom, x + LICON, row.top))
    contacts = db.Box(low, row.bottom, low + used, row.top)
    rect(cell, "npc", _grow(contacts, 100))
    li = rect(cell, "li1", db.Box(low - LI_LICON, row.bottom, low + used + LI_LICON, row.top))
    return _mcon_column(cell, li)


def mos(cell, x, y, kind, w, l, nf=1, gate="top"):
    """One g5v0d10v5 MOS of nf fingers, each w wide and l long, diffusion's lower left at (x, y).

    kind is "nfet" or "pfet"; gate is "top", "bottom" or "both" (poly bars with
    licon, li1, mcon and met1). Strips alternate source, drain, source... from
    the left. Draws the implant and hvi over bbox, but no well or tap: put a
    PMOS inside tap_ring(kind="n"), an NMOS beside a p-tap or in isolation().
    """
    if kind not in ("nfet", "pfet") or gate not in ("top", "bottom", "both"):
        raise ValueError("kind is nfet or pfet, gate is top, bottom or both")
    x0, y0, width, length = nm(x), nm(y), nm(w), nm(l)
    if length < 500 or width < 420:
        raise ValueError("a g5v0d10v5 device needs l >= 0.5 and w >= 0.42")
    pitch = length + SD_LENGTH
    x_end = x0 + nf * pitch + SD_LENGTH
    device = Mos(kind, w, l, nf)
    diff = rect(cell, "diff", db.Box(x0, y0, x_end, y0 + width))
    device.diff = um(diff)

    # gates and bars
    bars = {"top": gate in ("top", "both"), "bottom": gate in ("bottom", "both")}
    poly_low = y0 - (BAR_GAP if bars["bottom"] else ENDCAP)
    poly_high = y0 + width + (BAR_GAP if bars["top"] else ENDCAP)
    lefts = [x0 + SD_LENGTH + i * pitch for i in range(nf)]
    for left in lefts:
        rect(cell, "poly", db.Box(left, poly_low, left + length, poly_high))
    extent = db.Box(diff)
    if bars["bottom"]:
        bar = _gate_bar(cell, lefts[0], lefts[-1] + length, y0 - BAR_GAP - POLY_BAR)
        device.gates.append(um(bar))
        extent += db.Box(lefts[0], y0 - BAR_GAP - POLY_BAR, lefts[-1] + length, y0) + bar
    if bars["top"]:
        bar = _gate_bar(cell, lefts[0], lefts[-1] + length, y0 + width + BAR_GAP)
        device.gates.append(um(bar))
        extent += db.Box(lefts[0], y0, lefts[-1] + length, y0 + width + BAR_GAP + POLY_BAR) + bar
    extent += db.Box(lefts[0], poly_low, lefts[-1] + length, poly_high)

    # source and drain strips
    for i in range(nf + 1):
        left = x0 + i * pitch + (SD_LENGTH - LICON) // 2
        strip = _contact_column(cell, left, y0, y0 + width)
        extent += strip
        device.strips.append(um(strip))

    outline = _grow(extent, DEVICE_MARGIN)
    rect(cell, "nsdm" if kind == "nfet" else "psdm", outline)
    rect(cell, "hvi", outline)
    device.bbox = um(outline)
    return device


def junction(w, strip=SD_LENGTH / 1000):
    """ad, as, pd, ps (um2, um) of one finger with unshared strips, for the schematic line."""
    area = round(w * strip, 4)
    perimeter = round(2 * (w + strip), 4)
    return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}


# ---------------------------------------------------------------- taps and wells
@dataclass
class Ring:
    kind: str
    sides: dict                # met1 of each side: left, right, bottom, top
    inner: db.DBox             # tap inner edge
    outer: db.DBox             # tap outer edge
    extent: db.DBox            # outermost drawn layer (implant, hvi or well)


def _ring_boxes(inner, width):
    outer = _grow(inner, width)
    return {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top":    db.Box(outer.left, inner.top, outer.right, outer.top),
        "left":   db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right":  db.Box(inner.right, inner.bottom, outer.right, inner.top),
    }


def _tap_ring(cell, inner, kind, width):
    """Tap, licon, li1, mcon and met1 ring with inner edge at inner (nm); returns Ring."""
    sides = _ring_boxes(inner, width)
    margin = (width - LICON) // 2
    for name, box in sides.items():
        rect(cell, "tap", box)
        rect(cell, "li1", box)
        if name in ("bottom", "top"):
            row = db.Box(box.left + margin, box.bottom + margin, box.right - margin, box.top - margin)
        else:
            row = db.Box(box.left + margin, box.bottom + LICON_SPACE - margin,
                         box.right - margin, box.top - LICON_SPACE + margin)
        if row.height() >= LICON and row.width() >= LICON:
            cuts(cell, "licon", row, LICON, LICON_SPACE)
    met1 = {}
    for name, box in sides.items():
        if name in ("bottom", "top"):
            row = _grow(box, -60)
        else:
            row = db.Box(box.left + 60, box.bottom + 190 - 60, box.right - 60, box.top - 190 + 60)
        if row.height() >= 170 and row.width() >= 170:
            cuts(cell, "mcon", row, 170, 190)
        met1[name] = um(rect(cell, "met1", box))
    implant = "psdm" if kind == "p" else "nsdm"
    outer = _grow(inner, width)
    for box in _ring_boxes(_grow(inner, -SDM_TAP), width + 2 * SDM_TAP).values():
        rect(cell, implant, box)
    return Ring(kind, met1, um(inner), um(outer), um(outer))


def tap_ring(cell, box, kind, gap=0.3, width=TAP_WIDTH / 1000, net=None, pin="met1"):
    """Tap ring around box (db.DBox, um), gap um clear of it, width um wide.

    kind "p" is a p-tap ring (substrate or isolated p-well body); kind "n" is an
    n-tap ring, drawn with the n-well over everything inside it (a PMOS body).
    Both get hvi over their whole area. net labels the ring's bottom met1.
    """
    inner = _grow(_to_nm(box), nm(gap))
    ring = _tap_ring(cell, inner, kind, nm(width))
    outer = _to_nm(ring.outer)
    if kind == "n":
        well = rect(cell, "nwell", _grow(outer, NWELL_TAP))
        rect(cell, "hvi", well)
        ring.extent = um(well)
    else:
        ring.extent = um(rect(cell, "hvi", _grow(outer, HVI_MARGIN)))
    if net:
        label(cell, pin, ring.sides["bottom"], net)
    return ring


def isolation(cell, box, body=None, well=None, gap=0.3, width=TAP_WIDTH / 1000):
    """Isolated p-well around box: p-tap body ring, then n-well ring on deep n-well.

    body and well name the nets of the p-tap ring and the n-tap ring (usually
    VDD). Returns (body ring, well ring); the well ring's extent is the n-well.
    """
    pring = tap_ring(cell, box, "p", gap, width, net=body)
    hole = _grow(_to_nm(pring.outer), PWELL_TO_NWELL)
    dnwell = _grow(hole, DNW_INSIDE)
    nwell = _grow(dnwell, DNW_OUTSIDE)
    rect(cell, "dnwell", dnwell)
    for side in _ring_boxes(hole, hole.left - nwell.left).values():
        rect(cell, "nwell", side)
    tap_width = nm(width)
    inset = (hole.left - nwell.left - tap_width) // 2 // 5 * 5
    nring = _tap_ring(cell, _grow(hole, inset), "n", tap_width)
    rect(cell, "hvi", nwell)
    nring.extent = um(nwell)
    if well:
        label(cell, "met1", nring.sides["bottom"], well)
    return pring, nring


# ---------------------------------------------------------------- MIM capacitor
PLATE_ENCLOSURE = 200    # met3 past capm (rule 0.14)
CAPM_VIA3 = 200          # capm past via3 (rule 0.14)
MIM_SPACE = 1200         # bottom plate to bottom plate (capm.2b)


def mim(cell, x, y, w, l):
    """cap_mim_m3_1 with a w x l um capm, its lower left at (x, y).

    Returns {"top": met4 over the via3 array, "bottom": met3 plate, "capm": capm}.
    Separate units need their plates 1.2 um apart (pitch w + 1.6). Units on
    one bottom plate need only 0.84 um between capm (pitch w + 0.84), and the
    caller fills met3 across the 0.44 um left between their plates.
    """
    capm = db.Box(nm(x), nm(y), nm(x) + nm(w), nm(y) + nm(l))
    rect(cell, "capm", capm)
    plate = rect(cell, "met3", _grow(capm, PLATE_ENCLOSURE))
    array = _grow(capm, -CAPM_VIA3)
    cuts(cell, "via3", array, 200, 200)
    top = rect(cell, "met4", _grow(array, 100))
    return {"top": um(top), "bottom": um(plate), "capm": um(capm)}


# ---------------------------------------------------------------- poly resistor
HEAD = 2080              # poly past the body at each end, for the 2.0 um licon
RES_LICON = 190
RES_LICON_SPACE = 520


def _res_head(cell, left, right, y, up):
    """Contact head of a res_high_po above (up) or below a body end at y; returns li1."""
    y1, y2 = (y, y + HEAD) if up else (y - HEAD, y)
    slot = (y, y + 2000) if up else (y - 2000, y)
    inner = right - left - 160
    count = max(1, (inner + RES_LICON_SPACE) // (RES_LICON + RES_LICON_SPACE))
    used = count * RES_LICON + (count - 1) * RES_LICON_SPACE
    low = left + 80 + ((inner - used) // 2) // 5 * 5
    for i in range(count):
        x = low + i * (RES_LICON + RES_LICON_SPACE)
        rect(cell, "licon", db.Box(x, slot[0], x + RES_LICON, slot[1]))
    return db.Box(left, (y1 - 80) if up else y1, right, y2 if up else (y2 + 80))


def res_high_po(cell, x, y, w, l, segments=1, gap=0.6):
    """res_high_po of width w, its total body l split into vertical segments.

    Each segment's body (polyres) is l/segments long and is extracted as
    res_high_po_0p35 etc. with that length. Segments are gap um apart, joined
    end to end in li1 and met1. (x, y) is the lower left of the first body;
    heads stick out 2.08 um above and below. Returns {"ends": [met1, met1],
    "extent": box of rpm}; the first end is at the bottom of segment 0.
    """
    width, body, space = nm(w), nm(l / segments), nm(gap)
    if body * segments != nm(l):
        raise ValueError("l/segments is off the 5 nm grid")
    x0, y0 = nm(x), nm(y)
    heads = []
    poly_all = None
    for i in range(segments):
        left = x0 + i * (width + space)
        poly = rect(cell, "poly", db.Box(left, y0 - HEAD, left + width, y0 + body + HEAD))
        rect(cell, "polyres", db.Box(left, y0, left + width, y0 + body))
        heads.append((_res_head(cell, left, left + width, y0, False),
                      _res_head(cell, left, left + width, y0 + body, True)))
        poly_all = poly if poly_all is None else poly_all + poly
    rect(cell, "npc", _grow(poly_all, 95))
    rect(cell, "psdm", _grow(poly_all, 110))
    rpm = _grow(poly_all, 200)
    if rpm.width() < 1270:
        extra = (1270 - rpm.width() + 9) // 10 * 5
        rpm = db.Box(rpm.left - extra, rpm.bottom, rpm.right + extra, rpm.top)
    rect(cell, "rpm", rpm)

    # joins: top of 0-1, bottom of 1-2, top of 2-3...
    lis = []
    ends = []
    for i in range(segments):
        bottom, top = heads[i]
        if i == 0:
            lis.append(bottom)
            ends.append(len(lis) - 1)
        if i % 2 == 0 and i + 1 < segments:
            lis.append(top + heads[i + 1][1])
        elif i % 2 == 1 and i + 1 < segments:
            lis.append(bottom + heads[i + 1][0])
        if i == segments - 1:
            lis.append(top if i % 2 == 0 else bottom)
            ends.append(len(lis) - 1)
    met1 = []
    for li in lis:
        rect(cell, "li1", li)
        met1.append(_mcon_column(cell, li) if li.width() <= li.height() else _mcon_join(cell, li, heads, width))
    return {"ends": [um(met1[ends[0]]), um(met1[ends[1]])], "extent": um(rpm)}


def _mcon_join(cell, li, heads, width):
    """met1 over a li1 join of two heads: an mcon column on each head, bridged."""
    columns = []
    for head in (db.Box(li.left, li.bottom, li.left + width, li.top),
                 db.Box(li.right - width, li.bottom, li.right, li.top)):
        columns.append(_mcon_column(cell, head))
    return rect(cell, "met1", columns[0] + columns[1])


# ---------------------------------------------------------------- wiring in um
# Helpers for the block and top scripts: coordinates in um, snapped to the
# 5 nm grid and given in either order.
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def dbox(x1, y1, x2, y2):
    """A snapped db.DBox from two corners in either order."""
    return db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def wire(cell, layer, x1, y1, x2, y2):
    """A snapped rectangle on a named layer; returns it as db.DBox."""
    area = dbox(x1, y1, x2, y2)
    return draw(cell, layer, area.left, area.bottom, area.right, area.top)


def via(cell, x1, y1, x2, y2, bottom="met1", top="met2"):
    """A via stack over a snapped rectangle."""
    return via_stack(cell, dbox(x1, y1, x2, y2), bottom, top)


def track(cell, x1, x2, y, width, layer="met2"):
    """Horizontal wire centred on y."""
    return wire(cell, layer, x1, y - width / 2, x2, y + width / 2)


def column(cell, x, y1, y2, width, layer):
    """Vertical wire centred on x."""
    return wire(cell, layer, x - width / 2, y1, x + width / 2, y2)


def strip_via(cell, strip, y, width=0.8):
    """met1 to met2 via on a source or drain strip, centred on track y."""
    via(cell, strip.left, y - width / 2, strip.right, y + width / 2)


def grow(box, left=0, bottom=0, right=0, top=0):
    return db.DBox(snap(box.left - left), snap(box.bottom - bottom), snap(box.right + right), snap(box.top + top))


def span(devices):
    """The box round a list of drawn devices."""
    first = devices[0].bbox
    box = db.DBox(first.left, first.bottom, first.right, first.top)
    for device in devices[1:]:
        box += device.bbox
    return box


def pad(cell, x, y, size, net):
    """Port pad on met3 with its lower left at (x, y), stacked down to met2."""
    box = dbox(x, y, x + size, y + size)
    via_stack(cell, box, "met2", "met3")
    label(cell, "met3", box, net)
    return box


def write(layout, cell, path):
    """Write cell and its subcells to path, and print its size and met3 ports."""
    box = cell.dbbox()
    print(f"{cell.name}  {box.width():.3f} x {box.height():.3f} um  {box.area():.1f} um2")
    for shape in cell.shapes(layout.layer(*TEXT_LAYERS["met3"])).each():
        text = shape.dtext
        print(f"  {text.string:6s} {text.x:9.3f} {text.y:9.3f}  met3")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(path, options)
