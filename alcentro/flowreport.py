"""Route violations and per-corner slack of the sequencer's OpenROAD run."""

import argparse
import re
import sys
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "alcentro_sequencer"
VARIANT = "base"
CORNERS = ("slow", "fast")

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\] +Number of violations = (\d+)\.$")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations(?: in \d+ nets)?\.$")
NUMBER = r"-?\d+(?:\.\d+)?"
DRC_TYPE = re.compile(r"violation type: \S.*$")
DRC_SOURCES = re.compile(r"\tsrcs:.*$")
DRC_BOX = re.compile(rf"\tbbox = \({NUMBER}, {NUMBER}\) - \({NUMBER}, {NUMBER}\) on Layer \S+$")
ANTENNA_NET = re.compile(r"Net: \S+$")
ANTENNA_LINES = (
    re.compile(r"  Pin: +\S+ \(\S+\)$"),
    re.compile(r"    Layer: \S+$"),
    re.compile(rf"      (?:Partial|Cumulative) area ratio: +{NUMBER}$"),
    re.compile(rf"      Required ratio: +{NUMBER} \([A-Za-z ]+\) ?(\(VIOLATED\))? ?$"),
)
LIBRARY = re.compile(r"liberty (\S+)$")
WORST = re.compile(r"worst slack (max|min) (\S+)$")


class FlowReportError(ValueError):
    pass


def _text(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise FlowReportError(f"{path}: cannot be read ({error})") from None


def _last_count(path, pattern, tag):
    """The count on the last line of a log that carries tag; every such line must match."""
    text = _text(path)
    counts = []
    for number, line in enumerate(text.splitlines(), 1):
        if tag not in line:
            continue
        match = pattern.match(line.strip())
        if not match:
            raise FlowReportError(f"{path} line {number}: {line.strip()!r} is not a {tag} count")
        counts.append(int(match.group(1)))
    if not counts:
        raise FlowReportError(f"{path}: no {tag} line")
    return counts[-1]


def drc_entries(path):
    """Number of violations listed in a detailed router's DRC report (empty when it routed clean)."""
    lines = [line for line in _text(path).splitlines() if line.strip()]
    expected = (DRC_TYPE, DRC_SOURCES, DRC_BOX)
    if len(lines) % len(expected):
        raise FlowReportError(f"{path}: {len(lines)} lines, not whole violation entries")
    for number, line in enumerate(lines):
        if not expected[number % len(expected)].match(line):
            raise FlowReportError(f"{path}: {line!r} is not part of a violation entry")
    return len(lines) // len(expected)


def antenna_nets(path):
    """Number of violating nets in a check_antennas report (empty when none violates)."""
    nets, violated = [], set()
    for number, line in enumerate(_text(path).splitlines(), 1):
        if not line.strip():
            continue
        if ANTENNA_NET.match(line):
            nets.append(number)
            continue
        matches = [pattern.match(line) for pattern in ANTENNA_LINES]
        if not nets or not any(matches):
            raise FlowReportError(f"{path} line {number}: {line.strip()!r} is not part of an antenna report")
        if matches[-1] and matches[-1].group(1):
            violated.add(nets[-1])
    clean = [number for number in nets if number not in violated]
    if clean:
        raise FlowReportError(f"{path} line {clean[0]}: a listed net without a violated ratio")
    return len(nets)


def route_violations(route_log, drc_report):
    """Violations left by the detailed router, from its log and checked against its report."""
    logged = _last_count(route_log, ROUTE_COUNT, "DRT-0199")
    listed = drc_entries(drc_report)
    if logged != listed:
        raise FlowReportError(f"{route_log} ends with {logged} violations, {drc_report} lists {listed}")
    return logged


def antenna_violations(route_log, antenna_report):
    """Nets that break the antenna rule after routing, from the last check and its report."""
    logged = _last_count(route_log, ANTENNA_COUNT, "ANT-0002")
    listed = antenna_nets(antenna_report)
    if logged != listed:
        raise FlowReportError(f"{route_log} ends with {logged} antenna nets, {antenna_report} lists {listed}")
    return logged


def slack(path):
    """(library, worst setup slack, worst hold slack) in ns from one corner's slack log."""
    text = _text(path)
    libraries, worst = [], {"max": [], "min": []}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("liberty"):
            match = LIBRARY.match(line)
            if not match:
                raise FlowReportError(f"{path} line {number}: {line!r} is not a library line")
            libraries.append(match.group(1))
        elif line.startswith("worst slack"):
            match = WORST.match(line)
            if not match or not re.fullmatch(NUMBER, match.group(2)):
                raise FlowReportError(f"{path} line {number}: {line!r} is not a slack in ns")
            worst[match.group(1)].append(float(match.group(2)))
    if len(libraries) != 1:
        raise FlowReportError(f"{path}: {len(libraries)} libraries loaded, a corner has exactly one")
    for sense, values in worst.items():
        if len(values) != 1:
            raise FlowReportError(f"{path}: {len(values)} 'worst slack {sense}' lines, exactly one expected")
    return libraries[0], worst["max"][0], worst["min"][0]


def folders(work):
    """The logs and reports folders of a flow run under work."""
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return Path(work) / "logs" / tail, Path(work) / "reports" / tail


def figures(work):
    """Every figure of the flow bench, and the library that each corner loaded."""
    logs, reports = folders(work)
    route_log = logs / "5_2_route.log"
    results = {
        "route_violations": route_violations(route_log, reports / "5_route_drc.rpt")
        + antenna_violations(route_log, reports / "drt_antennas.log"),
    }
    libraries = {}
    for corner in CORNERS:
        library, setup, hold = slack(reports / f"slack_{corner}.log")
        libraries[corner] = library
        results[f"setup_slack_{corner}_ns"] = setup
        results[f"hold_slack_{corner}_ns"] = hold
    if len(set(libraries.values())) != len(CORNERS):
        raise FlowReportError(f"the corners loaded {libraries}, each must have its own library")
    return results, libraries


def report_lines(results):
    return [f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}"
            for name, value in results.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alcentro.flowreport", description=__doc__)
    parser.add_argument("--work", default="build/flow/work", help="WORK_HOME of the flow run")
    args = parser.parse_args(argv)
    try:
        results, libraries = figures(args.work)
    except FlowReportError as error:
        sys.exit(f"flowreport: {error}")
    for corner, library in libraries.items():
        print(f"flowreport: {corner} corner timed with {library}", file=sys.stderr)
    print("\n".join(report_lines(results)))


if __name__ == "__main__":
    main()
