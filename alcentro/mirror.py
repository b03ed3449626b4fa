"""Currents of the bias mirrors against their unit counts."""

import argparse
import sys

from alcentro import waveform


class MirrorError(ValueError):
    pass


def _output(text):
    name, _, count = text.partition("=")
    try:
        units = int(count)
    except ValueError:
        units = 0
    if not name.strip() or units < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=UNITS with a whole number of units")
    return name.strip(), units


def errors(currents, outputs, unit_current):
    """Error in percent of each output's current against its units times the unit current."""
    if not unit_current > 0:
        raise MirrorError(f"unit current {unit_current} A is not positive")
    if not outputs:
        raise MirrorError("no mirrored output given")
    return {name: (currents[name] / (units * unit_current) - 1) * 100 for name, units in outputs}


def worst(errors_pct):
    """The output whose error is largest in size, and that error."""
    if not errors_pct:
        raise MirrorError("no error to pick from")
    name = max(errors_pct, key=lambda key: abs(errors_pct[key]))
    return name, errors_pct[name]


def figures(path, outputs, reference, reference_units, extra=()):
    _, scale, vectors = waveform.read(path)
    if scale.size != 1:
        raise MirrorError(f"{path}: {scale.size} rows, an operating point has exactly one")
    names = [name for name, _ in outputs] + list(extra)
    currents = {name: waveform.vector(vectors, name, path, "real")[0] for name in names}
    for name, value in currents.items():
        if not value > 0:
            raise MirrorError(f"{name} carries {value:.4g} A, which does not flow the way it is wired")
    errors_pct = errors(currents, outputs, reference / reference_units)
    name, error = worst(errors_pct)
    lines = [f"{key}_ua = {value * 1e6:.6g}" for key, value in currents.items()]
    lines += [f"{key}_error_pct = {value:.6g}" for key, value in errors_pct.items()]
    lines.append(f"mirror_error_pct = {abs(error):.6g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alcentro.mirror", description=__doc__)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--file", required=True, help="wrdata file of the operating point")
    parser.add_argument("--reference", required=True, type=float, help="reference current, A")
    parser.add_argument("--reference-units", required=True, type=int, help="units that share the reference")
    parser.add_argument("--output", required=True, action="append", type=_output, metavar="NAME=UNITS")
    parser.add_argument("--extra", action="append", default=[], metavar="NAME",
                        help="a current printed as it is, with no unit count")
    args = parser.parse_args(argv)
    try:
        if args.reference_units < 1:
            raise MirrorError(f"{args.reference_units} reference units")
        folder = waveform.run_folder(args.dir)
        lines = figures(folder / args.file, args.output, args.reference, args.reference_units, args.extra)
    except ValueError as error:
        sys.exit(f"mirror: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
