"""On-resistance, leg difference, gate edge, sig capacitance and enable charge of the multiplexer alone, from the mux deck."""

import argparse
import math
import sys

import numpy as np

from alcentro import waveform
from alcentro.isolation import LEG_RANGE_V, checked_log, in_range, largest, on_resistance
from alcentro.sampling import crossings
from alcentro.transconductance import capacitance, point
from alcentro.worst import worst

POSITIONS = 9
ZERO = 8
SIDES = ("p", "n")
EDGE_LEVELS = (0.1, 0.9)
ENABLE_EDGES = ("falling", "rising")
# the trapezoidal rule leaves a held current ringing from one step to the next, so a window is judged
# settled on its mean current over its last tenth, within 0.1% of its peak, not on its last sample
TAIL_FRACTION = 0.1
SETTLED = 1e-3
# the deck's supply is a dc source, so anything beyond rounding means another vector was written
SUPPLY_RIPPLE = 1e-9


class MuxError(ValueError):
    pass


def position_name(position):
    return "zero" if position == ZERO else f"channel {position}"


def leg_name(position, side):
    return f"resistance{position}_{side}"


def read_resistances(path):
    """Leg volts and {vector name: ohms} of both legs of every position."""
    _, leg, vectors = waveform.read(path)
    names = [leg_name(position, side) for position in range(POSITIONS) for side in SIDES]
    return leg, {name: waveform.vector(vectors, name, path) for name in names}


def leg_difference(leg, resistances, low=LEG_RANGE_V[0], high=LEG_RANGE_V[1]):
    """(position, leg volts, ohms) of the largest |p - n| at one leg voltage over low to high."""
    leg = np.asarray(leg, dtype=float)
    inside = in_range(leg, low, high)
    if not np.any(inside):
        raise MuxError(f"no sweep point between {low:.4f} and {high:.4f} V")

    differences = {}
    for position in range(POSITIONS):
        try:
            legs = [np.asarray(resistances[leg_name(position, side)], dtype=float) for side in SIDES]
        except KeyError as error:
            raise MuxError(f"no leg {error.args[0]} for {position_name(position)}") from None
        if any(values.shape != leg.shape for values in legs):
            raise MuxError(f"the legs of {position_name(position)} do not hold one value a sweep point")
        differences[position] = np.abs(legs[0] - legs[1])[inside]
        if not np.all(np.isfinite(differences[position])):
            raise MuxError(f"the legs of {position_name(position)} are not finite over the sweep")
    position, volts, ohms = largest(leg, inside, differences)
    return position, volts, float(ohms)


def _one(times, what):
    if times.size != 1:
        raise MuxError(f"{what} {times.size} times, once expected")
    return float(times[0])


def gate_edges(time, gate, supply, levels=EDGE_LEVELS):
    """{"falling": s, "rising": s}, the low to high fraction of the supply, of a gate that starts and ends high."""
    time, gate = waveform.series(time, np.asarray(gate, dtype=float), MuxError, ("time", "gate"))
    low, high = (fraction * supply for fraction in levels)
    if not gate[0] > high:
        raise MuxError(f"starts at {gate[0]:.4f} V, not above {levels[1]:.0%} of the {supply:.4f} V supply")

    marks = {}
    for fraction, level in zip(levels, (low, high)):
        for rising in (False, True):
            direction = "rises" if rising else "falls"
            found = crossings(time, gate, level, rising)
            marks[fraction, rising] = _one(found, f"{direction} through {fraction:.0%} of the supply")

    falling = (marks[levels[1], False], marks[levels[0], False])
    rising = (marks[levels[0], True], marks[levels[1], True])
    if not falling[0] < falling[1] < rising[0] < rising[1]:
        raise MuxError("the crossings are out of order, one falling edge and then one rising edge expected")
    return {"falling": falling[1] - falling[0], "rising": rising[1] - rising[0]}


def _supply(vectors, path):
    supply = waveform.vector(vectors, "supply", path)
    if not supply[0] > 0 or np.ptp(supply) > SUPPLY_RIPPLE * supply[0]:
        raise MuxError(f"{path}: the supply is not one positive level ({np.min(supply):.4g} to {np.max(supply):.4g} V)")
    return float(supply[0])


def read_edges(path):
    """Time, {gate name: volts} of every position's gate, and the supply in volts."""
    _, time, vectors = waveform.read(path)
    gates = {f"gate{position}": waveform.vector(vectors, f"gate{position}", path) for position in range(POSITIONS)}
    return time, gates, _supply(vectors, path)


def slowest_edge(time, gates, supply, source="edges"):
    """(gate name, "falling" or "rising", seconds) of the slowest edge over the gates."""
    if not gates:
        raise MuxError(f"{source}: no gate to judge")
    found = {}
    for name, gate in gates.items():
        try:
            for edge, seconds in gate_edges(time, gate, supply).items():
                found[name, edge] = seconds
        except MuxError as error:
            raise MuxError(f"{source}: {name} {error}") from None
    (name, edge), seconds = worst(found, "max")
    return name, edge, seconds


def current_name(position, side):
    return f"current{position}_{side}"


def read_charge(path):
    """Time, {position: enable volts}, {current name: amps} into each sig holding source, and the supply in volts."""
    _, time, vectors = waveform.read(path)
    enables = {position: waveform.vector(vectors, f"on{position}", path) for position in range(POSITIONS)}
    names = [current_name(position, side) for position in range(POSITIONS) for side in SIDES]
    currents = {name: waveform.vector(vectors, name, path) for name in names}
    return time, enables, currents, _supply(vectors, path)


def enable_edges(time, enable, supply):
    """{"falling": s, "rising": s} at which an enable crosses half the supply, once each way."""
    time, enable = waveform.series(time, np.asarray(enable, dtype=float), MuxError, ("time", "enable"))
    marks = {}
    for edge in ENABLE_EDGES:
        direction = "rises" if edge == "rising" else "falls"
        found = crossings(time, enable, supply / 2, edge == "rising")
        marks[edge] = _one(found, f"enable {direction} through half the supply")
    return marks


def windows(time, marks):
    """{edge: (start, stop)}, each edge's window running from halfway after the edge before it, or the
    record's start, to halfway before the next one, or the record's end."""
    ordered = sorted(marks, key=marks.get)
    cuts = [float(time[0])]
    cuts += [(marks[early] + marks[late]) / 2 for early, late in zip(ordered, ordered[1:])]
    cuts.append(float(time[-1]))
    return {edge: (cuts[index], cuts[index + 1]) for index, edge in enumerate(ordered)}


def _accumulated(time, current):
    return np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))


def window_charge(time, currents, start, stop, settled=SETTLED, tail=TAIL_FRACTION):
    """{name: coulombs} of each current from start to stop. The mean of each current over the last
    tail of the window must be within settled of the window's largest current, or the edge has not
    ended inside it."""
    inside = (time >= start) & (time <= stop)
    if not stop > start or np.count_nonzero(inside) < 2:
        raise MuxError(f"the window {start * 1e9:.4g} to {stop * 1e9:.4g} ns holds fewer than two points")
    peak = max(float(np.max(np.abs(current[inside]))) for current in currents.values())
    settle = stop - tail * (stop - start)

    charges = {}
    for name, current in currents.items():
        accumulated = _accumulated(time, current)
        at = {when: float(np.interp(when, time, accumulated)) for when in (start, settle, stop)}
        remaining = (at[stop] - at[settle]) / (stop - settle)
        if abs(remaining) > settled * peak:
            raise MuxError(f"{name} still carries {remaining:.3g} A over the last {tail:.0%} of the window to "
                           f"{stop * 1e9:.4g} ns, more than {settled:.1%} of the {peak:.3g} A peak")
        charges[name] = at[stop] - at[start]
    return charges


def leg_charges(time, enables, currents, supply, source="charge"):
    """{(position, edge): {"p": coulombs, "n": coulombs}} that each enable edge puts into sig_p and sig_n."""
    found = {}
    for position in range(POSITIONS):
        names = {side: current_name(position, side) for side in SIDES}
        missing = [name for name in names.values() if name not in currents]
        if position not in enables or missing:
            what = ", ".join(missing) if missing else "enable"
            raise MuxError(f"{source}: no {what} for {position_name(position)}")
        try:
            legs = {}
            for name in names.values():
                time, legs[name] = waveform.series(time, np.asarray(currents[name], dtype=float), MuxError,
                                                   ("time", name))
            marks = enable_edges(time, enables[position], supply)
            for edge, (start, stop) in windows(time, marks).items():
                charges = window_charge(time, legs, start, stop)
                found[position, edge] = {side: charges[name] for side, name in names.items()}
        except MuxError as error:
            raise MuxError(f"{source}: {position_name(position)} {error}") from None
    return found


def charge_figures(charges):
    """((position, edge), coulombs) of the largest |Q_p - Q_n|, and ((position, edge), coulombs) of the
    common-mode charge (Q_p + Q_n) / 2 that is largest in magnitude, with its sign."""
    differences = {key: abs(legs["p"] - legs["n"]) for key, legs in charges.items()}
    common = {key: (legs["p"] + legs["n"]) / 2 for key, legs in charges.items()}
    key, difference = worst(differences, "max")
    largest, _ = worst({key: abs(value) for key, value in common.items()}, "max")
    return (key, float(difference)), (largest, float(common[largest]))


def pin_capacitance(frequency, voltage, current, where, error_type):
    """Farads of a pin from its ac voltage and the current into it; anything but a positive finite value fails
    as error_type, naming where."""
    try:
        farads = capacitance(frequency, voltage, current)
    except ValueError as error:
        raise error_type(f"{where}: {error}") from None
    if not (math.isfinite(farads) and farads > 0):
        raise error_type(f"{where} reads {farads:.4g} F, not a positive capacitance")
    return farads


def sig_capacitance(path, frequency):
    """{"p": farads, "n": farads} that each sig pin presents at frequency."""
    sig_p, sig_n, hold_p, hold_n = point(path, ("sig_p", "sig_n", "hold_p", "hold_n"), frequency)
    return {side: pin_capacitance(frequency, node, hold, f"{path}: sig_{side}", MuxError)
            for side, node, hold in (("p", sig_p, hold_p), ("n", sig_n, hold_n))}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alcentro.mux", description=__doc__)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--resistance", required=True, help="wrdata file of every leg's resistance against the leg")
    parser.add_argument("--edges", required=True, help="wrdata file of every position's gate and the supply")
    parser.add_argument("--capacitance", required=True, help="wrdata file of the ac sig voltages and hold currents")
    parser.add_argument("--frequency", required=True, type=float, help="Hz at which the capacitance is read")
    parser.add_argument("--charge", required=True, help="wrdata file of every enable, sig holding current and the supply")
    parser.add_argument("--log", required=True, help="ngspice log of the run")
    args = parser.parse_args(argv)

    try:
        folder = waveform.run_folder(args.dir)
        checked_log(folder, args.log, MuxError)

        path = folder / args.resistance
        leg, resistances = read_resistances(path)
        try:
            name, volts, ohms = on_resistance(leg, resistances)
            position, difference_volts, difference = leg_difference(leg, resistances)
        except ValueError as error:
            raise MuxError(f"{path}: {error}") from None

        path = folder / args.edges
        gate, edge, seconds = slowest_edge(*read_edges(path), source=path)
        farads = sig_capacitance(folder / args.capacitance, args.frequency)

        path = folder / args.charge
        (worst_leg, coulombs), (largest, common) = charge_figures(leg_charges(*read_charge(path), source=path))
    except ValueError as error:
        sys.exit(f"mux: {error}")

    side, _ = worst(farads, "max")
    print(f"mux: worst leg {name} at {volts:.3f} V, largest leg difference in {position_name(position)} "
          f"at {difference_volts:.3f} V, slowest edge {edge} on {gate}, larger capacitance on sig_{side}, "
          f"largest charge difference at the {worst_leg[1]} edge of {position_name(worst_leg[0])}, "
          f"largest common-mode charge {common * 1e15:.4g} fC at the {largest[1]} edge of {position_name(largest[0])}",
          file=sys.stderr)
    print(f"on_resistance_ohm = {ohms:.6g}")
    print(f"leg_difference_ohm = {difference:.6g}")
    print(f"gate_edge_ns = {seconds * 1e9:.6g}")
    print(f"sig_cap_ff = {farads[side] * 1e15:.6g}")
    print(f"sig_cap_p_ff = {farads['p'] * 1e15:.6g}")
    print(f"sig_cap_n_ff = {farads['n'] * 1e15:.6g}")
    print(f"leg_charge_difference_fc = {coulombs * 1e15:.6g}")
    print(f"leg_charge_fc = {abs(common) * 1e15:.6g}")


if __name__ == "__main__":
    main()
