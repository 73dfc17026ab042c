# ============================================================================
# sibrail_input.py  complementary input stage block layout
# ============================================================================
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dv
from devices import snap


# ---------------------------------------------------------------- device sizes
# W and L (um) of each group's units, as in spice/sibrail_input.spice. A row's
# height follows its widest group.
SIZES = {
    "pair_p":       (18, 5.5),   # xmp1a..xmp2b
    "pair_n":       (8,  6),     # xmn1a..xmn2b
    "sense_p":      (12, 5.5),   # xsp1, xsp2
    "sense_n":      (8,  6),     # xsn1, xsn2
    "tail_p":       (40, 1),     # xpt1..xpt4, xprd
    "sense_tail_p": (40, 3),     # xpsta..xpstc, xpsd1a..xpsd4c
    "tail_n":       (14, 1),     # xnt1..xnt4, xnrd
    "sense_tail_n": (21, 3),     # xnsta, xnstb, xnsd1a..xnsd4b
    "boost_p":      (30, 6),     # xpkd, xpk1..xpk3
    "boost_n":      (12, 6),     # xnkd, xnk1..xnk3
    "feed_p":       (42.3, 9),   # xpri, xpgi
    "feed_n":       (12, 6),     # xnri, xngi
}


def width(*groups):
    return max(SIZES[group][0] for group in groups)


# ---------------------------------------------------------------- spacing (um)
TRACK = 0.4          # met2 track and met1 wire width
PITCH = 0.8          # track and wire pitch
NWELL_GAP = 2.5      # n-wells on different nets
DNW_NWELL_GAP = 4.2  # n-well to the n-well ring of an isolated p-well
DNW_GAP = 5.5        # n-well rings of two isolated p-wells
GUARD_GAP = 1.0      # guard ring to the wells and wires inside it
COLUMN = 1.01        # tap column between two units of a row
TAP = 0.41           # tap strip width
ABOVE = 0.83         # device outline above its diffusion, gate bar side
BELOW = 0.33         # device outline below its diffusion, end-cap side
TWO_GATES = 1.465    # diffusion edge to the far edge of the second gate track
RING = 1.04          # box to well edge of an n-tap ring
ISOLATION = 2.61     # box to well edge of an isolated p-well


def start(centre, l, count):
    """Diffusion x of the first of count abutting units centred on centre."""
    return snap(centre - count * (l + 0.98) / 2 + 0.2)


def pad(cell, net, cx, cy, size=2.0):
    box = db.DBox(snap(cx - size / 2), snap(cy - size / 2), snap(cx + size / 2), snap(cy + size / 2))
    dv.via_stack(cell, box, "met2", "met3")
    dv.label(cell, "met3", box, net)
    return box


# ---------------------------------------------------------------- routing
class Routes:
    """met2 tracks by net and height, met1 channel wires by name, drawn last."""

    def __init__(self, cell):
        self.cell = cell
        self.tracks = {}
        self.wires = {}

    def extend(self, net, y, x1, x2):
        span = self.tracks.setdefault((net, snap(y)), [x1, x2])
        span[0], span[1] = min(span[0], x1), max(span[1], x2)

    def via(self, net, x1, x2, y):
        stack = dv.via_stack(self.cell, db.DBox(x1, y, x2, y + TRACK), "met1", "met2")
        self.extend(net, y, stack["met2"].left, stack["met2"].right)

    def side(self, net, side, y):
        self.via(net, side.left, side.right, y)

    def ring(self, net, ring, y):
        for name in ("left", "right"):
            self.side(net, ring.sides[name], y)

    def channel(self, name, x):
        self.wires[name] = [snap(x), None, None]

    def reach(self, net, y, wire=None):
        """Join the net's track at y to a channel wire (by default the net's own)."""
        entry = self.wires[wire or net]
        x, low, high = entry
        entry[1] = y if low is None else min(low, y)
        entry[2] = y + TRACK if high is None else max(high, y + TRACK)
        self.via(net, x, x + TRACK, y)

    def finish(self):
        for (net, y), (x1, x2) in self.tracks.items():
            dv.draw(self.cell, "met2", snap(x1), y, snap(x2), snap(y + TRACK))
        for x, low, high in self.wires.values():
            if low is not None:
                dv.draw(self.cell, "met1", x, snap(low), snap(x + TRACK), snap(high))


# ---------------------------------------------------------------- device rows
def row(cell, x, y, kind, w, l, pattern, roles, gate="top"):
    """Abutting single-finger units, one for each letter of pattern; a bar is a tap column.

    Returns the units, the left edges of the tap columns and the x where a next row would abut.
    """
    units, columns = [], []
    for letter in pattern:
        if letter == "|":
            columns.append(snap(x + 0.1))
            x = snap(x + COLUMN)
            continue
        units.append((dv.mos(cell, x, y, kind, w, l, gate=gate), roles[letter], gate))
        x = snap(x + l + 0.98)
    return units, columns, x


def tap_strip(cell, box, kind):
    """Straight tap contacted up to met1; returns the met1 box."""
    area = db.Box(dv.nm(box.left), dv.nm(box.bottom), dv.nm(box.right), dv.nm(box.top))
    for layer in ("tap", "li1", "met1"):
        dv.rect(cell, layer, area)
    across, along = (120, 50) if area.width() < area.height() else (50, 120)
    dv.cuts(cell, "licon", db.Box(area.left + across, area.bottom + along,
                                  area.right - across, area.top - along), 170, 170)
    across, along = (60, 130) if area.width() < area.height() else (130, 60)
    dv.cuts(cell, "mcon", db.Box(area.left + across, area.bottom + along,
                                 area.right - across, area.top - along), 170, 190)
    dv.rect(cell, "nsdm" if kind == "n" else "psdm", area.enlarged(125, 125))
    return box


def tie(cell, device, gate):
    """Short a dummy's gate bar to both of its strips."""
    bar, diff = device.gates[0], device.diff
    dv.draw(cell, "met1", diff.left, bar.bottom, diff.right, bar.top)
    for strip in device.strips:
        if gate == "top":
            dv.draw(cell, "met1", strip.left, snap(strip.top - 0.5), strip.right, bar.bottom)
        else:
            dv.draw(cell, "met1", strip.left, bar.top, strip.right, snap(strip.bottom + 0.5))


def gate_level(device, gate, level):
    bar = device.gates[0]
    base = bar.bottom - 0.055
    return snap(base + level * PITCH if gate == "top" else base - level * PITCH)


def hookup(routes, units, levels, gates):
    """Strips to their nets' tracks, gate bars to gate tracks, dummies to the body."""
    cell = routes.cell
    for device, role, gate in units:
        if isinstance(role, str):
            tie(cell, device, gate)
            strip = device.strips[0]
            routes.via(role, strip.left, strip.right, levels[role])
            continue
        net_gate, drain, source = role
        for strip, net in zip(device.strips, (source, drain)):
            routes.via(net, strip.left, strip.right, levels[net])
        bar = device.gates[0]
        y = gate_level(device, gate, gates[net_gate])
        if gates[net_gate]:
            if gate == "top":
                dv.draw(cell, "met1", bar.left, bar.bottom, bar.right, snap(y + TRACK))
            else:
                dv.draw(cell, "met1", bar.left, y, bar.right, bar.top)
        routes.via(net_gate, bar.left, bar.right, y)


def outline(units, low=None, high=None):
    box = db.DBox()
    for device, _, _ in units:
        box += device.bbox
    if low is not None:
        box += db.DPoint(box.left, snap(low - 0.2))
    if high is not None:
        box += db.DPoint(box.left, snap(high + 0.2))
    return box


def gate_span(units, gates):
    """Lowest and highest edge of the gate tracks of a row."""
    device, _, gate = units[0]
    top = max(gates.values())
    if gate == "top":
        return None, gate_level(device, gate, top) + TRACK
    return gate_level(device, gate, top), None


def exits(routes, units, levels, gates, nets):
    """Run the listed nets' tracks of a row out to their channel wires."""
    device, _, gate = units[0]
    for net in nets:
        if net in levels:
            routes.reach(net, levels[net])
        if net in gates:
            routes.reach(net, gate_level(device, gate, gates[net]))


# ---------------------------------------------------------------- input pairs
def quad(cell, routes, x, ceiling, kind, w, l, roles, drains, body):
    """Cross-quad of two units a side, AB over BA, dummies at the row ends."""
    gates = {"INP": 0, "INN": 1}
    upper_y = snap(ceiling - 0.2 - TWO_GATES - w)
    lower_y = snap(upper_y - w - 2 * BELOW)
    upper = row(cell, x, upper_y, kind, w, l, "DABD", roles)[0]
    lower = row(cell, x, lower_y, kind, w, l, "DBAD", roles, gate="bottom")[0]
    for units, y in ((upper, upper_y), (lower, lower_y)):
        levels = {body: snap(y + 1), drains[0]: snap(y + w / 2 - 1), drains[1]: snap(y + w / 2 + 1)}
        hookup(routes, units, levels, gates)
        exits(routes, units, levels, gates, ["INP", "INN"] + drains)
    box = outline(upper, high=gate_span(upper, gates)[1]) + outline(lower, low=gate_span(lower, gates)[0])
    return box, [snap(upper_y + 1), snap(lower_y + 1)]


def quad_height(w):
    return 2 * w + 2 * BELOW + 2 * (0.2 + TWO_GATES)


def pair(cell, routes, x, ceiling, kind, w, l, roles, drain, body):
    """Sense pair side by side with a dummy at each end."""
    gates = {"INP": 0, "INN": 1}
    y = snap(ceiling - 0.2 - TWO_GATES - w)
    units = row(cell, x, y, kind, w, l, "DABD", roles)[0]
    levels = {body: snap(y + w / 2 - 1.3), drain: snap(y + w / 2 + 0.5)}
    hookup(routes, units, levels, gates)
    exits(routes, units, levels, gates, ["INP", "INN", drain])
    return outline(units, high=gate_span(units, gates)[1]), levels[body]


# ---------------------------------------------------------------- block
def draw(layout):
    cell = layout.create_cell("sibrail_input")
    routes = Routes(cell)

    # channel wires
    routes.channel("INP", 0)
    routes.channel("INN", PITCH)
    routes.channel("VDD", 2 * PITCH)
    left = 2 * PITCH + TRACK + 1.0
    longest = max(SIZES[pair][1] for pair in ("pair_p", "pair_n", "sense_p", "sense_n"))
    column_width = 4 * (longest + 0.98) + 2 * ISOLATION
    centre = snap(left + column_width / 2)
    channel_x = snap(left + column_width + 1.0)
    order = ["BOT1", "BOT2", "TOP1", "TOP2", "SP", "KN", "KP", "SN",
             "RP", "GP", "RN", "GN", "VBP", "VBN"]
    for i, net in enumerate(order):
        routes.channel(net, channel_x + i * PITCH)
    right = snap(channel_x + (len(order) - 1) * PITCH + TRACK + 1.0)
    x = snap(right + RING + 0.2)

    # NMOS tails, lower row
    y4 = 0
    nt, _, end = row(cell, x, y4, "nfet", *SIZES["tail_n"], "DAARAAD",
                     {"A": ("RN", "TN", "VSS"), "R": ("RN", "RN", "VSS"), "D": "VSS"})
    ns, _, _ = row(cell, end, y4, "nfet", *SIZES["sense_tail_n"], "DBBABBBBABBD",
                   {"A": ("GN", "SN", "VSS"), "B": ("GN", "GN", "VSS"), "D": "VSS"})
    levels4 = {name: snap(y4 + 1 + 2 * i) for i, name in enumerate(["VSS", "TN", "RN", "SN", "GN"])}
    hookup(routes, nt, levels4, {"RN": 0})
    hookup(routes, ns, levels4, {"GN": 0})
    exits(routes, nt, levels4, {"RN": 0}, ["RN"])
    exits(routes, ns, levels4, {"GN": 0}, ["SN", "GN"])

    # boost mirror and feeds, upper NMOS row
    strip_y = snap(y4 + width("tail_n", "sense_tail_n") + ABOVE + 0.3)
    y3 = snap(strip_y + TAP + 0.3 + BELOW)
    nk, _, end = row(cell, x, y3, "nfet", *SIZES["boost_n"], "DARAAD",
                     {"R": ("KN", "KN", "VSS"), "A": ("KN", "RN", "VSS"), "D": "VSS"})
    nf, _, _ = row(cell, end, y3, "nfet", *SIZES["feed_n"], "DABD",
                   {"A": ("VBN", "RP", "VSS"), "B": ("VBN", "GP", "VSS"), "D": "VSS"})
    levels3 = {name: snap(y3 + 1 + 1.6 * i) for i, name in enumerate(["VSS", "KN", "RN", "RP", "GP"])}
    gates3 = {"KN": 0, "VBN": 1}
    hookup(routes, nk, levels3, gates3)
    hookup(routes, nf, levels3, gates3)
    exits(routes, nk, levels3, gates3, ["KN"])
    exits(routes, nf, levels3, gates3, ["RN", "RP", "GP", "VBN"])
    nbox = outline(nt + ns)
    for units in (nk, nf):
        nbox += outline(units, high=gate_span(units, gates3)[1])
    nring = dv.tap_ring(cell, nbox, "p")

    # the lower row is too tall for the ring alone to tap it
    tap_strip(cell, db.DBox(nring.inner.left, strip_y, nring.inner.right, snap(strip_y + TAP)), "p")
    for y in (levels4["VSS"], levels3["VSS"]):
        routes.ring("VSS", nring, y)

    # fold-node lines between the NMOS and PMOS rings
    middle = [snap(nring.outer.top - 0.61 + i * PITCH) for i in range(4)]

    # PMOS boost mirror and feeds, lower PMOS row
    y2 = snap(nring.outer.top + 2.0 + RING + BELOW + 0.1)
    height2 = width("boost_p", "feed_p")
    pk, columns2, end = row(cell, x, y2, "pfet", *SIZES["boost_p"], "DAR|AAD|",
                            {"R": ("KP", "KP", "VDD"), "A": ("KP", "RP", "VDD"), "D": "VDD"})
    pf, more, _ = row(cell, end, y2, "pfet", *SIZES["feed_p"], "DA|BD",
                      {"A": ("VBP", "RN", "VDD"), "B": ("VBP", "GN", "VDD"), "D": "VDD"})
    columns2 += more
    levels2 = {name: snap(y2 + 1 + 3 * i) for i, name in enumerate(["VDD", "KP", "RP", "RN", "GN"])}
    gates2 = {"KP": 0, "VBP": 1}
    hookup(routes, pk, levels2, gates2)
    hookup(routes, pf, levels2, gates2)
    exits(routes, pk, levels2, gates2, ["KP", "RP"])
    exits(routes, pf, levels2, gates2, ["RN", "GN", "VBP"])

    # PMOS tails, upper PMOS row
    y1 = snap(y2 + height2 + TWO_GATES + 0.3 + BELOW)
    pt, columns1, end = row(cell, x, y1, "pfet", *SIZES["tail_p"], "DAARAAD|",
                            {"A": ("RP", "TP", "VDD"), "R": ("RP", "RP", "VDD"), "D": "VDD"})
    ps, more, _ = row(cell, end, y1, "pfet", *SIZES["sense_tail_p"], "DBBABB|BBABB|BBABBD",
                      {"A": ("GP", "SP", "VDD"), "B": ("GP", "GP", "VDD"), "D": "VDD"})
    columns1 += more
    gates1 = {"RP": 0, "GP": 1}
    top_track = max(gate_span(pt, gates1)[1], gate_span(ps, gates1)[1])
    vbox = outline(pk + pf) + outline(pt + ps, high=top_track + 1.0)
    top = snap(vbox.top + RING)

    # input pairs along the left column, the PMOS pair level with the tails
    tp_roles = {"A": ("INP", "BOT2", "TP"), "B": ("INN", "BOT1", "TP"), "D": "TP"}
    tp_box, tp_levels = quad(cell, routes, start(centre, SIZES["pair_p"][1], 4), snap(top - RING),
                             "pfet", *SIZES["pair_p"], tp_roles, ["BOT1", "BOT2"], "TP")
    tp_ring = dv.tap_ring(cell, tp_box, "n")
    for y in tp_levels:
        routes.ring("TP", tp_ring, y)

    sp_roles = {"A": ("INP", "KN", "SP"), "B": ("INN", "KN", "SP"), "D": "SP"}
    sp_box, sp_body = pair(cell, routes, start(centre, SIZES["sense_p"][1], 4),
                           snap(tp_ring.extent.bottom - NWELL_GAP - RING),
                           "pfet", *SIZES["sense_p"], sp_roles, "KN", "SP")
    sp_ring = dv.tap_ring(cell, sp_box, "n")
    routes.ring("SP", sp_ring, sp_body)
    routes.reach("SP", sp_body)

    tn_roles = {"A": ("INP", "TOP2", "TN"), "B": ("INN", "TOP1", "TN"), "D": "TN"}
    tn_box, tn_levels = quad(cell, routes, start(centre, SIZES["pair_n"][1], 4),
                             snap(nring.extent.bottom + ISOLATION + quad_height(SIZES["pair_n"][0])),
                             "nfet", *SIZES["pair_n"], tn_roles, ["TOP1", "TOP2"], "TN")
    tn_body, tn_well = dv.isolation(cell, tn_box)
    for y in tn_levels:
        routes.ring("TN", tn_body, y)

    sn_roles = {"A": ("INP", "KP", "SN"), "B": ("INN", "KP", "SN"), "D": "SN"}
    sn_box, sn_body_y = pair(cell, routes, start(centre, SIZES["sense_n"][1], 4),
                             snap(sp_ring.extent.bottom - DNW_NWELL_GAP - ISOLATION),
                             "nfet", *SIZES["sense_n"], sn_roles, "KP", "SN")
    sn_body, sn_well = dv.isolation(cell, sn_box)
    assert sn_well.extent.bottom - tn_well.extent.top >= DNW_GAP
    routes.ring("SN", sn_body, sn_body_y)
    routes.reach("SN", sn_body_y)
    for well in (sn_well, tn_well):
        y = snap(well.sides["left"].bottom + 1.0)
        routes.side("VDD", well.sides["left"], y)
        routes.reach("VDD", y)

    # PMOS rows, tracks
    tp_mid = snap((tp_ring.inner.bottom + tp_ring.inner.top) / 2 + 2.5)
    levels1 = {"VDD": snap(y1 + 1), "TP": tp_mid, "RP": snap(y1 + 4), "SP": snap(y1 + 7), "GP": snap(y1 + 10)}
    hookup(routes, pt, levels1, gates1)
    hookup(routes, ps, levels1, gates1)
    exits(routes, pt, levels1, gates1, ["RP"])
    exits(routes, ps, levels1, gates1, ["SP", "GP"])
    routes.side("TP", tp_ring.sides["right"], tp_mid)
    vring = dv.tap_ring(cell, vbox, "n")
    for y in (levels1["VDD"], levels2["VDD"]):
        routes.ring("VDD", vring, y)

    # tap columns, since the PMOS rows are too tall for the ring alone
    for column in columns1:
        side = tap_strip(cell, db.DBox(column, snap(y1 - BELOW), snap(column + TAP), vring.inner.top), "n")
        routes.side("VDD", side, levels1["VDD"])
    for column in columns2:
        side = tap_strip(cell, db.DBox(column, vring.inner.bottom, snap(column + TAP), snap(y2 + height2 + ABOVE)), "n")
        routes.side("VDD", side, levels2["VDD"])

    # TN from its tail row straight across to the pair's body ring
    routes.side("TN", tn_body.sides["right"], levels4["TN"])

    # VDD along the top to the left channel
    roof = vring.sides["top"]
    routes.side("VDD", db.DBox(roof.left, roof.bottom, roof.left + TRACK, roof.top), roof.bottom)
    routes.reach("VDD", roof.bottom)

    # guard ring and one thick-oxide area over the block
    inner = db.DBox(-GUARD_GAP, min(nring.extent.bottom, tn_well.extent.bottom) - GUARD_GAP,
                    vring.extent.right + 3.5 + GUARD_GAP, top + GUARD_GAP)
    guard = dv.tap_ring(cell, inner, "p", gap=0)
    edge = guard.extent
    dv.draw(cell, "hvi", edge.left, edge.bottom, edge.right, edge.top)

    # ---------------------------------------------------------------- pads
    # inputs on the left edge
    pad_y = snap((sp_ring.extent.bottom + sn_well.extent.top) / 2)
    for net, cy in (("INP", pad_y + 2.2), ("INN", pad_y - 2.2)):
        box = pad(cell, net, edge.left + 1.5, cy)
        routes.reach(net, snap(cy - TRACK / 2))
        routes.extend(net, snap(cy - TRACK / 2), box.left, box.right)

    # fold nodes on the right edge, through the middle channel
    jogs = snap(vring.extent.right + 0.5)
    centres = {"TOP1": 6.6, "TOP2": 2.6, "BOT1": -2.6, "BOT2": -6.6}
    mid = snap((middle[0] + middle[-1] + TRACK) / 2)
    for i, net in enumerate(["BOT2", "BOT1", "TOP2", "TOP1"]):
        routes.reach(net, middle[i])
        routes.channel("jog" + net, jogs + i * PITCH)
        routes.reach(net, middle[i], "jog" + net)
        cy = snap(mid + centres[net])
        box = pad(cell, net, edge.right - 1.5, cy)
        routes.reach(net, snap(cy - TRACK / 2), "jog" + net)
        routes.extend(net, snap(cy - TRACK / 2), box.left, box.right)

    # bias inputs and VSS on the bottom edge
    bottom = snap(edge.bottom + 1.5)
    x_vbp = routes.wires["VBP"][0]
    for net, cx in (("VBP", x_vbp - 1.0), ("VBN", x_vbp + 3.0)):
        box = pad(cell, net, cx, bottom)
        routes.reach(net, snap(bottom - TRACK / 2))
        routes.extend(net, snap(bottom - TRACK / 2), box.left, box.right)
    cx = snap(nring.outer.left + 10)
    box = pad(cell, "VSS", cx, snap(edge.bottom + 2.0), 3.0)
    for ring in (guard, nring):
        side = ring.sides["bottom"]
        dv.via_stack(cell, db.DBox(box.left, side.bottom, box.right, side.top), "met1", "met2")

    # VDD on the top edge, onto the PMOS ring
    box = pad(cell, "VDD", snap(vring.outer.left + 20), snap(edge.top - 2.0), 3.0)
    side = vring.sides["top"]
    dv.via_stack(cell, db.DBox(box.left, side.bottom, box.right, side.top), "met1", "met2")

    routes.finish()
    cell.transform(db.Trans(-round(edge.left * 1000), -round(edge.bottom * 1000)))
    return cell
