from pathlib import Path

import pytest

from alcentro import mirror

CASES = Path(__file__).parent / "cases"
OUTPUTS = [("stage1_tail", 10), ("cmfb_tail", 8), ("fixed_sinks", 9)]


def figures(lines):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in lines)}


def test_known_currents():
    # 50 uA on ten units is exact, 36 uA on eight is 10% low, 49.5 uA on nine is 10% high
    found = figures(mirror.figures(CASES / "mirror_op.dat", OUTPUTS, 10e-6, 2, ["stage2_loads"]))
    assert found["stage1_tail_error_pct"] == pytest.approx(0, abs=1e-9)
    assert found["cmfb_tail_error_pct"] == pytest.approx(-10, rel=1e-9)
    assert found["fixed_sinks_error_pct"] == pytest.approx(10, rel=1e-9)
    assert found["stage2_loads_ua"] == pytest.approx(300)
    assert found["mirror_error_pct"] == pytest.approx(10, rel=1e-9)


def test_reference_shared_by_its_units():
    # a reference counted as one unit doubles the unit current and reads every output 50% low
    found = figures(mirror.figures(CASES / "mirror_op.dat", OUTPUTS[:1], 10e-6, 1))
    assert found["stage1_tail_error_pct"] == pytest.approx(-50)


def test_worst_in_both_orders():
    assert mirror.worst({"a": -8.0, "b": 3.0}) == ("a", -8.0)
    assert mirror.worst({"b": 3.0, "a": -8.0}) == ("a", -8.0)
    assert mirror.worst({"a": 2.0, "b": -1.0}) == ("a", 2.0)
    assert mirror.worst({"b": -1.0, "a": 2.0}) == ("a", 2.0)


def test_current_the_wrong_way_fails():
    with pytest.raises(mirror.MirrorError, match="cmfb_tail"):
        mirror.figures(CASES / "mirror_reversed.dat", OUTPUTS, 10e-6, 2)


def test_missing_output_fails():
    with pytest.raises(ValueError, match="replica"):
        mirror.figures(CASES / "mirror_op.dat", OUTPUTS + [("replica", 2)], 10e-6, 2)


def test_more_than_one_row_fails():
    with pytest.raises(mirror.MirrorError, match="2 rows"):
        mirror.figures(CASES / "mirror_two_rows.dat", OUTPUTS[:2], 10e-6, 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot be read"):
        mirror.figures(tmp_path / "none.dat", OUTPUTS, 10e-6, 2)


def test_bad_options_fail():
    with pytest.raises(mirror.MirrorError):
        mirror.errors({"a": 1e-6}, [("a", 1)], 0.0)
    with pytest.raises(SystemExit):
        mirror.main(["--dir", ".", "--file", "x", "--reference", "1e-5", "--reference-units", "2",
                     "--output", "stage1_tail=none"])
