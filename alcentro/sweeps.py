"""Statistics of the values that signoff leaves in spec/values.csv, over corners, sweep points and samples."""

import csv
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from alcentro.worst import worst

COLUMNS = ["row", "where", "value", "unit", "netlist"]
RANGE = re.compile(r"(\w+)=(\S+?)\.\.(\S+?)\(sigma (\S+?)\)")


class SweepError(ValueError):
    pass


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


@dataclass(frozen=True)
class Limit:
    minimum: float | None
    maximum: float | None
    unit: str

    def text(self):
        bounds = []
        if self.minimum is not None:
            bounds.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            bounds.append(f"at most {self.maximum:g}")
        return " and ".join(bounds) + f" {self.unit}".rstrip()

    def margin(self, value):
        """Distance to the nearer bound, negative beyond it."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)

    def missed_by(self, value):
        return self.margin(value) < 0


@dataclass(frozen=True)
class Summary:
    row: str
    count: int
    mean: float
    sigma: float
    least: float
    greatest: float
    worst_where: str
    worst: float
    unit: str


def _number(text, source):
    try:
        number = float(text)
    except ValueError:
        raise SweepError(f"{source}: {text!r} is not a number") from None
    if not math.isfinite(number):
        raise SweepError(f"{source}: {text!r} is not a finite number")
    return number


def read_values(path):
    """Every value of a values.csv, in file order; a missing, empty or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    rows = list(csv.reader(lines))
    if not rows or rows[0] != COLUMNS:
        raise SweepError(f"{path}: header is not {','.join(COLUMNS)}")

    values = []
    for number, fields in enumerate(rows[1:], start=2):
        source = f"{path} line {number}"
        if len(fields) != len(COLUMNS) or not fields[0] or not fields[1]:
            raise SweepError(f"{source}: expected {len(COLUMNS)} fields with a row and a place, got {fields}")
        values.append(Value(fields[0], fields[1], _number(fields[2], source), fields[3], fields[4]))
    if not values:
        raise SweepError(f"{path}: no values")
    return values


def spec_rows(config, root="."):
    """Every [[spec]] row of a configuration and of the files that it includes, from the project root."""
    with open(Path(root) / config, "rb") as handle:
        settings = tomllib.load(handle)
    includes = settings.get("include", [])
    rows = list(settings.get("spec", []))
    for include in [includes] if isinstance(includes, str) else includes:
        with open(Path(root) / include, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


def read_limits(config, root="."):
    """Bounds of every [[spec]] row of a configuration and the files that it includes, from the project root."""
    limits = {}
    for row in spec_rows(config, root):
        if "min" not in row and "max" not in row:
            raise SweepError(f"{config}: row {row.get('name')!r} has neither min nor max")
        limits[row["name"]] = Limit(row.get("min"), row.get("max"), row.get("unit", ""))
    return limits


def of_row(values, row):
    picked = [value for value in values if value.row == row]
    if not picked:
        raise SweepError(f"no values of row {row!r}")
    return picked


def check_points(values, row, count):
    """The row has values at exactly count places (corners, sweep points or samples)."""
    places = {value.where for value in of_row(values, row)}
    if len(places) != count:
        raise SweepError(f"row {row!r} has values at {len(places)} places, {count} expected")


def summarise(values, row, limit):
    """Count, mean, sample sigma, range and the value nearest to or furthest beyond the row's bounds."""
    picked = of_row(values, row)
    numbers = [value.value for value in picked]
    count = len(numbers)
    mean = sum(numbers) / count
    sigma = math.sqrt(sum((number - mean) ** 2 for number in numbers) / (count - 1)) if count > 1 else 0.0
    index, _ = worst([(index, limit.margin(value.value)) for index, value in enumerate(picked)], "min")
    return Summary(row, count, mean, sigma, min(numbers), max(numbers), picked[index].where, picked[index].value,
                   picked[0].unit)


def misses(values, limits):
    """(row, place, value, limit) of every value beyond its row's bound, in file order."""
    found = []
    for value in values:
        if value.row not in limits:
            raise SweepError(f"row {value.row!r} has no limit in the configuration")
        if limits[value.row].missed_by(value.value):
            found.append((value.row, value.where, value.value, limits[value.row]))
    return found


def _printed_line(output, head):
    """The rest of the one line of signoff's output that starts with head."""
    lines = [line for line in output.splitlines() if line.startswith(head)]
    if len(lines) != 1:
        raise SweepError(f"{len(lines)} lines start with {head.strip()!r}, exactly one expected")
    return lines[0][len(head):]


def mismatch_ranges(output, bench, corner, figures):
    """{figure: (least, greatest, sigma)} from the line 'BENCH CORNER mismatch: ...' that signoff sim prints."""
    head = f"{bench} {corner} mismatch: "
    parts = {part.split("=", 1)[0]: part for part in _printed_line(output, head).split(", ")}
    ranges = {}
    for name in figures:
        if name not in parts:
            raise SweepError(f"{head.strip()} prints no {name}")
        match = RANGE.fullmatch(parts[name].strip())
        if not match:
            raise SweepError(f"{head.strip()} {parts[name]!r} is not NAME=LEAST..GREATEST(sigma S)")
        least, greatest, sigma = (_number(text, f"{head.strip()} {name}") for text in match.groups()[1:])
        if least > greatest:
            raise SweepError(f"{head.strip()} {name}: least {least} above greatest {greatest}")
        ranges[name] = (least, greatest, sigma)
    return ranges


def printed_values(output, bench, corner, figures):
    """{figure: value} from the line 'BENCH CORNER: a=1, b=2' that signoff sim prints for a run."""
    head = f"{bench} {corner}: "
    line = _printed_line(output, head)
    parts = dict(part.split("=", 1) for part in line.split(", ") if "=" in part)
    values = {}
    for name in figures:
        if name not in parts:
            raise SweepError(f"{head.strip()} prints no {name}: {line}")
        values[name] = _number(parts[name], f"{head.strip()} {name}")
    return values
