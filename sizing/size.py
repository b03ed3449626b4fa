#!/usr/bin/env python3
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from alcentro.gmid import CORNERS, DEVICES, TABLES, Table, TableError  # noqa: E402

BUDGET = ROOT / "sizing" / "budget.toml"
GRID = 0.01
JUNCTION = 0.29
MIN_FINGER = 0.42

TOP_KEYS = {"corner", "device", "switch"}
DEVICE_KEYS = {"name", "model", "l", "id", "instances", "nf", "gm_id", "w", "reason"}
SWITCH_KEYS = {"name", "model", "l", "instances", "nf", "w", "reason"}

COLUMNS = (
    ("name", "<", "{}"),
    ("model", "<", "{}"),
    ("w", ">", "{:.2f}"),
    ("l", ">", "{:g}"),
    ("nf", ">", "{}"),
    ("inst", ">", "{}"),
    ("ad", ">", "{:.4f}"),
    ("as", ">", "{:.4f}"),
    ("pd", ">", "{:.2f}"),
    ("ps", ">", "{:.2f}"),
    ("gm/id", ">", "{:.2f}"),
    ("gm", ">", "{:.3e}"),
    ("vgs", ">", "{:.3f}"),
    ("vdsat", ">", "{:.3f}"),
    ("gm/gds", ">", "{:.1f}"),
    ("cgg", ">", "{:.3e}"),
    ("reason", "<", "{}"),
)


class BudgetError(ValueError):
    pass


def junctions(w, nf):
    finger = w / nf
    drains = (nf + 1) // 2
    sources = (nf + 2) // 2
    return {
        "ad": drains * finger * JUNCTION,
        "as": sources * finger * JUNCTION,
        "pd": 2 * drains * (finger + JUNCTION),
        "ps": 2 * sources * (finger + JUNCTION),
    }


def read_budget(path):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such budget")
    try:
        with open(path, "rb") as stream:
            budget = tomllib.load(stream)
    except tomllib.TOMLDecodeError as error:
        raise BudgetError(f"{path}: {error}") from None

    unknown = set(budget) - TOP_KEYS
    if unknown:
        raise BudgetError(f"{path}: unknown key(s) {', '.join(sorted(unknown))}")
    devices = budget.get("device")
    if not isinstance(devices, list) or not devices:
        raise BudgetError(f"{path}: no [[device]] entries")
    switches = budget.get("switch", [])
    if not isinstance(switches, list):
        raise BudgetError(f"{path}: switch must be a list of [[switch]] entries")
    names = set()
    for entry in devices + switches:
        check_device(entry, path, SWITCH_KEYS if entry in switches else DEVICE_KEYS)
        if entry["name"] in names:
            raise BudgetError(f"{path}: device {entry['name']} appears twice")
        names.add(entry["name"])
    return budget


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def is_count(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 1


def check_device(entry, path, keys=DEVICE_KEYS):
    """Switches and gate drivers are sized by on-resistance or edge rate, so they give w and no current."""
    if not isinstance(entry, dict):
        raise BudgetError(f"{path}: device entries must be tables")
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise BudgetError(f"{path}: device without a name")
    where = f"{path}: {name}"

    unknown = set(entry) - keys
    if unknown:
        raise BudgetError(f"{where}: unknown key(s) {', '.join(sorted(unknown))}")
    missing = ({"model", "l", "id", "instances", "nf", "reason"} if keys is DEVICE_KEYS else keys - {"name"}) - set(entry)
    if missing:
        raise BudgetError(f"{where}: missing key(s) {', '.join(sorted(missing))}")

    if entry["model"] not in DEVICES:
        raise BudgetError(f"{where}: unknown model {entry['model']!r}")
    for key in ("l", "id") if keys is DEVICE_KEYS else ("l",):
        if not is_number(entry[key]) or entry[key] <= 0:
            raise BudgetError(f"{where}: {key} must be a positive number")
    for key in ("instances", "nf"):
        if not is_count(entry[key]):
            raise BudgetError(f"{where}: {key} must be a whole number of at least 1")
    if not isinstance(entry["reason"], str) or not entry["reason"].strip():
        raise BudgetError(f"{where}: reason must be a non-empty string")

    if ("gm_id" in entry) == ("w" in entry):
        raise BudgetError(f"{where}: give exactly one of gm_id and w")
    for key in ("gm_id", "w"):
        if key in entry and (not is_number(entry[key]) or entry[key] <= 0):
            raise BudgetError(f"{where}: {key} must be a positive number")


def fixed_width(entry):
    """The entry's width, which must put every finger on the 0.01 um grid and above the kit's minimum."""
    nf = entry["nf"]
    step = nf * GRID
    steps = entry["w"] / step
    if abs(steps - round(steps)) > 1e-6:
        raise BudgetError(f"{entry['name']}: w = {entry['w']} um is not a multiple of {step:.2f} um")
    w = round(round(steps) * step, 2)
    if w / nf < MIN_FINGER - 1e-9:
        raise BudgetError(
            f"{entry['name']}: finger width {w / nf:.3f} um is below the kit's {MIN_FINGER} um"
        )
    return w


def size_switch(entry):
    row = {name: None for name, _, _ in COLUMNS}
    w = fixed_width(entry)
    row.update(name=entry["name"], model=entry["model"], w=w, l=entry["l"], nf=entry["nf"],
               inst=entry["instances"], reason=entry["reason"], **junctions(w, entry["nf"]))
    return row


def size_device(entry, table):
    l, id, nf = entry["l"], entry["id"], entry["nf"]
    step = nf * GRID

    # widths snap to nf x 0.01 um so that every finger sits on the 0.01 um grid
    if "w" in entry:
        steps = entry["w"] / step
        if abs(steps - round(steps)) > 1e-6:
            raise BudgetError(f"{entry['name']}: w = {entry['w']} um is not a multiple of {step:.2f} um")
    else:
        steps = table.width(l, entry["gm_id"], id) / step
    steps = round(steps)
    w = round(steps * step, 2)
    if w / nf < MIN_FINGER - 1e-9:
        raise BudgetError(
            f"{entry['name']}: finger width {w / nf:.3f} um is below the kit's {MIN_FINGER} um"
        )

    gm_id = table.gm_id(l, id / w)
    return {
        "name": entry["name"],
        "model": entry["model"],
        "w": w,
        "l": l,
        "nf": nf,
        "inst": entry["instances"],
        **junctions(w, nf),
        "gm/id": gm_id,
        "gm": gm_id * id,
        "vgs": table.vgs(l, gm_id),
        "vdsat": table.vdsat(l, gm_id),
        "gm/gds": table.gm_gds(l, gm_id),
        "cgg": table.cgg_w(l, gm_id) * w,
        "reason": entry["reason"],
    }


def size_budget(path, corner=None, folder=TABLES):
    budget = read_budget(path)
    corner = corner or budget.get("corner")
    if corner is None:
        raise BudgetError(f"{path}: no corner in the budget and none given")
    if corner not in CORNERS:
        raise BudgetError(f"{path}: unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")

    tables = {}
    rows = []
    for entry in budget["device"]:
        model = entry["model"]
        if model not in tables:
            tables[model] = Table.load(model, corner, folder)
        try:
            rows.append(size_device(entry, tables[model]))
        except TableError as error:
            raise BudgetError(f"{entry['name']}: {error}") from None
    rows += [size_switch(entry) for entry in budget.get("switch", [])]
    return corner, rows


def format_rows(corner, rows):
    cells = [[name for name, _, _ in COLUMNS]]
    cells += [["-" if row[name] is None else form.format(row[name]) for name, _, form in COLUMNS] for row in rows]
    widths = [max(len(line[index]) for line in cells) for index in range(len(COLUMNS))]
    lines = [f"# corner {corner}, w l pd ps in um, ad as in um^2, gm in S, cgg in F, one instance"]
    for line in cells:
        fields = [
            f"{text:{align}{width}}"
            for text, (_, align, _), width in zip(line, COLUMNS, widths)
        ]
        lines.append("  ".join(fields).rstrip())
    return "\n".join(lines)


MOS_LINE = re.compile(r"^(x\S*)\s+(?:\S+\s+){4}sky130_fd_pr__(\S+)\s+(.*)$", re.IGNORECASE)
SIZE_KEYS = ("w", "l", "nf", "ad", "as", "pd", "ps")


def netlist_devices(path):
    """(instance, model, sizes) of every kit MOS device in a SPICE file."""
    path = Path(path)
    devices = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = MOS_LINE.match(line.strip())
        if not match or "fet" not in match.group(2):
            continue
        sizes = {}
        for field in match.group(3).split():
            key, _, value = field.partition("=")
            try:
                sizes[key.lower()] = float(value)
            except ValueError:
                raise BudgetError(f"{path}:{number}: {field!r} is not KEY=NUMBER") from None
        missing = [key for key in SIZE_KEYS if key not in sizes]
        if missing:
            raise BudgetError(f"{path}:{number}: {match.group(1)} has no {', '.join(missing)}")
        devices.append((f"{path.name}:{match.group(1)}", match.group(2), sizes))
    return devices


def unsized(paths, rows):
    """Devices of the netlists whose model and sizes match no row of the budget."""
    found = []
    for path in paths:
        for name, model, sizes in netlist_devices(path):
            if not any(row["model"] == model and
                       all(abs(sizes[key] - row[key]) < 5e-4 for key in SIZE_KEYS) for row in rows):
                found.append(f"{name} ({model} " + " ".join(f"{key}={sizes[key]:g}" for key in SIZE_KEYS) + ")")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="device sizes from a gm/id budget")
    parser.add_argument("budget", nargs="?", default=str(BUDGET))
    parser.add_argument("--corner", choices=list(CORNERS), help="corner of the tables used")
    parser.add_argument("--tables", default=str(TABLES), help="folder of the gm/id tables")
    parser.add_argument("--check", nargs="+", metavar="NETLIST",
                        help="fail if a MOS device of these netlists matches no budget row")
    arguments = parser.parse_args(argv)
    try:
        corner, rows = size_budget(arguments.budget, arguments.corner, arguments.tables)
        if arguments.check:
            stray = unsized(arguments.check, rows)
            if stray:
                raise BudgetError("sizes that the budget does not give: " + "; ".join(stray))
            print(f"size: every MOS device of {len(arguments.check)} netlists has a budget size")
            return 0
    except (BudgetError, TableError, OSError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    print(format_rows(corner, rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
