"""Measurements of the multiplexer alone.

mux_tt_resistance.dat, mux_tt_capacitance.dat and mux_tt_run.log are the files of one run of
benches/mux.sp at tt on the schematic, made by signoff sim. The other mux_ files are made up:
resistance legs of 60 Ohm with resistance5_n at 90 Ohm, gate ramps of known length, sig pins of
160 Ohm in parallel with 200 fF and 250 fF at 10 MHz, and enable edges at 1 and 3 ns, each followed
by a triangle of current of -30 fC or +30 fC in every leg, except for channel 5's falling n leg
(-31.5 fC), channel 2's rising p leg (+32 fC) and both falling legs of channel 7 (-40 fC).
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


# enable charge

TIME = np.linspace(0, 4.5e-9, 4501)
FEMTO = 1e-15


def enable(first=0.55e-9, second=2.65e-9, falls_first=True):
    """An enable that crosses half the supply at first and second, each edge 0.1 ns long."""
    high, low = (SUPPLY, 0.0) if falls_first else (0.0, SUPPLY)
    corners = [0, first - 0.05e-9, first + 0.05e-9, second - 0.05e-9, second + 0.05e-9, TIME[-1]]
    return np.interp(TIME, corners, [high, high, low, low, high, high])


def triangle(charge, start, length=0.4e-9):
    """A current of charge coulombs that rises and falls linearly over length from start."""
    peak = 2 * charge / length
    return np.interp(TIME, [0, start, start + length / 2, start + length, TIME[-1]], [0, 0, peak, 0, 0])


def currents(falling=-30 * FEMTO, rising=30 * FEMTO, **changed):
    """Every leg's current for an enable that falls at 0.55 ns and rises at 2.65 ns; changed maps a
    current name to its (falling, rising) coulombs."""
    found = {}
    for position in range(mux.POSITIONS):
        for side in mux.SIDES:
            name = mux.current_name(position, side)
            down, up = changed.get(name, (falling, rising))
            found[name] = triangle(down, 0.6e-9) + triangle(up, 2.7e-9)
    return found


def enables(**changed):
    return {position: changed.get(f"on{position}", enable()) for position in range(mux.POSITIONS)}


@pytest.mark.parametrize("first, second", [(30 * FEMTO, -12 * FEMTO), (-7 * FEMTO, 45 * FEMTO)])
def test_known_pulse_gives_its_charge(first, second):
    legs = {"p": triangle(first, 0.6e-9), "n": triangle(second, 0.6e-9, length=0.8e-9)}
    found = mux.window_charge(TIME, legs, 0.0, 1.6e-9)
    assert found == {"p": pytest.approx(first, rel=1e-9), "n": pytest.approx(second, rel=1e-9)}


def test_window_between_samples():
    legs = {"p": triangle(30 * FEMTO, 0.6e-9) + triangle(-10 * FEMTO, 2.7e-9)}
    assert mux.window_charge(TIME, legs, 0.2345e-9, 1.6055e-9) == {"p": pytest.approx(30 * FEMTO, rel=1e-9)}
    assert mux.window_charge(TIME, legs, 1.6055e-9, TIME[-1]) == {"p": pytest.approx(-10 * FEMTO, rel=1e-9)}


@pytest.mark.parametrize("falls_first, order", [(True, ("falling", "rising")), (False, ("rising", "falling"))])
def test_windows_run_halfway_to_the_next_edge(falls_first, order):
    marks = mux.enable_edges(TIME, enable(0.55e-9, 2.65e-9, falls_first), SUPPLY)
    assert marks == {order[0]: pytest.approx(0.55e-9, rel=1e-9), order[1]: pytest.approx(2.65e-9, rel=1e-9)}
    assert mux.windows(TIME, marks) == {order[0]: (0.0, pytest.approx(1.6e-9, rel=1e-9)),
                                        order[1]: (pytest.approx(1.6e-9, rel=1e-9), TIME[-1])}


def test_each_edge_keeps_its_own_charge():
    found = mux.leg_charges(TIME, enables(), currents(current3_n=(-20 * FEMTO, 25 * FEMTO)), SUPPLY)
    assert set(found) == {(position, edge) for position in range(mux.POSITIONS) for edge in ("falling", "rising")}
    assert found[3, "falling"] == {"p": pytest.approx(-30 * FEMTO, rel=1e-9), "n": pytest.approx(-20 * FEMTO, rel=1e-9)}
    assert found[3, "rising"] == {"p": pytest.approx(30 * FEMTO, rel=1e-9), "n": pytest.approx(25 * FEMTO, rel=1e-9)}


@pytest.mark.parametrize("first, second, key", [(1.5, 1.0, (2, "falling")), (1.0, 1.5, (6, "rising"))])
def test_charge_difference_in_both_orders(first, second, key):
    changed = {"current2_p": (-30 * FEMTO, 30 * FEMTO), "current2_n": (-(30 + first) * FEMTO, 30 * FEMTO),
               "current6_p": (-30 * FEMTO, 30 * FEMTO), "current6_n": (-30 * FEMTO, (30 + second) * FEMTO)}
    (worst_leg, difference), _ = mux.charge_figures(mux.leg_charges(TIME, enables(), currents(**changed), SUPPLY))
    assert worst_leg == key and difference == pytest.approx(1.5 * FEMTO, rel=1e-6)


@pytest.mark.parametrize("falling, rising, key, common", [(-40, 35, (4, "falling"), -40), (-35, 40, (4, "rising"), 40)])
def test_largest_common_mode_keeps_its_sign(falling, rising, key, common):
    changed = {"current4_p": (falling * FEMTO, rising * FEMTO), "current4_n": (falling * FEMTO, rising * FEMTO)}
    (_, difference), (largest, charge) = mux.charge_figures(
        mux.leg_charges(TIME, enables(), currents(**changed), SUPPLY))
    assert (largest, difference) == (key, 0.0) and charge == pytest.approx(common * FEMTO, rel=1e-9)


def test_current_still_flowing_fails():
    legs = currents()
    legs["current4_p"] = legs["current4_p"] + np.where(TIME > 3.1e-9, 2e-6 * np.exp(-(TIME - 3.1e-9) / 3e-9), 0.0)
    with pytest.raises(mux.MuxError, match="channel 4 current4_p still carries 1.32e-06 A over the last 10% of the "
                                           "window to 4.5 ns, more than 0.1% of the 0.00015 A peak"):
        mux.leg_charges(TIME, enables(), legs, SUPPLY)


def test_ringing_from_step_to_step_is_not_flow():
    legs = currents()
    ringing = np.where(np.arange(TIME.size) % 2, 1e-6, -1e-6)
    legs["current0_n"] = legs["current0_n"] + np.where(TIME > 1.2e-9, ringing, 0.0)
    found = mux.leg_charges(TIME, enables(), legs, SUPPLY)
    assert found[0, "falling"]["n"] == pytest.approx(-30 * FEMTO, abs=0.01 * FEMTO)


@pytest.mark.parametrize("changed, message", [
    ({"on5": np.full(TIME.size, SUPPLY)}, "channel 5 enable falls through half the supply 0 times"),
    ({"on8": np.concatenate((enable()[::2], enable()[1::2]))}, "zero enable falls through half the supply 2 times"),
])
def test_enable_without_one_edge_each_way_fails(changed, message):
    with pytest.raises(mux.MuxError, match=message):
        mux.leg_charges(TIME, enables(**changed), currents(), SUPPLY)


def test_missing_leg_current_fails():
    legs = currents()
    del legs["current6_n"]
    with pytest.raises(mux.MuxError, match="no current6_n for channel 6"):
        mux.leg_charges(TIME, enables(), legs, SUPPLY)


def test_made_up_charge_file():
    time, found, legs, supply = mux.read_charge(CASES / "mux_charge.dat")
    assert supply == pytest.approx(1.8) and len(found) == 9 and len(legs) == 18
    charges = mux.leg_charges(time, found, legs, supply)
    assert charges[5, "falling"] == {"p": pytest.approx(-30 * FEMTO, rel=1e-9), "n": pytest.approx(-31.5 * FEMTO, rel=1e-9)}
    assert mux.charge_figures(charges) == (((2, "rising"), pytest.approx(2 * FEMTO, rel=1e-9)),
                                           ((7, "falling"), pytest.approx(-40 * FEMTO, rel=1e-9)))


# the post

def run(*args, resistance="mux_resistance.dat", edges="mux_edges.dat", capacitance="mux_capacitance.dat",
        charge="mux_charge.dat", log="mux_tt_run.log", frequency="1e7"):
    return subprocess.run([sys.executable, "-m", "alcentro.mux", "--dir", str(CASES), "--resistance", resistance,
                           "--edges", edges, "--capacitance", capacitance, "--frequency", frequency,
                           "--charge", charge, "--log", log, *args], cwd=ROOT, capture_output=True, text=True)


def test_cli_prints_every_figure():
    result = run()
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["on_resistance_ohm = 90", "leg_difference_ohm = 30", "gate_edge_ns = 0.4",
                                          "sig_cap_ff = 250", "sig_cap_p_ff = 200", "sig_cap_n_ff = 250",
                                          "leg_charge_difference_fc = 2", "leg_charge_fc = 40"]
    assert "resistance5_n" in result.stderr and "channel 5" in result.stderr and "rising on gate6" in result.stderr
    assert "difference at the rising edge of channel 2" in result.stderr
    assert "charge -40 fC at the falling edge of channel 7" in result.stderr


def test_real_run():
    result = run(resistance="mux_tt_resistance.dat", capacitance="mux_tt_capacitance.dat")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "on_resistance_ohm = 41.0672"
    assert float(lines[1].split("=")[1]) < 1e-6
    assert lines[3:6] == ["sig_cap_ff = 198.969", "sig_cap_p_ff = 198.969", "sig_cap_n_ff = 198.969"]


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
    ({"charge": "mux_charge_absent.dat"}, "mux_charge_absent.dat: cannot be read"),
    ({"charge": "mux_charge_garbled.dat"}, "mux_charge_garbled.dat: line 6 holds '-1.5O00000000E-04'"),
    ({"charge": "mux_charge_one_missing.dat"}, "mux_charge_one_missing.dat: no vector current8_n"),
    ({"charge": "mux_charge_flowing.dat"}, "mux_charge_flowing.dat: channel 4 current4_p still carries"),
    ({"charge": "mux_edges.dat"}, "mux_edges.dat: no vector on0"),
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
