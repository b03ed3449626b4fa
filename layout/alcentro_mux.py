"""Layout of alcentro_mux: the two legs of every position and the enable buffers placed from strings, written as GDS."""

import sys

from alcentro.placement import Device, mirror_problems
from layout import units
from layout.units import (BUS, CombArray, Drawing, MET1, MET2, MET3, NSDM, NWELL, PSDM, RING, RING_GAP, RING_MET,
                          VIA2, VIA2_CUT, WELL_ENCLOSURE, ring)

CELL = "alcentro_mux"

# positions from the left: channels 0 to 3, zero, channels 4 to 7
POSITIONS = [0, 1, 2, 3, 8, 4, 5, 6, 7]
P_LETTERS = "ABCDZEFGH"
N_LETTERS = "JKLMYNOPQ"


def source(position, leg):
    return "zero_ref" if position == 8 else f"ch{position}_{leg}"


# placement strings, row 0 on top; every switch starts on a drain, so neighbours share the sig regions
SWITCH_ROWS = ["X|abcdzefgh|X", "X|jklmynopq|X"]
SWITCHES = {"X": Device("vss", "vss", "vss", "vss", dummy=True)}
for letters, leg in ((P_LETTERS, "p"), (N_LETTERS, "n")):
    for letter, position in zip(letters, POSITIONS):
        SWITCHES[letter] = Device(f"sig_{leg}", f"gate{position}", source(position, leg), "vss", fingers=4)
MIRROR = {"sig_p": "sig_n", **{f"ch{channel}_p": f"ch{channel}_n" for channel in range(8)}}

# buffers in the same order and pitch, drivers on row 0 and first inverters on row 1
BUFFER_ROWS = ["ABCDZEFGH", "JKLMYNOPQ"]


def buffers(rail):
    devices = {}
    for letter, position in zip(BUFFER_ROWS[0], POSITIONS):
        devices[letter] = Device(f"gate{position}", f"off{position}", rail, rail, fingers=4)
    for letter, position in zip(BUFFER_ROWS[1], POSITIONS):
        devices[letter] = Device(f"off{position}", f"on{position}", rail, rail, fingers=4)
    return devices


NMOS = buffers("vss")
PMOS = buffers("vdd")

# finger sizes in nm, as in design/alcentro_mux.spice
SWITCH_W, SWITCH_L = 7500, 150
NMOS_W, PMOS_W, BUFFER_L = 500, 1000, 150

STRAP = 340         # met3 strap, the via2 and its enclosure
SIDE = 650          # off and on straps either side of the enable
RESERVE = 650       # zero_ref strap beside zero's enable
WELL_GAP = 1000
PORT = 1000


def nets(prefix):
    return tuple(f"{prefix}{position}" for position in POSITIONS)


def leg_levels(leg):
    return [f"sig_{leg}", tuple(source(position, leg) for position in POSITIONS)]


def draw():
    """The whole multiplexer as a gdstk cell; placements are drawn as given."""
    drawing = Drawing(CELL)
    switches = CombArray(SWITCH_ROWS, SWITCHES, SWITCH_W, SWITCH_L, [nets("gate")], leg_levels("p"),
                         leg_levels("n"), "vss")
    nmos = CombArray(BUFFER_ROWS, NMOS, NMOS_W, BUFFER_L, [nets("off"), nets("on")], [nets("gate")], [nets("off")],
                     "vss")
    pmos = CombArray(BUFFER_ROWS, PMOS, PMOS_W, BUFFER_L, [nets("off"), nets("on")], [nets("gate")], [nets("off")],
                     "vdd")

    outer, inner, pmos_ring, switch_ring = floor_plan(drawing, switches, nmos, pmos)

    # every enable at its position's centre, from the driver drains across both legs to the top ring
    centres = [switches.run_centre(0, 2 + 4 * index) for index in range(len(POSITIONS))]
    for index, (centre, position) in enumerate(zip(centres, POSITIONS)):
        if nmos.run_centre(0, 4 * index) != centre or pmos.run_centre(0, 4 * index) != centre:
            raise ValueError(f"the buffer of position {position} is off its switches' centre")
        gate, off, on = (f"{prefix}{position}" for prefix in ("gate", "off", "on"))
        strap(drawing, centre, [(nmos, "top", gate), (pmos, "top", gate), (switches, "gate", gate)],
              top=switch_ring[1])
        strap(drawing, centre - SIDE, [(nmos, "bottom", off), (nmos, "gate", off), (pmos, "bottom", off),
                                       (pmos, "gate", off)])
        strap(drawing, centre + SIDE, [(nmos, "gate", on), (pmos, "gate", on)], bottom=0)
        drawing.label(MET3, on, centre + SIDE - STRAP // 2, 0, centre + SIDE + STRAP // 2, PORT)

    # zero_ref enters in the middle, beside zero's enable, and joins both legs' zero switches
    middle = centres[POSITIONS.index(8)] + RESERVE
    low, high = strap(drawing, middle, [(switches, "top", "zero_ref"), (switches, "bottom", "zero_ref")])
    drawing.label(MET3, "zero_ref", middle - STRAP // 2, low, middle + STRAP // 2, high)

    # channel pins on their own bus pieces, and sig out to the right
    for side, leg in (("top", "p"), ("bottom", "n")):
        for position in POSITIONS[:4] + POSITIONS[5:]:
            net = source(position, leg)
            y = switches.bus(drawing, side, net)
            left, right = switches.bus_ends[(side, net)]
            drawing.label(MET2, net, left - VIA2_CUT // 2 - 85, y - BUS // 2, right + VIA2_CUT // 2 + 85, y + BUS // 2)
        y = switches.bus(drawing, side, f"sig_{leg}", reach=[outer + PORT])
        drawing.label(MET2, f"sig_{leg}", outer, y - BUS // 2, outer + PORT, y + BUS // 2)

    drawing.label(MET1, "vdd", -inner, pmos_ring[1] - RING_MET, inner, pmos_ring[1])
    drawing.label(MET1, "vss", -outer, switch_ring[1] - RING_MET, outer, switch_ring[1])
    return drawing.cell


def floor_plan(drawing, switches, nmos, pmos):
    """Bottom up: nmos buffers in a p ring, pmos buffers in an n ring, the switches in their own p ring;
    the outer and inner ring half-widths, and the pmos and switch rings' (bottom, top)."""
    outer = switches.span // 2 + RING_GAP + RING
    inner = pmos.span // 2 + RING_GAP + RING

    nmos_y = RING + 100
    nmos_ring = (0, nmos_y + nmos.height + 100 + RING)
    nmos.draw(drawing, -(nmos.span // 2), nmos_y, NSDM, (nmos_ring[0] + RING, nmos_ring[1] - RING))
    ring(drawing, -outer, nmos_ring[0], outer, nmos_ring[1], PSDM)

    well_bottom = nmos_ring[1] + WELL_GAP
    pmos_ring = (well_bottom + WELL_ENCLOSURE, well_bottom + WELL_ENCLOSURE + 2 * (RING + 100) + pmos.height)
    pmos.draw(drawing, -(pmos.span // 2), pmos_ring[0] + RING + 100, PSDM, (pmos_ring[0] + RING, pmos_ring[1] - RING))
    ring(drawing, -inner, pmos_ring[0], inner, pmos_ring[1], NSDM)
    well_top = pmos_ring[1] + WELL_ENCLOSURE
    drawing.box(NWELL, -inner - WELL_ENCLOSURE, well_bottom, inner + WELL_ENCLOSURE, well_top)

    switch_ring = (well_top + WELL_GAP, well_top + WELL_GAP + 2 * (RING + 100) + switches.height)
    switches.draw(drawing, -(switches.span // 2), switch_ring[0] + RING + 100, NSDM,
                  (switch_ring[0] + RING, switch_ring[1] - RING))
    ring(drawing, -outer, switch_ring[0], outer, switch_ring[1], PSDM)

    # both p rings joined down the sides, outside the n ring
    for x in (-outer, outer - RING_MET):
        drawing.box(MET1, x, nmos_ring[1] - RING, x + RING_MET, switch_ring[0] + RING)
    return outer, inner, pmos_ring, switch_ring


def strap(drawing, x, stops, bottom=None, top=None):
    """met3 strap at x with a via2 on the bus of every (array, side, net) stop; its ends (low, high)."""
    ys = []
    for array, side, net in stops:
        y = array.bus(drawing, side, net, reach=[x])
        drawing.square(VIA2, x, y, VIA2_CUT)
        ys.append(y)
    low = min(ys) - STRAP // 2 if bottom is None else bottom
    high = max(ys) + STRAP // 2 if top is None else top
    drawing.box(MET3, x - STRAP // 2, low, x + STRAP // 2, high)
    return low, high


def placement_problems():
    problems = units.findings([("switches", SWITCH_ROWS, SWITCHES, ()), ("nmos", BUFFER_ROWS, NMOS, ()),
                               ("pmos", BUFFER_ROWS, PMOS, ())])
    problems += [f"legs: {problem}" for problem in mirror_problems(SWITCH_ROWS, SWITCHES, MIRROR)]
    return problems


def main(argv=None):
    return units.run(CELL, draw, placement_problems, argv)


if __name__ == "__main__":
    sys.exit(main())
