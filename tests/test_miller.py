"""Miller branch capacitance, resistance and zero.

miller_low.dat, miller_high.dat, miller_op.dat and miller_probe.log were written by ngspice 45 from
miller_probe.cir: ideal branches of 2 kOhm and 0.5 pF (p) and 2.4 kOhm and 0.6 pF (n), with 80 fF
on each mid node; miller_swapped_low.dat and miller_swapped_high.dat hold the two sides exchanged.
miller_low_garbled.dat (one value unreadable), miller_low_missing.dat (no hold_n),
miller_high_elsewhere.dat (at 50 MHz) and miller_op_open.dat (zero_p at 0 V) are edited copies.
"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from alcentro import miller, opcheck

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LOW, HIGH = 1e3, 1e8


def branch_current(resistance, capacitance, frequency, node):
    """Current that an ideal series branch delivers into its held out node."""
    return node / (resistance + 1 / (2j * math.pi * frequency * capacitance))


def figures(low="miller_low.dat", high="miller_high.dat"):
    lines = miller.figures(CASES, low, high, LOW, HIGH)
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


# one branch
def test_capacitance_below_the_zero():
    hold = branch_current(2e3, 0.5e-12, LOW, 0.5)
    assert miller.capacitance(LOW, 0.5, hold) * 1e12 == pytest.approx(0.5, rel=1e-6)


def test_capacitance_of_a_side_driven_negative():
    hold = branch_current(2e3, 0.5e-12, LOW, -0.5)
    assert miller.capacitance(LOW, -0.5, hold) * 1e12 == pytest.approx(0.5, rel=1e-6)


def test_resistance_at_any_frequency():
    for frequency in (1e7, 1e8, 1e9):
        hold = branch_current(2e3, 0.5e-12, frequency, 0.5)
        assert miller.resistance(0.5, hold) == pytest.approx(2e3, rel=1e-9)


def test_reversed_branch_current_fails():
    hold = branch_current(2e3, 0.5e-12, LOW, 0.5)
    with pytest.raises(miller.MillerError, match="not capacitive"):
        miller.capacitance(LOW, 0.5, -hold)
    with pytest.raises(miller.MillerError, match="no series resistance"):
        miller.resistance(0.5, -branch_current(2e3, 0.5e-12, HIGH, 0.5))


@pytest.mark.parametrize("frequency, node", [(0.0, 0.5), (-1e3, 0.5), (1e3, 0.0)])
def test_capacitance_without_drive_fails(frequency, node):
    with pytest.raises(miller.MillerError):
        miller.capacitance(frequency, node, 1e-9j)


def test_zero_of_two_kohm_and_half_a_picofarad():
    assert miller.zero(2e3, 0.5e-12) * 1e-6 == pytest.approx(159.155, rel=1e-5)
    with pytest.raises(miller.MillerError):
        miller.zero(0.0, 0.5e-12)


# two sides
@pytest.mark.parametrize("values, side", [((0.5, 0.6), "n"), ((0.6, 0.5), "p")])
def test_larger_side_in_both_orders(values, side):
    assert miller.worst(list(values)) == (0.6, side)


@pytest.mark.parametrize("values, side", [((110.0, 159.0), "p"), ((159.0, 110.0), "n")])
def test_smaller_side_in_both_orders(values, side):
    assert miller.worst(list(values), larger=False) == (110.0, side)


def test_difference_is_relative_to_the_mean():
    assert miller.difference(0.5, 0.6) == pytest.approx(100 / 5.5, rel=1e-9)
    assert miller.difference(0.6, 0.5) == pytest.approx(100 / 5.5, rel=1e-9)
    with pytest.raises(miller.MillerError):
        miller.difference(0.0, 0.0)


def test_one_side_fails():
    with pytest.raises(miller.MillerError):
        miller.worst([0.5])


# files
def test_probe_known_answer():
    found = figures()
    assert found["cc_pf"] == pytest.approx(0.6, rel=1e-5)
    assert found["cc_side"] == 1
    assert found["rz_kohm"] == pytest.approx(2.4, rel=1e-5)
    assert found["rz_side"] == 1
    assert found["zero_mhz"] == pytest.approx(110.524, rel=1e-4)
    assert found["zero_side"] == 1
    assert found["cc_difference_pct"] == pytest.approx(18.182, rel=1e-4)
    assert found["rz_difference_pct"] == pytest.approx(18.182, rel=1e-4)


def test_probe_with_the_sides_exchanged():
    found = figures("miller_swapped_low.dat", "miller_swapped_high.dat")
    assert found["cc_pf"] == pytest.approx(0.6, rel=1e-5)
    assert found["rz_kohm"] == pytest.approx(2.4, rel=1e-5)
    assert found["zero_mhz"] == pytest.approx(110.524, rel=1e-4)
    assert found["cc_side"] == found["rz_side"] == found["zero_side"] == 0


@pytest.mark.parametrize("low, high", [("miller_low_garbled.dat", "miller_high.dat"),
                                       ("miller_low_missing.dat", "miller_high.dat"),
                                       ("miller_low.dat", "miller_high_elsewhere.dat"),
                                       ("miller_op.dat", "miller_high.dat"),
                                       ("miller_absent.dat", "miller_high.dat")])
def test_bad_ac_file_fails(low, high):
    with pytest.raises(ValueError):
        miller.figures(CASES, low, high, LOW, HIGH)


EXPECT = {"mid_p": 0.73, "mid_n": 0.73, "zero_p": 0.73, "zero_n": 0.73, "out_p": 0.8, "out_n": 0.8}


def levels(op_file, log_file):
    return opcheck.failures(CASES / op_file, CASES / log_file, EXPECT, 0.001, mos=False)


def test_levels_of_the_probe_pass():
    assert levels("miller_op.dat", "miller_probe.log") == []


def test_open_branch_fails_the_levels():
    assert levels("miller_op_open.dat", "miller_probe.log") == ["zero_p = 0.0000 V, expected 0.7300 +- 0.0010 V"]


def test_transient_operating_point_fails():
    assert any("Transient op" in failure for failure in levels("miller_op.dat", "op_transient.log"))


def test_a_block_with_mos_devices_still_needs_its_table():
    failures = opcheck.failures(CASES / "miller_op.dat", CASES / "miller_probe.log", EXPECT, 0.001)
    assert any("'opcheck: devices' lines" in failure for failure in failures)


# command line
def run(*args):
    return subprocess.run([sys.executable, "-m", "alcentro.miller", "--dir", str(CASES), *args],
                          cwd=ROOT, capture_output=True, text=True)


def arguments(low="miller_low.dat", op="miller_op.dat", log="miller_probe.log", expect=EXPECT):
    levels = [item for name, level in expect.items() for item in ("--expect", f"{name}={level}")]
    return ["--low", low, "--high", "miller_high.dat", "--low-frequency", "1e3", "--high-frequency", "1e8",
            "--op", op, *levels, "--tolerance", "0.001", "--log", log]


def test_cli_prints_every_figure():
    result = run(*arguments())
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["cc_pf", "cc_side", "rz_kohm", "rz_side", "zero_mhz", "zero_side", "cc_difference_pct",
                     "rz_difference_pct"]


@pytest.mark.parametrize("changes", [
    {"low": "miller_low_garbled.dat"},
    {"op": "miller_op_open.dat"},
    {"log": "op_transient.log"},
    {"log": "miller_absent.log"},
    {"expect": {}},
])
def test_cli_failure_prints_no_figure(changes):
    result = run(*arguments(**changes))
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.splitlines()[-1].startswith("miller: ")
