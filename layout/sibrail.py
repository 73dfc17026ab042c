# ============================================================================
# sibrail.py  SIBRAIL top cell: the four blocks, the nets between them, pins
# ============================================================================
# Floorplan (architecture, section 8): the input stage on the left with INP
# and INN entering from the left edge, the fold stage to its right and the
# output stage at the right edge, level with the fold's OUT1 port so that
# OUT1 is one straight met3 wire. The bias block sits along the bottom under
# the input stage, near IBIAS and EN. Between the bias block and the upper
# row runs a channel of met3 rails, one a bias net plus VSS and VDD; every
# block port reaches its rail by a met4 stub. VSS runs along the bottom and
# VDD along the top on met3, joined to the channel rails by met4 straps at
# both sides, and a p-tap ring on VSS goes round the macro.
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dv
from devices import snap, via, wire
import sibrail_bias
import sibrail_fold
import sibrail_input
import sibrail_output

GDS = "build/gds/{cell}.gds"   # the top and each block alone

# ---------------------------------------------------------------- floorplan (um)
EDGE       = 1.0       # macro edge to the inner edge of the VSS ring
SIDE       = 8.0       # macro edge to the blocks, left and right (straps, pins)
BOTTOM     = 8.0       # macro edge to the bias block (VSS rail, IBIAS, EN)
INPUT_GAP  = 14.0      # input to fold: four met4 jogs of TOP1, TOP2, BOT1, BOT2
OUTPUT_GAP = 6.0       # fold to output: OUT1 only
TOP_GAP    = 3.0       # upper row to the VDD rail

WIRE       = 1.0       # met3 and met4 signal width
SUPPLY     = 2.0       # met3 supply rail and met4 strap width
PITCH      = 2.5       # channel rail pitch
CHANNEL    = ["VSS", "VBN", "VBP", "VBPC", "VBNC", "ENI", "VDD"]   # bottom first
CHANNEL_GAP = 3.0      # block edge to the nearest channel rail

# Which input-to-fold net jogs on which met4 track, left to right. BOT2 is
# left of BOT1 so that the input's BOT2 wire ends before the fold's BOT1
# wire, which runs only 0.4 um above it, begins.
JOGS = ["BOT2", "BOT1", "TOP2", "TOP1"]

BLOCK_NETS = {
    "bias":   ["VBN", "VBNC", "VBP", "VBPC", "ENI", "VDD", "VSS", "IBIAS", "EN"],
    "input":  ["INP", "INN", "TOP1", "TOP2", "BOT1", "BOT2", "VBN", "VBP", "VDD", "VSS"],
    "fold":   ["TOP1", "TOP2", "BOT1", "BOT2", "OUT1", "VBP", "VBPC", "VBNC", "VDD", "VSS"],
    "output": ["OUT1", "OUT", "ENI", "VBN", "VDD", "VSS"],
}


# ---------------------------------------------------------------- ports
def ports(layout, cell, origin):
    """{net: (x, y)} of a block's met3 port labels, moved to origin."""
    found = {}
    for shape in cell.shapes(layout.layer(*dv.TEXT_LAYERS["met3"])).each():
        text = shape.dtext
        found[text.string] = (snap(origin[0] + text.x), snap(origin[1] + text.y))
    return found


def stub(cell, x, y1, y2, width=WIRE):
    """met4 from a met3 port or rail at (x, y1) to a met3 rail at (x, y2);
    a supply strap is a stub SUPPLY wide."""
    for y in (y1, y2):
        via(cell, x - width / 2, y - width / 2, x + width / 2, y + width / 2, "met3", "met4")
    dv.column(cell, x, min(y1, y2) - width / 2, max(y1, y2) + width / 2, width, "met4")


def pin(cell, layer, x1, y1, x2, y2, net):
    dv.label(cell, layer, wire(cell, layer, x1, y1, x2, y2), net)


# ---------------------------------------------------------------- top
def draw(layout):
    top = layout.create_cell("sibrail")
    blocks = {
        "bias": sibrail_bias.draw(layout),
        "input": sibrail_input.draw(layout),
        "fold": sibrail_fold.draw(layout),
        "output": sibrail_output.draw(layout),
    }
    size = {name: cell.dbbox() for name, cell in blocks.items()}

    # placement: the upper row's bottom edge sits above the channel
    channel_bottom = BOTTOM + size["bias"].height() + CHANNEL_GAP
    channel_top = channel_bottom + (len(CHANNEL) - 1) * PITCH
    row_y = snap(channel_top + CHANNEL_GAP)
    x_input = SIDE
    x_fold = snap(x_input + size["input"].width() + INPUT_GAP)
    x_output = snap(x_fold + size["fold"].width() + OUTPUT_GAP)
    fold_out1 = ports(layout, blocks["fold"], (x_fold, row_y))["OUT1"]
    local_out1 = ports(layout, blocks["output"], (0, 0))["OUT1"]
    origin = {
        "bias": (SIDE, BOTTOM),
        "input": (x_input, row_y),
        "fold": (x_fold, row_y),
        "output": (x_output, snap(fold_out1[1] - local_out1[1])),
    }
    at = {}
    for name, cell in blocks.items():
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(*origin[name])))
        at[name] = ports(layout, cell, origin[name])
        missing = set(BLOCK_NETS[name]) - set(at[name])
        if missing:
            raise RuntimeError(f"sibrail_{name} has no port for {', '.join(sorted(missing))}")

    width = snap(x_output + size["output"].width() + SIDE)
    upper = max(origin[name][1] + size[name].height() for name in ("input", "fold", "output"))
    vdd_y = snap(upper + TOP_GAP + SUPPLY / 2)
    height = snap(vdd_y + SUPPLY / 2 + EDGE + 1.5)
    vss_y = snap(EDGE + 1.5)

    # channel rails, each from its leftmost to its rightmost stub
    rail_y = {net: snap(channel_bottom + i * PITCH) for i, net in enumerate(CHANNEL)}
    taps = {net: [] for net in CHANNEL}
    for name, found in at.items():
        for net in CHANNEL:
            if net in found and not (name == "bias" and net == "VSS") \
                    and not (name != "bias" and net == "VDD"):
                taps[net].append(found[net])
    strap_x = {"VSS": (SIDE / 2 - 1.5, width - SIDE / 2 + 1.5), "VDD": (SIDE / 2 + 1.5, width - SIDE / 2 - 1.5)}
    for net, points in taps.items():
        xs = [x for x, _ in points] + list(strap_x.get(net, ()))
        thick = SUPPLY if net in strap_x else WIRE
        left, right = min(xs) - thick / 2, max(xs) + thick / 2
        wire(top, "met3", left, rail_y[net] - thick / 2, right, rail_y[net] + thick / 2)
        for x, y in points:
            stub(top, x, y, rail_y[net])

    # supplies: VSS along the bottom, VDD along the top, strapped to the channel
    wire(top, "met3", EDGE, EDGE - dv.TAP_WIDTH / 1000, width - EDGE, vss_y + SUPPLY / 2)
    wire(top, "met3", EDGE, vdd_y - SUPPLY / 2, width - EDGE, vdd_y + SUPPLY / 2)
    for x in strap_x["VSS"]:
        stub(top, x, vss_y, rail_y["VSS"], SUPPLY)
    for x in strap_x["VDD"]:
        stub(top, x, rail_y["VDD"], vdd_y, SUPPLY)
    stub(top, *at["bias"]["VSS"], vss_y)
    for name in ("input", "fold"):
        stub(top, *at[name]["VDD"], vdd_y)
    stub(top, *at["output"]["VDD"], vdd_y, SUPPLY)   # driver current, a few mA in slew

    # input to fold: met3 out of each port, a met4 jog in the gap
    gap_left = x_input + size["input"].width()
    for i, net in enumerate(JOGS):
        x = snap(gap_left + 2.5 + i * (INPUT_GAP - 5.0) / (len(JOGS) - 1))
        (x1, y1), (x2, y2) = at["input"][net], at["fold"][net]
        dv.track(top, x1, x + WIRE / 2, y1, WIRE, "met3")
        dv.track(top, x - WIRE / 2, x2, y2, WIRE, "met3")
        stub(top, x, y1, y2)

    # fold to output: OUT1 straight on met3
    (x1, y1), (x2, y2) = at["fold"]["OUT1"], at["output"]["OUT1"]
    if abs(y1 - y2) > 1e-6:
        raise RuntimeError("OUT1 ports are not level")
    dv.track(top, x1, x2, y1, WIRE, "met3")

    # pins: INP and INN at the left edge, OUT at the right, IBIAS and EN at
    # the bottom on met4 across the VSS rail, VDD and VSS on their rails
    for net in ("INP", "INN"):
        x, y = at["input"][net]
        dv.track(top, 0, x, y, WIRE, "met3")
        pin(top, "met3", 0, y - WIRE / 2, 1.0, y + WIRE / 2, net)
    x, y = at["output"]["OUT"]
    dv.track(top, x, width, y, WIRE, "met3")
    pin(top, "met3", width - 1.0, y - WIRE / 2, width, y + WIRE / 2, "OUT")
    for net in ("IBIAS", "EN"):
        x, y = at["bias"][net]
        via(top, x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2, "met3", "met4")
        dv.column(top, x, 0, y + WIRE / 2, WIRE, "met4")
        pin(top, "met4", x - WIRE / 2, 0, x + WIRE / 2, 1.0, net)
    dv.label(top, "met3", dv.dbox(EDGE, vss_y - SUPPLY / 2, EDGE + 4.0, vss_y + SUPPLY / 2), "VSS")
    dv.label(top, "met3", dv.dbox(EDGE, vdd_y - SUPPLY / 2, EDGE + 4.0, vdd_y + SUPPLY / 2), "VDD")

    # substrate ring on VSS round the macro, joined to the VSS rail above
    # its bottom side
    ring = dv.tap_ring(top, dv.dbox(EDGE, EDGE, width - EDGE, height - EDGE), "p", gap=0)
    bottom = ring.sides["bottom"]
    for x in range(int(EDGE + 5), int(width - EDGE - 5), 20):
        via(top, x, bottom.bottom, x + 2.0, bottom.top, "met1", "met3")
    return top


def main():
    layout = dv.new_layout()
    top = draw(layout)
    for cell in [instance.cell for instance in top.each_inst()] + [top]:
        dv.write(layout, cell, GDS.format(cell=cell.name))


if __name__ == "__main__":
    main()
