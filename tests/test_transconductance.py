"""Short-circuit transconductance and mid-node capacitance.

stage1_gm.dat, stage1_mid.dat, stage1_op.dat and stage1_probe.log were written by ngspice 45 from
stage1_probe.cir, a level-1 pair with no device capacitance, so gm1 is sqrt(2 kp (w/l) id) and
the mid nodes carry only their explicit 50 fF and 70 fF. stage1_gm_garbled.dat (one value
unreadable), stage1_gm_missing.dat (no hold_n) and stage1_gm_elsewhere.dat (at 2 MHz) are edited
copies of stage1_gm.dat, and stage1_op_unbalanced.dat of stage1_op.dat with 2 uA and -3 uA in the
holds.
"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from alcentro import transconductance as tc

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FREQUENCY = 1e6
PROBE_GM = math.sqrt(2 * 50e-6 * 20 * 25e-6)


def held_current(gm_side, drive):
    """Hold-source currents of an ideal pair driven differentially, in ngspice's sign."""
    return -gm_side * drive / 2, gm_side * drive / 2


def hold_for(capacitance, conductance, node):
    return -(conductance + 2j * math.pi * FREQUENCY * capacitance) * node


# transconductance
def test_ideal_pair_gives_its_gm():
    hold_p, hold_n = held_current(0.3e-3, 1.0)
    assert tc.transconductance(0.5, -0.5, hold_p, hold_n) == pytest.approx(0.3e-3, rel=1e-12)


def test_gm_takes_the_real_part_only():
    hold_p, hold_n = held_current(0.3e-3, 1.0)
    feedthrough = 2j * math.pi * FREQUENCY * 20e-15 * 0.5
    assert tc.transconductance(0.5, -0.5, hold_p + feedthrough, hold_n - feedthrough) == pytest.approx(0.3e-3, rel=1e-6)


def test_crossed_pair_reads_negative():
    hold_p, hold_n = held_current(0.3e-3, 1.0)
    assert tc.transconductance(0.5, -0.5, hold_n, hold_p) == pytest.approx(-0.3e-3, rel=1e-6)


def test_single_ended_drive_reads_the_same_gm():
    hold_p, hold_n = held_current(0.3e-3, 0.2)
    assert tc.transconductance(0.2, 0.0, hold_p, hold_n) == pytest.approx(0.3e-3, rel=1e-6)


def test_zero_drive_fails():
    with pytest.raises(tc.TransconductanceError):
        tc.transconductance(0.5, 0.5, -1e-4, 1e-4)


# capacitance
def test_capacitance_beside_a_conductance():
    assert tc.capacitance(FREQUENCY, 0.5, hold_for(40e-15, 2.5e-6, 0.5)) * 1e15 == pytest.approx(40, rel=1e-6)


def test_capacitance_of_a_node_driven_negative():
    assert tc.capacitance(FREQUENCY, -0.5, hold_for(40e-15, 2.5e-6, -0.5)) * 1e15 == pytest.approx(40, rel=1e-6)


@pytest.mark.parametrize("frequency, node", [(0.0, 0.5), (-1e6, 0.5), (1e6, 0.0)])
def test_capacitance_without_drive_fails(frequency, node):
    with pytest.raises(tc.TransconductanceError):
        tc.capacitance(frequency, node, 1e-7j)


@pytest.mark.parametrize("values, side", [((40e-15, 55e-15), 1), ((55e-15, 40e-15), 0)])
def test_worst_capacitance_in_both_orders(values, side):
    sides = [(0.5, hold_for(values[0], 2e-6, 0.5)), (-0.5, hold_for(values[1], 3e-6, -0.5))]
    worst, found = tc.worst_capacitance(FREQUENCY, sides)
    assert worst * 1e15 == pytest.approx(55, rel=1e-6) and found == side


def test_worst_capacitance_of_nothing_fails():
    with pytest.raises(tc.TransconductanceError):
        tc.worst_capacitance(FREQUENCY, [])


# balance
@pytest.mark.parametrize("hold_p, hold_n", [(1e-6, -3e-6), (-3e-6, 1e-6)])
def test_imbalance_in_both_orders(hold_p, hold_n):
    assert tc.imbalance(hold_p, hold_n, 50e-6) == pytest.approx(0.12, rel=1e-6)


@pytest.mark.parametrize("tail", [0.0, -50e-6])
def test_imbalance_without_tail_fails(tail):
    with pytest.raises(tc.TransconductanceError):
        tc.imbalance(0.0, 0.0, tail)


# files
def test_probe_known_answer():
    lines = tc.figures(CASES, "stage1_gm.dat", "stage1_mid.dat", "stage1_op.dat", FREQUENCY, tc.BALANCE)
    figures = dict(line.split(" = ") for line in lines)
    assert set(figures) == {"gm1_ms", "c_mid_ff"}
    assert float(figures["gm1_ms"]) == pytest.approx(PROBE_GM * 1e3, rel=1e-4)
    assert float(figures["c_mid_ff"]) == pytest.approx(70, rel=1e-4)


@pytest.mark.parametrize("gm_name", ["stage1_gm_garbled.dat", "stage1_gm_missing.dat",
                                     "stage1_gm_elsewhere.dat", "stage1_op.dat", "stage1_absent.dat"])
def test_bad_ac_file_fails(gm_name):
    with pytest.raises(ValueError):
        tc.figures(CASES, gm_name, "stage1_mid.dat", "stage1_op.dat", FREQUENCY, tc.BALANCE)


def test_op_of_ac_file_fails():
    with pytest.raises(ValueError):
        tc.figures(CASES, "stage1_gm.dat", "stage1_mid.dat", "stage1_gm.dat", FREQUENCY, tc.BALANCE)


def test_unbalanced_holds_fail():
    with pytest.raises(tc.TransconductanceError, match="12.0%"):
        tc.figures(CASES, "stage1_gm.dat", "stage1_mid.dat", "stage1_op_unbalanced.dat", FREQUENCY, tc.BALANCE)


def test_unbalanced_holds_pass_a_wider_bound():
    lines = tc.figures(CASES, "stage1_gm.dat", "stage1_mid.dat", "stage1_op_unbalanced.dat", FREQUENCY, 0.15)
    assert len(lines) == 2


# command line
def run(*args):
    return subprocess.run([sys.executable, "-m", "alcentro.transconductance", "--dir", str(CASES), *args],
                          cwd=ROOT, capture_output=True, text=True)


def arguments(gm="stage1_gm.dat", op="stage1_op.dat", log="stage1_probe.log"):
    return ["--gm", gm, "--mid", "stage1_mid.dat", "--frequency", "1e6", "--op", op,
            "--expect", "mid_p=0.73", "--expect", "mid_n=0.73", "--log", log]


def test_cli_prints_both_figures():
    result = run(*arguments())
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["gm1_ms", "c_mid_ff"]
    assert "transconductance: ok 2 MOS devices saturated" in result.stderr


@pytest.mark.parametrize("changes", [
    {"gm": "stage1_gm_garbled.dat"},
    {"op": "stage1_op_unbalanced.dat"},
    {"log": "op_show_triode.log"},
    {"log": "op_transient.log"},
    {"log": "stage1_absent.log"},
])
def test_cli_failure_prints_no_figure(changes):
    result = run(*arguments(**changes))
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.splitlines()[-1].startswith("transconductance: ")


def test_cli_without_expectation_fails():
    result = run("--gm", "stage1_gm.dat", "--mid", "stage1_mid.dat", "--frequency", "1e6",
                 "--op", "stage1_op.dat", "--log", "stage1_probe.log")
    assert result.returncode == 1 and result.stdout == ""
