"""Layout of alcentro_swap: a leg's straight and crossed switches side by side, the legs mirrored, and the
enable buffers below, written as GDS."""

import sys

from alcentro.placement import Device, mirror_problems
from layout import units
from layout.alcentro_mux import PORT, SIDE, STRAP, floor_plan, strap
from layout.units import (BUS, CombArray, Drawing, MET1, MET2, MET3, MET4, RING_MET, STRIP, VIA, VIA2, VIA2_CUT, VIA3,
                          VIA3_CUT, VIA_CUT, cuts)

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

# the amp nets cross in the channel on two layers each, met3 down to the legs and met4 across and out to the
# pins, amp_p at NEAR either side of the centre and amp_n at FAR. Each jog sits as far off the centre line as
# its risers stand off the centre, so that its right corner, where the exit leaves, is as far from one leg's
# bus as from the other's, and the shorter jog's longer exit gives both nets the same length to the pins.
WIRE = 2000         # risers, jogs and exits
NEAR, FAR = 1950, 4250
EXIT_STEP = 10000   # both exits climb (FAR - NEAR) / 2 here, to pins at mirror heights
# a met3 foot along each amp bus half takes the riser's current through two rows of via2s
FOOT = (950, 5650)  # clear of the sig stack and of the gate straps
FOOT_BELOW, FOOT_ABOVE = 400, 800
CUT_PITCH = 400
# each bus is widened in met2 where its side has room: amp outward over the ring, sig inward over its leg,
# where every sig strip gets more via1s
AMP_GROWTH = 770
SIG_GROWTH = 2000
STRIP_VIAS = 5
# each amp strip runs on past its bus for a second via1, stopping short of the ring's met1
AMP_VIA, AMP_STRIP_END = 330, 490
# sig enters each leg at the shared drain in the middle, through a via2 and via3 stack from a met4 feed
STACK_WIDTH = 1300
BRANCHES = [("amp_p", "top", -NEAR), ("amp_p", "bottom", NEAR), ("amp_n", "top", FAR), ("amp_n", "bottom", -FAR)]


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

    outer, inner, pmos_ring, switch_ring = floor_plan(drawing, switches, nmos, pmos)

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

    centre = (switch_ring[0] + switch_ring[1]) // 2
    for side, leg in (("top", "p"), ("bottom", "n")):
        sig_feed(drawing, switches, side, f"sig_{leg}", outer)
    crossing(drawing, switches, centre, outer)

    drawing.label(MET1, "vdd", -inner, pmos_ring[1] - RING_MET, inner, pmos_ring[1])
    drawing.label(MET1, "vss", -outer, switch_ring[1] - RING_MET, outer, switch_ring[1])
    return drawing.cell


def sig_feed(drawing, switches, side, net, outer):
    """met4 from the pin at the left edge to a stack on the shared sig drain at x = 0."""
    y = switches.bus(drawing, side, net)
    inward = -1 if side == "top" else 1
    edge = y - inward * (BUS // 2)
    low, high = sorted((edge, y + inward * (BUS // 2 + SIG_GROWTH)))
    widen(drawing, switches, side, net, low, high)

    row = 0 if side == "top" else 1
    for region in switches.parsed[row].regions:
        if region.nets[0] == net:
            x = switches.region_x(row, region.x)
            for offset in range(1, STRIP_VIAS):
                drawing.square(VIA, x, y + inward * offset * CUT_PITCH, VIA_CUT)

    half = STACK_WIDTH // 2
    drawing.box(MET3, -half, low - 70, half, high + 70)
    drawing.box(MET4, -outer - PORT, low - 70, half, high + 70)
    for x in cuts(-half, half, VIA2_CUT, CUT_PITCH, 150):
        for y_cut in cuts(low, high, VIA2_CUT, CUT_PITCH, 40):
            drawing.square(VIA2, x, y_cut, VIA2_CUT)
            drawing.square(VIA3, x, y_cut, VIA3_CUT)
    drawing.label(MET4, net, -outer - PORT, low - 70, -outer, high + 70)


def widen(drawing, switches, side, net, low, high):
    """Extra met2 over a bus's length from low to high."""
    left, right = switches.bus_ends[(side, net)]
    drawing.box(MET2, left - VIA2_CUT // 2 - 85, low, right + VIA2_CUT // 2 + 85, high)


def crossing(drawing, switches, centre, outer):
    """amp_p from the straight switch of the p leg to the crossed one of the n leg, and amp_n the other way."""
    jogs = {"amp_p": centre + NEAR, "amp_n": centre - FAR}
    for net, side, x in BRANCHES:
        branch(drawing, switches, net, side, x, jogs[net])

    pin_offset = (NEAR + FAR) // 2
    half = WIRE // 2
    for net, reach, pin in (("amp_p", NEAR, centre + pin_offset), ("amp_n", FAR, centre - pin_offset)):
        jog = jogs[net]
        drawing.box(MET4, -reach - half, jog - half, EXIT_STEP + half, jog + half)
        drawing.box(MET4, EXIT_STEP - half, min(jog, pin) - half, EXIT_STEP + half, max(jog, pin) + half)
        drawing.box(MET4, EXIT_STEP - half, pin - half, outer + PORT, pin + half)
        drawing.label(MET4, net, outer, pin - half, outer + PORT, pin + half)


def branch(drawing, switches, net, side, x, jog):
    """A met3 foot on the net's bus half on the side of x, and a riser at x from it to the jog."""
    y = switches.bus(drawing, side, net)
    outward = 1 if side == "top" else -1
    widen(drawing, switches, side, net, y, y + outward * (BUS // 2 + AMP_GROWTH))
    row = 0 if side == "top" else 1
    for region in switches.parsed[row].regions:
        if region.nets[0] == net:
            strip_x = switches.region_x(row, region.x)
            drawing.box(MET1, strip_x - STRIP // 2, y, strip_x + STRIP // 2, y + outward * AMP_STRIP_END)
            drawing.square(VIA, strip_x, y + outward * AMP_VIA, VIA_CUT)
    sign = 1 if x > 0 else -1
    below, above = (FOOT_BELOW, FOOT_ABOVE) if side == "top" else (FOOT_ABOVE, FOOT_BELOW)
    drawing.box(MET3, sign * FOOT[0], y - below, sign * FOOT[1], y + above)
    for offset in cuts(FOOT[0], FOOT[1], VIA2_CUT, CUT_PITCH, 100):
        for level in (0, 1):
            drawing.square(VIA2, sign * offset, y + outward * level * CUT_PITCH, VIA2_CUT)

    half = WIRE // 2
    drawing.box(MET3, x - half, min(y, jog) - half, x + half, max(y, jog) + half)
    for cut_x in cuts(x - half, x + half, VIA3_CUT, CUT_PITCH, 150):
        for cut_y in cuts(jog - half, jog + half, VIA3_CUT, CUT_PITCH, 150):
            drawing.square(VIA3, cut_x, cut_y, VIA3_CUT)


def placement_problems():
    problems = units.findings([("switches", SWITCH_ROWS, SWITCHES, ()), ("nmos", BUFFER_ROWS, NMOS, ()),
                               ("pmos", BUFFER_ROWS, PMOS, ())])
    problems += [f"legs: {problem}" for problem in mirror_problems(SWITCH_ROWS, SWITCHES, MIRROR)]
    return problems


def main(argv=None):
    return units.run(CELL, draw, placement_problems, argv)


if __name__ == "__main__":
    sys.exit(main())
