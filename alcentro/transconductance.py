"""Short-circuit transconductance and mid-node capacitance of the first stage."""

import argparse
import math
import sys

import numpy as np

from alcentro import opcheck, waveform

BALANCE = 0.05
RELATIVE_FREQUENCY = 1e-6


class TransconductanceError(ValueError):
    pass


def transconductance(in_p, in_n, hold_p, hold_n):
    """gm1 in siemens from complex pin voltages and hold-source currents at one frequency.

    ngspice counts a source's current as entering its positive terminal, which is the current
    that leaves the block at that mid node. mid_p is the drain of the in_p device, so that
    current falls as in_p rises and a pair wired as named gives a positive gm1.
    """
    drive = complex(in_p) - complex(in_n)
    if not abs(drive) > 0:
        raise TransconductanceError("the differential input is zero")
    return -((complex(hold_p) - complex(hold_n)) / drive).real


def capacitance(frequency, node, hold):
    """Capacitance in farads of a held node, from the admittance that the block presents there."""
    node = complex(node)
    if not frequency > 0:
        raise TransconductanceError(f"frequency {frequency} is not positive")
    if not abs(node) > 0:
        raise TransconductanceError("the node is not driven")
    admittance = -complex(hold) / node
    return admittance.imag / (2 * math.pi * frequency)


def worst_capacitance(frequency, sides):
    """The largest capacitance over (node, hold) pairs, with the index of its side."""
    values = [capacitance(frequency, node, hold) for node, hold in sides]
    if not values:
        raise TransconductanceError("no side given")
    side = int(np.argmax(values))
    return values[side], side


def imbalance(hold_p, hold_n, tail):
    """The larger hold current at the operating point as a fraction of half the tail current."""
    if not tail > 0:
        raise TransconductanceError(f"tail current {tail} A is not positive")
    return max(abs(hold_p), abs(hold_n)) / (tail / 2)


def point(path, names, frequency):
    """The complex values of the named vectors at the given frequency."""
    scale_name, scale, vectors = waveform.read(path)
    if scale_name != "frequency":
        raise TransconductanceError(f"{path}: the scale is {scale_name}, not frequency")
    rows = np.flatnonzero(np.abs(scale - frequency) <= RELATIVE_FREQUENCY * frequency)
    if rows.size != 1:
        raise TransconductanceError(f"{path}: no single point at {frequency:g} Hz")
    return [waveform.vector(vectors, name, path, "complex")[rows[0]] for name in names]


def operating_point(path, names):
    """The real values of the named vectors of an operating point."""
    _, scale, vectors = waveform.read(path)
    if scale.size != 1:
        raise TransconductanceError(f"{path}: {scale.size} rows, an operating point has exactly one")
    return [waveform.vector(vectors, name, path, "real")[0] for name in names]


def figures(folder, gm_file, mid_file, op_file, frequency, balance):
    hold_p, hold_n, tail = operating_point(folder / op_file, ("hold_p", "hold_n", "tail"))
    share = imbalance(hold_p, hold_n, tail)
    if share > balance:
        raise TransconductanceError(f"the holds carry {share:.1%} of half the tail current, at most "
                                    f"{balance:.1%} allowed, so the loads do not balance the pair")

    gm1 = transconductance(*point(folder / gm_file, ("in_p", "in_n", "hold_p", "hold_n"), frequency))
    mid_p, mid_n, hold_p, hold_n = point(folder / mid_file, ("mid_p", "mid_n", "hold_p", "hold_n"), frequency)
    c_mid, _ = worst_capacitance(frequency, [(mid_p, hold_p), (mid_n, hold_n)])
    return [f"gm1_ms = {gm1 * 1e3:.6g}", f"c_mid_ff = {c_mid * 1e15:.6g}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alcentro.transconductance", description=__doc__)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--gm", required=True, help="ac of the differential input: in_p, in_n, hold_p, hold_n")
    parser.add_argument("--mid", required=True, help="ac of the mid nodes driven: mid_p, mid_n, hold_p, hold_n")
    parser.add_argument("--frequency", required=True, type=float, help="Hz")
    parser.add_argument("--balance", type=float, default=BALANCE,
                        help="largest hold current at the operating point, as a fraction of half the tail")
    opcheck.add_options(parser, required=True)
    args = parser.parse_args(argv)

    try:
        folder = waveform.run_folder(args.dir)
        reason = opcheck.guard(args, folder, "transconductance")
        if reason:
            raise TransconductanceError(reason)
        lines = figures(folder, args.gm, args.mid, args.op, args.frequency, args.balance)
    except ValueError as error:
        sys.exit(f"transconductance: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
