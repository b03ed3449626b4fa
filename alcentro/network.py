"""Gain and side-to-side offset of the feedback network from a sweep of the differential input."""

import argparse
import sys

import numpy as np

from alcentro import waveform

RELATIVE = 1e-6


class NetworkError(ValueError):
    pass


def at(scale, values, point):
    """The value at one swept point, which must be in the sweep."""
    rows = np.flatnonzero(np.abs(scale - point) <= RELATIVE * max(abs(point), np.max(np.abs(scale))))
    if rows.size != 1:
        raise NetworkError(f"the sweep has no single point at {point:g} V")
    return values[rows[0]]


def figures(scale, output, step, ideal_gain):
    """Gain error in percent, and the output at zero input referred to the input in volts."""
    if not step > 0:
        raise NetworkError(f"step {step} V is not positive")
    gain = (at(scale, output, step) - at(scale, output, -step)) / (2 * step)
    if not gain > 0:
        raise NetworkError(f"gain {gain:.4g} is not positive, so the network is not wired as drawn")
    offset = at(scale, output, 0.0) / gain
    return (gain / ideal_gain - 1) * 100, offset


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alcentro.network", description=__doc__)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--file", required=True, help="wrdata file of the dc sweep")
    parser.add_argument("--output", required=True, help="vector of the differential output")
    parser.add_argument("--step", required=True, type=float, help="input step either side of zero, V")
    parser.add_argument("--gain", required=True, type=float, help="the ideal gain")
    args = parser.parse_args(argv)
    try:
        folder = waveform.run_folder(args.dir)
        _, scale, vectors = waveform.read(folder / args.file)
        output = waveform.vector(vectors, args.output, folder / args.file, "real")
        error, offset = figures(scale, output, args.step, args.gain)
    except ValueError as error:
        sys.exit(f"network: {error}")
    print(f"gain_error_pct = {error:.6g}")
    print(f"network_offset_mv = {abs(offset) * 1e3:.6g}")


if __name__ == "__main__":
    main()
