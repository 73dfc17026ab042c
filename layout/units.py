# ============================================================================
# units.py  one unit of each SIBRAIL device, for DRC and LVS
# ============================================================================
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dv

OUT = "build/units/units.gds"


def bridge(cell, ring_side, strip, height=0.5):
    """met1 from a ring side across to a source strip, at the strip's middle."""
    middle = (strip.bottom + strip.top) / 2
    y1 = round((middle - height / 2) / 0.005) * 0.005
    left, right = min(ring_side.left, strip.left), max(ring_side.right, strip.right)
    return dv.draw(cell, "met1", round(left, 3), round(y1, 3), round(right, 3), round(y1 + height, 3))


def port(cell, box, net, layer="met1"):
    dv.label(cell, layer, box, net)


# ---------------------------------------------------------------- MOS units
def unit_nfet(layout):
    cell = layout.create_cell("unit_nfet")
    m = dv.mos(cell, 0, 0, "nfet", 4, 2)
    dv.tap_ring(cell, m.bbox, "p", net="B")
    port(cell, m.gates[0], "G")
    port(cell, m.strips[0], "S")
    port(cell, m.strips[1], "D")
    return cell


def unit_nfet_iso(layout):
    cell = layout.create_cell("unit_nfet_iso")
    m = dv.mos(cell, 0, 0, "nfet", 8, 6, nf=2)
    body, well = dv.isolation(cell, m.bbox, well="NW")
    bridge(cell, body.sides["left"], m.strips[0])
    bridge(cell, body.sides["right"], m.strips[2])
    port(cell, m.gates[0], "G")
    port(cell, m.strips[0], "S")
    port(cell, m.strips[1], "D")
    return cell


def unit_pfet(layout):
    cell = layout.create_cell("unit_pfet")
    m = dv.mos(cell, 0, 0, "pfet", 18, 5.5)
    ring = dv.tap_ring(cell, m.bbox, "n")
    bridge(cell, ring.sides["left"], m.strips[0])
    port(cell, m.gates[0], "G")
    port(cell, m.strips[0], "S")
    port(cell, m.strips[1], "D")
    return cell


def unit_pfet_wide(layout):
    cell = layout.create_cell("unit_pfet_wide")
    m = dv.mos(cell, 0, 0, "pfet", 20, 1, nf=2)
    ring = dv.tap_ring(cell, m.bbox, "n")
    bridge(cell, ring.sides["left"], m.strips[0])
    bridge(cell, ring.sides["right"], m.strips[2])
    port(cell, m.gates[0], "G")
    port(cell, m.strips[0], "S")
    port(cell, m.strips[1], "D")
    return cell


# ---------------------------------------------------------------- passives
def unit_mim(layout):
    cell = layout.create_cell("unit_mim")
    cap = dv.mim(cell, 0, 0, 22.2, 22.2)
    port(cell, cap["top"], "TOP", "met4")
    port(cell, cap["bottom"], "BOT", "met3")
    return cell


def unit_res(layout):
    cell = layout.create_cell("unit_res")
    res = dv.res_high_po(cell, 0, 0, 1.41, 26)
    dv.tap_ring(cell, res["extent"], "p", gap=0.6, net="VSS")
    port(cell, res["ends"][0], "A")
    port(cell, res["ends"][1], "B")
    return cell


def unit_res_long(layout):
    cell = layout.create_cell("unit_res_long")
    res = dv.res_high_po(cell, 0, 0, 0.35, 120, segments=6)
    dv.tap_ring(cell, res["extent"], "p", gap=0.6, net="VSS")
    port(cell, res["ends"][0], "A")
    port(cell, res["ends"][1], "B")
    return cell


# ---------------------------------------------------------------- spacings
def stack_on(cell, strip, y, top="met2"):
    """Via stack from a met1 strip at height y (0.5 um tall) up to top."""
    return dv.via_stack(cell, db.DBox(strip.left, y, strip.right, y + 0.5), "met1", top)


def unit_rules(layout):
    """The spacings and routings that the blocks lean on, drawn at their minimum."""
    cell = layout.create_cell("unit_rules")

    # wide NMOS with both gate bars, a long one abutting it, one p-tap ring
    a = dv.mos(cell, 0, 0, "nfet", 20, 0.5, nf=5, gate="both")
    b = dv.mos(cell, a.bbox.right + 0.2, 2, "nfet", 1, 16, gate="bottom")
    ring = dv.tap_ring(cell, a.bbox + b.bbox, "p", net="VSS")
    sources = [stack_on(cell, strip, 2, "met2")["met2"] for strip in a.sources]
    drains = [stack_on(cell, strip, 17, "met2")["met2"] for strip in a.drains]
    tie = stack_on(cell, ring.sides["left"], 2, "met2")["met2"]
    dv.draw(cell, "met2", tie.left, tie.bottom, sources[-1].right, tie.top)
    dv.draw(cell, "met2", drains[0].left, drains[0].bottom, drains[-1].right, drains[0].top)
    port(cell, drains[0], "DA", "met2")
    gate = dv.via_stack(cell, a.gates[1], "met1", "met4")
    port(cell, gate["met4"], "GA", "met4")
    port(cell, a.gates[0], "GA")
    port(cell, b.gates[0], "GB")
    port(cell, b.strips[0], "SB")
    port(cell, stack_on(cell, b.strips[1], 2.2, "met2")["met2"], "DB", "met2")

    # two PMOS in n-wells on different nets, 2.0 um apart
    x = ring.extent.right + 3
    c = dv.mos(cell, x, 0, "pfet", 31.5, 11.5)
    well_c = dv.tap_ring(cell, c.bbox, "n", net="VA")
    bridge(cell, well_c.sides["left"], c.strips[0])
    port(cell, c.gates[0], "GC")
    port(cell, c.strips[1], "DC")
    overhead = 0.3 + 0.41 + 0.33 + 0.2
    d = dv.mos(cell, round(well_c.extent.right + 2.0 + overhead, 3), 0, "pfet", 4, 0.5)
    well_d = dv.tap_ring(cell, d.bbox, "n", net="VB")
    bridge(cell, well_d.sides["left"], d.strips[0])
    port(cell, d.gates[0], "GD")
    port(cell, d.strips[1], "DD")

    # MIM units: two on their own plates at the 23.8 um pitch, two sharing one plate
    y = max(ring.extent.top, well_c.extent.top) + 3
    for i, net in enumerate(("1", "2")):
        cap = dv.mim(cell, i * 23.8, y, 22.2, 22.2)
        port(cell, cap["top"], "T" + net, "met4")
        port(cell, cap["bottom"], "B" + net, "met3")
    plates = []
    for i, net in enumerate(("3", "4")):
        cap = dv.mim(cell, 2 * 23.8 + 1 + i * 23.04, y, 22.2, 22.2)
        port(cell, cap["top"], "T" + net, "met4")
        plates.append(cap["bottom"])
    shared = plates[0] + plates[1]
    dv.draw(cell, "met3", shared.left, shared.bottom, shared.right, shared.top)
    port(cell, shared, "B3", "met3")

    # 125.6 um res_high_po in four segments, in its own ring on VSS
    x = 2 * 23.8 + 1 + 2 * 23.04 + 3
    res = dv.res_high_po(cell, x, y, 0.35, 125.6, segments=4)
    res_ring = dv.tap_ring(cell, res["extent"], "p", gap=0.6, net="VSS")
    side = res_ring.sides["bottom"]
    dv.via_stack(cell, db.DBox(side.left, side.bottom - 1, side.left + 1, side.bottom), "li1", "met4")
    port(cell, res["ends"][0], "RA")
    port(cell, res["ends"][1], "RB")
    return cell


UNITS = [unit_nfet, unit_nfet_iso, unit_pfet, unit_pfet_wide, unit_mim, unit_res, unit_res_long, unit_rules]


def main():
    layout = dv.new_layout()
    for unit in UNITS:
        cell = unit(layout)
        box = cell.dbbox()
        print(f"{cell.name:16s} {box.width():8.3f} x {box.height():8.3f} um  {box.area():10.1f} um2")
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    layout.write(OUT)


if __name__ == "__main__":
    main()
