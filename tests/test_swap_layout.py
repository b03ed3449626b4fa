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


def test_each_source_climbs_to_its_own_half_of_one_level(cell):
    _, bottom, top = legs_window(cell)
    left, right = switch_span(cell)
    middle = (left + right) / 2
    vias = [box for box in boxes(cell, VIA) if bottom < box[1] < top and left < box[0] < right]
    levels = sorted({(box[1] + box[3]) // 2 for box in vias})
    # sig and amp above the p leg, the gate bus between the legs, sig and amp below the n leg
    assert len(levels) == 5
    for level in (levels[0], levels[-1]):
        xs = [(box[0] + box[2]) / 2 for box in vias if (box[1] + box[3]) // 2 == level]
        assert len(xs) == 24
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


def test_amp_nets_cross_once(cell):
    _, bottom, top = legs_window(cell)
    pad = (layout.PAD, layout.PAD)
    amp_p = [box for box in boxes(cell, MET3)
             if box[3] < top and box[1] > bottom and (box[2] - box[0], box[3] - box[1]) != pad]
    amp_n = boxes(cell, MET4)
    overlaps = [(p, n) for p in amp_p for n in amp_n
                if p[0] < n[2] and n[0] < p[2] and p[1] < n[3] and n[1] < p[3]]
    assert len(amp_n) == 3 and len(overlaps) == 1


def test_pins_are_mirrored(cell):
    centre, _, _ = legs_window(cell)
    pins = {label.text: label.origin for label in cell.labels}
    for upper, lower in (("sig_p", "sig_n"), ("amp_n", "amp_p")):
        assert pins[upper][0] == pins[lower][0]
        assert pins[upper][1] * 1000 - centre == pytest.approx(centre - pins[lower][1] * 1000, abs=1)
        assert pins[upper][1] * 1000 > centre
    assert pins["sig_p"][0] < 0 < pins["amp_p"][0]
