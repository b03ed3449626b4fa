import sys
import tomllib
from pathlib import Path

import pytest

from alcentro.placement import Device
from layout import alcentro_swap as layout
from layout.units import (DIFF, LABEL, LI, LICON, MCON, MET1, MET3, MET4, NPC, NSDM, PIN, POLY, SD, TAP, VIA, VIA2,
                          VIA3)

PORTS = {"sig_p", "sig_n", "amp_p", "amp_n", "straight", "crossed", "vdd", "vss"}
BELOW_MET2 = (DIFF, POLY, LICON, LI, MCON, MET1, VIA, NPC, NSDM)


@pytest.fixture(scope="module")
def cell():
    return layout.draw()


def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
    return found


def legs_window(cell):
    """y of the centre line between the legs, and the switch ring's bottom and top."""
    ring_boxes = [box for box in boxes(cell, TAP) if box[2] - box[0] > 20000]
    bottom = sorted({box[1] for box in ring_boxes})[-2]
    top = max(box[3] for box in ring_boxes)
    return (bottom + top) / 2, bottom, top


def switch_span(cell):
    """x of the first and last switch finger's diffusion, dummies left out."""
    _, bottom, _ = legs_window(cell)
    gates = sorted({box[0] for box in boxes(cell, POLY) if box[1] > bottom and box[3] - box[1] > 5000})
    return gates[1] - SD, gates[-2] + layout.SWITCH_L + SD


def test_drawn_placements_are_accepted():
    assert layout.placement_problems() == []


def test_layout_refuses_a_leg_that_is_not_the_mirror(tmp_path, monkeypatch, capsys):
    switches = dict(layout.SWITCHES, D=Device("sig_n", "gate_crossed", "amp_n", "vss", fingers=24))
    monkeypatch.setattr(layout, "SWITCHES", switches)
    output = tmp_path / "swap.gds"
    assert layout.main([str(output)]) == 1
    assert not output.exists()
    assert "legs: slot 26: source of D is amp_n, the mirror of B's is amp_p" in capsys.readouterr().err


def test_every_port_is_labelled_once_on_metal(cell):
    texts = [label.text for label in cell.labels]
    assert sorted(texts) == sorted(PORTS)
    assert {(label.layer, label.texttype) for label in cell.labels} <= set(LABEL.values())


def test_legs_are_mirror_images_below_met3(cell):
    centre, bottom, top = legs_window(cell)
    above = {MET3, VIA2, MET4, VIA3, PIN[MET3], PIN[MET1]}
    layers = {(polygon.layer, polygon.datatype) for polygon in cell.polygons} - above
    inside = 0
    for layer in layers:
        shapes = {box for box in boxes(cell, layer) if box[1] >= bottom and box[3] <= top}
        mirrored = {(x0, round(2 * centre - y1), x1, round(2 * centre - y0)) for x0, y0, x1, y1 in shapes}
        assert shapes == mirrored, layer
        inside += len(shapes)
    assert inside > 1000


def test_straight_and_crossed_switches_are_reflections(cell):
    _, bottom, top = legs_window(cell)
    left, right = switch_span(cell)
    middle = (left + right) / 2
    inside = 0
    for layer in BELOW_MET2:
        shapes = {box for box in boxes(cell, layer)
                  if box[0] >= left and box[2] <= right and box[1] >= bottom and box[3] <= top}
        reflected = {(round(2 * middle - x1), y0, round(2 * middle - x0), y1) for x0, y0, x1, y1 in shapes}
        assert shapes == reflected, layer
        inside += len(shapes)
    assert inside > 1000


def test_each_source_climbs_to_its_own_half_of_its_levels(cell):
    _, bottom, top = legs_window(cell)
    left, right = switch_span(cell)
    middle = (left + right) / 2
    vias = [box for box in boxes(cell, VIA) if bottom < box[1] < top and left < box[0] < right]
    levels = sorted({(box[1] + box[3]) // 2 for box in vias})
    # on each side two amp levels outermost, then sig's bus and its strip vias; the gate bus between the legs
    sig_levels = layout.STRIP_VIAS
    assert len(levels) == 2 * (2 + sig_levels) + 1
    for level in levels[:2] + levels[-2:]:
        xs = [(box[0] + box[2]) / 2 for box in vias if (box[1] + box[3]) // 2 == level]
        assert len(xs) == 24
        assert sum(x < middle for x in xs) == sum(x > middle for x in xs) == 12
    for level in levels[2:2 + sig_levels] + levels[-2 - sig_levels:-2]:
        xs = [(box[0] + box[2]) / 2 for box in vias if (box[1] + box[3]) // 2 == level]
        assert len(xs) == 25
        assert sum(x < middle for x in xs) == sum(x > middle for x in xs) == 12


def test_gate_straps_cross_both_legs_alike(cell):
    _, bottom, top = legs_window(cell)
    straps = [box for box in boxes(cell, MET3) if box[3] == top]
    assert len(straps) == 2
    assert len({box[3] - box[1] for box in straps}) == 1
    assert all(box[1] < bottom for box in straps)
    left, right = switch_span(cell)
    centres = sorted((box[0] + box[2]) / 2 for box in straps)
    assert centres[0] - left == pytest.approx(right - centres[1], abs=5)


def amp_routes(cell):
    """Centre-line length from each amp riser's bus end to its pin's edge, in nm, keyed by riser (x, bus y)."""
    risers = [box for box in boxes(cell, MET3) if box[2] - box[0] == layout.WIRE]
    wires = [box for box in boxes(cell, MET4) if layout.WIRE in (box[2] - box[0], box[3] - box[1])]
    runs = [box for box in wires if box[3] - box[1] == layout.WIRE and box[2] - box[0] > layout.WIRE]
    steps = [box for box in wires if box[2] - box[0] == layout.WIRE and box[3] - box[1] > layout.WIRE]
    edge = max(box[2] for box in runs)
    jogs = [box for box in runs if box[0] < 0]
    pins = [box for box in runs if box[2] == edge]
    assert len(risers) == 4 and len(jogs) == 2 and len(pins) == 2 and len(steps) == 2

    found = {}
    for riser in risers:
        x = (riser[0] + riser[2]) // 2
        ends = (riser[1] + layout.WIRE // 2, riser[3] - layout.WIRE // 2)
        jog = [box for box in jogs if (box[1] + box[3]) // 2 in ends]
        assert len(jog) == 1
        jog_y = (jog[0][1] + jog[0][3]) // 2
        bus_y = ends[0] if ends[1] == jog_y else ends[1]
        step = [box for box in steps if box[1] <= jog_y <= box[3]]
        assert len(step) == 1
        pin = [box for box in pins if step[0][1] <= (box[1] + box[3]) // 2 <= step[0][3]]
        assert len(pin) == 1
        pin_y = (pin[0][1] + pin[0][3]) // 2
        found[x, bus_y] = abs(bus_y - jog_y) + (edge - x) + abs(pin_y - jog_y)
    return found


def test_every_amp_riser_is_as_far_from_its_pin(cell):
    routes = amp_routes(cell)
    centre, _, _ = legs_window(cell)
    # one riser on each bus half, each net's two on opposite legs and opposite halves
    assert {(x > 0, y > centre) for x, y in routes} == {(True, True), (True, False), (False, True), (False, False)}
    assert len(set(routes.values())) == 1


def test_amp_routes_catch_risers_off_their_jog(monkeypatch):
    shift = 200
    wide = layout.NEAR + shift
    branches = [(net, side, (wide if x > 0 else -wide) if net == "amp_p" else x) for net, side, x in layout.BRANCHES]
    monkeypatch.setattr(layout, "BRANCHES", branches)
    lengths = sorted(amp_routes(layout.draw()).values())
    assert lengths[-1] - lengths[0] == 2 * shift


def test_pins_are_mirrored(cell):
    centre, _, _ = legs_window(cell)
    pins = {label.text: label.origin for label in cell.labels}
    for upper, lower in (("sig_p", "sig_n"), ("amp_p", "amp_n")):
        assert pins[upper][0] == pins[lower][0]
        assert pins[upper][1] * 1000 - centre == pytest.approx(centre - pins[lower][1] * 1000, abs=1)
        assert pins[upper][1] * 1000 > centre
    assert pins["sig_p"][0] < 0 < pins["amp_p"][0]


def wiring():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "runs"))
    import swap_wiring
    return swap_wiring


PATHS_OHM = {"straight_p": 10.0, "straight_n": 11.0, "crossed_p": 10.5, "crossed_n": 12.0}


def test_wiring_differences_take_each_leg_and_the_legs_apart():
    found = wiring().differences(PATHS_OHM)
    assert found == pytest.approx({"p": -0.5, "n": -1.0, "legs": 2.5})


def test_wiring_residual_has_the_n_legs_sign():
    swap_wiring = wiring()
    assert swap_wiring.residual_volts(PATHS_OHM) == pytest.approx(2 * 0.25 * 2.5 / 9.9e3)
    flipped = {"straight_p": 11.0, "straight_n": 10.0, "crossed_p": 12.0, "crossed_n": 10.5}
    assert swap_wiring.residual_volts(flipped) == pytest.approx(-2 * 0.25 * 2.5 / 9.9e3)
    assert swap_wiring.residual_volts(PATHS_OHM, leg_v=0.3) == pytest.approx(2 * 0.05 * 2.5 / 9.9e3)


def write_sweep(path, rows):
    lines = [" v-sweep straight_p straight_n crossed_p crossed_n"]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_wiring_reads_the_paths_at_the_half_volt_point(tmp_path):
    path = tmp_path / "resistance.dat"
    write_sweep(path, [(0.3, 9, 8, 7, 6), (0.4, 1, 2, 3, 4), (0.5, 14, 13, 12, 11)])
    assert wiring().paths_at(path) == {"straight_p": 14, "straight_n": 13, "crossed_p": 12, "crossed_n": 11}


def test_wiring_refuses_a_sweep_short_of_the_point_or_garbled(tmp_path):
    swap_wiring = wiring()
    short = tmp_path / "short.dat"
    write_sweep(short, [(0.3, 9, 8, 7, 6), (0.4, 1, 2, 3, 4)])
    with pytest.raises(ValueError, match="0 points at 0.5 V"):
        swap_wiring.paths_at(short)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" v-sweep straight_p straight_n crossed_p crossed_n\n 0.5 1 2 3\n")
    with pytest.raises(ValueError):
        swap_wiring.paths_at(garbled)
    open_path = tmp_path / "open.dat"
    write_sweep(open_path, [(0.3, 9, 8, 7, 6), (0.5, 1, -2, 3, 4)])
    with pytest.raises(ValueError, match="straight_n"):
        swap_wiring.paths_at(open_path)


def test_wiring_config_adds_resistance_for_the_crossing_alone():
    settings = tomllib.loads(wiring().rc_config())
    assert settings["cell"] == [{"name": "alcentro_swap", "parasitics": "rc"}]
    assert settings["library"]["cells"] == ["alcentro_swap"]


def test_wiring_counts_resistors_and_nothing_else(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt x a b\nRw0 a n1 0.43\nrw1 n1 b 12\nC0 a 0 1f\nX1 a b c d nfet\n.ends\n")
    assert wiring().resistor_count(netlist) == 2
    netlist.write_text(".subckt x a b\nC0 a 0 1f\n.ends\n")
    assert wiring().resistor_count(netlist) == 0


def test_wiring_lists_corners_in_a_sentence():
    assert wiring().listed(["ss_hot"]) == "ss_hot"
    assert wiring().listed(["ss_cold", "ss_hot"]) == "ss_cold and ss_hot"
    assert wiring().listed(["tt", "ss_cold", "ss_hot"]) == "tt, ss_cold and ss_hot"
