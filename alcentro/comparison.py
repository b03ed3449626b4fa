"""Readers for comparing two signoff passes: which netlist of a cell a run held, and a row's worst sample."""

import re
import tomllib
from pathlib import Path

from alcentro import sweeps
from alcentro.worst import worst

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
SAMPLE_PLACE = re.compile(r"(\w+) sample (\d+)")
SOURCES = ("schematic", "extracted")


class ComparisonError(ValueError):
    pass


def cell_source(path, cell):
    """'extracted' or 'schematic': how the netlist at path holds cell, from the comment line above its .subckt."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ComparisonError(f"{path}: cannot be read ({error})") from None

    starts = [index for index, line in enumerate(lines)
              if (match := SUBCKT.match(line)) and match.group(1).lower() == cell.lower()]
    if len(starts) != 1:
        raise ComparisonError(f"{path}: {len(starts)} subcircuits named {cell}, exactly one expected")
    above = [line.strip() for line in lines[:starts[0]] if line.strip()]
    comment = above[-1] if above else ""

    # signoff heads every cell with a comment naming it, and Magic's extraction adds its own name
    if comment == f"* {cell}":
        return "schematic"
    if re.fullmatch(rf"\* {re.escape(cell)}, extracted by \S.*", comment):
        return "extracted"
    raise ComparisonError(f"{path}: the line above .subckt {cell} is {comment!r}, which names neither its "
                          f"schematic nor an extraction")


def wrong_sources(folders, cell, expected):
    """(folder, source found) of every run folder whose cells.spice does not hold cell as expected."""
    if expected not in SOURCES:
        raise ComparisonError(f"unknown source {expected!r}, expected one of {', '.join(SOURCES)}")
    folders = list(folders)
    if not folders:
        raise ComparisonError("no run folder to check")
    found = [(folder, cell_source(Path(folder) / "cells.spice", cell)) for folder in folders]
    return [(folder, source) for folder, source in found if source != expected]


def run_folders(spec, benches):
    """Every run folder of each bench under a spec folder, corners and samples alike, in name order."""
    spec = Path(spec)
    folders = []
    for bench in benches:
        runs = sorted(path for path in (spec / bench).glob("*") if path.is_dir())
        if not runs:
            raise ComparisonError(f"{spec / bench}: no run folder")
        folders += runs
    return folders


def row_samples(config, row, root="."):
    """The samples that a [[spec]] row of a configuration or its includes asks for."""
    path = Path(root) / config
    try:
        rows = sweeps.spec_rows(config, root)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ComparisonError(f"{path}: cannot be read ({error})") from None

    named = [entry for entry in rows if entry.get("name") == row]
    if len(named) != 1:
        raise ComparisonError(f"{config}: {len(named)} rows named {row!r}, exactly one expected")
    samples = named[0].get("samples")
    if not isinstance(samples, int) or isinstance(samples, bool) or samples < 2:
        raise ComparisonError(f"{config}: row {row!r} asks for no mismatch samples")
    return samples


def worst_sample(values, row, corner, count, limit):
    """(sample number, value) of the row's sample at corner nearest to or furthest beyond its limit,
    from signoff's values; exactly count samples must be there, each once."""
    found = {}
    for value in values:
        if value.row != row:
            continue
        match = SAMPLE_PLACE.fullmatch(value.where)
        if not match or match.group(1) != corner:
            continue
        number = int(match.group(2))
        if number in found:
            raise ComparisonError(f"row {row!r} has two values at {corner} sample {number}")
        found[number] = value.value
    if len(found) != count:
        raise ComparisonError(f"row {row!r} has {len(found)} samples at {corner}, {count} expected")
    number, _ = worst({number: limit.margin(value) for number, value in found.items()}, "min")
    return number, found[number]


def sample_folder(corner, number):
    """Name of the run folder that signoff gives a corner's mismatch sample."""
    return f"{corner}_sample_{number}"


def run_seconds(folder):
    """Seconds from the netlist that signoff writes into a run folder to the post log that ends the run."""
    folder = Path(folder)
    try:
        seconds = (folder / "post.log").stat().st_mtime - (folder / "cells.spice").stat().st_mtime
    except OSError as error:
        raise ComparisonError(f"{folder} holds no run to time ({error})") from None
    if seconds < 0:
        raise ComparisonError(f"{folder}: the post log is older than the netlist, so the run is not this one")
    return seconds
