import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

specification = importlib.util.spec_from_file_location("size", ROOT / "sizing" / "size.py")
size = importlib.util.module_from_spec(specification)
specification.loader.exec_module(size)


@pytest.fixture(scope="module")
def rows():
    return size.size_budget(ROOT / "sizing" / "budget.toml")[1]


def test_every_design_device_has_a_budget_size(rows):
    netlists = sorted((ROOT / "design").glob("*.spice"))
    assert len(netlists) == 11
    assert size.unsized(netlists, rows) == []
    assert sum(len(size.netlist_devices(path)) for path in netlists) > 60


def test_stray_width_is_reported(rows):
    stray = size.unsized([CASES / "sizes_stray.spice"], rows)
    assert len(stray) == 1 and stray[0].startswith("sizes_stray.spice:xwide (nfet_01v8 w=6")


def test_junctions_are_compared(rows):
    assert size.unsized([CASES / "sizes_junction.spice"], rows) == ["sizes_junction.spice:xflat (nfet_01v8 "
                                                                    "w=3 l=2 nf=1 ad=0 as=0 pd=0 ps=0)"]


def test_resistors_are_not_mos_devices():
    devices = size.netlist_devices(CASES / "sizes_stray.spice")
    assert [name for name, _, _ in devices] == ["sizes_stray.spice:xgood", "sizes_stray.spice:xwide"]


@pytest.mark.parametrize("name, message", [
    ("sizes_garbled.spice", "'w=three' is not KEY=NUMBER"),
    ("sizes_no_area.spice", "has no ad, as, pd, ps"),
])
def test_bad_netlist_fails(name, message):
    with pytest.raises(size.BudgetError, match=message):
        size.netlist_devices(CASES / name)


def test_missing_netlist_fails(rows):
    with pytest.raises(OSError):
        size.unsized([CASES / "sizes_absent.spice"], rows)


def test_cli_check(capsys):
    assert size.main(["--check", *map(str, sorted((ROOT / "design").glob("*.spice")))]) == 0
    assert size.main(["--check", str(CASES / "sizes_stray.spice")]) == 1
    assert "xwide" in capsys.readouterr().err
