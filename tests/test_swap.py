"""Measurements of the crossing alone.

swap_tt_resistance.dat, swap_tt_capacitance.dat and swap_tt_run.log are the files of one run of
benches/swap.sp at tt on the extracted layout, made by signoff sim. The other swap_ files are made up:
straight_p rising from 10 to 12 Ohm over the sweep, crossed_p 0.25 Ohm under it at 0.5 V, straight_n
flat at 11 Ohm and crossed_n 0.75 Ohm over it at 0.4 V alone; pins of 10 kOhm in parallel with 470 to
530 fF at 10 MHz; gate ramps of known length on a 1.8 V supply.
"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from alcentro import swap

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LEG = np.linspace(0.3, 0.5, 21)
FREQUENCY = 1e7
FEMTO = 1e-15


def paths(ohms=12.0, **changed):
    found = {name: np.full(LEG.size, ohms) for name in swap.PATHS}
    found.update(changed)
    return found


# on-resistance and path difference

def test_made_up_sweep_gives_the_high_path_and_both_differences():
    leg, resistances = swap.read_resistances(CASES / "swap_resistance.dat")
    assert sorted(resistances) == sorted(swap.PATHS)
    name, volts, ohms = swap.on_resistance(leg, resistances)
    assert (name, volts, ohms) == ("straight_p", pytest.approx(0.5), pytest.approx(12.0))
    differences = swap.path_differences(leg, resistances)
    assert differences == {"p": (pytest.approx(0.5), pytest.approx(0.25)), "n": (pytest.approx(0.4), pytest.approx(-0.75))}


@pytest.mark.parametrize("high", swap.PATHS)
def test_on_resistance_finds_every_path(high):
    resistances = paths(**{high: np.where(np.isclose(LEG, 0.36), 14.5, 12.0)})
    assert swap.on_resistance(LEG, resistances) == (high, pytest.approx(0.36), pytest.approx(14.5))


@pytest.mark.parametrize("straight, crossed, expected", [(12.5, 12.0, 0.5), (12.0, 12.5, -0.5)])
def test_difference_is_straight_minus_crossed(straight, crossed, expected):
    resistances = paths(straight_n=np.full(LEG.size, straight), crossed_n=np.full(LEG.size, crossed))
    differences = swap.path_differences(LEG, resistances)
    assert differences["n"][1] == pytest.approx(expected)
    assert differences["p"][1] == 0.0


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_each_leg_keeps_its_own_largest_difference(first, second):
    ramp = (LEG - 0.3) / 0.2
    resistances = paths(crossed_p=12.0 - first * ramp, straight_n=12.0 - second * ramp[::-1])
    differences = swap.path_differences(LEG, resistances)
    assert differences == {"p": (pytest.approx(0.5), pytest.approx(first)),
                           "n": (pytest.approx(0.3), pytest.approx(-second))}


def test_difference_leaves_points_outside_the_range_out():
    leg = np.linspace(0.2, 0.6, 41)
    resistances = {name: np.full(leg.size, 12.0) for name in swap.PATHS}
    resistances["crossed_p"] = np.where((leg < 0.3 - 1e-9) | (leg > 0.5 + 1e-9), 40.0, 12.0)
    resistances["straight_p"] = np.where(np.isclose(leg, 0.44), 12.1, 12.0)
    assert swap.path_differences(leg, resistances)["p"] == (pytest.approx(0.44), pytest.approx(0.1))


def test_difference_needs_both_paths():
    resistances = paths()
    del resistances["crossed_n"]
    with pytest.raises(swap.SwapError, match="no path crossed_n for leg n"):
        swap.path_differences(LEG, resistances)


def test_difference_needs_one_value_a_point():
    resistances = paths(crossed_p=np.full(LEG.size - 1, 12.0))
    with pytest.raises(swap.SwapError, match="the paths of leg p do not hold one value a sweep point"):
        swap.path_differences(LEG, resistances)


# gate edges

def test_made_up_edges():
    time, gates, supply = swap.read_edges(CASES / "swap_edges.dat")
    assert supply == pytest.approx(1.8) and sorted(gates) == sorted(swap.GATES)
    assert swap.slowest_edge(time, gates, supply) == ("gate_straight", "rising", pytest.approx(0.4e-9, rel=1e-9))


def ramp(fall, rise, time):
    return np.interp(time, [0, 1e-9, 1e-9 + fall, 3e-9, 3e-9 + rise, 5e-9], [1.8, 1.8, 0, 0, 1.8, 1.8])


@pytest.mark.parametrize("slow", swap.GATES)
def test_slowest_gate_in_both_orders(slow):
    time = np.linspace(0, 5e-9, 5001)
    gates = {name: ramp(0.2e-9, 0.5e-9 if name == slow else 0.3e-9, time) for name in swap.GATES}
    assert swap.slowest_edge(time, gates, 1.8) == (slow, "rising", pytest.approx(0.4e-9, rel=1e-6))


def test_supply_that_moves_fails():
    with pytest.raises(swap.SwapError, match="the supply is not one positive level"):
        swap.read_edges(CASES / "swap_edges_supply.dat")


# pin capacitance

def test_known_capacitance():
    found = swap.pin_capacitances(CASES / "swap_capacitance.dat", FREQUENCY)
    expected = {("straight", "sig_p"): 500, ("straight", "sig_n"): 520, ("straight", "amp_p"): 480,
                ("straight", "amp_n"): 470, ("crossed", "sig_p"): 510, ("crossed", "sig_n"): 505,
                ("crossed", "amp_p"): 530, ("crossed", "amp_n"): 490}
    assert found == {key: pytest.approx(value * FEMTO, rel=1e-8) for key, value in expected.items()}


@pytest.mark.parametrize("name, frequency, message", [
    ("swap_capacitance.dat", 1e6, "no single point at 1e\\+06 Hz"),
    ("swap_capacitance_negative.dat", FREQUENCY, "straight_amp_n reads -2e-13 F, not a positive capacitance"),
    ("swap_edges.dat", FREQUENCY, "the scale is time, not frequency"),
    ("swap_capacitance_absent.dat", FREQUENCY, "cannot be read"),
])
def test_bad_capacitance_fails(name, frequency, message):
    with pytest.raises(ValueError, match=message):
        swap.pin_capacitances(CASES / name, frequency)


# the post

def run(folder=CASES, resistance="swap_resistance.dat", edges="swap_edges.dat", capacitance="swap_capacitance.dat",
        log="swap_tt_run.log"):
    return subprocess.run([sys.executable, "-m", "alcentro.swap", "--dir", str(folder), "--resistance", resistance,
                           "--edges", edges, "--capacitance", capacitance, "--frequency", "1e7", "--log", log],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_prints_every_figure():
    result = run()
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "on_resistance_ohm = 12", "straight_p_ohm = 12", "straight_n_ohm = 11", "crossed_p_ohm = 11.75",
        "crossed_n_ohm = 11.75", "path_difference_ohm = 0.75", "path_difference_p_ohm = 0.25",
        "path_difference_n_ohm = -0.75", "gate_edge_ns = 0.4", "pin_cap_ff = 530", "sig_p_cap_ff = 510",
        "sig_n_cap_ff = 520", "amp_p_cap_ff = 530", "amp_n_cap_ff = 490"]
    assert "worst path straight_p at 0.500 V" in result.stderr and "leg n at 0.400 V" in result.stderr
    assert "rising on gate_straight" in result.stderr and "on amp_p crossed" in result.stderr


def test_real_run(tmp_path):
    for name in ("swap_tt_resistance.dat", "swap_tt_capacitance.dat", "swap_tt_run.log", "swap_edges.dat"):
        shutil.copy(CASES / name, tmp_path / name)
    result = run(tmp_path, resistance="swap_tt_resistance.dat", capacitance="swap_tt_capacitance.dat")
    assert result.returncode == 0, result.stderr
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}
    assert figures["on_resistance_ohm"] == pytest.approx(7.62455, rel=1e-6)
    assert all(figures[f"{name}_ohm"] == pytest.approx(7.62455, rel=1e-6) for name in swap.PATHS)
    assert figures["path_difference_ohm"] < 1e-6
    assert figures["pin_cap_ff"] == pytest.approx(741.28, rel=1e-6)
    assert figures["sig_p_cap_ff"] == pytest.approx(figures["sig_n_cap_ff"], rel=1e-4)
    assert figures["amp_p_cap_ff"] == pytest.approx(figures["amp_n_cap_ff"], rel=1e-4)
    assert not math.isclose(figures["amp_p_cap_ff"], figures["sig_p_cap_ff"], rel_tol=1e-2)


@pytest.mark.parametrize("files, message", [
    ({"resistance": "swap_resistance_absent.dat"}, "swap_resistance_absent.dat: cannot be read"),
    ({"resistance": "swap_resistance_garbled.dat"}, "swap_resistance_garbled.dat: line 6 holds '1.0e+01x'"),
    ({"resistance": "swap_resistance_missing.dat"}, "swap_resistance_missing.dat: no vector crossed_n"),
    ({"resistance": "swap_capacitance.dat"}, "no vector straight_p"),
    ({"edges": "swap_edges_absent.dat"}, "swap_edges_absent.dat: cannot be read"),
    ({"edges": "swap_resistance.dat"}, "swap_resistance.dat: no vector gate_straight"),
    ({"edges": "swap_edges_supply.dat"}, "the supply is not one positive level"),
    ({"capacitance": "swap_capacitance_absent.dat"}, "swap_capacitance_absent.dat: cannot be read"),
    ({"capacitance": "swap_capacitance_negative.dat"}, "straight_amp_n reads -2e-13 F"),
    ({"log": "op_transient.log"}, "holds 'Transient op started'"),
    ({"log": "op_error.log"}, "holds 'Error: no such vector nonode'"),
    ({"log": "op_empty.log"}, "empty log"),
    ({"log": "swap_absent.log"}, "swap_absent.log: cannot be read"),
])
def test_cli_failure_prints_no_figure(files, message):
    result = run(**files)
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr
