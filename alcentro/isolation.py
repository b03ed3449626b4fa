"""Isolation of the front end's off channels, and the switches' on-resistance, from the isolation deck."""

import argparse
import sys

import numpy as np

from alcentro import opcheck, waveform
from alcentro.worst import worst

SIGNS = {"plus": 1, "minus": -1}
CASES = ("rails", "swapped")
FULL_SCALE_V = 0.8
REFERENCE_TOLERANCE = 0.1
LEG_RANGE_V = (0.3, 0.5)
LEG_SLACK_V = 1e-6
LEGS = ("resistance_p", "resistance_n")


class IsolationError(ValueError):
    pass


def log_failures(text, source="log"):
    """Reasons to distrust the operating points of a run's log; empty when there are none."""
    if not text.strip():
        return [f"{source}: empty log"]
    found = [f"{source}: holds '{mark}'" for mark in opcheck.LOG_MARKS if mark in text]
    found += [f"{source}: holds '{line.strip()}'" for line in text.splitlines() if line.startswith("Error")]
    return found


def checked_log(folder, name, error=IsolationError):
    """Text of a run's ngspice log, refused where its operating points are not to be trusted."""
    path = folder / name
    try:
        text = path.read_text(errors="replace")
    except OSError as failure:
        raise error(f"{path}: cannot be read ({failure})") from None
    failed = log_failures(text, path)
    if failed:
        raise error("operating point rejected, " + "; ".join(failed))
    return text


def read_outputs(path):
    """The differential outputs of the six operating points, by name, from a one-row wrdata file."""
    _, scale, vectors = waveform.read(path)
    if scale.size != 1:
        raise IsolationError(f"{path}: {scale.size} rows, the operating points fill exactly one")
    names = [f"{sign}_{case}" for sign in SIGNS for case in ("range", *CASES)]
    return {name: float(waveform.vector(vectors, name, path)[0]) for name in names}


def isolation(outputs, full_scale=FULL_SCALE_V, tolerance=REFERENCE_TOLERANCE):
    """(case, volts): the largest |change| of a rail case's output against its in-range reference."""
    changes = {}
    for sign, polarity in SIGNS.items():
        reference = outputs[f"{sign}_range"]
        expected = polarity * full_scale
        if abs(reference - expected) > tolerance * full_scale:
            raise IsolationError(f"{sign}_range = {reference:.4f} V, expected {expected:.4f} V "
                                 f"+- {tolerance * full_scale:.4f} V; the selected channel does not reach the output")
        for case in CASES:
            changes[f"{sign}_{case}"] = abs(outputs[f"{sign}_{case}"] - reference)
    return worst(changes, "max")


def in_range(leg, low, high):
    """Mask of the sweep points from low to high, with the sweep's slack at both ends."""
    return (leg >= low - LEG_SLACK_V) & (leg <= high + LEG_SLACK_V)


def largest(leg, inside, series):
    """(key, leg volts, value) of the largest value that any series takes at a sweep point inside;
    each series holds its values at those points only."""
    peaks, where = {}, {}
    for key, values in series.items():
        index = int(np.argmax(values))
        peaks[key], where[key] = values[index], leg[inside][index]
    key, value = worst(peaks, "max")
    return key, where[key], value


def on_resistance(leg, resistances, low=LEG_RANGE_V[0], high=LEG_RANGE_V[1]):
    """(name, leg volts, ohms) of the largest resistance of any leg over low to high."""
    leg = np.asarray(leg, dtype=float)
    if leg.size < 2 or leg[0] > low + LEG_SLACK_V or leg[-1] < high - LEG_SLACK_V:
        span = f"{leg[0]:.4f} to {leg[-1]:.4f} V" if leg.size else "nothing"
        raise IsolationError(f"the sweep covers {span}, not {low:.4f} to {high:.4f} V")
    if not resistances:
        raise IsolationError("no leg resistance to judge")
    inside = in_range(leg, low, high)

    series = {}
    for name, values in resistances.items():
        series[name] = np.asarray(values, dtype=float)[inside]
        if not np.all(np.isfinite(series[name])) or np.any(series[name] <= 0):
            raise IsolationError(f"{name}: resistance not positive and finite over the sweep")
    return largest(leg, inside, series)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alcentro.isolation", description=__doc__)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--outputs", required=True, help="wrdata file of the six differential outputs")
    parser.add_argument("--sweep", required=True, help="wrdata file of the leg resistances against the leg voltage")
    parser.add_argument("--log", required=True, help="ngspice log of the run")
    parser.add_argument("--full-scale", type=float, default=FULL_SCALE_V, help="expected reference output, volts")
    args = parser.parse_args(argv)

    try:
        folder = waveform.run_folder(args.dir)
        checked_log(folder, args.log)

        case, change = isolation(read_outputs(folder / args.outputs), args.full_scale)
        path = folder / args.sweep
        _, leg, vectors = waveform.read(path)
        resistances = {name: waveform.vector(vectors, name, path) for name in LEGS}
        name, volts, ohms = on_resistance(leg, resistances)
    except ValueError as error:
        sys.exit(f"isolation: {error}")
    print(f"isolation: worst change in {case}, worst leg {name} at {volts:.3f} V", file=sys.stderr)
    print(f"isolation_mv = {change * 1e3:.6g}")
    print(f"on_resistance_ohm = {ohms:.6g}")


if __name__ == "__main__":
    main()
