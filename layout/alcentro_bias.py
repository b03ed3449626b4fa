"""Layout of alcentro_bias: the reference and mirror units placed from strings, written as GDS."""

import sys

from alcentro.placement import Device
from layout import units
from layout.units import (Array, COLUMN, Drawing, MET1, MET3, NSDM, NWELL, PSDM, RING, RING_GAP,
                          RING_MET, VIA2, VIA2_CUT, WELL_ENCLOSURE, ring)

CELL = "alcentro_bias"

# placement strings, row 0 on top; every unit is two fingers with its sources outside
NMOS_ROWS = ["XDRSDX", "XDSRDX"]
NMOS = {
    "R": Device("ibias", "ibias", "vss", "vss", fingers=2),
    "S": Device("bias_p", "ibias", "vss", "vss", fingers=2),
    "D": Device("bias_n", "bias_n", "vss", "vss", fingers=2),
    "X": Device("vss", "vss", "vss", "vss", dummy=True),
}

PMOS_ROWS = ["XQPQX", "XQPQX"]
PMOS = {
    "P": Device("bias_p", "bias_p", "vdd", "vdd", fingers=2),
    "Q": Device("bias_n", "bias_p", "vdd", "vdd", fingers=2),
    "X": Device("vdd", "vdd", "vdd", "vdd", dummy=True),
}

# finger sizes in nm, as in design/alcentro_bias.spice
NMOS_W, NMOS_L = 4280, 2000
PMOS_W, PMOS_L = 12690, 2000

COLUMN_PITCH = 1200


def draw():
    """The whole bias block as a gdstk cell; placements are drawn as given."""
    drawing = Drawing(CELL)
    drains = ["ibias", "bias_p", "bias_n"]
    nmos = Array(NMOS_ROWS, NMOS, NMOS_W, NMOS_L, ["ibias", "bias_n"], drains, drains, "vss")
    pmos = Array(PMOS_ROWS, PMOS, PMOS_W, PMOS_L, ["bias_p"], ["bias_p", "bias_n"], ["bias_n", "bias_p"], "vdd")

    # nmos in the p ring at the bottom, pmos in its vdd well above
    half = max(nmos.span, pmos.span) // 2 + RING_GAP + RING
    half += half % 5

    nmos_ring_bottom = 0
    nmos_y = nmos_ring_bottom + RING + 100
    nmos_ring_top = nmos_y + nmos.height + 100 + RING
    nmos_x = -(nmos.span // 2) + (nmos.span // 2) % 5
    nmos.draw(drawing, nmos_x, nmos_y, NSDM, (nmos_ring_bottom + RING, nmos_ring_top - RING))
    ring(drawing, -half, nmos_ring_bottom, half, nmos_ring_top, PSDM)

    well_bottom = nmos_ring_top + 1000
    pmos_ring_bottom = well_bottom + WELL_ENCLOSURE
    pmos_y = pmos_ring_bottom + RING + 100
    pmos_ring_top = pmos_y + pmos.height + 100 + RING
    pmos_x = -(pmos.span // 2) + (pmos.span // 2) % 5
    pmos.draw(drawing, pmos_x, pmos_y, PSDM, (pmos_ring_bottom + RING, pmos_ring_top - RING))
    ring(drawing, -half, pmos_ring_bottom, half, pmos_ring_top, NSDM)
    drawing.box(NWELL, -half - WELL_ENCLOSURE, well_bottom, half + WELL_ENCLOSURE, pmos_ring_top + WELL_ENCLOSURE)

    # met3 columns outside the rings: ibias and bias_p on the left, bias_n on the right
    edge = half + WELL_ENCLOSURE + 1000
    columns = {"ibias": -edge, "bias_p": -edge - COLUMN_PITCH, "bias_n": edge}
    buses = {
        "ibias": [(nmos, "gate"), (nmos, "top"), (nmos, "bottom")],
        "bias_p": [(nmos, "top"), (nmos, "bottom"), (pmos, "gate"), (pmos, "top"), (pmos, "bottom")],
        "bias_n": [(nmos, "gate"), (nmos, "top"), (nmos, "bottom"), (pmos, "top"), (pmos, "bottom")],
    }
    for net, x in columns.items():
        ys = []
        for array, side in buses[net]:
            y = array.bus(drawing, side, net, reach=[x])
            drawing.square(VIA2, x, y, VIA2_CUT)
            ys.append(y)
        drawing.box(MET3, x - COLUMN // 2, min(ys) - 200, x + COLUMN // 2, max(ys) + 200)
        drawing.label(MET3, net, x - COLUMN // 2, min(ys) - 200, x + COLUMN // 2, max(ys) + 200)

    drawing.label(MET1, "vdd", -half, pmos_ring_top - RING_MET, half, pmos_ring_top)
    drawing.label(MET1, "vss", -half, nmos_ring_bottom, half, nmos_ring_bottom + RING_MET)
    return drawing.cell


def placement_problems():
    return units.findings([("nmos", NMOS_ROWS, NMOS, (("R", "S", "D"),)), ("pmos", PMOS_ROWS, PMOS, (("P", "Q"),))])


def main(argv=None):
    return units.run(CELL, draw, placement_problems, argv)


if __name__ == "__main__":
    sys.exit(main())
