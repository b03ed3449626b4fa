"""Short-circuit transconductance and output capacitance of the second stage."""

import argparse
import sys

from alcentro import opcheck, waveform
from alcentro.transconductance import TransconductanceError, capacitance, operating_point, point, transconductance

BALANCE = 0.05


def imbalance(hold_p, hold_n, load):
    """The larger hold current at the operating point as a fraction of one side's load current.

    load is the supply current of both sides.
    """
    if not load > 0:
        raise TransconductanceError(f"load current {load} A is not positive")
    return max(abs(hold_p), abs(hold_n)) / (load / 2)


def figures(folder, gm_file, out_file, op_file, frequency, balance):
    hold_p, hold_n, load = operating_point(folder / op_file, ("hold_p", "hold_n", "load"))
    share = imbalance(hold_p, hold_n, load)
    if share > balance:
        raise TransconductanceError(f"the holds carry {share:.1%} of one side's load current, at most "
                                    f"{balance:.1%} allowed, so the drive does not balance the load")

    # mid_p raises the drive current of out_p, which the hold supplies, so its current falls as in stage 1
    gm2 = transconductance(*point(folder / gm_file, ("mid_p", "mid_n", "hold_p", "hold_n"), frequency))
    out_p, out_n, hold_p, hold_n = point(folder / out_file, ("out_p", "out_n", "hold_p", "hold_n"), frequency)
    c_out_p = capacitance(frequency, out_p, hold_p)
    c_out_n = capacitance(frequency, out_n, hold_n)
    return [f"gm2_ms = {gm2 * 1e3:.6g}", f"c_out_p_ff = {c_out_p * 1e15:.6g}", f"c_out_n_ff = {c_out_n * 1e15:.6g}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alcentro.stage2gm", description=__doc__)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--gm", required=True, help="ac of the differential mid drive: mid_p, mid_n, hold_p, hold_n")
    parser.add_argument("--out", required=True, help="ac of the outputs driven: out_p, out_n, hold_p, hold_n")
    parser.add_argument("--frequency", required=True, type=float, help="Hz")
    parser.add_argument("--balance", type=float, default=BALANCE,
                        help="largest hold current at the operating point, as a fraction of one side's load")
    opcheck.add_options(parser, required=True)
    args = parser.parse_args(argv)

    try:
        folder = waveform.run_folder(args.dir)
        reason = opcheck.guard(args, folder, "stage2gm")
        if reason:
            raise TransconductanceError(reason)
        lines = figures(folder, args.gm, args.out, args.op, args.frequency, args.balance)
    except ValueError as error:
        sys.exit(f"stage2gm: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
