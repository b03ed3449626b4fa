"""Layout of alcentro_feedback: r_in and r_f of both sides as one row of like units, the shunts as a pair."""

import sys

from alcentro.placement import Resistor
from layout import units
from layout.units import BUS, COLUMN, Drawing, MET1, MET2, MET3, RING_MET, VIA2, VIA2_CUT, ResistorRow

CELL = "alcentro_feedback"

# r_f runs down and up between the two tracks rows, so its units alternate in case; the p and n
# sides share a centroid, which single r_in units allow only with the middle dummy
NETWORK_ROW = "XFGijgXfFGgfX"
NETWORK = {
    "F": Resistor("out_n", "in_p", "vss", units=4),
    "G": Resistor("out_p", "in_n", "vss", units=4),
    "I": Resistor("sig_p", "in_p", "vss"),
    "J": Resistor("sig_n", "in_n", "vss"),
    "X": Resistor("vss", "vss", "vss", dummy=True),
}

# one segment a shunt, because every res_high_po instance adds its own head resistance, about
# 160 ohm at w = 2, which two halves in series would add twice
SHUNT_ROW = "XPQX"
SHUNTS = {
    "P": Resistor("in_p", "vss", "vss"),
    "Q": Resistor("in_n", "vss", "vss"),
    "X": Resistor("vss", "vss", "vss", dummy=True),
}

# segment sizes in nm, as in design/alcentro_feedback.spice
UNIT_W, UNIT_L = 2000, 60000
SHUNT_W, SHUNT_L = 2000, 52000

ROW_GAP = 1000


def draw():
    """The whole network as a gdstk cell; placements are drawn as given."""
    drawing = Drawing(CELL)
    network = ResistorRow(NETWORK_ROW, NETWORK, UNIT_W, UNIT_L, "vss")
    shunts = ResistorRow(SHUNT_ROW, SHUNTS, SHUNT_W, SHUNT_L, "vss")

    # shunts below, the network above, centred on one axis
    shunts_x = -(shunts.width // 2) + (shunts.width // 2) % 5
    shunts.draw(drawing, shunts_x, 0)
    network_x = -(network.width // 2) + (network.width // 2) % 5
    network.draw(drawing, network_x, shunts.height + ROW_GAP)

    # in_p and in_n drop in met3 from the network's tracks to the shunts' tracks, outside both rings
    edge = max(network.width, shunts.width) // 2 + 1000
    edge -= edge % 5
    for net, x in (("in_p", -edge), ("in_n", edge)):
        ys = []
        for row, side in ((network, "top"), (network, "bottom"), (shunts, "top")):
            if net in (row.top_buses if side == "top" else row.bottom_buses):
                y = row.bus(drawing, side, net, reach=[x])
                drawing.square(VIA2, x, y, VIA2_CUT)
                ys.append(y)
        drawing.box(MET3, x - COLUMN // 2, min(ys) - 200, x + COLUMN // 2, max(ys) + 200)
        drawing.label(MET3, net, x - COLUMN // 2, min(ys) - 200, x + COLUMN // 2, max(ys) + 200)

    # the other ports on their own tracks, stretched to the block's edge
    for side in ("top", "bottom"):
        for net in (network.top_buses if side == "top" else network.bottom_buses):
            if net in ("in_p", "in_n") or "." in net:
                continue
            x = -edge if net.endswith("_p") else edge
            y = network.bus(drawing, side, net, reach=[x])
            left, right = (x - 200, x + 600) if x < 0 else (x - 600, x + 200)
            drawing.label(MET2, net, left, y - BUS // 2, right, y + BUS // 2)

    x0, y0 = shunts.ring_box[0], shunts.ring_box[1]
    drawing.label(MET1, "vss", x0, y0, shunts.ring_box[2], y0 + RING_MET)
    return drawing.cell


def placement_problems():
    problems = units.findings([("network", [NETWORK_ROW], NETWORK, ()), ("shunts", [SHUNT_ROW], SHUNTS, ())])
    return problems + [f"network: {problem}" for problem in side_centroids()]


def side_centroids():
    """The p side (F, I) and the n side (G, J) of the network must share one centroid."""
    sides = {"p": "FI", "n": "GJ"}
    positions = {side: [slot + 0.5 for slot, char in enumerate(NETWORK_ROW) if char.upper() in letters]
                 for side, letters in sides.items()}
    centres = {side: sum(points) / len(points) for side, points in positions.items()}
    if abs(centres["p"] - centres["n"]) > 1e-9:
        return [f"centroids of the p side ({centres['p']:.6g}) and the n side ({centres['n']:.6g}) do not coincide"]
    return []


def main(argv=None):
    return units.run(CELL, draw, placement_problems, argv)


if __name__ == "__main__":
    sys.exit(main())
