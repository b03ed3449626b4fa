"""Short-circuit transconductance and output capacitance of the second stage.

stage2_gm.dat, stage2_out.dat, stage2_op.dat and stage2_probe.log were written by ngspice 45 from
stage2_probe.cir, level-1 drive devices with no device capacitance on ideal 150 uA loads, so gm2
is sqrt(2 kp (w/l) id) and the outputs carry only their explicit 40 fF and 55 fF.
stage2_gm_garbled.dat (one value unreadable), stage2_gm_missing.dat (no hold_n),
stage2_gm_elsewhere.dat (at 2 MHz) and stage2_gm_crossed.dat (hold_p and hold_n named the other way
round) are edited copies of stage2_gm.dat, and stage2_op_unbalanced.dat of stage2_op.dat with 2 uA
and -9 uA in the holds.
"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from alcentro import stage2gm
from alcentro.transconductance import TransconductanceError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FREQUENCY = 1e6
PROBE_GM = math.sqrt(2 * 100e-6 * 40 * 150e-6)


def figures(gm="stage2_gm.dat", op="stage2_op.dat", balance=stage2gm.BALANCE):
    lines = stage2gm.figures(CASES, gm, "stage2_out.dat", op, FREQUENCY, balance)
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


# balance
@pytest.mark.parametrize("hold_p, hold_n", [(1e-6, -9e-6), (-9e-6, 1e-6)])
def test_imbalance_in_both_orders(hold_p, hold_n):
    assert stage2gm.imbalance(hold_p, hold_n, 300e-6) == pytest.approx(0.06, rel=1e-6)


@pytest.mark.parametrize("load", [0.0, -300e-6])
def test_imbalance_without_load_fails(load):
    with pytest.raises(TransconductanceError):
        stage2gm.imbalance(0.0, 0.0, load)


# files
def test_probe_known_answer():
    found = figures()
    assert list(found) == ["gm2_ms", "c_out_p_ff", "c_out_n_ff"]
    assert found["gm2_ms"] == pytest.approx(PROBE_GM * 1e3, rel=1e-4)
    assert found["c_out_p_ff"] == pytest.approx(40, rel=1e-4)
    assert found["c_out_n_ff"] == pytest.approx(55, rel=1e-4)


def test_crossed_outputs_read_negative():
    assert figures(gm="stage2_gm_crossed.dat")["gm2_ms"] == pytest.approx(-PROBE_GM * 1e3, rel=1e-4)


@pytest.mark.parametrize("gm_name", ["stage2_gm_garbled.dat", "stage2_gm_missing.dat",
                                     "stage2_gm_elsewhere.dat", "stage2_op.dat", "stage2_absent.dat"])
def test_bad_ac_file_fails(gm_name):
    with pytest.raises(ValueError):
        figures(gm=gm_name)


def test_op_of_ac_file_fails():
    with pytest.raises(ValueError):
        figures(op="stage2_gm.dat")


def test_unbalanced_holds_fail():
    with pytest.raises(TransconductanceError, match="6.0%"):
        figures(op="stage2_op_unbalanced.dat")


def test_unbalanced_holds_pass_a_wider_bound():
    assert len(figures(op="stage2_op_unbalanced.dat", balance=0.1)) == 3


# command line
def run(*args):
    return subprocess.run([sys.executable, "-m", "alcentro.stage2gm", "--dir", str(CASES), *args],
                          cwd=ROOT, capture_output=True, text=True)


def arguments(gm="stage2_gm.dat", op="stage2_op.dat", log="stage2_probe.log"):
    return ["--gm", gm, "--out", "stage2_out.dat", "--frequency", "1e6", "--op", op,
            "--expect", "out_p=0.8", "--expect", "out_n=0.8", "--expect", "mid_p=0.73", "--expect", "mid_n=0.73",
            "--log", log]


def test_cli_prints_every_figure():
    result = run(*arguments())
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["gm2_ms", "c_out_p_ff", "c_out_n_ff"]
    assert "stage2gm: ok 2 MOS devices saturated" in result.stderr


@pytest.mark.parametrize("changes", [
    {"gm": "stage2_gm_garbled.dat"},
    {"op": "stage2_op_unbalanced.dat"},
    {"log": "op_show_triode.log"},
    {"log": "op_transient.log"},
    {"log": "stage2_absent.log"},
])
def test_cli_failure_prints_no_figure(changes):
    result = run(*arguments(**changes))
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.splitlines()[-1].startswith("stage2gm: ")


def test_cli_with_the_servo_off_level_fails():
    args = arguments()
    args[args.index("mid_p=0.73")] = "mid_p=0.65"
    result = run(*args)
    assert result.returncode == 1 and result.stdout == ""
