import pytest

from layout import alcentro_mux as layout
from layout.units import LABEL, MET1, MET3, PIN, VIA2

PORTS = {*(f"ch{channel}_{leg}" for channel in range(8) for leg in "pn"), "zero_ref", *(f"on{k}" for k in range(9)),
         "sig_p", "sig_n", "vdd", "vss"}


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


def test_drawn_placements_are_accepted():
    assert layout.placement_problems() == []


def test_layout_refuses_crossed_legs(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(layout, "SWITCH_ROWS", ["X|abcdzefgh|X", "X|jklmynpoq|X"])
    output = tmp_path / "mux.gds"
    assert layout.main([str(output)]) == 1
    assert not output.exists()
    assert "legs: slot 26: gate gate5 of F faces gate gate6 of P" in capsys.readouterr().err


def test_every_port_is_labelled_once_on_metal(cell):
    texts = [label.text for label in cell.labels]
    assert sorted(texts) == sorted(PORTS)
    assert {(label.layer, label.texttype) for label in cell.labels} <= set(LABEL.values())


def legs_window(cell):
    """y of the centre line between the legs, and the switch ring's bottom and top."""
    ring_boxes = [box for box in boxes(cell, (65, 44)) if box[2] - box[0] > 20000]
    bottoms = sorted({box[1] for box in ring_boxes})
    tops = sorted({box[3] for box in ring_boxes})
    bottom, top = bottoms[-2], tops[-1]
    return (bottom + top) / 2, bottom, top


def test_legs_are_mirror_images_below_met3(cell):
    centre, bottom, top = legs_window(cell)
    layers = {(polygon.layer, polygon.datatype) for polygon in cell.polygons} - {MET3, VIA2, PIN[MET3], PIN[MET1]}
    inside = 0
    for layer in layers:
        shapes = {box for box in boxes(cell, layer) if box[1] >= bottom and box[3] <= top}
        mirrored = {(x0, round(2 * centre - y1), x1, round(2 * centre - y0)) for x0, y0, x1, y1 in shapes}
        assert shapes == mirrored, layer
        inside += len(shapes)
    assert inside > 1000


def test_nine_enables_have_one_length_across_both_legs(cell):
    centre, bottom, top = legs_window(cell)
    straps = [box for box in boxes(cell, MET3) if box[3] == top]
    assert len(straps) == 9
    assert len({box[3] - box[1] for box in straps}) == 1
    assert all(box[1] < bottom for box in straps)


def test_zero_ref_enters_between_the_legs(cell):
    (label,) = [label for label in cell.labels if label.text == "zero_ref"]
    centre, _, _ = legs_window(cell)
    assert abs(label.origin[1] * 1000 - centre) < 1
    assert abs(label.origin[0]) < 1.0


def test_sig_pins_are_mirrored(cell):
    centre, _, _ = legs_window(cell)
    pins = {label.text: label.origin for label in cell.labels if label.text in ("sig_p", "sig_n")}
    assert pins["sig_p"][0] == pins["sig_n"][0]
    assert pins["sig_p"][1] * 1000 - centre == pytest.approx(centre - pins["sig_n"][1] * 1000, abs=1)
    assert pins["sig_p"][1] * 1000 > centre
