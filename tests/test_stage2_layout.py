import pytest

from alcentro.placement import check
from layout import alcentro_stage2 as layout
from layout.units import LABEL, MET2, MET3, VIA2

PORTS = {"mid_p", "mid_n", "out_p", "out_n", "bias_p", "vdd", "vss"}


@pytest.fixture(scope="module")
def cell():
    return layout.draw()


def boxes(cell, layer):
    found = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add((round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
    return found


def test_drawn_placements_are_accepted():
    assert layout.placement_problems() == []


def test_rows_alike_are_off_centre():
    rows = ["X|aBbAaB|X", "X|aBbAaB|X"]
    assert any("do not coincide" in problem for problem in check(rows, layout.DRIVE))


def test_layout_refuses_a_drain_joint(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(layout, "DRIVE_ROWS", ["X|ABbAaB|X", "X|bAaBbA|X"])
    output = tmp_path / "stage2.gds"
    assert layout.main([str(output)]) == 1
    assert not output.exists()
    assert "drive: row 0, x 3: drain of A (out_p) meets source of B (vss)" in capsys.readouterr().err


def test_every_port_is_labelled_once_on_metal(cell):
    texts = [label.text for label in cell.labels]
    assert sorted(texts) == sorted(PORTS)
    assert {(label.layer, label.texttype) for label in cell.labels} <= set(LABEL.values())


def buses_at(cell, side):
    """Lengths of the met2 buses that a via2 joins to the output column on one side, and the column's height."""
    vias = [box for box in boxes(cell, VIA2) if (box[0] + box[2]) * side > 0]
    buses = []
    for x0, y0, x1, y1 in vias:
        x, y = (x0 + x1) // 2, (y0 + y1) // 2
        buses += [right - left for left, bottom, right, top in boxes(cell, MET2)
                  if left <= x <= right and bottom <= y <= top]
    columns = [top - bottom for left, bottom, right, top in boxes(cell, MET3) if (left + right) * side > 0]
    return sorted(buses), columns


def test_outputs_see_equal_buses_and_vias(cell):
    out_p, out_n = buses_at(cell, -1), buses_at(cell, 1)
    assert len(out_p[0]) == 4
    assert out_p == out_n
