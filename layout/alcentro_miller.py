"""Layout of alcentro_miller: the two Miller branches, Rz in one resistor row and Cc side by side."""

import sys

from alcentro.placement import Resistor
from layout import units
from layout.units import (BUS, MET1, MET2, MET3, MET4, MIM_SPACE, RING_MET, VIA3, VIA3_CUT, Drawing, Mim,
                          ResistorRow, via_stack)

CELL = "alcentro_miller"

# placement string, lower case puts the zero end on top, toward the capacitors
ZERO_ROW = "XabX"
ZEROS = {
    "A": Resistor("mid_p", "zero_p", "vss"),
    "B": Resistor("mid_n", "zero_n", "vss"),
    "X": Resistor("vss", "vss", "vss", dummy=True),
}
TOP_BUSES = [("zero_p", "zero_n")]
BOTTOM_BUSES = [("mid_p", "mid_n")]

# sizes in nm, as in design/alcentro_miller.spice. Each Rz is one segment, because a second one
# would add its own head resistance, about a tenth of Rz.
RZ_W, RZ_L = 2000, 10000
CC_W, CC_L = 15800, 15800

CAP_GAP = 2000      # ring top to the capm
RISER = 3000        # zero risers off the centre line, under their own capacitor
MET3_TO_CAPM = 1600  # a via3 island keeps magic's 1.34 um from the capm
PORT = 1000


def draw():
    """The two branches as a gdstk cell; the placement is drawn as given."""
    drawing = Drawing(CELL)
    row = ResistorRow(ZERO_ROW, ZEROS, RZ_W, RZ_L, "vss", top_buses=TOP_BUSES, bottom_buses=BOTTOM_BUSES)
    half = row.width // 2
    half -= half % 5
    row.draw(drawing, -half, 0)

    # capacitors side by side, same orientation, cc_p on the left
    capm_bottom = row.height + CAP_GAP
    caps = {}
    for side, x0 in (("p", -MIM_SPACE // 2 - CC_W), ("n", MIM_SPACE // 2)):
        cap = Mim(CC_W, CC_L)
        cap.draw(drawing, x0, capm_bottom)
        caps[side] = cap
    left, right = caps["p"].bottom[0], caps["n"].bottom[2]

    # zero nodes up to the top plates
    for side, x in (("p", -RISER), ("n", RISER)):
        y = row.bus(drawing, "top", f"zero_{side}", reach=[x])
        via_stack(drawing, x, y, down_to_met1=False)
        via_y = capm_bottom - MET3_TO_CAPM - VIA3_CUT // 2
        drawing.box(MET3, x - 240, y - 240, x + 240, via_y + 240)
        drawing.square(VIA3, x, via_y, VIA3_CUT)
        drawing.box(MET4, x - 300, via_y - 240, x + 300, caps[side].top[1] + 300)

    # ports
    for net, x0, x1 in (("mid_p", left, left + PORT), ("mid_n", right - PORT, right)):
        y = row.bus(drawing, "bottom", net, reach=[x0, x1])
        drawing.label(MET2, net, x0, y - BUS // 2, x1, y + BUS // 2)
    for side in ("p", "n"):
        bottom = caps[side].bottom
        x0 = bottom[0] if side == "p" else bottom[2] - PORT
        drawing.label(MET3, f"out_{side}", x0, bottom[1], x0 + PORT, bottom[3])
    ring = row.ring_box
    drawing.label(MET1, "vss", ring[0], ring[1], ring[2], ring[1] + RING_MET)
    return drawing.cell


def placement_problems():
    """Rz of one segment a side has no common centroid, so no group is matched."""
    return units.findings([("rz", [ZERO_ROW], ZEROS, ())])


def main(argv=None):
    return units.run(CELL, draw, placement_problems, argv)


if __name__ == "__main__":
    sys.exit(main())
