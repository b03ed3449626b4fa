"""Layout of alcentro_cmfb: error pair, current mirrors, sense resistors and feed-forward capacitors
placed from strings, written as GDS."""

import sys

from alcentro.placement import Device, Resistor
from layout import units
from layout.alcentro_stage1 import LOAD_L, LOAD_ROWS, LOAD_W
from layout.units import (Array, BUS, COLUMN, Drawing, IMPLANT, MET1, MET2, MET3, MET4, Mim, MIM_SPACE, NSDM,
                          NWELL, PSDM, RING, RING_GAP, RING_MET, ResistorRow, VIA2, VIA2_CUT, VIA3, VIA3_CUT,
                          WELL_ENCLOSURE, ring, tap_bar)

CELL = "alcentro_cmfb"
LVTN = (125, 44)

# placement strings, row 0 on top
PAIR_ROWS = ["XABBAX", "XBAABX"]
PAIR = {
    "A": Device("cm_control", "cm_sense", "etail", "vss", fingers=2),
    "B": Device("replica", "cm_target", "etail", "vss", fingers=2),
    "X": Device("etail", "etail", "etail", "vss", dummy=True),
}

# eight tail and nine fixed-sink units; the spare slot of the lower row holds a dummy unit
SINK_ROWS = ["XFTFTFTFTFX", "XTFTFYFTFTX"]
SINKS = {
    "T": Device("etail", "bias_n", "vss", "vss", fingers=2),
    "F": Device("fixed", "bias_n", "vss", "vss", fingers=2),
    "Y": Device("vss", "vss", "vss", "vss", fingers=2, dummy=True),
    "X": Device("vss", "vss", "vss", "vss", dummy=True),
}

# the first stage's load unit and placement, so that each diode matches the loads it feeds
DIODE_ROWS = LOAD_ROWS
DIODES = {
    "A": Device("cm_control", "cm_control", "vss", "vss"),
    "B": Device("replica", "replica", "vss", "vss"),
    "X": Device("vss", "vss", "vss", "vss", dummy=True),
}

SOURCE_ROWS = ["XSDRRDSX", "XRDSSDRX"]
SOURCES = {
    "S": Device("cm_control", "fixed", "vdd", "vdd", fingers=2),
    "D": Device("fixed", "fixed", "vdd", "vdd", fingers=2),
    "R": Device("replica", "fixed", "vdd", "vdd", fingers=2),
    "X": Device("vdd", "vdd", "vdd", "vdd", dummy=True),
}

# each sense resistor is four segments in series; side p is A then B, side n is C then D
SENSE_ROW = "XACcaBDdbBDdbACcaX"
SENSE = {
    "A": Resistor("out_p", "sensep", "vss", units=4),
    "B": Resistor("sensep", "cm_sense", "vss", units=4),
    "C": Resistor("out_n", "sensen", "vss", units=4),
    "D": Resistor("sensen", "cm_sense", "vss", units=4),
    "X": Resistor("vss", "vss", "vss", dummy=True),
}

# finger and segment sizes in nm, from design/alcentro_cmfb.spice
PAIR_W, PAIR_L = 2500, 1000
SINK_W, SINK_L = 4280, 2000
DIODE_W, DIODE_L = LOAD_W, LOAD_L
SOURCE_W, SOURCE_L = 8500, 4000
SENSE_W, SENSE_L = 350, 37500
FEEDFORWARD = 10000

COLUMN_PITCH = 1200
LVTN_MARGIN = 300
CAPM_CLEARANCE = 1500


def snap(value):
    return value - value % 5


def bar(drawing, half, y):
    """p-tap bar across the ring at y, its met1 joined to both sides."""
    tap_bar(drawing, -half + RING + 300, y, half - RING - 300, y + RING, PSDM)
    drawing.box(PSDM, -half, y - IMPLANT, half, y + RING + IMPLANT)
    drawing.box(MET1, -half, y, half, y + RING_MET)


def draw():
    """The whole common-mode feedback as a gdstk cell; placements are drawn as given."""
    drawing = Drawing(CELL)
    sinks = Array(SINK_ROWS, SINKS, SINK_W, SINK_L, ["bias_n"], ["etail", "fixed"], ["fixed", "etail"], "vss")
    pair = Array(PAIR_ROWS, PAIR, PAIR_W, PAIR_L, ["cm_sense", "cm_target"], ["etail", "cm_control", "replica"],
                 ["replica", "cm_control", "etail"], "vss")
    diodes = Array(DIODE_ROWS, DIODES, DIODE_W, DIODE_L, ["cm_control", "replica"], ["cm_control", "replica"],
                   ["replica", "cm_control"], "vss")
    sources = Array(SOURCE_ROWS, SOURCES, SOURCE_W, SOURCE_L, ["fixed"], ["cm_control", "fixed", "replica"],
                    ["replica", "fixed", "cm_control"], "vdd")
    sense = ResistorRow(SENSE_ROW, SENSE, SENSE_W, SENSE_L, "vss")

    # nmos stack in one p ring, bottom up: sinks, pair, diodes, with tap bars between them
    nmos_half = snap(max(sinks.span, pair.span, diodes.span) // 2 + RING_GAP + RING + 4)
    y = 0
    stack = []
    for array in (sinks, pair, diodes):
        low = y + RING
        array_y = low + 100
        y = array_y + array.height + 100
        stack.append((array, array_y, (low, y)))
        if array is not diodes:
            bar(drawing, nmos_half, y)
    nmos_top = y + RING
    for array, array_y, inner in stack:
        array.draw(drawing, -snap(array.span // 2), array_y, NSDM, inner)
    ring(drawing, -nmos_half, 0, nmos_half, nmos_top, PSDM)

    # low-vt implant over the whole pair, dummies included
    pair_x = -snap(pair.span // 2)
    drawing.box(LVTN, pair_x - LVTN_MARGIN, pair.row1_bottom - LVTN_MARGIN, pair_x + pair.span + LVTN_MARGIN,
                pair.row0_top + LVTN_MARGIN)

    # pmos sources in their vdd well above
    pmos_half = snap(sources.span // 2 + RING_GAP + RING + 4)
    well_bottom = nmos_top + 1000
    pmos_bottom = well_bottom + WELL_ENCLOSURE
    sources_y = pmos_bottom + RING + 100
    pmos_top = sources_y + sources.height + 100 + RING
    sources.draw(drawing, -snap(sources.span // 2), sources_y, PSDM, (pmos_bottom + RING, pmos_top - RING))
    ring(drawing, -pmos_half, pmos_bottom, pmos_half, pmos_top, NSDM)
    well_half = pmos_half + WELL_ENCLOSURE
    drawing.box(NWELL, -well_half, well_bottom, well_half, pmos_top + WELL_ENCLOSURE)

    # met3 columns beside the narrow pair and diode arrays, inside the rings, to keep the mirror
    # nets short; cm_sense leaves on the right, past the pmos well, for the sense row
    inner = max(pair.span, diodes.span) // 2 + COLUMN_PITCH
    outer = max(nmos_half, well_half)
    columns = {"replica": -inner, "cm_control": -inner - COLUMN_PITCH, "fixed": -inner - 2 * COLUMN_PITCH,
               "etail": inner, "cm_sense": outer + COLUMN_PITCH}
    columns = {net: snap(x) for net, x in columns.items()}
    edge_left = -outer - 1000
    buses = {
        "fixed": [(sinks, "top"), (sinks, "bottom"), (sources, "gate"), (sources, "top"), (sources, "bottom")],
        "cm_control": [(pair, "top"), (pair, "bottom"), (diodes, "gate"), (diodes, "top"), (diodes, "bottom"),
                       (sources, "top"), (sources, "bottom")],
        "replica": [(pair, "top"), (pair, "bottom"), (diodes, "gate"), (diodes, "top"), (diodes, "bottom"),
                    (sources, "top"), (sources, "bottom")],
        "etail": [(sinks, "top"), (sinks, "bottom"), (pair, "top"), (pair, "bottom")],
        "cm_sense": [(pair, "gate")],
    }
    spans = {}
    for net, x in columns.items():
        ys = []
        for array, side in buses[net]:
            y = array.bus(drawing, side, net, reach=[x])
            drawing.square(VIA2, x, y, VIA2_CUT)
            ys.append(y)
        spans[net] = [min(ys), max(ys)]

    # sense row right of the columns, on the same ground
    sense_x = columns["cm_sense"] + COLUMN_PITCH + 600
    sense.draw(drawing, sense_x, 0)
    drawing.box(MET1, nmos_half - RING_MET, 0, sense_x + RING_MET, RING_MET)
    y = sense.bus(drawing, "top", "cm_sense", reach=[columns["cm_sense"]])
    drawing.square(VIA2, columns["cm_sense"], y, VIA2_CUT)
    spans["cm_sense"].append(y)

    # feed-forward capacitors side by side above the row, top plates joined in met4
    capacitor = [Mim(FEEDFORWARD, FEEDFORWARD), Mim(FEEDFORWARD, FEEDFORWARD)]
    capacitor_x = snap(max(sense_x + RING + 1000, columns["cm_sense"] + COLUMN // 2 + CAPM_CLEARANCE))
    capacitor_y = sense.ring_box[3] + 2000
    for index, cap in enumerate(capacitor):
        cap.draw(drawing, capacitor_x + index * (FEEDFORWARD + MIM_SPACE), capacitor_y)
    left, right = capacitor
    middle = capacitor_y + FEEDFORWARD // 2
    drawing.box(MET4, left.top[2] - 500, middle - 1000, right.top[0] + 500, middle + 1000)
    strap_x = columns["cm_sense"]
    drawing.box(MET4, strap_x - 300, middle - 1000, left.top[0] + 500, middle + 1000)
    drawing.square(VIA3, strap_x, middle, VIA3_CUT)
    spans["cm_sense"].append(middle)

    # outputs: the sense row's end tracks up to each bottom plate
    for net, cap, x in (("out_p", left, left.bottom[0] + 1000), ("out_n", right, right.bottom[2] - 1000)):
        y = sense.bus(drawing, "top", net, reach=[x])
        drawing.square(VIA2, x, y, VIA2_CUT)
        drawing.box(MET3, x - COLUMN // 2, y - 200, x + COLUMN // 2, cap.bottom[1] + 100)
        drawing.label(MET3, net, x - COLUMN // 2, y - 200, x + COLUMN // 2, cap.bottom[1])

    for net, x in columns.items():
        low, high = min(spans[net]), max(spans[net])
        drawing.box(MET3, x - COLUMN // 2, low - 200, x + COLUMN // 2, high + 200)

    # gate ports at the left edge
    for array, net in ((pair, "cm_target"), (sinks, "bias_n"), (diodes, "cm_control")):
        y = array.bus(drawing, "gate", net, reach=[edge_left])
        drawing.label(MET2, net, edge_left - VIA2_CUT // 2 - 85, y - BUS // 2, edge_left + 1000, y + BUS // 2)
    drawing.label(MET1, "vdd", -pmos_half, pmos_top - RING_MET, pmos_half, pmos_top)
    drawing.label(MET1, "vss", -nmos_half, 0, nmos_half, RING_MET)
    return drawing.cell


def placement_problems():
    return units.findings([("pair", PAIR_ROWS, PAIR, (("A", "B"),)),
                           ("sinks", SINK_ROWS, SINKS, ()),
                           ("diodes", DIODE_ROWS, DIODES, (("A", "B"),)),
                           ("sources", SOURCE_ROWS, SOURCES, (("S", "D", "R"),)),
                           ("sense", [SENSE_ROW], SENSE, (("A", "C"), ("B", "D")))])


def main(argv=None):
    return units.run(CELL, draw, placement_problems, argv)


if __name__ == "__main__":
    sys.exit(main())
