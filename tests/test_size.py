import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "sizing" / "size.py"

specification = importlib.util.spec_from_file_location("size", SCRIPT)
size = importlib.util.module_from_spec(specification)
specification.loader.exec_module(size)


@pytest.fixture
def tables(tmp_path):
    cases = {
        "nfet_01v8_tt": "gmid_nfet.csv",
        "nfet_01v8_ss_cold": "gmid_nfet_slow.csv",
        "pfet_01v8_tt": "gmid_pfet.csv",
    }
    for name, case in cases.items():
        shutil.copy(CASES / case, tmp_path / f"{name}.csv")
    return tmp_path


def sized(tables, budget, corner=None):
    corner, rows = size.size_budget(CASES / budget, corner, tables)
    return corner, {row["name"]: row for row in rows}


# junction rule

@pytest.mark.parametrize(
    "nf, expected",
    [
        (1, {"ad": 0.87, "as": 0.87, "pd": 6.58, "ps": 6.58}),
        (2, {"ad": 0.435, "as": 0.87, "pd": 3.58, "ps": 7.16}),
        (3, {"ad": 0.58, "as": 0.58, "pd": 5.16, "ps": 5.16}),
        (4, {"ad": 0.435, "as": 0.6525, "pd": 4.16, "ps": 6.24}),
    ],
)
def test_junctions(nf, expected):
    result = size.junctions(3.0, nf)
    for key, value in expected.items():
        assert result[key] == pytest.approx(value, rel=1e-9), key


# sizes from the synthetic tables

def test_width_from_gm_id(tables):
    corner, rows = sized(tables, "budget_sizes.toml")
    assert corner == "tt"

    single = rows["test.single"]
    assert single["w"] == pytest.approx(2.0, abs=1e-9)
    assert single["gm/id"] == pytest.approx(12.5, rel=1e-9)
    assert single["gm"] == pytest.approx(4.375e-4, rel=1e-9)
    assert single["vgs"] == pytest.approx(0.75, rel=1e-9)
    assert single["vdsat"] == pytest.approx(0.175, rel=1e-9)
    assert single["gm/gds"] == pytest.approx(125.0, rel=1e-9)
    assert single["cgg"] == pytest.approx(4.5e-15, rel=1e-9)
    assert (single["ad"], single["pd"]) == pytest.approx((0.58, 4.58), rel=1e-9)

    fingers = rows["test.two_fingers"]
    assert fingers["w"] == pytest.approx(3.0, abs=1e-9)
    assert fingers["vgs"] == pytest.approx(0.86, rel=1e-9)
    assert fingers["cgg"] == pytest.approx(13.2e-15, rel=1e-9)
    assert (fingers["ad"], fingers["as"]) == pytest.approx((0.435, 0.87), rel=1e-9)
    assert (fingers["pd"], fingers["ps"]) == pytest.approx((3.58, 7.16), rel=1e-9)


def test_fixed_width_inverts(tables):
    _, rows = sized(tables, "budget_sizes.toml")

    nmos = rows["test.three_fingers"]
    assert nmos["w"] == pytest.approx(3.0, abs=1e-9)
    assert nmos["gm/id"] == pytest.approx(15.0, rel=1e-9)
    assert nmos["gm"] == pytest.approx(6.75e-4, rel=1e-9)
    assert (nmos["ad"], nmos["ps"]) == pytest.approx((0.58, 5.16), rel=1e-9)

    pmos = rows["test.load"]
    assert pmos["gm/id"] == pytest.approx(18.0, rel=1e-9)
    assert pmos["vgs"] == pytest.approx(0.94, rel=1e-9)
    assert pmos["gm/gds"] == pytest.approx(270.0, rel=1e-9)
    assert pmos["cgg"] == pytest.approx(12e-15, rel=1e-9)
    assert (pmos["as"], pmos["ps"]) == pytest.approx((1.16, 9.16), rel=1e-9)


def test_width_rounds_to_finger_grid(tables):
    _, rows = sized(tables, "budget_rounding.toml")
    row = rows["test.rounded"]
    assert row["w"] == pytest.approx(2.06, abs=1e-9)
    assert round(row["w"] / (row["nf"] * 0.01), 6) == 103
    assert row["gm/id"] == pytest.approx(30 - 41.3 / 2.06, rel=1e-9)


def test_corner_override(tables):
    corner, rows = sized(tables, "budget_rounding.toml", corner="ss_cold")
    assert corner == "ss_cold"
    assert rows["test.rounded"]["w"] == pytest.approx(2.58, abs=1e-9)

    corner, rows = sized(tables, "budget_slow.toml")
    assert corner == "ss_cold"
    assert rows["test.single"]["w"] == pytest.approx(2.5, abs=1e-9)

    corner, rows = sized(tables, "budget_slow.toml", corner="tt")
    assert corner == "tt"
    assert rows["test.single"]["w"] == pytest.approx(2.0, abs=1e-9)


def test_missing_corner_table(tables):
    with pytest.raises(size.TableError, match="no such table"):
        sized(tables, "budget_sizes.toml", corner="ff_hot")


def test_switch_takes_its_width_and_junctions(tables):
    _, rows = sized(tables, "budget_switch.toml")
    switch = rows["test.switch"]
    assert (switch["w"], switch["l"], switch["nf"], switch["inst"]) == (30.0, 0.15, 4, 16)
    # two drain and three source fingers of 7.5 um
    assert switch["ad"] == pytest.approx(2 * 7.5 * 0.29, rel=1e-9)
    assert switch["as"] == pytest.approx(3 * 7.5 * 0.29, rel=1e-9)
    assert switch["gm/id"] is None
    assert "test.single" in rows


# budgets that must fail

@pytest.mark.parametrize(
    "budget, message",
    [
        ("budget_garbled.toml", "budget_garbled.toml"),
        ("budget_unknown_model.toml", "unknown model"),
        ("budget_bad_length.toml", "not tabulated"),
        ("budget_both.toml", "exactly one"),
        ("budget_neither.toml", "exactly one"),
        ("budget_misspelt.toml", "unknown key"),
        ("budget_off_grid.toml", "not a multiple"),
        ("budget_out_of_range.toml", "outside"),
        ("budget_narrow.toml", "finger width"),
        ("budget_fractional_nf.toml", "whole number"),
        ("budget_none.toml", "no such budget"),
        ("budget_switch_current.toml", "unknown key"),
        ("budget_switch_no_width.toml", "missing key"),
    ],
)
def test_bad_budget(tables, budget, message):
    with pytest.raises(size.BudgetError, match=message):
        sized(tables, budget)


# command line

def run(*arguments):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, cwd=ROOT
    )


def test_command_line(tables):
    result = run(str(CASES / "budget_sizes.toml"), "--tables", str(tables))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("# corner tt")
    assert lines[1].split()[:4] == ["name", "model", "w", "l"]
    fields = {line.split()[0]: line.split() for line in lines[2:]}
    assert fields["test.single"][2:6] == ["2.00", "1", "1", "2"]
    assert fields["test.load"][1:3] == ["pfet_01v8", "4.00"]
    assert lines[2].endswith("width from id_w = 17.5 uA/um")


def test_command_line_fails(tables):
    for budget in ("budget_garbled.toml", "budget_unknown_model.toml", "budget_bad_length.toml"):
        result = run(str(CASES / budget), "--tables", str(tables))
        assert result.returncode != 0
        assert result.stderr.startswith("size:")
        assert result.stdout == ""
