"""Layers, rules and unit devices shared by the drawn blocks: MOS finger rows, tap rings, labels."""

import argparse
import pathlib
import sys

import gdstk

from alcentro.placement import parse

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}

# rule-driven dimensions, nm
SD = 360            # contacted source or drain between gates
GAP = 400           # diffusion break
CUT = 170           # licon and mcon
LICON_PITCH = 340
MCON_PITCH = 360
STRIP = 290         # met1 over a contact column
LI_WIDE = 330
STUB = 320          # met1 from a gate head to its bus
BUS = 320           # met2 bus
VIA_CUT = 150
VIA2_CUT = 200
COLUMN = 400        # met3 column
HEAD = 520          # poly head below or above the diffusion
HEAD_LICON = 250    # poly licon from the diffusion edge
HEAD_OFFSET = 250   # gate licon off the finger centre, so stubs of two rows pass
ENDCAP = 150
IMPLANT = 125
RING = 410          # tap ring width
RING_MET = 410
BUS_GAP = 400
WELL_ENCLOSURE = 300
WELL_SPACE = 1270
RING_GAP = 1000     # array diffusion to ring tap


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        if x0 % 5 or x1 % 5 or y0 % 5 or y1 % 5:
            raise ValueError(f"off-grid box on {layer}: {x0} {y0} {x1} {y1}")
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def label(self, layer, text, x0, y0, x1, y1):
        self.box(PIN[layer], x0, y0, x1, y1)
        self.cell.add(gdstk.Label(text, ((x0 + x1) / 2000, (y0 + y1) / 2000),
                                  layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def cuts(start, stop, size, pitch, margin):
    """Centres of cuts of one size, evenly filling start..stop with a margin at each end."""
    room = stop - start - 2 * margin
    count = max(1, (room + pitch - size) // pitch)
    span = count * pitch - (pitch - size)
    first = start + margin + (room - span) // 2 + size // 2
    first -= first % 5
    return [first + index * pitch for index in range(count)]


def column(drawing, x, y0, y1):
    """Licon, li and mcon column over a diffusion from y0 to y1, centred on x."""
    licons = cuts(y0, y1, CUT, LICON_PITCH, 100)
    for y in licons:
        drawing.square(LICON, x, y, CUT)
    li_bottom, li_top = licons[0] - CUT // 2 - 80, licons[-1] + CUT // 2 + 80
    drawing.box(LI, x - LI_WIDE // 2, li_bottom, x + LI_WIDE // 2, li_top)
    mcons = cuts(li_bottom, li_top, CUT, MCON_PITCH, 30)
    for y in mcons:
        drawing.square(MCON, x, y, CUT)
    return li_bottom, li_top, mcons[0] - CUT // 2 - 60, mcons[-1] + CUT // 2 + 60


def row_geometry(row, length):
    """x of every contacted region and gate of a parsed row, from its left end."""
    regions_at = {region.x: region for region in row.regions}
    fingers_at = {finger.slot: finger for finger in row.fingers}
    regions, gates = [], []
    x = 0
    for boundary in range(row.slots + 1):
        if boundary in regions_at:
            regions.append((x, x + SD, regions_at[boundary]))
            x += SD
        if boundary == row.slots:
            break
        if boundary in fingers_at:
            gates.append((x, x + length, fingers_at[boundary]))
            x += length
        else:
            x += GAP
    return regions, gates, x


class Array:
    """Two rows of one device type, gate heads facing a channel between them."""

    def __init__(self, rows, devices, width, length, gate_buses, top_buses, bottom_buses, ring_net):
        self.parsed = parse(rows, devices)
        self.width, self.length = width, length
        self.gate_buses, self.top_buses, self.bottom_buses = gate_buses, top_buses, bottom_buses
        self.ring_net = ring_net
        geometry = [row_geometry(row, length) for row in self.parsed]
        self.span = geometry[0][2]
        if any(total != self.span for _, _, total in geometry):
            raise ValueError("rows of one array must have the same drawn length")
        self.geometry = geometry
        self.channel = 2 * HEAD + len(gate_buses) * BUS + (len(gate_buses) + 1) * 300
        self.top_zone = BUS_GAP + len(top_buses) * (BUS + BUS_GAP)
        self.bottom_zone = BUS_GAP + len(bottom_buses) * (BUS + BUS_GAP)
        self.height = self.bottom_zone + 2 * width + self.channel + self.top_zone

    def bus_y(self, side, net):
        """Centre of a met2 bus beside the rows."""
        if side == "top":
            index = self.top_buses.index(net)
            return self.row0_top + BUS_GAP + index * (BUS + BUS_GAP) + BUS // 2
        index = self.bottom_buses.index(net)
        return self.row1_bottom - BUS_GAP - index * (BUS + BUS_GAP) - BUS // 2

    def gate_bus_y(self, net):
        index = self.gate_buses.index(net)
        return self.row0_bottom - HEAD - 300 - index * (BUS + 300) - BUS // 2

    def draw(self, drawing, x0, y0, implant, ring_inner):
        """Draw with the lower zone's bottom at y0; ring_inner gives the ring's inner edges (bottom, top)."""
        self.row1_bottom = y0 + self.bottom_zone
        self.row0_bottom = self.row1_bottom + self.width + self.channel
        self.row0_top = self.row0_bottom + self.width
        bus_ends = {}
        rows = ((self.row0_bottom, True, "top", ring_inner[1]), (self.row1_bottom, False, "bottom", ring_inner[0]))
        for (regions, gates, _), (bottom, heads_down, side, ring_edge) in zip(self.geometry, rows):
            top = bottom + self.width
            edge = bottom if heads_down else top
            away = 1 if heads_down else -1
            offset = -HEAD_OFFSET if heads_down else HEAD_OFFSET

            # gates with their heads
            for gate_x0, gate_x1, finger in gates:
                x0g, x1g = x0 + gate_x0, x0 + gate_x1
                drawing.box(DIFF, x0g - SD, bottom, x1g + SD, top)
                far = top + ENDCAP if heads_down else bottom - ENDCAP
                drawing.box(POLY, x0g, edge - away * HEAD, x1g, far)
                licon_y = edge - away * (HEAD_LICON + CUT // 2)
                licon_x = (x0g + x1g) // 2 + offset
                drawing.square(LICON, licon_x, licon_y, CUT)
                drawing.square(LI, licon_x, licon_y, LI_WIDE)
                if finger.dummy:
                    # tie the dummy gate to its own diffusion on the head side
                    region_x = x0g - SD // 2 if offset < 0 else x1g + SD // 2
                    drawing.box(LI, region_x, licon_y - LI_WIDE // 2, licon_x, licon_y + LI_WIDE // 2)
                    drawing.box(LI, region_x - LI_WIDE // 2, edge + away * 200, region_x + LI_WIDE // 2,
                                licon_y - away * (LI_WIDE // 2))
                    continue
                drawing.square(MCON, licon_x, licon_y, CUT)
                bus = self.gate_bus_y(finger.gate)
                drawing.box(MET1, licon_x - STUB // 2, licon_y + away * (CUT // 2 + 60),
                            licon_x + STUB // 2, bus - away * (VIA_CUT // 2 + 85))
                drawing.square(VIA, licon_x, bus, VIA_CUT)
                ends = bus_ends.setdefault(("gate", finger.gate), [licon_x, licon_x])
                ends[0], ends[1] = min(ends[0], licon_x), max(ends[1], licon_x)
            first, last = x0 + gates[0][0], x0 + gates[-1][1]
            drawing.box(NPC, first - 100, edge - away * HEAD, last + 100, edge - away * 150)

            # sources and drains up or down to their bus or ring
            for region_x0, region_x1, region in regions:
                x = x0 + (region_x0 + region_x1) // 2
                net = region.nets[0]
                _, _, metal_bottom, metal_top = column(drawing, x, bottom, top)
                if net == self.ring_net:
                    target = ring_edge + away * (RING_MET // 2)
                else:
                    target = self.bus_y(side, net) + away * (VIA_CUT // 2 + 85)
                    drawing.square(VIA, x, self.bus_y(side, net), VIA_CUT)
                    ends = bus_ends.setdefault((side, net), [x, x])
                    ends[0], ends[1] = min(ends[0], x), max(ends[1], x)
                if heads_down:
                    drawing.box(MET1, x - STRIP // 2, metal_bottom, x + STRIP // 2, target)
                else:
                    drawing.box(MET1, x - STRIP // 2, target, x + STRIP // 2, metal_top)

        drawing.box(implant, x0 - IMPLANT, self.row1_bottom - IMPLANT, x0 + self.span + IMPLANT,
                    self.row0_top + IMPLANT)
        self.bus_ends = bus_ends

    def bus(self, drawing, side, net, reach=()):
        """met2 bus over its vias, stretched to reach every x given."""
        y = self.gate_bus_y(net) if side == "gate" else self.bus_y(side, net)
        x0, x1 = self.bus_ends[(side, net)]
        x0, x1 = min([x0, *reach]), max([x1, *reach])
        drawing.box(MET2, x0 - VIA2_CUT // 2 - 85, y - BUS // 2, x1 + VIA2_CUT // 2 + 85, y + BUS // 2)
        return y


def tap_bar(drawing, x0, y0, x1, y1, implant, start=None, stop=None):
    """Tap strip with its implant, li and met1, contacted from start to stop along its length."""
    drawing.box(TAP, x0, y0, x1, y1)
    drawing.box(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    if x1 - x0 >= y1 - y0:
        start, stop = (x0, x1) if start is None else (start, stop)
        y = (y0 + y1) // 2
        for x in cuts(start, stop, CUT, LICON_PITCH, 120):
            drawing.square(LICON, x, y, CUT)
        drawing.box(LI, x0 + 40, y - LI_WIDE // 2, x1 - 40, y + LI_WIDE // 2)
        for x in cuts(start + 40, stop - 40, CUT, MCON_PITCH, 60):
            drawing.square(MCON, x, y, CUT)
        drawing.box(MET1, x0, y - RING_MET // 2, x1, y + RING_MET // 2)
    else:
        start, stop = (y0, y1) if start is None else (start, stop)
        x = (x0 + x1) // 2
        for y in cuts(start, stop, CUT, LICON_PITCH, 120):
            drawing.square(LICON, x, y, CUT)
        drawing.box(LI, x - LI_WIDE // 2, y0 + 40, x + LI_WIDE // 2, y1 - 40)
        for y in cuts(start + 40, stop - 40, CUT, MCON_PITCH, 60):
            drawing.square(MCON, x, y, CUT)
        drawing.box(MET1, x - RING_MET // 2, y0, x + RING_MET // 2, y1)


def ring(drawing, x0, y0, x1, y1, implant):
    """Tap ring with outer edges x0, y0, x1, y1; the sides are contacted clear of the corners."""
    tap_bar(drawing, x0, y0, x1, y0 + RING, implant)
    tap_bar(drawing, x0, y1 - RING, x1, y1, implant)
    clear = RING + 300
    tap_bar(drawing, x0, y0, x0 + RING, y1, implant, y0 + clear, y1 - clear)
    tap_bar(drawing, x1 - RING, y0, x1, y1, implant, y0 + clear, y1 - clear)


def via_stack(drawing, x, y, down_to_met1=True):
    """met3 down to met2, and on to met1 where asked."""
    drawing.square(VIA2, x, y, VIA2_CUT)
    drawing.square(MET2, x, y, 480)
    if down_to_met1:
        drawing.square(VIA, x, y, VIA_CUT)


def run(cell, draw, placement_problems, argv=None):
    """Command line of a block script: check the placement strings, then write the GDS."""
    parser = argparse.ArgumentParser(description=f"draw {cell} as GDS")
    parser.add_argument("output", nargs="?", default=f"build/gds/{cell}.gds")
    arguments = parser.parse_args(argv)
    problems = placement_problems()
    if problems:
        for problem in problems:
            print(f"placement: {problem}", file=sys.stderr)
        print("placement rejected, nothing drawn", file=sys.stderr)
        return 1
    write(draw, arguments.output)
    print(f"wrote {arguments.output}")
    return 0


def write(draw, path):
    """GDS of the cell that draw() returns, as a library of its own."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(draw())
    library.write_gds(str(path))
