"""Operating-point guard of the AC benches."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from alcentro import waveform

TOLERANCE_V = 0.05
LOG_MARKS = ("Transient op started", "Transient op failed")
TABLE_START = "opcheck: devices"
TABLE_END = "opcheck: end"
TABLE_ROWS = ("model", "vds", "vdsat")
OPTIONAL_ROWS = ("vgs",)
SHORTED_V = 1e-6
BANNER = re.compile(r" \S+: \S")


class DeviceTableError(ValueError):
    pass


def _numbers(row, number, tokens, source):
    values = []
    for token in tokens:
        try:
            value = float(token)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DeviceTableError(f"{source} line {number}: {row} {token!r} is not a number")
        values.append(value)
    return values


def _block_devices(start, rows, source):
    names = rows.get("device", (start, []))[1]
    if not names:
        raise DeviceTableError(f"{source} line {start}: device block with no device")
    for row in TABLE_ROWS:
        if row not in rows:
            raise DeviceTableError(f"{source} line {start}: device block without a {row} row")
        number, tokens = rows[row]
        if len(tokens) != len(names):
            raise DeviceTableError(f"{source} line {number}: {len(tokens)} {row} entries for {len(names)} devices")
    if "vgs" in rows:
        number, tokens = rows["vgs"]
        if len(tokens) != len(names):
            raise DeviceTableError(f"{source} line {number}: {len(tokens)} vgs entries for {len(names)} devices")
        gates = _numbers("vgs", *rows["vgs"], source)
    else:
        gates = [None] * len(names)
    return list(zip(names, _numbers("vds", *rows["vds"], source), _numbers("vdsat", *rows["vdsat"], source), gates))


def devices(log, source="log"):
    """(name, vds, vdsat) of every device that show m : vds vdsat printed between the table marks."""
    return _partition(_table(log, source))[0]


def shorted(log, source="log"):
    """Names of the devices with gate, drain and source on one net (drawn dummies); needs a vgs row."""
    return _partition(_table(log, source))[1]


def _partition(table):
    """The devices to judge as (name, vds, vdsat), and the names of the shorted ones."""
    judged, dummies = [], []
    for name, vds, vdsat, vgs in table:
        if vgs is not None and abs(vds) <= SHORTED_V and abs(vgs) <= SHORTED_V:
            dummies.append(name)
        else:
            judged.append((name, vds, vdsat))
    return judged, dummies


def _table(log, source):
    lines = log.splitlines()
    starts = [number for number, line in enumerate(lines) if line.strip() == TABLE_START]
    ends = [number for number, line in enumerate(lines) if line.strip() == TABLE_END]
    if len(starts) != 1:
        raise DeviceTableError(f"{source}: {len(starts)} '{TABLE_START}' lines, exactly one expected")
    if len(ends) != 1 or ends[0] < starts[0]:
        raise DeviceTableError(f"{source}: no single '{TABLE_END}' line after '{TABLE_START}'")

    blocks = []
    for number in range(starts[0] + 1, ends[0]):
        line = lines[number]
        words = line.split()
        if not words:
            continue
        if BANNER.match(line):
            blocks.append((number + 1, {}))
            continue
        if not blocks or words[0] not in ("device", *TABLE_ROWS, *OPTIONAL_ROWS):
            raise DeviceTableError(f"{source} line {number + 1}: {' '.join(words)!r} is not part of a device table")
        rows = blocks[-1][1]
        if words[0] in rows or (words[0] == "device") == bool(rows):
            raise DeviceTableError(f"{source} line {number + 1}: {words[0]} row out of place")
        rows[words[0]] = (number + 1, words[1:])

    found = [device for start, rows in blocks for device in _block_devices(start, rows, source)]
    if not found:
        raise DeviceTableError(f"{source}: no MOS device between '{TABLE_START}' and '{TABLE_END}'")
    return found


def saturation(table, dummies=0):
    """Every check of a device table as (passed, text), one summary line when all pass."""
    if not table:
        return [(False, f"no MOS device left to check after {dummies} shorted dummies")]
    results = [(False, f"{name}: vds = {vds:.4f} V, vdsat = {vdsat:.4f} V, |vds| must be above |vdsat|")
               for name, vds, vdsat in table if not abs(vds) > abs(vdsat)]
    if results:
        return results
    margin, name = min((abs(vds) - abs(vdsat), name) for name, vds, vdsat in table)
    text = f"{len(table)} MOS devices saturated, least margin {margin:.4f} V ({name})"
    if dummies:
        text += f", {dummies} shorted dummies left out"
    return [(True, text)]


def checks(op_path, log_path, expect, tolerance=TOLERANCE_V, switches=(), mos=True):
    """Every check as (passed, text); expect maps node names to volts.

    Devices whose names start with one of switches (a mux's switches and gate buffers) sit in triode
    or off by design, so they are left out of the saturation check; each prefix must match a device.
    A block with no MOS device (mos false) has no device table, so only its levels and log are checked.
    """
    results = []
    if not expect:
        results.append((False, "no expected node level given"))

    try:
        _, scale, vectors = waveform.read(op_path)
    except waveform.WaveformError as error:
        results.append((False, str(error)))
        vectors = None
    if vectors is not None and scale.size != 1:
        results.append((False, f"{op_path}: {scale.size} rows, an operating point has exactly one"))
        vectors = None

    if vectors is not None:
        for name, level in expect.items():
            if name not in vectors or np.iscomplexobj(vectors[name]):
                results.append((False, f"{name}: no real vector in {op_path}"))
                continue
            value = vectors[name][0]
            passed = abs(value - level) <= tolerance
            results.append((passed, f"{name} = {value:.4f} V, expected {level:.4f} +- {tolerance:.4f} V"))

    log_path = Path(log_path)
    try:
        log = log_path.read_text(errors="replace")
    except OSError as error:
        results.append((False, f"{log_path}: cannot be read ({error})"))
        return results
    if not log.strip():
        results.append((False, f"{log_path}: empty log"))
        return results
    found = [mark for mark in LOG_MARKS if mark in log]
    errors = [line for line in log.splitlines() if line.startswith("Error")]
    results.append((not found, f"{log_path}: " + (f"holds '{found[0]}'" if found else "no transient operating point")))
    results.append((not errors, f"{log_path}: " + (f"holds '{errors[0].strip()}'" if errors else "no Error line")))
    if not mos:
        return results

    try:
        judged, dummies = _partition(_table(log, log_path))
        for prefix in switches:
            left = [device for device in judged if not device[0].startswith(prefix)]
            results.append((len(left) < len(judged), f"{len(judged) - len(left)} devices under {prefix} "
                            "left out of the saturation check"))
            judged = left
        results += saturation(judged, len(dummies))
    except DeviceTableError as error:
        results.append((False, str(error)))
    return results


def failures(op_path, log_path, expect, tolerance=TOLERANCE_V, switches=(), mos=True):
    return [text for passed, text in checks(op_path, log_path, expect, tolerance, switches, mos) if not passed]


def _expectation(text):
    name, _, level = text.partition("=")
    try:
        if name.strip():
            return name.strip(), float(level)
    except ValueError:
        pass
    raise argparse.ArgumentTypeError(f"{text!r} is not NODE=VOLTS")


def add_options(parser, required):
    parser.add_argument("--op", required=required, help="wrdata file of the operating point")
    parser.add_argument("--expect", action="append", default=[], type=_expectation, metavar="NODE=VOLTS")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_V, help="volts")
    parser.add_argument("--log", required=required, help="ngspice log of the run")
    parser.add_argument("--switches", action="append", default=[], metavar="PREFIX",
                        help="devices left out of the saturation check, such as m.xmux.")


def guard(args, folder, name, mos=True):
    """Print every check on stderr; return a one-line reason if any failed, else None."""
    expect = dict(args.expect)
    if len(expect) != len(args.expect):
        return "a node is expected twice"
    results = checks(folder / args.op, folder / args.log, expect, args.tolerance, args.switches, mos)
    for passed, text in results:
        print(f"{name}: {'ok' if passed else 'FAIL'} {text}", file=sys.stderr)
    failed = [text for passed, text in results if not passed]
    if failed:
        return f"operating point rejected, {len(failed)} of {len(results)} checks failed, first: {failed[0]}"
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alcentro.opcheck", description=__doc__)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    add_options(parser, required=True)
    args = parser.parse_args(argv)
    try:
        folder = waveform.run_folder(args.dir)
    except ValueError as error:
        sys.exit(f"opcheck: {error}")
    reason = guard(args, folder, "opcheck")
    if reason:
        sys.exit(f"opcheck: {reason}")


if __name__ == "__main__":
    main()
