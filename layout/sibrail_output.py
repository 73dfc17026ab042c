# ============================================================================
# sibrail_output.py  class-A output stage and Miller compensation block
# ============================================================================
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dv
from devices import column, grow, pad, snap, span, strip_via, track, via, wire


# ---------------------------------------------------------------- placement (um)
UNIT_W = 20                          # width of every split unit
DRIVER_L, SINK_L, SWITCH_L = 0.9, 2, 0.5
DRIVERS, SINKS, SWITCHES = 5, 5, 3
CLAMP_W, CLAMP_L = 4, 0.5
RZ_W, RZ_L = 1.41, 36
CC_SIDE = 22.2
CC_PITCH = CC_SIDE + 0.84            # two units on one bottom plate

PLATE_ROOM = 0.6                     # extra ring gap on the gate side
PLATE_CLEAR = 1.2                    # bottom plate to any other met3 (capm.2b)

# track heights in the device row
Y_OUT1 = 1.0
Y_LOW = 4.0
Y_MID = 11.0
Y_OUT = 18.0


# ---------------------------------------------------------------- drawing helpers
def gate_drop(cell, devices, floor):
    """Gate bars joined by a met1 plate down to floor, with a via at its centre; returns x."""
    bars = [device.gates[0] for device in devices]
    plate = wire(cell, "met1", bars[0].left, floor, bars[-1].right, bars[0].top)
    x = snap((plate.left + plate.right) / 2)
    via(cell, x - 0.2, plate.bottom, x + 0.2, plate.top)
    return x, plate


# ---------------------------------------------------------------- block
def draw(layout):
    cell = layout.create_cell("sibrail_output")

    # Rz, one straight body, its lower end level with the OUT1 track
    rz_y = snap(Y_OUT1 + 1.04)
    rz = dv.res_high_po(cell, 0, rz_y, RZ_W, RZ_L)
    rz_ring = dv.tap_ring(cell, rz["extent"], "p", gap=0.6)
    rz_right = rz_ring.outer.right

    # driver and clamp in one VDD n-well, clamp at the right end
    x = rz_right + 1.0 + 1.04 + 0.2
    pitch = DRIVER_L + 0.98
    drivers = [dv.mos(cell, snap(x + i * pitch), 0, "pfet", UNIT_W, DRIVER_L, gate="bottom")
               for i in range(DRIVERS)]
    clamp = dv.mos(cell, snap(x + DRIVERS * pitch), 0, "pfet", CLAMP_W, CLAMP_L, gate="bottom")
    well = dv.tap_ring(cell, grow(span(drivers + [clamp]), bottom=PLATE_ROOM), "n")

    # switch then sink in one substrate ring
    x = well.extent.right + 1.0 + 0.71 + 0.2
    switches = [dv.mos(cell, snap(x + i * (SWITCH_L + 0.98)), 0, "nfet", UNIT_W, SWITCH_L, gate="bottom")
                for i in range(SWITCHES)]
    x = switches[-1].bbox.right + 0.2
    sinks = [dv.mos(cell, snap(x + i * (SINK_L + 0.98)), 0, "nfet", UNIT_W, SINK_L, gate="bottom")
             for i in range(SINKS)]
    ring = dv.tap_ring(cell, grow(span(switches + sinks), bottom=PLATE_ROOM), "p")

    # Cc above the device row, two units on one bottom plate
    plate_left = rz_right + 0.3 + 1.0 + PLATE_CLEAR
    cc_x = snap(plate_left + 0.2)
    cc_y = snap(max(well.extent.top, ring.extent.top) + 1.2)
    caps = [dv.mim(cell, snap(cc_x + i * CC_PITCH), cc_y, CC_SIDE, CC_SIDE) for i in range(2)]
    bottom_plate = wire(cell, "met3", caps[0]["bottom"].left, caps[0]["bottom"].bottom,
                        caps[1]["bottom"].right, caps[1]["bottom"].top)
    top_plate = wire(cell, "met4", caps[0]["top"].left, caps[0]["top"].bottom, caps[1]["top"].right, caps[1]["top"].top)

    # ---------------------------------------------------------------- driver wiring
    sides = well.sides
    track(cell, sides["left"].left, sides["right"].right, Y_MID, 1.2)
    via(cell, sides["left"].left, Y_MID - 0.6, sides["left"].right, Y_MID + 0.6)
    via(cell, sides["right"].left, Y_MID - 0.6, sides["right"].right, Y_MID + 0.6)
    for unit in drivers:
        strip_via(cell, unit.strips[0], Y_MID, 1.2)
        strip_via(cell, unit.strips[1], Y_OUT)
    x, driver_gate = gate_drop(cell, drivers, sides["bottom"].top + 0.2)
    column(cell, x, driver_gate.bottom, Y_OUT1 + 0.4, 0.4, "met2")

    # clamp drain on the left strip, source bridged to the ring
    strip_via(cell, clamp.strips[0], Y_OUT1)
    strip = clamp.strips[1]
    wire(cell, "met1", strip.left, 2.0, sides["right"].right, 3.0)
    clamp_x, clamp_gate = gate_drop(cell, [clamp], sides["bottom"].top + 0.2)

    # ---------------------------------------------------------------- sink and switch wiring
    sides = ring.sides
    track(cell, sides["left"].left, switches[-1].strips[0].right, Y_LOW, 1.2)
    via(cell, sides["left"].left, Y_LOW - 0.6, sides["left"].right, Y_LOW + 0.6)
    track(cell, switches[0].strips[1].left, sinks[-1].strips[0].right, Y_MID, 0.8)
    for unit in switches:
        strip_via(cell, unit.strips[0], Y_LOW, 1.2)
        strip_via(cell, unit.strips[1], Y_MID)
    for unit in sinks:
        strip_via(cell, unit.strips[0], Y_MID)
        strip_via(cell, unit.strips[1], Y_OUT)
    switch_x, switch_gate = gate_drop(cell, switches, sides["bottom"].top + 0.2)
    sink_x, sink_gate = gate_drop(cell, sinks, sides["bottom"].top + 0.2)

    # ---------------------------------------------------------------- Rz and Cc wiring
    ends = rz["ends"]
    via(cell, ends[0].left, Y_OUT1 - 0.4, ends[0].right, Y_OUT1 + 0.4)
    track(cell, ends[0].left, clamp.strips[0].right, Y_OUT1, 0.8)
    y_cz = snap((ends[1].bottom + ends[1].top) / 2)
    via(cell, ends[1].left, y_cz - 0.4, ends[1].right, y_cz + 0.4)
    island = via(cell, rz_right + 0.3, y_cz - 0.5, rz_right + 1.3, y_cz + 0.5, "met2", "met4")
    track(cell, ends[1].left, island["met2"].right, y_cz, 0.8)
    wire(cell, "met4", island["met4"].left, island["met4"].bottom, top_plate.left + 1.0, island["met4"].top)

    # OUT from both rows up to the bottom plate, between the two capm
    x_gap = snap(caps[0]["capm"].right + 0.42)
    column(cell, x_gap, Y_OUT - 0.4, cc_y + 12.0, 0.8, "met2")
    via(cell, x_gap - 0.2, cc_y + 4.0, x_gap + 0.2, cc_y + 12.0, "met2", "met3")

    # ---------------------------------------------------------------- guard ring and ports
    # pads clear of the bottom plate, the ring 0.76 inside the cell edge
    inner = db.DBox(snap(rz_ring.outer.left - 1.0), -5.25,
                    snap(bottom_plate.right + PLATE_CLEAR + 2.5 - 0.76),
                    snap(bottom_plate.top + PLATE_CLEAR + 3.5 - 0.76))
    guard = dv.tap_ring(cell, inner, "p", gap=0)
    edge = guard.extent
    wire(cell, "hvi", edge.left, edge.bottom, edge.right, edge.top)
    wire(cell, "met1", guard.sides["left"].left, 10.0, rz_ring.sides["left"].right, 11.0)

    # left and right edges
    box = pad(cell, edge.left + 0.5, Y_OUT1 - 1.0, 2.0, "OUT1")
    track(cell, box.left, ends[0].right, Y_OUT1, 0.8)
    box = pad(cell, edge.right - 2.5, Y_OUT - 1.0, 2.0, "OUT")
    track(cell, drivers[0].strips[1].left, box.right, Y_OUT, 0.8)

    # bottom edge
    y_pad = edge.bottom + 0.5
    box = pad(cell, switch_x - 1.0, y_pad, 2.0, "ENI")
    track(cell, clamp_x - 0.4, box.right, box.bottom + 1.0, 0.8)
    column(cell, clamp_x, box.bottom + 0.6, clamp_gate.top, 0.8, "met2")
    column(cell, switch_x, box.bottom + 0.6, switch_gate.top, 0.8, "met2")
    box = pad(cell, sink_x - 1.0, y_pad, 2.0, "VBN")
    column(cell, sink_x, box.bottom, sink_gate.top, 0.8, "met2")
    x = max(sink_x + 4.5, sides["right"].right - 1.5)
    box = pad(cell, x - 1.5, y_pad, 3.0, "VSS")
    via(cell, box.left, box.bottom, box.right, box.top, "met1", "met2")
    wire(cell, "met1", box.left, box.top, box.right, sides["bottom"].top)

    # top edge
    x = (well.sides["left"].right + well.sides["right"].left) / 2
    box = pad(cell, x - 1.5, edge.top - 3.5, 3.0, "VDD")
    column(cell, x, well.sides["top"].bottom, box.bottom, 1.0, "met2")
    via(cell, x - 0.5, well.sides["top"].bottom, x + 0.5, well.sides["top"].top)

    cell.transform(db.DTrans(-edge.left, -edge.bottom))
    return cell
