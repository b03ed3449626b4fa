"""Miller capacitor, zero resistor and zero frequency of each compensation branch."""

import argparse
import math
import sys

from alcentro import opcheck, waveform
from alcentro.transconductance import point

SIDES = ("p", "n")


class MillerError(ValueError):
    pass


def admittance(node, hold):
    """Transfer admittance of a branch from its mid-node voltage and the current in its out hold.

    ngspice counts a source's current as entering its positive terminal, which is the current that
    the branch delivers into the held out node.
    """
    node = complex(node)
    if not abs(node) > 0:
        raise MillerError("the mid node is not driven")
    return complex(hold) / node


def capacitance(frequency, node, hold):
    """Series capacitance in farads, from the admittance well below the zero."""
    if not frequency > 0:
        raise MillerError(f"frequency {frequency} is not positive")
    value = admittance(node, hold).imag / (2 * math.pi * frequency)
    if not value > 0:
        raise MillerError(f"the branch is not capacitive at {frequency:g} Hz ({value:.4g} F)")
    return value


def resistance(node, hold):
    """Series resistance in ohms, the real part of the branch impedance."""
    value = (1 / admittance(node, hold)).real
    if not value > 0:
        raise MillerError(f"the branch has no series resistance ({value:.4g} Ohm)")
    return value


def zero(resistance_ohm, capacitance_farad):
    """Zero frequency in hertz of a resistor in series with a capacitor."""
    if not (resistance_ohm > 0 and capacitance_farad > 0):
        raise MillerError(f"no zero for {resistance_ohm:.4g} Ohm and {capacitance_farad:.4g} F")
    return 1 / (2 * math.pi * resistance_ohm * capacitance_farad)


def difference(first, second):
    """Side-to-side difference in percent of the mean of the two."""
    mean = (first + second) / 2
    if not mean > 0:
        raise MillerError(f"no difference of {first:.4g} and {second:.4g}")
    return abs(first - second) / mean * 100


def worst(values, larger=True):
    """The larger (or smaller) of the side values, with the name of its side."""
    if len(values) != len(SIDES):
        raise MillerError(f"{len(values)} sides given, two expected")
    pick = max if larger else min
    index = pick(range(len(values)), key=lambda side: values[side])
    return values[index], SIDES[index]


def branches(folder, low_file, high_file, low_frequency, high_frequency):
    """(capacitance, resistance) of each side, p first."""
    result = []
    for side in SIDES:
        names = (f"mid_{side}", f"hold_{side}")
        node, hold = point(folder / low_file, names, low_frequency)
        c_c = capacitance(low_frequency, node, hold)
        node, hold = point(folder / high_file, names, high_frequency)
        result.append((c_c, resistance(node, hold)))
    return result


def figures(folder, low_file, high_file, low_frequency, high_frequency):
    sides = branches(folder, low_file, high_file, low_frequency, high_frequency)
    capacitances = [c_c for c_c, _ in sides]
    resistances = [r_z for _, r_z in sides]
    zeros = [zero(r_z, c_c) for c_c, r_z in sides]
    c_c, c_side = worst(capacitances)
    r_z, r_side = worst(resistances)
    f_z, z_side = worst(zeros, larger=False)
    return [f"cc_pf = {c_c * 1e12:.6g}",
            f"cc_side = {SIDES.index(c_side)}",
            f"rz_kohm = {r_z * 1e-3:.6g}",
            f"rz_side = {SIDES.index(r_side)}",
            f"zero_mhz = {f_z * 1e-6:.6g}",
            f"zero_side = {SIDES.index(z_side)}",
            f"cc_difference_pct = {difference(*capacitances):.6g}",
            f"rz_difference_pct = {difference(*resistances):.6g}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alcentro.miller", description=__doc__)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--low", required=True, help="ac well below the zero: mid_p, mid_n, hold_p, hold_n")
    parser.add_argument("--high", required=True, help="ac near the zero: mid_p, mid_n, hold_p, hold_n")
    parser.add_argument("--low-frequency", required=True, type=float, help="Hz")
    parser.add_argument("--high-frequency", required=True, type=float, help="Hz")
    opcheck.add_options(parser, required=True)
    args = parser.parse_args(argv)

    try:
        folder = waveform.run_folder(args.dir)
        reason = opcheck.guard(args, folder, "miller", mos=False)
        if reason:
            raise MillerError(reason)
        lines = figures(folder, args.low, args.high, args.low_frequency, args.high_frequency)
    except ValueError as error:
        sys.exit(f"miller: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
