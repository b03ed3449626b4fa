"""Layers, rules and unit devices shared by the drawn blocks: MOS finger rows, resistor rows, MIM
capacitors, tap rings, labels."""

import argparse
import pathlib
import sys

import gdstk

from alcentro.placement import check, parse

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
NPC = (95, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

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

# res_high_po segments
HEAD_POLY = 2080    # poly beyond the resistor marker, for one 2.0 um contact slot
SLOT = 190          # contact slot across the segment
SLOT_LENGTH = 2000
SLOT_SPACE = 520
SLOT_MARGIN = 80
SEGMENT_SPACE = 480
RPM_ENCLOSURE = 200
RPM_WIDTH = 1270
RESISTOR_NPC = 95
RESISTOR_RING_GAP = 1000

# cap_mim_m3_1
VIA3_CUT = 200
VIA3_PITCH = 400
MIM_MET3 = 200      # bottom plate beyond the capm
MIM_VIA3 = 300      # capm edge to the nearest via3
MIM_MET4 = 200      # top plate inside the capm
MIM_SPACE = 2000    # capm to capm, for the bottom plates' 1.2 um and magic's 1.34 um to other met3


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


def widen(ends, key, x):
    """Stretch the span of bus key in ends to take in x."""
    span = ends.setdefault(key, [x, x])
    span[0], span[1] = min(span[0], x), max(span[1], x)


def met2_bus(drawing, y, span, reach=()):
    """met2 track at y over the vias of span, stretched to reach every x given."""
    x0, x1 = min([span[0], *reach]), max([span[1], *reach])
    drawing.box(MET2, x0 - VIA2_CUT // 2 - 85, y - BUS // 2, x1 + VIA2_CUT // 2 + 85, y + BUS // 2)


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


def levels(entries):
    """Bus levels from a list whose entries are nets or tuples of nets that share one level side by side."""
    return [tuple(entry) if isinstance(entry, (tuple, list)) else (entry,) for entry in entries]


def level_of(levels, net):
    for index, level in enumerate(levels):
        if net in level:
            return index
    raise ValueError(f"{net} has no bus level")


class Array:
    """Two rows of one device type, gate heads facing a channel between them.

    gate_buses, top_buses and bottom_buses list the met2 levels from row 0 down in the channel and
    outward from the rows beside it; an entry may be a tuple of nets that share one level side by
    side, where their spans do not meet.
    """

    pad = 0             # poly pad round each gate licon
    stub = STUB

    def __init__(self, rows, devices, width, length, gate_buses, top_buses, bottom_buses, ring_net):
        self.parsed = parse(rows, devices)
        self.width, self.length = width, length
        self.gate_levels, self.top_levels, self.bottom_levels = map(levels, (gate_buses, top_buses, bottom_buses))
        self.gate_buses, self.top_buses, self.bottom_buses = (
            [net for level in entries for net in level]
            for entries in (self.gate_levels, self.top_levels, self.bottom_levels))
        self.ring_net = ring_net
        geometry = [row_geometry(row, length) for row in self.parsed]
        self.span = geometry[0][2]
        if any(total != self.span for _, _, total in geometry):
            raise ValueError("rows of one array must have the same drawn length")
        self.geometry = geometry
        count = len(self.gate_levels)
        self.channel = 2 * HEAD + count * BUS + (count + 1) * 300
        self.top_zone = BUS_GAP + len(self.top_levels) * (BUS + BUS_GAP)
        self.bottom_zone = BUS_GAP + len(self.bottom_levels) * (BUS + BUS_GAP)
        self.height = self.bottom_zone + 2 * width + self.channel + self.top_zone

    def head_offset(self):
        """Gate licon off the finger centre."""
        return HEAD_OFFSET

    def bus_y(self, side, net):
        """Centre of a met2 bus beside the rows."""
        if side == "top":
            index = level_of(self.top_levels, net)
            return self.row0_top + BUS_GAP + index * (BUS + BUS_GAP) + BUS // 2
        index = level_of(self.bottom_levels, net)
        return self.row1_bottom - BUS_GAP - index * (BUS + BUS_GAP) - BUS // 2

    def gate_bus_y(self, net):
        index = level_of(self.gate_levels, net)
        return self.row0_bottom - HEAD - 300 - index * (BUS + 300) - BUS // 2

    def region_x(self, row, boundary):
        """Centre x of the contacted region at a slot boundary of a row, once drawn."""
        regions, _, _ = self.geometry[row]
        for start, stop, region in regions:
            if region.x == boundary:
                return self.x0 + (start + stop) // 2
        raise ValueError(f"row {row} has no region at boundary {boundary}")

    def draw(self, drawing, x0, y0, implant, ring_inner):
        """Draw with the lower zone's bottom at y0; ring_inner gives the ring's inner edges (bottom, top)."""
        self.x0 = x0
        self.row1_bottom = y0 + self.bottom_zone
        self.row0_bottom = self.row1_bottom + self.width + self.channel
        self.row0_top = self.row0_bottom + self.width
        bus_ends = {}
        rows = ((self.row0_bottom, True, "top", ring_inner[1]), (self.row1_bottom, False, "bottom", ring_inner[0]))
        for (regions, gates, _), (bottom, heads_down, side, ring_edge) in zip(self.geometry, rows):
            top = bottom + self.width
            edge = bottom if heads_down else top
            away = 1 if heads_down else -1
            for gate_x0, gate_x1, _ in gates:
                drawing.box(DIFF, x0 + gate_x0 - SD, bottom, x0 + gate_x1 + SD, top)
            licon_left, licon_right = self.draw_gates(drawing, x0, regions, gates, (bottom, top), heads_down,
                                                      bus_ends)
            # npc over the heads, 0.1 um round every gate licon (licon.15), the offset licon of an end
            # finger included, which stands past the finger's edge
            first, last = min(x0 + gates[0][0], licon_left), max(x0 + gates[-1][1], licon_right)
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
                    widen(bus_ends, (side, net), x)
                if heads_down:
                    drawing.box(MET1, x - STRIP // 2, metal_bottom, x + STRIP // 2, target)
                else:
                    drawing.box(MET1, x - STRIP // 2, target, x + STRIP // 2, metal_top)

        drawing.box(implant, x0 - IMPLANT, self.row1_bottom - IMPLANT, x0 + self.span + IMPLANT,
                    self.row0_top + IMPLANT)
        self.bus_ends = bus_ends

    @staticmethod
    def head_side(span, heads_down):
        """(edge, away, far, licon_y) of a row spanning (bottom, top): the diffusion edge that the heads
        leave from, +1 or -1 for the direction from the heads into the row, the poly's far end past the
        endcap, and the centre of the head contacts."""
        bottom, top = span
        edge = bottom if heads_down else top
        away = 1 if heads_down else -1
        far = top + ENDCAP if heads_down else bottom - ENDCAP
        return edge, away, far, edge - away * (HEAD_LICON + CUT // 2)

    def draw_gates(self, drawing, x0, regions, gates, span, heads_down, bus_ends):
        """Poly of every finger of a row, each with its own head contact and met1 stub to its gate bus.

        Returns the x of the outer edges of the row's leftmost and rightmost gate licons."""
        edge, away, far, licon_y = self.head_side(span, heads_down)
        offset = -self.head_offset() if heads_down else self.head_offset()
        licon_edges = []
        for gate_x0, gate_x1, finger in gates:
            x0g, x1g = x0 + gate_x0, x0 + gate_x1
            drawing.box(POLY, x0g, edge - away * HEAD, x1g, far)
            licon_x = (x0g + x1g) // 2 + offset
            licon_edges += [licon_x - CUT // 2, licon_x + CUT // 2]
            if self.pad:
                drawing.square(POLY, licon_x, licon_y, self.pad)
            drawing.square(LICON, licon_x, licon_y, CUT)
            drawing.square(LI, licon_x, licon_y, LI_WIDE)
            if finger.dummy:
                # tie the dummy gate to its own diffusion on the head side
                region_x = x0g - SD // 2 if offset < 0 else x1g + SD // 2
                drawing.box(LI, region_x, licon_y - LI_WIDE // 2, licon_x, licon_y + LI_WIDE // 2)
                drawing.box(LI, region_x - LI_WIDE // 2, edge + away * 200, region_x + LI_WIDE // 2,
                            licon_y - away * (LI_WIDE // 2))
                continue
            self.stub_to_bus(drawing, licon_x, licon_y, away, finger.gate, bus_ends)
        return min(licon_edges), max(licon_edges)

    def stub_to_bus(self, drawing, x, licon_y, away, net, bus_ends):
        """mcon over a head's li, and a met1 stub from it to the net's gate bus."""
        drawing.square(MCON, x, licon_y, CUT)
        bus = self.gate_bus_y(net)
        drawing.box(MET1, x - self.stub // 2, licon_y + away * (CUT // 2 + 60),
                    x + self.stub // 2, bus - away * (VIA_CUT // 2 + 85))
        drawing.square(VIA, x, bus, VIA_CUT)
        widen(bus_ends, ("gate", net), x)

    def bus(self, drawing, side, net, reach=()):
        """met2 bus over its vias, stretched to reach every x given."""
        y = self.gate_bus_y(net) if side == "gate" else self.bus_y(side, net)
        met2_bus(drawing, y, self.bus_ends[(side, net)], reach)
        return y


class ShortGateArray(Array):
    """Array of gates too short for the shared head contact.

    A gate of 0.5 um cannot hold its licon at the shared offset, and two met1 stubs of the shared
    width do not pass between fingers at its pitch. Each head therefore gets a poly pad round its
    licon, the stubs are narrowed to the via's enclosure, and the contacts sit a quarter pitch off
    the finger centre, so that the two rows' stubs alternate.
    """

    pad = CUT + 2 * 80
    stub = VIA_CUT + 2 * 55

    def head_offset(self):
        offset = (self.length + SD) // 4
        return offset - offset % 5


class CombArray(Array):
    """Array of minimum-length fingers whose heads join in one poly bar a unit.

    At 0.15 um a finger cannot hold a licon, and the pads of neighbours would stand closer than
    the poly spacing. The fingers of each run of one device are therefore joined by a poly bar on
    the head side, contacted along its length under one li strip, and one met1 stub at the run's
    centre goes to the gate bus. A run of dummies is tied in li to a region of its own net.
    """

    BAR_NEAR = 170      # bar edge off the diffusion, above the endcap

    def draw_gates(self, drawing, x0, regions, gates, span, heads_down, bus_ends):
        edge, away, far, licon_y = self.head_side(span, heads_down)
        licon_edges = []
        for run in self.runs(gates):
            left, right = x0 + run[0][0], x0 + run[-1][1]
            for gate_x0, gate_x1, _ in run:
                drawing.box(POLY, x0 + gate_x0, edge - away * self.BAR_NEAR, x0 + gate_x1, far)
            # a lone finger's bar is widened to hold its licon
            grow = max(0, CUT + 2 * 80 - (right - left)) // 2
            grow += grow % 5
            drawing.box(POLY, left - grow, edge - away * self.BAR_NEAR, right + grow, edge - away * HEAD)
            licons = cuts(left, right, CUT, LICON_PITCH, 80)
            licon_edges += [licons[0] - CUT // 2, licons[-1] + CUT // 2]
            for x in licons:
                drawing.square(LICON, x, licon_y, CUT)
            drawing.box(LI, licons[0] - CUT // 2 - 80, licon_y - LI_WIDE // 2, licons[-1] + CUT // 2 + 80,
                        licon_y + LI_WIDE // 2)
            finger = run[0][2]
            centre = self.centre_of(x0, run)
            if finger.dummy:
                # li from the bar down to the nearest region of the dummy's own net
                tie = min((x0 + (start + stop) // 2 for start, stop, region in regions
                           if region.nets[0] == finger.gate and region.net == finger.gate),
                          key=lambda x: abs(x - centre))
                drawing.box(LI, min(tie - LI_WIDE // 2, licons[0]), licon_y - LI_WIDE // 2,
                            max(tie + LI_WIDE // 2, licons[-1]), licon_y + LI_WIDE // 2)
                drawing.box(LI, tie - LI_WIDE // 2, edge + away * 200, tie + LI_WIDE // 2, licon_y)
                continue
            self.stub_to_bus(drawing, centre, licon_y, away, finger.gate, bus_ends)
        return min(licon_edges), max(licon_edges)

    @staticmethod
    def runs(gates):
        """Gates in runs of neighbouring fingers of one device letter."""
        found = []
        for gate in gates:
            finger = gate[2]
            if found and found[-1][-1][2].letter == finger.letter and found[-1][-1][2].slot + 1 == finger.slot:
                found[-1].append(gate)
            else:
                found.append([gate])
        return found

    @staticmethod
    def centre_of(x0, run):
        """Centre x of a run of fingers drawn from x0, on the 5 nm grid: its gate stub stands there."""
        centre = x0 + (run[0][0] + run[-1][1]) // 2
        return centre - centre % 5

    def run_centre(self, row, letter_slot):
        """Centre x of the run of fingers holding the finger at slot letter_slot of a row."""
        _, gates, _ = self.geometry[row]
        for run in self.runs(gates):
            if any(finger.slot == letter_slot for _, _, finger in run):
                return self.centre_of(self.x0, run)
        raise ValueError(f"row {row} has no finger at slot {letter_slot}")


class ResistorRow:
    """One row of like sky130_fd_pr__res_high_po segments, drawn upright side by side in a p-tap ring.

    Each letter of the placement string is one segment (see alcentro.placement.Resistor). Every
    segment has the same poly body of width by length nm, where length is the resistor marker and
    so the l that Magic extracts, and the same contacted heads. A head on the ring net is tied
    straight to the ring, and every other head climbs in met1 to a met2 track of its net above or
    below the row; the tracks join the segments of a device in series.

        row = ResistorRow("XABbaX", devices, 2000, 5000, "vss")
        row.draw(drawing, x0, y0)             # ring's outer lower-left corner
        y = row.bus(drawing, "top", "mid_p", reach=[x])

    ``top_buses`` and ``bottom_buses`` order the tracks outward from the row; by default they
    follow the heads from the left. An entry may be a tuple of nets that share one track level,
    side by side, where their spans do not meet. After construction both attributes list the
    nets alone, and ``top_levels`` and ``bottom_levels`` hold the levels. ``width``, ``height``
    and ``segment_x(slot)`` place the row.
    """

    def __init__(self, text, devices, width, length, ring_net, top_buses=None, bottom_buses=None):
        (self.parsed,) = parse([text], devices)
        self.segments = self.parsed.segments
        if not self.segments:
            raise ValueError(f"{text!r} is not a resistor row")
        self.segment_width, self.length, self.ring_net = width, length, ring_net
        if width % 5 or length % 5:
            raise ValueError(f"segment {width} by {length} nm is off the 5 nm grid")
        self.top_levels = self._levels("top_net", top_buses)
        self.bottom_levels = self._levels("bottom_net", bottom_buses)
        self.top_buses = [net for level in self.top_levels for net in level]
        self.bottom_buses = [net for level in self.bottom_levels for net in level]
        self.pitch = width + SEGMENT_SPACE
        self.span = len(self.segments) * self.pitch - SEGMENT_SPACE
        self.zones = {side: BUS_GAP + len(buses) * (BUS + BUS_GAP)
                      for side, buses in (("top", self.top_levels), ("bottom", self.bottom_levels))}
        self.core_height = length + 2 * HEAD_POLY
        self.width = 2 * (RING + RESISTOR_RING_GAP) + self.span
        self.height = 2 * (RING + RESISTOR_RING_GAP) + self.zones["top"] + self.zones["bottom"] + self.core_height

    def _levels(self, side, order):
        """Track levels outward from the row, each a tuple of nets."""
        nets = []
        for segment in self.segments:
            net = getattr(segment, side)
            if net != self.ring_net and net not in nets:
                nets.append(net)
        if order is None:
            return [(net,) for net in nets]
        levels = [tuple(entry) if isinstance(entry, (tuple, list)) else (entry,) for entry in order]
        named = [net for level in levels for net in level]
        if sorted(named) != sorted(nets):
            raise ValueError(f"tracks {list(order)} do not name exactly the nets {nets} of the "
                             f"{side.split('_')[0]} heads")
        return levels

    def segment_x(self, slot):
        """Left edge of a segment's body."""
        return self.x0 + RING + RESISTOR_RING_GAP + slot * self.pitch

    def bus_y(self, side, net):
        """Centre of the met2 track of a net above (top) or below (bottom) the row."""
        levels = self.top_levels if side == "top" else self.bottom_levels
        index = next(number for number, level in enumerate(levels) if net in level)
        if side == "top":
            return self.head_top + BUS_GAP + index * (BUS + BUS_GAP) + BUS // 2
        return self.head_bottom - BUS_GAP - index * (BUS + BUS_GAP) - BUS // 2

    def draw(self, drawing, x0, y0):
        self.x0, self.y0 = x0, y0
        self.ring_box = (x0, y0, x0 + self.width, y0 + self.height)
        self.head_bottom = y0 + RING + RESISTOR_RING_GAP + self.zones["bottom"]
        self.body_bottom = self.head_bottom + HEAD_POLY
        self.body_top = self.body_bottom + self.length
        self.head_top = self.body_top + HEAD_POLY
        self.bus_ends = {}

        for segment in self.segments:
            left = self.segment_x(segment.slot)
            right = left + self.segment_width
            drawing.box(POLY, left, self.head_bottom, right, self.head_top)
            drawing.box(POLYRES, left, self.body_bottom, right, self.body_top)
            for side, net, edge, away in (("top", segment.top_net, self.body_top, 1),
                                          ("bottom", segment.bottom_net, self.body_bottom, -1)):
                self._head(drawing, left, right, edge, away, side, net)

        first, last = self.segment_x(0), self.segment_x(0) + self.span
        rpm = (first - RPM_ENCLOSURE, self.head_bottom - RPM_ENCLOSURE,
               last + RPM_ENCLOSURE, self.head_top + RPM_ENCLOSURE)
        grow = max(0, RPM_WIDTH - (rpm[2] - rpm[0]))
        grow = (grow + 9) // 10 * 5
        rpm = (rpm[0] - grow, rpm[1], rpm[2] + grow, rpm[3])
        drawing.box(RPM, *rpm)
        # one implant over the row and its ring, as the two would stand closer than psdm.1 allows
        drawing.box(PSDM, *self.ring_box)
        drawing.box(NPC, first - RESISTOR_NPC, self.head_bottom - RESISTOR_NPC, last + RESISTOR_NPC,
                    self.head_top + RESISTOR_NPC)

        for side, buses in (("top", self.top_buses), ("bottom", self.bottom_buses)):
            for net in buses:
                self.bus(drawing, side, net)
        ring(drawing, *self.ring_box, PSDM)

    def _head(self, drawing, left, right, edge, away, side, net):
        """Contact slots, li, mcon and met1 of one head, and its met1 to a track or the ring."""
        far = edge + away * HEAD_POLY
        for x in cuts(left, right, SLOT, SLOT + SLOT_SPACE, SLOT_MARGIN):
            drawing.box(LICON, x - SLOT // 2, edge, x + SLOT // 2, edge + away * SLOT_LENGTH)
        li_near = edge - away * SLOT_MARGIN
        drawing.box(LI, left, li_near, right, far)
        columns = cuts(left, right, CUT, MCON_PITCH, 60)
        rows = cuts(min(li_near, far), max(li_near, far), CUT, MCON_PITCH, 60)
        for x in columns:
            for y in rows:
                drawing.square(MCON, x, y, CUT)
        metal_left, metal_right = columns[0] - CUT // 2 - 60, columns[-1] + CUT // 2 + 60
        metal_low, metal_high = rows[0] - CUT // 2 - 60, rows[-1] + CUT // 2 + 60
        drawing.box(MET1, min(metal_left, left), metal_low, max(metal_right, right), metal_high)

        centre = (left + right) // 2
        centre -= centre % 5
        start = metal_high if away > 0 else metal_low
        if net == self.ring_net:
            ring_edge = self.ring_box[3] - RING if away > 0 else self.ring_box[1] + RING
            target = ring_edge + away * (RING_MET // 2)
        else:
            y = self.bus_y(side, net)
            drawing.square(VIA, centre, y, VIA_CUT)
            target = y + away * (VIA_CUT // 2 + 85)
            widen(self.bus_ends, (side, net), centre)
        drawing.box(MET1, centre - STUB // 2, start, centre + STUB // 2, target)

    def bus(self, drawing, side, net, reach=()):
        """Centre y of a net's met2 track, stretched in met2 to reach every x given."""
        y = self.bus_y(side, net)
        met2_bus(drawing, y, self.bus_ends[(side, net)], reach)
        return y


class Mim:
    """One sky130_fd_pr__cap_mim_m3_1 of width by length nm: a met3 bottom plate, the capm, and a
    via3 array up to the met4 top plate, which is the first terminal in the netlist.

        cap = Mim(15800, 15800)
        cap.draw(drawing, x0, y0)             # capm lower-left corner
        cap.capm, cap.bottom, cap.top         # boxes of the capm and of the two plates

    Side by side, capms need MIM_SPACE between them. Any other met3 keeps 1.34 um from the capm.
    """

    def __init__(self, width, length):
        if width % 5 or length % 5:
            raise ValueError(f"capacitor {width} by {length} nm is off the 5 nm grid")
        if min(width, length) < 2 * MIM_VIA3 + VIA3_CUT:
            raise ValueError(f"capacitor {width} by {length} nm has no room for a via3")
        self.capacitor_width, self.capacitor_length = width, length
        self.width = width + 2 * MIM_MET3
        self.height = length + 2 * MIM_MET3

    def draw(self, drawing, x0, y0):
        x1, y1 = x0 + self.capacitor_width, y0 + self.capacitor_length
        self.capm = (x0, y0, x1, y1)
        self.bottom = (x0 - MIM_MET3, y0 - MIM_MET3, x1 + MIM_MET3, y1 + MIM_MET3)
        self.top = (x0 + MIM_MET4, y0 + MIM_MET4, x1 - MIM_MET4, y1 - MIM_MET4)
        drawing.box(CAPM, *self.capm)
        drawing.box(MET3, *self.bottom)
        drawing.box(MET4, *self.top)
        for x in cuts(x0, x1, VIA3_CUT, VIA3_PITCH, MIM_VIA3):
            for y in cuts(y0, y1, VIA3_CUT, VIA3_PITCH, MIM_VIA3):
                drawing.square(VIA3, x, y, VIA3_CUT)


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


def findings(arrays):
    """Checker findings of every (name, rows, devices, matched) array, each prefixed with its name."""
    return [f"{name}: {problem}" for name, rows, devices, matched in arrays
            for problem in check(rows, devices, matched)]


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
