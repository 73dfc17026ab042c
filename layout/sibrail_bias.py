# ============================================================================
# sibrail_bias.py  bias generator block layout
# ============================================================================
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dv
from devices import snap


# ---------------------------------------------------------------- rows
# name, W, L, drain, gate, source
IBIAS_ROW = [
    ("dummy",     2,      8,    "VSS",   "VSS",   "VSS"),
    ("xnm1",      2,      8,    "VBP",   "IBIAS", "VSS"),
    ("xnm2",      2,      8,    "VBP",   "IBIAS", "VSS"),
    ("xpcs",      3,      8,    "VBPC",  "IBIAS", "VSS"),
    ("xnm3",      2,      8,    "VBP",   "IBIAS", "VSS"),
    ("xnin",      2,      8,    "IBIAS", "IBIAS", "VSS"),
    ("xnm4",      2,      8,    "VBP",   "IBIAS", "VSS"),
    ("xcmp_n",    2,      16,   "CMP",   "IBIAS", "VSS"),
    ("xnm5",      2,      8,    "VBP",   "IBIAS", "VSS"),
    ("dummy",     2,      8,    "VSS",   "VSS",   "VSS"),
]
CAP_ROW = [
    ("xccmpa",    10,     10,   "VSS",   "CMP",   "VSS"),
    ("xccmpb",    10,     10,   "VSS",   "CMP",   "VSS"),
    ("xccmpc",    10,     10,   "VSS",   "CMP",   "VSS"),
    ("xccmpd",    10,     10,   "VSS",   "CMP",   "VSS"),
]
LOGIC_N_ROW = [
    ("xsib",      2,      0.5,  "IBIAS", "ENBD",  "VSS"),
    ("xenst_n",   0.5,    4,    "ENST",  "NCG",   "VSS"),
    ("xenst_l",   1,      0.5,  "ENST",  "ENBD",  "VSS"),
    ("xens_n",    1,      0.5,  "ENS",   "ENB",   "ENST"),
    ("xcens",     2,      2,    "VSS",   "ENS",   "VSS"),
    ("xscmp",     1,      0.5,  "CMP",   "ENB",   "VSS"),
    ("xiens_n",   1,      0.5,  "ENSB",  "ENS",   "VSS"),
    ("xiensd_n",  1,      0.5,  "ENSD",  "ENSB",  "VSS"),
    ("xienbd_m",  2,      0.5,  "ENBD",  "EN",    "VSS"),
    ("xienbd_n",  1,      0.5,  "ENBD",  "ENSD",  "VSS"),
    ("xienad_n",  1,      0.5,  "ENAD",  "ENBD",  "VSS"),
    ("xien_n",    1,      0.5,  "ENB",   "EN",    "VSS"),
    ("xcmp1_n",   1,      10,   "CMP1",  "CMP",   "VSS"),
    ("xcmp2_n",   1,      4,    "CMP2",  "CMP1",  "VSS"),
    ("xcmp3_n",   1,      0.5,  "CMP3",  "CMP2",  "VSS"),
    ("xenib_n",   2,      0.5,  "ENI",   "ENB",   "VSS"),
    ("xeni_n",    2,      0.5,  "ENI",   "CMP3",  "VSS"),
    ("xsbn",      2,      0.5,  "VBN",   "ENBD",  "VSS"),
    ("xsbnc",     2,      0.5,  "VBNC",  "ENBD",  "VSS"),
]
NCG_ROW = [
    ("xncd",      3.3,    11.5, "NCG",   "NCG",   "VSS"),
]
VBN_ROW = [
    ("xnd",       15,     6,    "VBN",   "VBN",   "VSS"),
]
CASCODE_ROW = [
    ("xpmc1",     10,     2,    "VBN",   "VBPC",  "NF"),
    ("xpmc2",     10,     2,    "VBN",   "VBPC",  "NF"),
    ("xpmc3",     10,     2,    "VBN",   "VBPC",  "NF"),
    ("xpmc4",     10,     2,    "VBN",   "VBPC",  "NF"),
]
NCF_ROW = [
    ("xncc",      12,     2,    "VBNC",  "VBPC",  "NCF"),
]
VBP_ROW = [
    ("dummy",     18.75,  9,    "VDD",   "VDD",   "VDD"),
    ("xpd1",      18.75,  9,    "VBP",   "VBP",   "VDD"),
    ("xpm1",      18.75,  9,    "NF",    "VBP",   "VDD"),
    ("xncs",      16.875, 9,    "NCF",   "VBP",   "VDD"),
    ("xpd2",      18.75,  9,    "VBP",   "VBP",   "VDD"),
    ("xpm2",      18.75,  9,    "NF",    "VBP",   "VDD"),
    ("xcmp_p",    11.25,  9,    "CMP",   "VBP",   "VDD"),
    ("xpm3",      18.75,  9,    "NF",    "VBP",   "VDD"),
    ("xpd3",      18.75,  9,    "VBP",   "VBP",   "VDD"),
    ("dummy",     18.75,  9,    "VDD",   "VDD",   "VDD"),
]
LOGIC_P_ROW = [
    ("xpcd",      2,      3.9,  "VBPC",  "VBPC",  "VDD"),
    ("xsbpc",     2,      0.5,  "VBPC",  "ENAD",  "VDD"),
    ("xsbp",      2,      0.5,  "VBP",   "ENAD",  "VDD"),
    ("xens_p",    0.42,   2,    "ENS",   "ENB",   "VDD"),
    ("xlat",      1,      2,    "CMP",   "CMP3",  "VDD"),
    ("xiens_p",   2,      0.5,  "ENSB",  "ENS",   "VDD"),
    ("xiensd_p",  2,      0.5,  "ENSD",  "ENSB",  "VDD"),
    ("xienbd_q",  4,      0.5,  "ENBP",  "EN",    "VDD"),
    ("xienbd_p",  4,      0.5,  "ENBD",  "ENSD",  "ENBP"),
    ("xienad_p",  2,      0.5,  "ENAD",  "ENBD",  "VDD"),
    ("xien_p",    2,      0.5,  "ENB",   "EN",    "VDD"),
    ("xcmp1_p",   2,      10,   "CMP1",  "CMP",   "VDD"),
    ("xcmp2_p",   2,      4,    "CMP2",  "CMP1",  "VDD"),
    ("xcmp3_p",   2,      0.5,  "CMP3",  "CMP2",  "VDD"),
    ("xenib_p",   8,      0.5,  "ENIP",  "ENB",   "VDD"),
    ("xeni_p",    8,      0.5,  "ENI",   "CMP3",  "ENIP"),
]

# Channel tracks, top first. Nets of the top rows take the upper tracks, so
# that their lines seldom pass beside those of the bottom rows.
TRACKS = ["NCG", "NF", "NCF", "VBN", "VBNC", "VBPC", "VBP", "CMP", "IBIAS"]

# Logic tracks, top first. They run under the channel over the lower logic
# row alone, whose devices are far shorter than the capacitor units.
LOGIC_TRACKS = ["ENAD", "ENBD", "ENB", "EN", "ENSD", "ENSB", "ENST", "CMP1",
                "CMP2", "CMP3", "ENI", "ENS"]

# ---------------------------------------------------------------- spacing (um)
PITCH         = 0.7      # channel track pitch
CHANNEL_GAP   = 0.6      # row or ring metal to the nearest track
TOP_START     = -20.0    # diffusion x of the VBN diode
GROUP_GAP     = 1.0      # between device groups in the substrate
WELL_GAP      = 2.0      # n-wells on different nets
WELL_TO_NDIFF = 1.0      # n-well to an NMOS outline
WELL_TO_GUARD = 1.0      # n-well to the guard ring
WELL_OVERHEAD = 1.04     # device outline to n-well edge inside a tap ring
RING_DROP     = 1.54     # top diffusion to the bottom of its ring metal
RES_CLEAR     = 0.6      # resistor implant to the guard ring
RES_W, RES_L  = 0.35, 40
RES_SEGMENTS  = 4
RES_GAP       = 0.6

# The lower logic row is placed so that the NMOS of LOGIC_PAIR sits under
# its PMOS. The pairs after it line up the same way, so that each pair's gate
# and drain lines share a net: check met2 after changing the order or a
# length in the logic rows. The EN pad sits in PAD_GAP left of the lower
# logic row.
LOGIC_GAP     = 1.7      # VBP mirror to the upper logic row
LOGIC_PAIR    = ("xiens_n", "xiens_p")
PAD_GAP       = 3.3
DEVICE_GAP    = 0.4      # diffusion to diffusion in a row


def box(x1, y1, x2, y2):
    return db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))


def centre(shape):
    return snap((shape.left + shape.right) / 2), snap((shape.bottom + shape.top) / 2)


def via(cell, x, y):
    dv.via_stack(cell, box(x - 0.16, y - 0.16, x + 0.16, y + 0.16), "met1", "met2")


def line(cell, x, y1, y2):
    low, high = sorted((y1, y2))
    dv.draw(cell, "met2", snap(x - 0.1), snap(low - 0.1), snap(x + 0.1), snap(high + 0.1))


# ---------------------------------------------------------------- placement
def row(cell, x, y, specs, kind, gate):
    """Abutting single-finger devices with their diffusion bottoms at y."""
    placed = []
    for name, w, l, drain, gate_net, source in specs:
        device = dv.mos(cell, snap(x), y, kind, w, l, gate=gate)
        placed.append((name, device, drain, gate_net, source))
        x = device.diff.right + DEVICE_GAP
    return placed


def length(specs):
    """Distance along a row from the first of specs to the device after them."""
    return snap(sum(l + 2 * dv.SD_LENGTH / 1000 + DEVICE_GAP for _, _, l, *_ in specs))


def find(placed, name):
    return next(device for label, device, *_ in placed if label == name)


def outline(placed):
    area = db.DBox()
    for _, device, *_ in placed:
        area += device.bbox
    return area


def right_of(area, gap):
    """Diffusion x of a device whose outline starts gap past area."""
    return snap(area.right + gap + 0.2)


# ---------------------------------------------------------------- wiring
def hook(cell, placed, body, rail_y, drops):
    """Strap body terminals to the ring side at rail_y, list the others as drops."""
    # A source on the net of the drain to its left is strapped to that drain
    # in met1 and not dropped, because a short device cannot drop all three
    # terminals: its gate line would pass within the met2 space of the source
    # via. The drain drops only if the node has a track.
    strapped = []
    for (_, left, drain, *_), (_, right, _, _, source) in zip(placed, placed[1:]):
        if source == drain != body:
            first, second = left.strips[-1], right.strips[0]
            dv.draw(cell, "met1", first.right, max(first.bottom, second.bottom), second.left,
                    min(first.top, second.top))
            strapped += [second] if source in TRACKS + LOGIC_TRACKS else [first, second]

    for _, device, drain, gate, source in placed:
        up = rail_y > device.diff.top
        bar = device.gates[0]

        # dummy gate onto both strips
        if gate == body:
            if up:
                dv.draw(cell, "met1", device.diff.left, bar.bottom, device.diff.right,
                        snap(device.diff.bottom + 0.3))
            else:
                dv.draw(cell, "met1", device.diff.left, snap(device.diff.top - 0.3),
                        device.diff.right, bar.top)
        else:
            # Short gates land 50 nm toward the source, so that the gate line
            # clears the drain via by the met2 space.
            x, y = centre(bar)
            if device.l < 1:
                x = snap(x - 0.05)
            drops.append((gate, x, y))

        for strip, net in zip(device.strips, (source, drain)):
            if strip in strapped:
                continue
            if net != body:
                drops.append((net, *centre(strip)))
            elif up:
                dv.draw(cell, "met1", strip.left, snap(strip.top - 0.1), strip.right, snap(rail_y + 0.1))
            else:
                dv.draw(cell, "met1", strip.left, snap(rail_y - 0.1), strip.right, snap(strip.bottom + 0.1))


def pad(cell, x, y, size, net):
    area = box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    dv.via_stack(cell, area, "met2", "met3")
    dv.label(cell, "met3", area, net)
    return area


# ---------------------------------------------------------------- block
def draw(layout):
    cell = layout.create_cell("sibrail_bias")

    # substrate rows along the bottom, up to the EN pad
    ibias = row(cell, 0, 0, IBIAS_ROW, "nfet", "top")
    x = right_of(outline(ibias), GROUP_GAP)
    capacitor = row(cell, x, 0, CAP_ROW[:1], "nfet", "top")

    # logic tracks over the lower logic row, channel over the other lower
    # rows and the logic tracks
    sample = capacitor[0][1]
    rise = sample.gates[0].top - sample.diff.top + CHANNEL_GAP + 0.16
    logic_low = max(spec[1] for spec in LOGIC_N_ROW) + rise
    track_y = {net: snap(logic_low + (len(LOGIC_TRACKS) - 1 - i) * PITCH)
               for i, net in enumerate(LOGIC_TRACKS)}
    widest = max(spec[1] for spec in IBIAS_ROW + CAP_ROW)
    low = max(widest + rise, logic_low + len(LOGIC_TRACKS) * PITCH)
    track_y.update({net: snap(low + (len(TRACKS) - 1 - i) * PITCH) for i, net in enumerate(TRACKS)})
    y = snap(track_y[TRACKS[0]] + 0.16 + CHANNEL_GAP + RING_DROP)

    # rows along the top
    vbn = row(cell, TOP_START, y, VBN_ROW, "nfet", "bottom")
    x = right_of(outline(vbn), WELL_TO_NDIFF + WELL_OVERHEAD)
    cascode = row(cell, x, y, CASCODE_ROW, "pfet", "bottom")
    x = right_of(outline(cascode), 2 * WELL_OVERHEAD + WELL_GAP)
    ncf = row(cell, x, y, NCF_ROW, "pfet", "bottom")
    x = right_of(outline(ncf), 2 * WELL_OVERHEAD + WELL_GAP)
    mirror = row(cell, x, y, VBP_ROW, "pfet", "bottom")
    x = right_of(outline(mirror), LOGIC_GAP)
    logic_p = row(cell, x, y, LOGIC_P_ROW, "pfet", "bottom")

    # Place the lower logic row from the upper one, not from the rows to its
    # left, so that a length change in the IBIAS row leaves the pairs intact.
    # The other three capacitor units follow it.
    lower, upper = LOGIC_PAIR
    lead = [spec[0] for spec in LOGIC_N_ROW].index(lower)
    x = snap(find(logic_p, upper).diff.left - length(LOGIC_N_ROW[:lead]))
    if x < right_of(outline(capacitor), PAD_GAP):
        raise RuntimeError("no room for the EN pad left of the lower logic row")
    logic_n = row(cell, x, 0, LOGIC_N_ROW, "nfet", "top")
    en_x = snap(outline(logic_n).left - PAD_GAP / 2)
    capacitor += row(cell, right_of(outline(logic_n), 0), 0, CAP_ROW[1:], "nfet", "top")
    bottom = ibias + capacitor + logic_n

    # wells
    cascode_well = dv.tap_ring(cell, outline(cascode), "n")
    ncf_well = dv.tap_ring(cell, outline(ncf), "n")
    vdd_well = dv.tap_ring(cell, outline(mirror + logic_p), "n")

    # VBNC resistor, heads level with the ring metal
    x = snap(vdd_well.extent.right + WELL_GAP + 0.4)
    resistor = dv.res_high_po(cell, x, snap(y - RING_DROP + 2.08), RES_W, RES_L, RES_SEGMENTS, RES_GAP)

    # NCG diode right of the resistor, top level with the VBN diode's, so
    # that both hook to the guard ring's top side. The lower row now runs
    # under the resistor, which leaves no room for the diode there.
    ncg_y = snap(y + VBN_ROW[0][1] - NCG_ROW[0][1])
    ncg = row(cell, right_of(resistor["extent"], GROUP_GAP), ncg_y, NCG_ROW, "nfet", "bottom")
    substrate_top = vbn + ncg

    # Refuse rows that run into one another. A device drawn over another
    # merges their strips and can tie a signal to the guard ring.
    placed = bottom + substrate_top + cascode + ncf + mirror + logic_p
    for i, (name, device, *_) in enumerate(placed):
        for other, neighbour, *_ in placed[i + 1:]:
            if device.bbox.overlaps(neighbour.bbox):
                raise RuntimeError(f"{name} overlaps {other}")

    # guard ring
    inner = db.DBox()
    for _, device, *_ in bottom + substrate_top:
        inner += device.bbox.enlarged(0.3, 0.3)
    for well in (cascode_well, ncf_well, vdd_well):
        inner += well.extent.enlarged(WELL_TO_GUARD, WELL_TO_GUARD)
    inner += resistor["extent"].enlarged(RES_CLEAR, RES_CLEAR)
    guard = dv.tap_ring(cell, box(inner.left, inner.bottom, inner.right, inner.top), "p", gap=0)
    edge = guard.extent

    # sources to rings, other terminals to the channel
    drops = []
    hook(cell, bottom, "VSS", guard.sides["bottom"].top, drops)
    hook(cell, substrate_top, "VSS", guard.sides["top"].bottom, drops)
    hook(cell, cascode, "NF", cascode_well.sides["top"].bottom, drops)
    hook(cell, ncf, "NCF", ncf_well.sides["top"].bottom, drops)
    hook(cell, mirror + logic_p, "VDD", vdd_well.sides["top"].bottom, drops)
    for net, well in (("NF", cascode_well), ("NCF", ncf_well)):
        drops.append((net, centre(well.sides["left"])[0], centre(well.sides["bottom"])[1]))
    drops.append(("VBNC", *centre(resistor["ends"][0])))
    drops.append(("NCG", *centre(resistor["ends"][1])))

    landings = {}
    for net, x, y in drops:
        via(cell, x, y)
        line(cell, x, y, track_y[net])
        via(cell, x, track_y[net])
        landings.setdefault(net, []).append(x)

    # signal pads
    top_y = snap(edge.top - 1.5)
    bottom_y = snap(edge.bottom + 1.5)
    risers = [
        ("VBN",   find(vbn, "xnd"),         top_y),
        ("VBNC",  find(ncf, "xncc"),        top_y),
        ("VBP",   find(mirror, "xpd2"),     top_y),
        ("VBPC",  find(logic_p, "xpcd"),    top_y),
        ("ENI",   find(logic_p, "xeni_p"),  top_y),
        ("IBIAS", find(ibias, "xnin"),      bottom_y),
    ]
    for net, device, y in risers:
        x, start = centre(device.drains[0])
        line(cell, x, start, y)
        pad(cell, x, y, 2.0, net)
    via(cell, en_x, track_y["EN"])
    line(cell, en_x, track_y["EN"], bottom_y)
    landings["EN"].append(en_x)
    pad(cell, en_x, bottom_y, 2.0, "EN")

    # tracks, close landings of one net joined on met2 as well
    span = outline(logic_n)
    for net, xs in landings.items():
        y = track_y[net]
        xs = sorted(xs)
        if net in LOGIC_TRACKS and (xs[0] < en_x or xs[-1] + 0.16 > span.right):
            raise RuntimeError(f"the {net} track leaves the lower logic row")
        dv.draw(cell, "met1", snap(xs[0] - 0.16), snap(y - 0.16), snap(xs[-1] + 0.16), snap(y + 0.16))
        for left, right in zip(xs, xs[1:]):
            if right - left < 0.8:
                dv.draw(cell, "met2", left, snap(y - 0.16), right, snap(y + 0.16))

    # supply pads
    side = guard.sides["bottom"]
    x = snap(find(ibias, "dummy").diff.left + 2.0)
    area = pad(cell, x, snap(edge.bottom + 2.0), 3.0, "VSS")
    dv.via_stack(cell, box(area.left, side.bottom, area.right, side.top), "met1", "met2")
    side = vdd_well.sides["top"]
    x = snap((find(mirror, "xcmp_p").diff.left + find(mirror, "xpm3").diff.right) / 2)
    area = pad(cell, x, snap(edge.top - 2.0), 3.0, "VDD")
    dv.draw(cell, "met2", area.left, side.bottom, area.right, area.top)
    dv.via_stack(cell, box(area.left, side.bottom, area.right, side.top), "met1", "met2")

    # origin at the lower left corner
    corner = cell.bbox()
    cell.transform(db.Trans(-corner.left, -corner.bottom))
    return cell
