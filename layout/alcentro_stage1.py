"""Layout of alcentro_stage1: input pair, tail and loads placed from strings, written as GDS."""

import sys

from alcentro.placement import Device
from layout import units
from layout.units import (Array, BUS, COLUMN, Drawing, IMPLANT, MET1, MET2, MET3, NSDM, NWELL, PSDM, RING,
                          RING_GAP, RING_MET, VIA2, VIA2_CUT, WELL_ENCLOSURE, WELL_SPACE, ring, tap_bar,
                          via_stack)

CELL = "alcentro_stage1"

# placement strings, row 0 on top
PAIR_ROWS = ["XABBAX", "XBAABX"]
PAIR = {
    "A": Device("mid_p", "in_p", "tail", "tail", fingers=4),
    "B": Device("mid_n", "in_n", "tail", "tail", fingers=4),
    "X": Device("tail", "tail", "tail", "tail", dummy=True),
}

TAIL_ROWS = ["XTTTTTX", "XTTTTTX"]
TAIL = {
    "T": Device("tail", "bias_p", "vdd", "vdd", fingers=2),
    "X": Device("vdd", "vdd", "vdd", "vdd", dummy=True),
}

LOAD_ROWS = ["X|aB|X", "X|bA|X"]
LOADS = {
    "A": Device("mid_p", "cm_control", "vss", "vss"),
    "B": Device("mid_n", "cm_control", "vss", "vss"),
    "X": Device("vss", "vss", "vss", "vss", dummy=True),
}

# finger sizes in nm, as in design/alcentro_stage1.spice
PAIR_W, PAIR_L = 10000, 1000
TAIL_W, TAIL_L = 12690, 2000
LOAD_W, LOAD_L = 3000, 2000


def draw():
    """The whole first stage as a gdstk cell; placements are drawn as given."""
    drawing = Drawing(CELL)
    pair = Array(PAIR_ROWS, PAIR, PAIR_W, PAIR_L, ["in_p", "in_n"], ["mid_p", "mid_n"], ["mid_n", "mid_p"], "tail")
    tail = Array(TAIL_ROWS, TAIL, TAIL_W, TAIL_L, ["bias_p"], ["tail"], ["tail"], "vdd")
    loads = Array(LOAD_ROWS, LOADS, LOAD_W, LOAD_L, ["cm_control"], ["mid_p", "mid_n"], ["mid_n", "mid_p"], "vss")

    # floor plan, bottom up: loads in their p ring, then the pair in its own well, then the tail
    pair_half = pair.span // 2 + RING_GAP + RING
    # room beside the pair's hole in the vdd well for the mid columns
    half = max(tail.span // 2 + RING_GAP + RING, pair_half + WELL_ENCLOSURE + WELL_SPACE + 1500 + RING)
    half += half % 5
    well_left, well_right = -half - WELL_ENCLOSURE, half + WELL_ENCLOSURE

    loads_ring_bottom = 0
    loads_y = loads_ring_bottom + RING + 100
    loads_x = -(loads.span // 2) + (loads.span // 2) % 5
    loads_ring_top = loads_y + loads.height + 100 + RING
    loads_half = loads.span // 2 + RING_GAP + RING
    loads.draw(drawing, loads_x, loads_y, NSDM, (loads_ring_bottom + RING, loads_ring_top - RING))
    ring(drawing, -loads_half, loads_ring_bottom, loads_half, loads_ring_top, PSDM)

    well_bottom = loads_ring_top + 1000
    outer_bottom = well_bottom + WELL_ENCLOSURE
    hole_bottom = outer_bottom + RING + WELL_ENCLOSURE
    pair_well_bottom = hole_bottom + WELL_SPACE
    pair_ring_bottom = pair_well_bottom + WELL_ENCLOSURE
    pair_y = pair_ring_bottom + RING + 100
    pair_ring_top = pair_y + pair.height + 100 + RING
    pair_x = -(pair.span // 2) + (pair.span // 2) % 5
    pair.draw(drawing, pair_x, pair_y, PSDM, (pair_ring_bottom + RING, pair_ring_top - RING))
    ring(drawing, -pair_half, pair_ring_bottom, pair_half, pair_ring_top, NSDM)
    pair_well = (-pair_half - WELL_ENCLOSURE, pair_well_bottom, pair_half + WELL_ENCLOSURE,
                 pair_ring_top + WELL_ENCLOSURE)
    drawing.box(NWELL, *pair_well)

    hole = (pair_well[0] - WELL_SPACE, hole_bottom, pair_well[2] + WELL_SPACE, pair_well[3] + WELL_SPACE)
    bar_bottom = hole[3] + WELL_ENCLOSURE
    tail_y = bar_bottom + RING + 100
    tail_x = -(tail.span // 2) + (tail.span // 2) % 5
    outer_top = tail_y + tail.height + 100 + RING
    tail.draw(drawing, tail_x, tail_y, PSDM, (bar_bottom + RING, outer_top - RING))
    ring(drawing, -half, outer_bottom, half, outer_top, NSDM)
    tap_bar(drawing, -half + RING + 300, bar_bottom, half - RING - 300, bar_bottom + RING, NSDM)
    drawing.box(NSDM, -half, bar_bottom - IMPLANT, half, bar_bottom + RING + IMPLANT)
    drawing.box(MET1, -half, bar_bottom, half, bar_bottom + RING_MET)
    well_top = outer_top + WELL_ENCLOSURE
    drawing.box(NWELL, well_left, hole[3], well_right, well_top)
    drawing.box(NWELL, well_left, well_bottom, well_right, hole[1])
    drawing.box(NWELL, well_left, well_bottom, hole[0], well_top)
    drawing.box(NWELL, hole[2], well_bottom, well_right, well_top)

    # met3 columns: mid_p on the left, mid_n on the right, tail up to the pair ring
    mid_x = (hole[0] + (-half + RING)) // 2
    mid_x -= mid_x % 5
    tail_column_x = pair_half - RING // 2 - 600
    edge_left, edge_right = well_left, well_right

    pair.bus(drawing, "gate", "in_p", reach=[edge_left])
    pair.bus(drawing, "gate", "in_n", reach=[edge_right])
    tail.bus(drawing, "gate", "bias_p", reach=[edge_left])
    loads.bus(drawing, "gate", "cm_control", reach=[edge_left])

    for net, x in (("mid_p", mid_x), ("mid_n", -mid_x)):
        ys = []
        for array in (pair, loads):
            for side in ("top", "bottom"):
                y = array.bus(drawing, side, net, reach=[x])
                drawing.square(VIA2, x, y, VIA2_CUT)
                ys.append(y)
        drawing.box(MET3, x - COLUMN // 2, min(ys) - 200, x + COLUMN // 2, max(ys) + 200)
        drawing.label(MET3, net, x - COLUMN // 2, min(ys) - 200, x + COLUMN // 2, max(ys) + 200)

    pair_ring_y = pair_ring_top - RING // 2
    tail_buses = [tail.bus(drawing, side, "tail", reach=[-tail_column_x, tail_column_x]) for side in ("top", "bottom")]
    for x in (-tail_column_x, tail_column_x):
        via_stack(drawing, x, pair_ring_y)
        for y in tail_buses:
            drawing.square(VIA2, x, y, VIA2_CUT)
        ys = [pair_ring_y, *tail_buses]
        drawing.box(MET3, x - COLUMN // 2, min(ys) - 240, x + COLUMN // 2, max(ys) + 200)

    # ports
    for array, net, x0, x1 in ((pair, "in_p", edge_left, edge_left + 1000),
                               (pair, "in_n", edge_right - 1000, edge_right),
                               (tail, "bias_p", edge_left, edge_left + 1000),
                               (loads, "cm_control", edge_left, edge_left + 1000)):
        y = array.gate_bus_y(net)
        drawing.label(MET2, net, x0, y - BUS // 2, x1, y + BUS // 2)
    drawing.label(MET1, "vdd", -half, outer_top - RING_MET, half, outer_top)
    drawing.label(MET1, "vss", -loads_half, loads_ring_bottom, loads_half, loads_ring_bottom + RING_MET)

    return drawing.cell


def placement_problems():
    return units.findings([("pair", PAIR_ROWS, PAIR, (("A", "B"),)), ("tail", TAIL_ROWS, TAIL, ()),
                           ("loads", LOAD_ROWS, LOADS, (("A", "B"),))])


def write(path):
    units.write(draw, path)


def main(argv=None):
    return units.run(CELL, draw, placement_problems, argv)


if __name__ == "__main__":
    sys.exit(main())
