"""Common-mode transconductance of the common-mode feedback, from the output common mode to one side's load current."""

import argparse
import sys

import numpy as np

from alcentro import opcheck, waveform
from alcentro.transconductance import operating_point, point

COMMON_MODE = 1e-3


class CommonModeError(ValueError):
    pass


def side_transconductance(out_p, out_n, hold):
    """-d I_load / d V_cm in siemens of one side, from complex output voltages and its hold current.

    The hold source supplies what the loads sink, so ngspice's current through it is minus the load
    current. A rise in output common mode must lower the load current, which reads positive.
    """
    out_p, out_n = complex(out_p), complex(out_n)
    drive = (out_p + out_n) / 2
    if not abs(drive) > 0:
        raise CommonModeError("the output common mode is not driven")
    if abs(out_p - out_n) > COMMON_MODE * abs(drive):
        raise CommonModeError(f"the outputs differ by {abs(out_p - out_n):.3g} V against a common mode of "
                              f"{abs(drive):.3g} V, so the drive is not common mode")
    return (complex(hold) / drive).real


def weakest(out_p, out_n, holds):
    """The smallest side transconductance over the hold currents given, with the index of its side."""
    values = [side_transconductance(out_p, out_n, hold) for hold in holds]
    if not values:
        raise CommonModeError("no side given")
    side = int(np.argmin(values))
    return values[side], side


def load_currents(holds):
    """The current that each side's loads sink at the operating point, which must be positive."""
    loads = [-hold for hold in holds]
    for side, load in enumerate(loads):
        if not load > 0:
            raise CommonModeError(f"the loads of side {side} sink {load * 1e6:.4g} uA, so cm_control leaves them off")
    return loads


def figures(folder, cm_file, op_file, frequency):
    loads = load_currents(operating_point(folder / op_file, ("hold_p", "hold_n")))
    out_p, out_n, hold_p, hold_n = point(folder / cm_file, ("out_p", "out_n", "hold_p", "hold_n"), frequency)
    gm_cm, side = weakest(out_p, out_n, (hold_p, hold_n))
    return [f"cm_gm_ms = {gm_cm * 1e3:.6g}", f"load_ua = {loads[side] * 1e6:.6g}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alcentro.cmgm", description=__doc__)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--cm", required=True, help="ac of the outputs driven together: out_p, out_n, hold_p, hold_n")
    parser.add_argument("--frequency", required=True, type=float, help="Hz")
    opcheck.add_options(parser, required=True)
    args = parser.parse_args(argv)

    try:
        folder = waveform.run_folder(args.dir)
        reason = opcheck.guard(args, folder, "cmgm")
        if reason:
            raise CommonModeError(reason)
        lines = figures(folder, args.cm, args.op, args.frequency)
    except ValueError as error:
        sys.exit(f"cmgm: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
