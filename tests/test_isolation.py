"""Isolation and on-resistance measurement.

isolation_outputs.dat, isolation_resistance.dat and isolation_run.log are the files of one run of
benches/isolation.sp at tt with the core extracted, made by signoff sim with the multiplexer listed
as a cell and the deck as a bench. The other isolation_ files are edited copies of them.
"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from alcentro import isolation, waveform

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LEG = np.linspace(0.3, 0.5, 21)


def outputs(plus_rails=0.0, plus_swapped=0.0, minus_rails=0.0, minus_swapped=0.0, plus=0.787, minus=-0.787):
    return {"plus_range": plus, "plus_rails": plus + plus_rails, "plus_swapped": plus + plus_swapped,
            "minus_range": minus, "minus_rails": minus + minus_rails, "minus_swapped": minus + minus_swapped}


def test_known_change_in_volts():
    case, change = isolation.isolation(outputs(plus_rails=0.3e-3, plus_swapped=-0.5e-3, minus_rails=0.2e-3))
    assert case == "plus_swapped"
    assert change == pytest.approx(0.5e-3, rel=1e-9)


@pytest.mark.parametrize("changes, case", [
    ({"plus_rails": 0.4e-3, "minus_swapped": 0.1e-3}, "plus_rails"),
    ({"plus_rails": 0.1e-3, "minus_swapped": 0.4e-3}, "minus_swapped"),
    ({"plus_swapped": -0.4e-3, "minus_rails": 0.1e-3}, "plus_swapped"),
    ({"plus_swapped": 0.1e-3, "minus_rails": -0.4e-3}, "minus_rails"),
])
def test_largest_change_in_either_order_and_sign(changes, case):
    assert isolation.isolation(outputs(**changes)) == (case, pytest.approx(0.4e-3, rel=1e-9))


@pytest.mark.parametrize("plus, minus", [(0.4, -0.787), (0.787, -1.6), (-0.787, 0.787), (0.0, 0.0)])
def test_reference_off_full_scale_fails(plus, minus):
    with pytest.raises(isolation.IsolationError, match="does not reach the output"):
        isolation.isolation(outputs(plus=plus, minus=minus))


def test_known_resistance_and_leg():
    rising = 50 + 100 * (LEG - 0.3)
    falling = 60 - 50 * (LEG - 0.3)
    assert isolation.on_resistance(LEG, {"resistance_p": rising, "resistance_n": falling}) == (
        "resistance_p", pytest.approx(0.5), pytest.approx(70.0))
    assert isolation.on_resistance(LEG, {"resistance_p": falling, "resistance_n": rising}) == (
        "resistance_n", pytest.approx(0.5), pytest.approx(70.0))
    assert isolation.on_resistance(LEG, {"resistance_p": falling, "resistance_n": falling - 1}) == (
        "resistance_p", pytest.approx(0.3), pytest.approx(60.0))


def test_points_outside_the_leg_range_are_left_out():
    leg = np.linspace(0.2, 0.6, 41)
    resistance = np.where((leg < 0.3 - 1e-9) | (leg > 0.5 + 1e-9), 500.0, 40 + 20 * leg)
    assert isolation.on_resistance(leg, {"resistance_p": resistance}) == (
        "resistance_p", pytest.approx(0.5), pytest.approx(50.0))


@pytest.mark.parametrize("leg", [np.linspace(0.3, 0.45, 16), np.linspace(0.35, 0.5, 16), np.array([0.3]),
                                 np.array([])])
def test_short_sweep_fails(leg):
    with pytest.raises(isolation.IsolationError, match="the sweep covers"):
        isolation.on_resistance(leg, {"resistance_p": np.full(leg.size, 50.0)})


@pytest.mark.parametrize("value", [-40.0, 0.0, np.nan, np.inf])
def test_bad_resistance_fails(value):
    resistance = np.full(LEG.size, 50.0)
    resistance[7] = value
    with pytest.raises(isolation.IsolationError, match="resistance_n: resistance not positive and finite"):
        isolation.on_resistance(LEG, {"resistance_p": np.full(LEG.size, 50.0), "resistance_n": resistance})


def test_no_leg_fails():
    with pytest.raises(isolation.IsolationError, match="no leg resistance"):
        isolation.on_resistance(LEG, {})


def test_real_run():
    found = isolation.read_outputs(CASES / "isolation_outputs.dat")
    assert found["plus_range"] == pytest.approx(0.7871016131, abs=1e-12)
    assert found["minus_swapped"] == pytest.approx(-0.7871016113, abs=1e-12)
    case, change = isolation.isolation(found)
    assert case == "plus_rails" and change == pytest.approx(1.8e-9, abs=1e-12)
    assert isolation.log_failures((CASES / "isolation_run.log").read_text()) == []


@pytest.mark.parametrize("name, message", [
    ("isolation_two_rows.dat", "2 rows"),
    ("isolation_missing.dat", "no vector minus_swapped"),
    ("isolation_garbled.dat", "not a number"),
    ("isolation_absent.dat", "cannot be read"),
])
def test_bad_outputs_fail(name, message):
    with pytest.raises(ValueError, match=message):
        isolation.read_outputs(CASES / name)


@pytest.mark.parametrize("name, message", [
    ("op_transient.log", "holds 'Transient op started'"),
    ("op_transient_failed.log", "holds 'Transient op failed'"),
    ("op_error.log", "holds 'Error: no such vector nonode'"),
    ("op_empty.log", "empty log"),
    ("op_blank.log", "empty log"),
])
def test_bad_log_fails(name, message):
    found = isolation.log_failures((CASES / name).read_text())
    assert found and message in found[0]


def run(*args, outputs="isolation_outputs.dat", sweep="isolation_resistance.dat", log="isolation_run.log"):
    return subprocess.run([sys.executable, "-m", "alcentro.isolation", "--dir", str(CASES), "--outputs", outputs,
                           "--sweep", sweep, "--log", log, *args], cwd=ROOT, capture_output=True, text=True)


def test_cli_prints_both_figures():
    result = run()
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["isolation_mv = 1.8e-06", "on_resistance_ohm = 41.0992"]
    assert "plus_rails" in result.stderr and "resistance_p at 0.500 V" in result.stderr


def test_cli_full_scale_is_checked():
    result = run("--full-scale", "1.6")
    assert result.returncode == 1 and result.stdout == ""
    assert "plus_range = 0.7871 V, expected 1.6000 V" in result.stderr


@pytest.mark.parametrize("files, message", [
    ({"log": "op_transient.log"}, "operating point rejected"),
    ({"log": "isolation_absent.log"}, "cannot be read"),
    ({"outputs": "isolation_missing.dat"}, "no vector minus_swapped"),
    ({"sweep": "isolation_short_sweep.dat"}, "the sweep covers 0.3000 to 0.4500 V"),
    ({"sweep": "isolation_one_leg.dat"}, "no vector resistance_n"),
    ({"sweep": "isolation_outputs.dat"}, "no vector resistance_p"),
])
def test_cli_failure_prints_no_figure(files, message):
    result = run(**files)
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


def test_resistance_file_reads_as_a_sweep():
    scale_name, leg, vectors = waveform.read(CASES / "isolation_resistance.dat")
    assert scale_name == "v-sweep" and leg[0] == pytest.approx(0.3) and leg[-1] == pytest.approx(0.5)
    assert set(vectors) == set(isolation.LEGS)
