"""Layout of alcentro_stage2: drive devices and loads placed from strings, written as GDS."""

import sys

from alcentro.placement import Device
from layout import units
from layout.units import (BUS, COLUMN, Drawing, MET1, MET2, MET3, NSDM, NWELL, PSDM, RING, ring, RING_GAP,
                          RING_MET, ShortGateArray, VIA2, VIA2_CUT, WELL_ENCLOSURE)

CELL = "alcentro_stage2"

# placement strings, row 0 on top
# Every row holds three fingers of each side with a lone drain at each end, so that each output
# gets two shared and two lone drain regions, and both rows mirror each other about the centre.
DRIVE_ROWS = ["X|aBbAaB|X", "X|bAaBbA|X"]
DRIVE = {
    "A": Device("out_p", "mid_p", "vss", "vss"),
    "B": Device("out_n", "mid_n", "vss", "vss"),
    "X": Device("vss", "vss", "vss", "vss", dummy=True),
}

LOAD_ROWS = ["X|aBbAaB|X", "X|bAaBbA|X"]
LOADS = {
    "A": Device("out_p", "bias_p", "vdd", "vdd"),
    "B": Device("out_n", "bias_p", "vdd", "vdd"),
    "X": Device("vdd", "vdd", "vdd", "vdd", dummy=True),
}

# finger sizes in nm, as in design/alcentro_stage2.spice
DRIVE_W, DRIVE_L = 5210, 500
LOAD_W, LOAD_L = 15000, 500

COLUMN_CLEARANCE = 500
WELL_GAP = 1000


def mirrored(array, nets):
    """Reach for each of two buses so that each spans the mirror image of the other's vias."""
    ends = [array.bus_ends[("gate", net)] for net in nets]
    return [[-ends[1][1], -ends[1][0]], [-ends[0][1], -ends[0][0]]]


def draw():
    """The whole second stage as a gdstk cell; placements are drawn as given."""
    drawing = Drawing(CELL)
    drive = ShortGateArray(DRIVE_ROWS, DRIVE, DRIVE_W, DRIVE_L, ["mid_p", "mid_n"], ["out_p", "out_n"],
                           ["out_n", "out_p"], "vss")
    loads = ShortGateArray(LOAD_ROWS, LOADS, LOAD_W, LOAD_L, ["bias_p"], ["out_p", "out_n"], ["out_n", "out_p"],
                           "vdd")

    # floor plan, bottom up: drive devices in their p ring, then the loads in a well on vdd
    half = max(drive.span, loads.span) // 2 + RING_GAP + RING
    half += half % 5
    edge = half + WELL_ENCLOSURE

    drive_ring_bottom = 0
    drive_y = drive_ring_bottom + RING + 100
    drive_x = -(drive.span // 2) + (drive.span // 2) % 5
    drive_ring_top = drive_y + drive.height + 100 + RING
    drive.draw(drawing, drive_x, drive_y, NSDM, (drive_ring_bottom + RING, drive_ring_top - RING))
    ring(drawing, -half, drive_ring_bottom, half, drive_ring_top, PSDM)

    well_bottom = drive_ring_top + WELL_GAP
    loads_ring_bottom = well_bottom + WELL_ENCLOSURE
    loads_y = loads_ring_bottom + RING + 100
    loads_x = -(loads.span // 2) + (loads.span // 2) % 5
    loads_ring_top = loads_y + loads.height + 100 + RING
    loads.draw(drawing, loads_x, loads_y, PSDM, (loads_ring_bottom + RING, loads_ring_top - RING))
    ring(drawing, -half, loads_ring_bottom, half, loads_ring_top, NSDM)
    drawing.box(NWELL, -edge, well_bottom, edge, loads_ring_top + WELL_ENCLOSURE)

    # gate buses out to the block's sides, each pair spanning mirror images
    reach_p, reach_n = mirrored(drive, ("mid_p", "mid_n"))
    drive.bus(drawing, "gate", "mid_p", reach=[-edge, *reach_p])
    drive.bus(drawing, "gate", "mid_n", reach=[edge, *reach_n])
    loads.bus(drawing, "gate", "bias_p", reach=[-edge, edge])

    # met3 columns between the arrays and the rings: out_p on the left, out_n on the right
    column_x = max(drive.span, loads.span) // 2 + COLUMN_CLEARANCE + COLUMN // 2
    column_x += column_x % 5
    for net, x in (("out_p", -column_x), ("out_n", column_x)):
        ys = []
        for array in (drive, loads):
            for side in ("top", "bottom"):
                y = array.bus(drawing, side, net, reach=[x])
                drawing.square(VIA2, x, y, VIA2_CUT)
                ys.append(y)
        drawing.box(MET3, x - COLUMN // 2, min(ys) - 200, x + COLUMN // 2, max(ys) + 200)
        drawing.label(MET3, net, x - COLUMN // 2, min(ys) - 200, x + COLUMN // 2, max(ys) + 200)

    # ports
    for array, net, x0, x1 in ((drive, "mid_p", -edge, -edge + 1000),
                               (drive, "mid_n", edge - 1000, edge),
                               (loads, "bias_p", -edge, -edge + 1000)):
        y = array.gate_bus_y(net)
        drawing.label(MET2, net, x0, y - BUS // 2, x1, y + BUS // 2)
    drawing.label(MET1, "vdd", -half, loads_ring_top - RING_MET, half, loads_ring_top)
    drawing.label(MET1, "vss", -half, drive_ring_bottom, half, drive_ring_bottom + RING_MET)

    return drawing.cell


def placement_problems():
    return units.findings([("drive", DRIVE_ROWS, DRIVE, (("A", "B"),)), ("loads", LOAD_ROWS, LOADS, (("A", "B"),))])


def main(argv=None):
    return units.run(CELL, draw, placement_problems, argv)


if __name__ == "__main__":
    sys.exit(main())
