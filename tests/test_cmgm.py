"""Common-mode transconductance of the common-mode feedback.

cmfb_cm.dat, cmfb_op.dat and cmfb_probe.log were written by ngspice 45 from cmfb_probe.cir, level-1
loads on a cm_control that falls by half the output common mode's rise, so side p reads 0.048 mS
and side n 0.064 mS, with 15.36 uA and 20.48 uA in the loads. cmfb_cm_garbled.dat (one value
unreadable), cmfb_cm_missing.dat (no hold_n), cmfb_cm_elsewhere.dat (at 2 kHz) and
cmfb_cm_differential.dat (out_n at half of out_p) are edited copies of cmfb_cm.dat, and
cmfb_op_off.dat of cmfb_op.dat with side n's loads sinking nothing.
"""

import subprocess
import sys
from pathlib import Path

import pytest

from alcentro import cmgm

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FREQUENCY = 1e3


# one side
def test_falling_load_reads_positive():
    assert cmgm.side_transconductance(0.01, 0.01, 1.5e-6) == pytest.approx(0.15e-3, rel=1e-12)


def test_rising_load_reads_negative():
    assert cmgm.side_transconductance(0.01, 0.01, -1.5e-6) == pytest.approx(-0.15e-3, rel=1e-12)


def test_quadrature_current_is_left_out():
    assert cmgm.side_transconductance(1.0, 1.0, 0.15e-3 + 2e-6j) == pytest.approx(0.15e-3, rel=1e-12)


def test_drive_in_antiphase_reads_the_same():
    assert cmgm.side_transconductance(-1.0, -1.0, -0.15e-3) == pytest.approx(0.15e-3, rel=1e-12)


@pytest.mark.parametrize("out_p, out_n", [(0.0, 0.0), (1.0, -1.0), (1.0, 0.5)])
def test_drive_that_is_not_common_mode_fails(out_p, out_n):
    with pytest.raises(cmgm.CommonModeError):
        cmgm.side_transconductance(out_p, out_n, 1e-4)


# worst side
@pytest.mark.parametrize("holds, side", [((0.12e-3, 0.15e-3), 0), ((0.15e-3, 0.12e-3), 1)])
def test_weakest_side_in_both_orders(holds, side):
    value, found = cmgm.weakest(1.0, 1.0, holds)
    assert value == pytest.approx(0.12e-3, rel=1e-12) and found == side


@pytest.mark.parametrize("holds, side", [((-0.1e-3, 0.15e-3), 0), ((0.15e-3, -0.1e-3), 1)])
def test_one_crossed_side_is_the_weakest(holds, side):
    value, found = cmgm.weakest(1.0, 1.0, holds)
    assert value == pytest.approx(-0.1e-3, rel=1e-12) and found == side


def test_weakest_of_nothing_fails():
    with pytest.raises(cmgm.CommonModeError):
        cmgm.weakest(1.0, 1.0, [])


# operating point
def test_load_currents_are_the_holds_negated():
    assert cmgm.load_currents((-25e-6, -24e-6)) == pytest.approx([25e-6, 24e-6], rel=1e-12)


@pytest.mark.parametrize("holds", [(-25e-6, 0.0), (1e-6, -25e-6)])
def test_loads_left_off_fail(holds):
    with pytest.raises(cmgm.CommonModeError, match="cm_control leaves them off"):
        cmgm.load_currents(holds)


# files
def test_probe_known_answer():
    lines = cmgm.figures(CASES, "cmfb_cm.dat", "cmfb_op.dat", FREQUENCY)
    figures = dict(line.split(" = ") for line in lines)
    assert list(figures) == ["cm_gm_ms", "load_ua"]
    assert float(figures["cm_gm_ms"]) == pytest.approx(0.048, rel=1e-5)
    assert float(figures["load_ua"]) == pytest.approx(15.36, rel=1e-5)


@pytest.mark.parametrize("cm_name", ["cmfb_cm_garbled.dat", "cmfb_cm_missing.dat", "cmfb_cm_elsewhere.dat",
                                     "cmfb_cm_differential.dat", "cmfb_op.dat", "cmfb_absent.dat"])
def test_bad_ac_file_fails(cm_name):
    with pytest.raises(ValueError):
        cmgm.figures(CASES, cm_name, "cmfb_op.dat", FREQUENCY)


@pytest.mark.parametrize("op_name", ["cmfb_cm.dat", "cmfb_op_off.dat", "cmfb_absent.dat"])
def test_bad_op_file_fails(op_name):
    with pytest.raises(ValueError):
        cmgm.figures(CASES, "cmfb_cm.dat", op_name, FREQUENCY)


# command line
def run(*args):
    return subprocess.run([sys.executable, "-m", "alcentro.cmgm", "--dir", str(CASES), *args],
                          cwd=ROOT, capture_output=True, text=True)


def arguments(cm="cmfb_cm.dat", op="cmfb_op.dat", log="cmfb_probe.log", control="0.82"):
    return ["--cm", cm, "--frequency", "1e3", "--op", op, "--expect", "out_p=0.8", "--expect", "out_n=0.8",
            "--expect", f"cm_control={control}", "--log", log]


def test_cli_prints_both_figures():
    result = run(*arguments())
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["cm_gm_ms = 0.048", "load_ua = 15.36"]
    assert "cmgm: ok 4 MOS devices saturated" in result.stderr


@pytest.mark.parametrize("changes", [
    {"cm": "cmfb_cm_differential.dat"},
    {"op": "cmfb_op_off.dat"},
    {"control": "0.7"},
    {"log": "op_show_triode.log"},
    {"log": "op_transient.log"},
    {"log": "cmfb_absent.log"},
])
def test_cli_failure_prints_no_figure(changes):
    result = run(*arguments(**changes))
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.splitlines()[-1].startswith("cmgm: ")


def test_cli_without_expectation_fails():
    result = run("--cm", "cmfb_cm.dat", "--frequency", "1e3", "--op", "cmfb_op.dat", "--log", "cmfb_probe.log")
    assert result.returncode == 1 and result.stdout == ""
