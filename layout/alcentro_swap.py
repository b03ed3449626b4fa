"""Layout of alcentro_swap: a leg's straight and crossed switches side by side, the legs mirrored, and the
enable buffers below, written as GDS."""

import sys

from alcentro.placement import Device, mirror_problems
from layout import units
from layout.alcentro_mux import PORT, SIDE, STRAP, WELL_GAP, strap
from layout.units import (BUS, CombArray, Drawing, MET1, MET2, MET3, MET4, NSDM, NWELL, PSDM, RING, RING_GAP,
                          RING_MET, VIA2, VIA2_CUT, VIA3, VIA3_CUT, WELL_ENCLOSURE, ring)

CELL = "alcentro_swap"
STATES = ("straight", "crossed")

# row 0 is the p leg and row 1 the n leg; both switches of a row start on a shared sig drain
SWITCH_ROWS = ["X|ab|X", "X|cd|X"]
SWITCHES = {
    "X": Device("vss", "vss", "vss", "vss", dummy=True),
    "A": Device("sig_p", "gate_straight", "amp_p", "vss", fingers=24),
    "B": Device("sig_p", "gate_crossed", "amp_n", "vss", fingers=24),
    "C": Device("sig_n", "gate_straight", "amp_n", "vss", fingers=24),
    "D": Device("sig_n", "gate_crossed", "amp_p", "vss", fingers=24),
}
MIRROR = {"sig_p": "sig_n", "amp_p": "amp_n"}

# drivers on row 0 and first inverters on row 1, each under its driver's centre
BUFFER_ROWS = ["AB", "XXXCXXXXXXDXXX"]


def buffers(rail):
    devices = {"X": Device(rail, rail, rail, rail, dummy=True)}
    for driver, inverter, state in (("A", "C", "straight"), ("B", "D", "crossed")):
        devices[driver] = Device(f"gate_{state}", f"off_{state}", rail, rail, fingers=8)
        devices[inverter] = Device(f"off_{state}", state, rail, rail, fingers=2)
    return devices


NMOS = buffers("vss")
PMOS = buffers("vdd")

# finger sizes in nm, as in design/alcentro_swap.spice
SWITCH_W, SWITCH_L = 6750, 150
NMOS_W, PMOS_W, BUFFER_L = 1000, 2000, 150

# the amp nets cross between the rows, amp_p in met3 and amp_n in met4, each stepping over at its
# own height and distance from the centre, so that they meet at one crossing only
AMP_P_STEP, AMP_N_STEP = 1000, 2200
AMP_P_RISE, AMP_N_RISE = 400, -400
JOG = 400           # met4 over a via3
PAD = 500           # met3 under a via3, for the met3 area rule


def state_nets(prefix):
    return tuple(f"{prefix}{state}" for state in STATES)


def draw():
    """The whole crossing as a gdstk cell; placements are drawn as given."""
    drawing = Drawing(CELL)
    switches = CombArray(SWITCH_ROWS, SWITCHES, SWITCH_W, SWITCH_L, [state_nets("gate_")],
                         ["sig_p", ("amp_p", "amp_n")], ["sig_n", ("amp_n", "amp_p")], "vss")
    nmos = CombArray(BUFFER_ROWS, NMOS, NMOS_W, BUFFER_L, [state_nets("off_"), STATES], [state_nets("gate_")],
                     [state_nets("off_")], "vss")
    pmos = CombArray(BUFFER_ROWS, PMOS, PMOS_W, BUFFER_L, [state_nets("off_"), STATES], [state_nets("gate_")],
                     [state_nets("off_")], "vdd")

    # floor plan, bottom up: nmos buffers in a p ring, pmos buffers in an n ring, the legs in their own p ring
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

    for x in (-outer, outer - RING_MET):
        drawing.box(MET1, x, nmos_ring[1] - RING, x + RING_MET, switch_ring[0] + RING)

    # each enable's gate strap at its switches' centre, across both legs to the top ring; the buffer's
    # own straps stand beside its centre
    for slot, state in ((2, "straight"), (26, "crossed")):
        centre = switches.run_centre(0, slot)
        buffer = nmos.run_centre(0, 0 if state == "straight" else 8)
        if pmos.run_centre(0, 0 if state == "straight" else 8) != buffer:
            raise ValueError(f"the {state} buffer's nmos and pmos are off one centre")
        gate, off = f"gate_{state}", f"off_{state}"
        strap(drawing, centre, [(nmos, "top", gate), (pmos, "top", gate), (switches, "gate", gate)],
              top=switch_ring[1])
        strap(drawing, buffer - SIDE, [(nmos, "bottom", off), (nmos, "gate", off), (pmos, "bottom", off),
                                       (pmos, "gate", off)])
        strap(drawing, buffer + SIDE, [(nmos, "gate", state), (pmos, "gate", state)], bottom=0)
        drawing.label(MET3, state, buffer + SIDE - STRAP // 2, 0, buffer + SIDE + STRAP // 2, PORT)

    # sig leaves to the left, amp to the right from the lower row's side
    for side, leg in (("top", "p"), ("bottom", "n")):
        y = switches.bus(drawing, side, f"sig_{leg}", reach=[-outer - PORT])
        drawing.label(MET2, f"sig_{leg}", -outer - PORT, y - BUS // 2, -outer, y + BUS // 2)

    middle = (switches.run_centre(0, 2) + switches.run_centre(0, 26)) // 2
    channel = switches.gate_bus_y("gate_straight")
    crossing(drawing, switches, middle, channel, outer)

    drawing.label(MET1, "vdd", -inner, pmos_ring[1] - RING_MET, inner, pmos_ring[1])
    drawing.label(MET1, "vss", -outer, switch_ring[1] - RING_MET, outer, switch_ring[1])
    return drawing.cell


def crossing(drawing, switches, middle, channel, outer):
    """amp_p from the straight switch of the p leg to the crossed one of the n leg, and amp_n the other way."""
    top_p = switches.bus(drawing, "top", "amp_p", reach=[middle - AMP_P_STEP])
    bottom_p = switches.bus(drawing, "bottom", "amp_p", reach=[middle + AMP_P_STEP, outer + PORT])
    top_n = switches.bus(drawing, "top", "amp_n", reach=[middle + AMP_N_STEP, outer + PORT])
    bottom_n = switches.bus(drawing, "bottom", "amp_n", reach=[middle - AMP_N_STEP])

    jog_p = channel + AMP_P_RISE
    drawing.square(VIA2, middle - AMP_P_STEP, top_p, VIA2_CUT)
    drawing.square(VIA2, middle + AMP_P_STEP, bottom_p, VIA2_CUT)
    step(drawing, MET3, STRAP, middle - AMP_P_STEP, top_p, middle + AMP_P_STEP, bottom_p, jog_p)

    jog_n = channel + AMP_N_RISE
    for x, y in ((middle + AMP_N_STEP, top_n), (middle - AMP_N_STEP, bottom_n)):
        drawing.square(VIA2, x, y, VIA2_CUT)
        drawing.square(MET3, x, y, PAD)
        drawing.square(VIA3, x, y, VIA3_CUT)
    step(drawing, MET4, JOG, middle + AMP_N_STEP, top_n, middle - AMP_N_STEP, bottom_n, jog_n)

    for net, y in (("amp_n", top_n), ("amp_p", bottom_p)):
        drawing.label(MET2, net, outer, y - BUS // 2, outer + PORT, y + BUS // 2)


def step(drawing, layer, width, x_top, y_top, x_bottom, y_bottom, y_jog):
    """A wire from (x_top, y_top) down to y_jog, across to x_bottom and down to (x_bottom, y_bottom)."""
    half = width // 2
    drawing.box(layer, x_top - half, y_jog - half, x_top + half, y_top + half)
    drawing.box(layer, min(x_top, x_bottom) - half, y_jog - half, max(x_top, x_bottom) + half, y_jog + half)
    drawing.box(layer, x_bottom - half, y_bottom - half, x_bottom + half, y_jog + half)


def placement_problems():
    problems = units.findings([("switches", SWITCH_ROWS, SWITCHES, ()), ("nmos", BUFFER_ROWS, NMOS, ()),
                               ("pmos", BUFFER_ROWS, PMOS, ())])
    problems += [f"legs: {problem}" for problem in mirror_problems(SWITCH_ROWS, SWITCHES, MIRROR)]
    return problems


def main(argv=None):
    return units.run(CELL, draw, placement_problems, argv)


if __name__ == "__main__":
    sys.exit(main())
