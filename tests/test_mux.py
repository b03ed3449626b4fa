"""Measurements of the multiplexer alone.

mux_tt_resistance.dat, mux_tt_capacitance.dat and mux_tt_run.log are the files of one run of
benches/mux.sp at tt on the schematic, made by signoff sim. The other mux_ files are made up:
resistance legs of 60 Ohm with resistance5_n at 90 Ohm, gate ramps of known length, and sig pins
of 160 Ohm in parallel with 200 fF and 250 fF at 10 MHz.
"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from alcentro import mux

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LEG = np.linspace(0.3, 0.5, 21)
SUPPLY = 1.8


def legs(ohms=60.0, **changed):
    found = {mux.leg_name(position, side): np.full(LEG.size, ohms)
             for position in range(mux.POSITIONS) for side in mux.SIDES}
    found.update(changed)
    return found


def ramp(fall, rise, start=1e-9, low=5e-9, stop=10e-9):
    """A gate that falls linearly over fall seconds from start and rises over rise seconds from low."""
    time = np.linspace(0, stop, 10001)
    gate = np.interp(time, [0, start, start + fall, low, low + rise, stop], [SUPPLY, SUPPLY, 0, 0, SUPPLY, SUPPLY])
    return time, gate


# on-resistance and leg difference

def test_made_up_sweep_gives_the_high_leg():
    leg, resistances = mux.read_resistances(CASES / "mux_resistance.dat")
    assert leg[0] == pytest.approx(0.3) and leg[-1] == pytest.approx(0.5) and len(resistances) == 18
    assert mux.on_resistance(leg, resistances) == ("resistance5_n", pytest.approx(0.3), pytest.approx(90.0))
    assert mux.leg_difference(leg, resistances) == (5, pytest.approx(0.3), pytest.approx(30.0))


@pytest.mark.parametrize("first, second, position", [(5.0, 3.0, 2), (3.0, 5.0, 6)])
@pytest.mark.parametrize("sign", [1, -1])
def test_leg_difference_picks_the_position_in_both_orders(first, second, position, sign):
    rising = 60 + 100 * (LEG - 0.3)
    resistances = legs(resistance2_p=rising + sign * first * (LEG - 0.3) / 0.2, resistance2_n=rising,
                       resistance6_p=rising, resistance6_n=rising + sign * second * (LEG - 0.3) / 0.2)
    assert mux.leg_difference(LEG, resistances) == (position, pytest.approx(0.5), pytest.approx(5.0))


def test_equal_legs_give_an_exact_zero():
    position, volts, ohms = mux.leg_difference(LEG, legs())
    assert (position, ohms) == (0, 0.0) and volts == pytest.approx(0.3)


def test_leg_difference_leaves_points_outside_the_range_out():
    leg = np.linspace(0.2, 0.6, 41)
    outside = np.where((leg < 0.3 - 1e-9) | (leg > 0.5 + 1e-9), 500.0, 60.0)
    resistances = {name: np.full(leg.size, 60.0) for name in legs()}
    resistances["resistance4_p"] = outside
    resistances["resistance7_n"] = np.where(np.isclose(leg, 0.42), 61.5, 60.0)
    assert mux.leg_difference(leg, resistances) == (7, pytest.approx(0.42), pytest.approx(1.5))


def test_leg_difference_needs_both_legs():
    resistances = legs()
    del resistances["resistance8_n"]
    with pytest.raises(mux.MuxError, match="no leg resistance8_n for zero"):
        mux.leg_difference(LEG, resistances)


# gate edges

@pytest.mark.parametrize("fall, rise, edge, seconds", [
    (0.25e-9, 0.5e-9, "rising", 0.4e-9),
    (0.5e-9, 0.25e-9, "falling", 0.4e-9),
    (0.2e-9, 0.3e-9, "rising", 0.24e-9),
])
def test_known_ramp_gives_its_ten_to_ninety_time(fall, rise, edge, seconds):
    time, gate = ramp(fall, rise)
    found = mux.gate_edges(time, gate, SUPPLY)
    assert found == {"falling": pytest.approx(0.8 * fall, rel=1e-6), "rising": pytest.approx(0.8 * rise, rel=1e-6)}
    assert mux.slowest_edge(time, {"gate0": gate}, SUPPLY) == ("gate0", edge, pytest.approx(seconds, rel=1e-6))


@pytest.mark.parametrize("slow, name", [(0, "gate0"), (1, "gate1")])
def test_slowest_gate_in_both_orders(slow, name):
    time, fast = ramp(0.2e-9, 0.2e-9)
    _, late = ramp(0.2e-9, 0.6e-9)
    gates = {"gate0": late if slow == 0 else fast, "gate1": late if slow == 1 else fast}
    assert mux.slowest_edge(time, gates, SUPPLY) == (name, "rising", pytest.approx(0.48e-9, rel=1e-6))


def test_made_up_edges_file():
    time, gates, supply = mux.read_edges(CASES / "mux_edges.dat")
    assert supply == pytest.approx(1.8) and len(gates) == 9
    assert mux.slowest_edge(time, gates, supply) == ("gate6", "rising", pytest.approx(0.4e-9, rel=1e-9))
    assert mux.gate_edges(time, gates["gate2"], supply) == {"falling": pytest.approx(0.3e-9, rel=1e-9),
                                                            "rising": pytest.approx(0.2e-9, rel=1e-9)}


@pytest.mark.parametrize("floor, ceiling, message", [
    (0.15, 1.0, "falls through 10% of the supply 0 times"),
    (0.0, 0.85, "rises through 90% of the supply 0 times"),
])
def test_gate_that_misses_a_level_fails(floor, ceiling, message):
    time, gate = ramp(0.25e-9, 0.25e-9)
    gate = np.clip(gate, floor * SUPPLY, SUPPLY)
    gate[time > 4e-9] = np.minimum(gate[time > 4e-9], ceiling * SUPPLY)
    with pytest.raises(mux.MuxError, match=f"gate4 {message}"):
        mux.slowest_edge(time, {"gate4": gate}, SUPPLY)


def test_gate_that_starts_low_fails():
    time, gate = ramp(0.25e-9, 0.25e-9)
    with pytest.raises(mux.MuxError, match="starts at 0.0000 V, not above 90%"):
        mux.gate_edges(time, SUPPLY - gate, SUPPLY)


def test_second_pulse_fails():
    time, gate = ramp(0.25e-9, 0.25e-9, start=0.5e-9, low=2e-9, stop=4e-9)
    twice = np.concatenate((gate, gate[1:]))
    with pytest.raises(mux.MuxError, match="falls through 10% of the supply 2 times"):
        mux.gate_edges(np.concatenate((time, time[1:] + 4e-9)), twice, SUPPLY)


# sig capacitance

@pytest.mark.parametrize("name, p, n", [("mux_capacitance.dat", 200.0, 250.0),
                                        ("mux_capacitance_swapped.dat", 250.0, 200.0)])
def test_known_capacitance(name, p, n):
    found = mux.sig_capacitance(CASES / name, 1e7)
    assert found == {"p": pytest.approx(p * 1e-15, rel=1e-8), "n": pytest.approx(n * 1e-15, rel=1e-8)}


@pytest.mark.parametrize("name, frequency, message", [
    ("mux_capacitance.dat", 1e6, "no single point at 1e\\+06 Hz"),
    ("mux_capacitance_other.dat", 1e7, "no single point at 1e\\+07 Hz"),
    ("mux_capacitance_negative.dat", 1e7, "sig_p reads -2e-13 F, not a positive capacitance"),
    ("mux_edges.dat", 1e7, "the scale is time, not frequency"),
    ("mux_capacitance_absent.dat", 1e7, "cannot be read"),
])
def test_bad_capacitance_fails(name, frequency, message):
    with pytest.raises(ValueError, match=message):
        mux.sig_capacitance(CASES / name, frequency)


# the post

def run(*args, resistance="mux_resistance.dat", edges="mux_edges.dat", capacitance="mux_capacitance.dat",
        log="mux_tt_run.log", frequency="1e7"):
    return subprocess.run([sys.executable, "-m", "alcentro.mux", "--dir", str(CASES), "--resistance", resistance,
                           "--edges", edges, "--capacitance", capacitance, "--frequency", frequency, "--log", log,
                           *args], cwd=ROOT, capture_output=True, text=True)


def test_cli_prints_every_figure():
    result = run()
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["on_resistance_ohm = 90", "leg_difference_ohm = 30", "gate_edge_ns = 0.4",
                                          "sig_cap_ff = 250", "sig_cap_p_ff = 200", "sig_cap_n_ff = 250"]
    assert "resistance5_n" in result.stderr and "channel 5" in result.stderr and "rising on gate6" in result.stderr


def test_real_run():
    result = run(resistance="mux_tt_resistance.dat", capacitance="mux_tt_capacitance.dat")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "on_resistance_ohm = 41.0672"
    assert float(lines[1].split("=")[1]) < 1e-6
    assert lines[3:] == ["sig_cap_ff = 198.969", "sig_cap_p_ff = 198.969", "sig_cap_n_ff = 198.969"]


@pytest.mark.parametrize("files, message", [
    ({"resistance": "mux_resistance_absent.dat"}, "mux_resistance_absent.dat: cannot be read"),
    ({"resistance": "mux_resistance_garbled.dat"}, "mux_resistance_garbled.dat: line 10 holds '6.00000000O0e+01'"),
    ({"resistance": "mux_resistance_one_missing.dat"}, "mux_resistance_one_missing.dat: no vector resistance8_n"),
    ({"resistance": "mux_resistance_short.dat"}, "mux_resistance_short.dat: the sweep covers 0.3000 to 0.4500 V"),
    ({"resistance": "mux_resistance_negative.dat"}, "resistance2_p: resistance not positive and finite"),
    ({"resistance": "mux_capacitance.dat"}, "no vector resistance0_p"),
    ({"edges": "mux_edges_stuck.dat"}, "mux_edges_stuck.dat: gate3 falls through 10% of the supply 0 times"),
    ({"edges": "mux_edges_absent.dat"}, "mux_edges_absent.dat: cannot be read"),
    ({"edges": "mux_resistance.dat"}, "mux_resistance.dat: no vector gate0"),
    ({"capacitance": "mux_capacitance_absent.dat"}, "mux_capacitance_absent.dat: cannot be read"),
    ({"capacitance": "mux_capacitance_other.dat"}, "mux_capacitance_other.dat: no single point at 1e+07 Hz"),
    ({"log": "op_transient.log"}, "holds 'Transient op started'"),
    ({"log": "op_error.log"}, "holds 'Error: no such vector nonode'"),
    ({"log": "op_empty.log"}, "empty log"),
    ({"log": "mux_absent.log"}, "mux_absent.log: cannot be read"),
])
def test_cli_failure_prints_no_figure(files, message):
    result = run(**files)
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr
