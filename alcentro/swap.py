"""On-resistance of the four paths, straight against crossed, gate edge and pin capacitance of the crossing alone,
from the swap deck."""

import argparse
import sys

import numpy as np

from alcentro import waveform
from alcentro.isolation import LEG_RANGE_V, checked_log, in_range, on_resistance
from alcentro.mux import pin_capacitance, slowest_edge
from alcentro.transconductance import point
from alcentro.worst import worst

STATES = ("straight", "crossed")
LEGS = ("p", "n")
PATHS = tuple(f"{state}_{leg}" for state in STATES for leg in LEGS)
GATES = tuple(f"gate_{state}" for state in STATES)
PINS = ("sig_p", "sig_n", "amp_p", "amp_n")
# the deck's supply is a dc source, so anything beyond rounding means another vector was written
SUPPLY_RIPPLE = 1e-9


class SwapError(ValueError):
    pass


def read_resistances(path):
    """Leg volts and {path name: ohms} of the four paths."""
    _, leg, vectors = waveform.read(path)
    return leg, {name: waveform.vector(vectors, name, path) for name in PATHS}


def path_differences(leg, resistances, low=LEG_RANGE_V[0], high=LEG_RANGE_V[1]):
    """{leg: (leg volts, ohms)} of straight minus crossed where it is largest in magnitude over low to high."""
    leg = np.asarray(leg, dtype=float)
    inside = in_range(leg, low, high)
    if not np.any(inside):
        raise SwapError(f"no sweep point between {low:.4f} and {high:.4f} V")

    found = {}
    for side in LEGS:
        try:
            straight, crossed = (np.asarray(resistances[f"{state}_{side}"], dtype=float) for state in STATES)
        except KeyError as error:
            raise SwapError(f"no path {error.args[0]} for leg {side}") from None
        if straight.shape != leg.shape or crossed.shape != leg.shape:
            raise SwapError(f"the paths of leg {side} do not hold one value a sweep point")
        difference = (straight - crossed)[inside]
        if not np.all(np.isfinite(difference)):
            raise SwapError(f"the paths of leg {side} are not finite over the sweep")
        index = int(np.argmax(np.abs(difference)))
        found[side] = (float(leg[inside][index]), float(difference[index]))
    return found


def read_edges(path):
    """Time, {gate name: volts} of both switch gates, and the supply in volts."""
    _, time, vectors = waveform.read(path)
    gates = {name: waveform.vector(vectors, name, path) for name in GATES}
    supply = waveform.vector(vectors, "supply", path)
    if not supply[0] > 0 or np.ptp(supply) > SUPPLY_RIPPLE * supply[0]:
        raise SwapError(f"{path}: the supply is not one positive level ({np.min(supply):.4g} to {np.max(supply):.4g} V)")
    return time, gates, float(supply[0])


def pin_capacitances(path, frequency):
    """{(state, pin): farads} that each pin presents with its state's switches closed."""
    names = [f"{state}_{pin}{suffix}" for state in STATES for pin in PINS for suffix in ("", "_current")]
    values = dict(zip(names, point(path, names, frequency)))

    return {(state, pin): pin_capacitance(frequency, values[f"{state}_{pin}"], values[f"{state}_{pin}_current"],
                                          f"{path}: {state}_{pin}", SwapError)
            for state in STATES for pin in PINS}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alcentro.swap", description=__doc__)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--resistance", required=True, help="wrdata file of the four paths' resistance against the leg")
    parser.add_argument("--edges", required=True, help="wrdata file of both switch gates and the supply")
    parser.add_argument("--capacitance", required=True, help="wrdata file of the ac pin voltages and source currents")
    parser.add_argument("--frequency", required=True, type=float, help="Hz at which the capacitance is read")
    parser.add_argument("--log", required=True, help="ngspice log of the run")
    args = parser.parse_args(argv)

    try:
        folder = waveform.run_folder(args.dir)
        checked_log(folder, args.log, SwapError)

        path = folder / args.resistance
        leg, resistances = read_resistances(path)
        try:
            name, volts, ohms = on_resistance(leg, resistances)
            each = {path_name: on_resistance(leg, {path_name: values})[2]
                    for path_name, values in resistances.items()}
            differences = path_differences(leg, resistances)
        except ValueError as error:
            raise SwapError(f"{path}: {error}") from None
        side, _ = worst({key: abs(ohms) for key, (_, ohms) in differences.items()}, "max")

        path = folder / args.edges
        gate, edge, seconds = slowest_edge(*read_edges(path), source=path)
        farads = pin_capacitances(folder / args.capacitance, args.frequency)
    except ValueError as error:
        sys.exit(f"swap: {error}")

    (state, pin), _ = worst(farads, "max")
    print(f"swap: worst path {name} at {volts:.3f} V, largest path difference in leg {side} at "
          f"{differences[side][0]:.3f} V, slowest edge {edge} on {gate}, largest capacitance on {pin} {state}",
          file=sys.stderr)
    print(f"on_resistance_ohm = {ohms:.6g}")
    for path_name in PATHS:
        print(f"{path_name}_ohm = {each[path_name]:.6g}")
    print(f"path_difference_ohm = {abs(differences[side][1]):.6g}")
    for leg_side in LEGS:
        print(f"path_difference_{leg_side}_ohm = {differences[leg_side][1]:.6g}")
    print(f"gate_edge_ns = {seconds * 1e9:.6g}")
    print(f"pin_cap_ff = {farads[state, pin] * 1e15:.6g}")
    for each_pin in PINS:
        print(f"{each_pin}_cap_ff = {max(farads[one, each_pin] for one in STATES) * 1e15:.6g}")


if __name__ == "__main__":
    main()
