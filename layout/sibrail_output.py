# ============================================================================
# sibrail_output.py  class-A output stage and Miller compensation block
# ============================================================================
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dv
from devices import column, pad, snap, span, strip_via, track, via, wire


# ---------------------------------------------------------------- devices (um)
UNIT_W = 20                          # width of every split unit
SINK_L, DRIVER_L, SWITCH_L = 2, 0.9, 0.5
SINKS, DRIVERS = 5, 5
N_SWITCHES, P_SWITCHES = 3, 5

# Small devices, one row a side, with the same lengths in the same order so
# that each column of strips and gates carries one net. The pass pairs' gates
# differ, so TRACKS puts each lower-row gate net below its upper-row partner.
# The OUT1 strips of the branch switch and the driver diode face each other
# and share one drop, clear of the gate drops beside them.
# name, W, L, left strip, gate, right strip
SMALL_N = [
    ("xzn",   8,    0.5, "RZA",  "ENI",  "OUT1"),
    ("xdn",   4,    0.5, "OUT1", "HOLD", "D"),
    ("xib_n", 2,    0.5, "VSS",  "ENI",  "ENB"),
    ("xhd_n", 0.42, 4,   "VSS",  "ENI",  "HOLD"),
    ("xrn_n", 4,    0.5, "VSS",  "HOLD", "RUN"),
    ("xrb_n", 4,    0.5, "VSS",  "RUN",  "RUNB"),
]
SMALL_P = [
    ("xzp",   8,    0.5, "RZA",  "ENB",  "OUT1"),
    ("xdp",   8,    0.5, "OUT1", "RUN",  "D"),
    ("xib_p", 4,    0.5, "VDD",  "ENI",  "ENB"),
    ("xhd_p", 0.84, 4,   "VDD",  "ENI",  "HOLD"),
    ("xrn_p", 8,    0.5, "VDD",  "HOLD", "RUN"),
    ("xrb_p", 8,    0.5, "VDD",  "RUN",  "RUNB"),
]

# passives
RS_W, RS_L, RS_SEGMENTS = 0.35, 120, 8
RZ_W, RZ_L, RZ_SEGMENTS = 1.41, 31, 2
RES_GAP = 0.6                        # between segments
RES_SPACE = 1.3                      # Rs to Rz poly, rpm 0.9 apart
CC_SIDE = 22.2
CC_PITCH = CC_SIDE + 0.84            # two units on one bottom plate

# ---------------------------------------------------------------- spacing (um)
TRACKS = ["ENI", "HOLD", "ENB", "RUN", "RUNB", "D", "RZA", "OUT1"]   # bottom first
PITCH = 0.7                          # channel track pitch
LINE = 0.14                          # channel line width
CHANNEL_GAP = 0.6                    # ring metal to the nearest track
RING_DROP = 1.54                     # ring metal bottom to the diffusion above
WELL_OVERHEAD = 1.24                 # diffusion to the n-well edge of its ring
RES_OVERHEAD = 1.21                  # resistor poly to the outer edge of its ring
WELL_GAP = 1.0                       # n-well to a p-tap
PLATE_CLEAR = 1.2                    # bottom plate to any other met3 (capm.2b)
RING_SPACE = 1.0                     # p-tap ring to the guard ring (psdm.1)
POWER = 2.0                          # D, OUT and driver VDD wire width

# row track heights above each row's diffusion
N_OUT, N_D = 5.0, 14.0
P_D, P_OUT, P_VDD = 6.0, 14.0, 18.0


# ---------------------------------------------------------------- placement
def row(cell, x, y, specs, kind, gate):
    """Single-finger devices 0.4 apart, diffusion bottoms at y."""
    placed = []
    for name, w, l, left, gate_net, right in specs:
        device = dv.mos(cell, snap(x), y, kind, w, l, gate=gate)
        placed.append((device, left, gate_net, right))
        x = device.diff.right + 0.4
    return placed


def units(cell, x, y, kind, l, count):
    """W=20 units at the l + 0.98 pitch, gates toward the channel."""
    gate = "top" if kind == "nfet" else "bottom"
    return [dv.mos(cell, snap(x + i * (l + 0.98)), y, kind, UNIT_W, l, gate=gate) for i in range(count)]


def centre(shape):
    return snap((shape.left + shape.right) / 2), snap((shape.bottom + shape.top) / 2)


def gate_plate(cell, devices):
    """met1 across a group's gate bars; returns it."""
    bars = [device.gates[0] for device in devices]
    return wire(cell, "met1", bars[0].left, bars[0].bottom, bars[-1].right, bars[0].top)


# ---------------------------------------------------------------- wiring
def hook(cell, placed, body, side, drops):
    """Body strips strapped to a ring side, every other terminal a drop;
    facing strips of neighbours on one net are bridged and share a drop."""
    shared = []
    for index, ((device, _, _, net), (neighbour, facing, _, _)) in enumerate(zip(placed, placed[1:])):
        if net == facing != body:
            first, second = device.strips[1], neighbour.strips[0]
            y = snap((max(first.bottom, second.bottom) + min(first.top, second.top)) / 2)
            wire(cell, "met1", first.left, y - 0.16, second.right, y + 0.16)
            drops.append((net, snap((first.right + second.left) / 2), y))
            shared += [(index, 1), (index + 1, 0)]

    for index, (device, left, gate, right) in enumerate(placed):
        drops.append((gate, *centre(device.gates[0])))
        for position, (strip, net) in enumerate(zip(device.strips, (left, right))):
            if (index, position) in shared:
                continue
            if net != body:
                drops.append((net, *centre(strip)))
            elif side.bottom > strip.top:
                wire(cell, "met1", strip.left, strip.bottom, strip.right, side.top)
            else:
                wire(cell, "met1", strip.left, side.bottom, strip.right, strip.top)


def small_via(cell, x, y):
    via(cell, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


# ---------------------------------------------------------------- block
def draw(layout):
    cell = layout.create_cell("sibrail_output")

    # columns: resistors, then the small devices of both rows one above the other
    res_right = RS_SEGMENTS * (RS_W + RES_GAP) - RES_GAP + RES_SPACE + RZ_SEGMENTS * (RZ_W + RES_GAP) - RES_GAP
    x_small = snap(res_right + RES_OVERHEAD + WELL_GAP + WELL_OVERHEAD)

    # lower row: small NMOS, sink, switch, in one substrate ring
    small_n = row(cell, x_small, 0, SMALL_N, "nfet", "top")
    x = small_n[-1][0].diff.right + 0.4
    sinks = units(cell, x, 0, "nfet", SINK_L, SINKS)
    n_switches = units(cell, sinks[-1].diff.right + 0.4, 0, "nfet", SWITCH_L, N_SWITCHES)
    n_ring = dv.tap_ring(cell, span([device for device, *_ in small_n] + sinks + n_switches), "p")

    # channel
    low = n_ring.sides["top"].top + CHANNEL_GAP + 0.16
    track_y = {net: snap(low + i * PITCH) for i, net in enumerate(TRACKS)}
    ring_bottom = snap(track_y[TRACKS[-1]] + 0.16 + CHANNEL_GAP)

    # upper row: small PMOS, driver, switch, in one VDD n-well
    y_p = snap(ring_bottom + RING_DROP)
    small_p = row(cell, x_small, y_p, SMALL_P, "pfet", "bottom")
    x = small_p[-1][0].diff.right + 0.4
    drivers = units(cell, x, y_p, "pfet", DRIVER_L, DRIVERS)
    p_switches = units(cell, drivers[-1].diff.right + 0.4, y_p, "pfet", SWITCH_L, P_SWITCHES)
    well = dv.tap_ring(cell, span([device for device, *_ in small_p] + drivers + p_switches), "n")

    # Rs then Rz beside the upper row, their heads facing the channel
    res_y = snap(ring_bottom + RES_OVERHEAD + dv.HEAD / 1000)
    rs = dv.res_high_po(cell, 0, res_y, RS_W, RS_L, RS_SEGMENTS, RES_GAP)
    rz_x = snap(RS_SEGMENTS * (RS_W + RES_GAP) - RES_GAP + RES_SPACE)
    rz = dv.res_high_po(cell, rz_x, res_y, RZ_W, RZ_L, RZ_SEGMENTS, RES_GAP)
    res_ring = dv.tap_ring(cell, rs["extent"] + rz["extent"], "p", gap=0.6)

    # ---------------------------------------------------------------- channel drops
    drops = []
    hook(cell, small_n, "VSS", n_ring.sides["bottom"], drops)
    hook(cell, small_p, "VDD", well.sides["top"], drops)
    for devices, net in ((n_switches, "RUN"), (drivers, "OUT1"), (p_switches, "RUNB")):
        drops.append((net, *centre(gate_plate(cell, devices))))

    # RZA joined across the two resistors' first heads
    drops.append(("OUT1", *centre(rs["ends"][0])))
    left, right = rs["ends"][1], rz["ends"][0]
    x, y = centre(right)
    join = wire(cell, "met1", left.left, y - 0.3, right.right, y + 0.3)
    drops.append(("RZA", snap((join.left + join.right) / 2), y))

    landings = {net: [] for net in TRACKS}
    for net, x, y in drops:
        small_via(cell, x, y)
        column(cell, x, y, track_y[net], LINE, "met2")
        small_via(cell, x, track_y[net])
        landings[net].append(x)

    # ---------------------------------------------------------------- sink and driver rows
    sides = n_ring.sides
    for unit in sinks:
        wire(cell, "met1", unit.strips[0].left, sides["bottom"].bottom, unit.strips[0].right, unit.strips[0].top)
        strip_via(cell, unit.strips[1], N_D, POWER)
    for unit in n_switches:
        strip_via(cell, unit.strips[0], N_D, POWER)
        strip_via(cell, unit.strips[1], N_OUT, POWER)

    sides = well.sides
    for unit in drivers:
        wire(cell, "met1", unit.strips[0].left, unit.strips[0].bottom, unit.strips[0].right, sides["top"].top)
        strip_via(cell, unit.strips[0], y_p + P_VDD, POWER)
        strip_via(cell, unit.strips[1], y_p + P_D, POWER)
    for unit in p_switches:
        strip_via(cell, unit.strips[0], y_p + P_D, POWER)
        strip_via(cell, unit.strips[1], y_p + P_OUT, POWER)

    # D riser on met3 at the driver-switch boundary, tapped by the channel
    x_d = snap((drivers[-1].diff.right + p_switches[0].diff.left) / 2)
    track(cell, sinks[0].strips[1].left, n_switches[-1].strips[0].right, N_D, POWER)
    track(cell, drivers[0].strips[1].left, p_switches[-1].strips[0].right, y_p + P_D, POWER)
    column(cell, x_d, N_D - POWER / 2, y_p + P_D + POWER / 2, POWER, "met3")
    for y in (N_D, y_p + P_D):
        via(cell, x_d - POWER / 2, y - POWER / 2, x_d + POWER / 2, y + POWER / 2, "met2", "met3")
    y = track_y["D"]
    via(cell, x_d - 0.5, y - 0.16, x_d + 0.5, y + 0.16, "met1", "met3")
    landings["D"].append(x_d)

    # OUT riser where the two switch groups overlap, up to the bottom plate
    x_out = snap((max(n_switches[0].diff.left, p_switches[0].diff.left)
                  + min(n_switches[-1].diff.right, p_switches[-1].diff.right)) / 2)
    track(cell, n_switches[0].strips[1].left, max(n_switches[-1].strips[1].right, x_out + POWER / 2), N_OUT, POWER)
    track(cell, p_switches[0].strips[1].left, max(p_switches[-1].strips[1].right, x_out + POWER / 2), y_p + P_OUT, POWER)
    for y in (N_OUT, y_p + P_OUT):
        via(cell, x_out - POWER / 2, y - POWER / 2, x_out + POWER / 2, y + POWER / 2, "met2", "met3")

    # ---------------------------------------------------------------- Cc
    # The units sit above the upper row, clear of the VDD column at their left.
    guard_left = snap(res_ring.outer.left - RING_SPACE)
    plate_left = snap(guard_left + 2.0)
    plate_bottom = snap(max(well.extent.top, res_ring.extent.top) + 0.6)
    cc_x, cc_y = snap(plate_left + 0.2), snap(plate_bottom + 0.2)
    caps = [dv.mim(cell, snap(cc_x + i * CC_PITCH), cc_y, CC_SIDE, CC_SIDE) for i in range(2)]
    bottom_plate = wire(cell, "met3", caps[0]["bottom"].left, caps[0]["bottom"].bottom,
                        caps[1]["bottom"].right, caps[1]["bottom"].top)
    top_plate = wire(cell, "met4", caps[0]["top"].left, caps[0]["top"].bottom, caps[1]["top"].right, caps[1]["top"].top)
    column(cell, x_out, N_OUT - POWER / 2, bottom_plate.bottom + POWER, POWER, "met3")

    # CZ from the free end of Rz up to the first unit
    end = rz["ends"][1]
    x, y = centre(end)
    stack = via(cell, x - 0.4, end.bottom, x + 0.4, end.top, "met1", "met4")
    column(cell, x, stack["met4"].bottom, top_plate.bottom + 1.0, 1.0, "met4")

    # ---------------------------------------------------------------- guard ring
    # pads along the bottom and top clear of the rings, the ring 0.76 inside the cell edge
    inner = db.DBox(guard_left, -5.25,
                    snap(max(n_ring.outer.right + RING_SPACE, bottom_plate.right + 0.6, well.extent.right + WELL_GAP)),
                    snap(bottom_plate.top + PLATE_CLEAR + 3.5 - 0.76))
    guard = dv.tap_ring(cell, inner, "p", gap=0)
    edge = guard.extent
    wire(cell, "hvi", edge.left, edge.bottom, edge.right, edge.top)
    y = snap((res_ring.outer.bottom + res_ring.outer.top) / 2)
    wire(cell, "met1", guard.sides["left"].left, y - 0.5, res_ring.sides["left"].right, y + 0.5)

    # ---------------------------------------------------------------- ports
    # left edge
    y = track_y["OUT1"]
    box = pad(cell, edge.left + 0.5, y - 1.0, 2.0, "OUT1")
    x = snap(box.left + 1.0)
    small_via(cell, x, y)
    landings["OUT1"].append(x)
    wire(cell, "met2", x, y - 0.16, centre(rs["ends"][0])[0] + 0.16, y + 0.16)

    # right edge, off the OUT riser
    y = y_p + P_OUT
    box = pad(cell, edge.right - 2.5, y - 1.0, 2.0, "OUT")
    track(cell, x_out - POWER / 2, box.right, y, POWER, "met3")

    # bottom edge
    y_pad = edge.bottom + 0.5
    x = snap(edge.left + 4.0)
    box = pad(cell, x - 1.0, y_pad, 2.0, "ENI")
    column(cell, x, box.bottom, track_y["ENI"] + 0.16, 0.6, "met2")
    small_via(cell, x, track_y["ENI"])
    landings["ENI"].append(x)

    x = snap(n_ring.outer.left + 2.0)
    box = pad(cell, x - 1.5, y_pad, 3.0, "VSS")
    via(cell, box.left, box.bottom, box.right, box.top, "met1", "met2")
    wire(cell, "met1", box.left, box.top, box.right, n_ring.sides["bottom"].top)

    plate = gate_plate(cell, sinks)
    x = snap(sinks[1].gates[0].left + 0.5)
    stack = via(cell, x - 0.5, plate.bottom, x + 0.5, plate.top, "met1", "met3")
    box = pad(cell, x - 1.0, y_pad, 2.0, "VBN")
    column(cell, x, box.bottom, stack["met3"].top, 1.0, "met3")

    # top edge, VDD down the left of Cc and across to the driver sources
    x = snap(edge.left + 2.0)
    box = pad(cell, x - 1.5, edge.top - 3.5, 3.0, "VDD")
    y = y_p + P_VDD
    column(cell, x, y - POWER / 2, box.top, POWER, "met2")
    track(cell, x, drivers[-1].strips[0].right, y, POWER)

    # ---------------------------------------------------------------- channel tracks
    for net, xs in landings.items():
        y = track_y[net]
        wire(cell, "met1", min(xs) - 0.16, y - 0.16, max(xs) + 0.16, y + 0.16)

    cell.transform(db.DTrans(-edge.left, -edge.bottom))
    return cell
