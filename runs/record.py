"""Running signoff for the records in runs/, and the facts that head each record."""

import datetime
import hashlib
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

CONFIG = "signoff/alcentro.toml"
DRAWN_CELLS = ("alcentro_stage1", "alcentro_stage2", "alcentro_miller", "alcentro_cmfb", "alcentro_bias",
               "alcentro_feedback")
MUX = "alcentro_mux"
SWAP = "alcentro_swap"
FRONT = (MUX, SWAP)
FRONT_NAMES = {MUX: "the multiplexer", SWAP: "the crossing"}
LAYOUT_KEYS = ("layout", "extracted", "netlist")
INPUTS = ("signoff", "design", "benches", "alcentro", "layout", "build/gds")


def fail(message):
    sys.exit(f"{Path(sys.argv[0]).stem}: {message}")


def run(command, log):
    """Runs a command from the project root, keeps its output in log and returns it."""
    log = ROOT / log
    log.parent.mkdir(parents=True, exist_ok=True)
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    return result.returncode, result.stdout + result.stderr


def timed_run(command, log):
    """run, with the minutes that it took; fails unless signoff's exit status is 0, or 1 for a row found
    unmet, which the record lists."""
    started = time.monotonic()
    code, output = run(command, log)
    minutes = (time.monotonic() - started) / 60
    if code not in (0, 1):
        fail(f"{' '.join(command)} ended with exit status {code}, see {log}")
    return code, output, minutes


def number(value, digits=4):
    return f"{value:.{digits}g}"


def table(head, rows):
    """A markdown table, and the blank line after it."""
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + \
        ["| " + " | ".join(row) + " |" for row in rows] + [""]


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout


def snapshot():
    """Hash of every file that the runs read, to tell whether the tree moved under them."""
    hashes = {}
    for folder in INPUTS:
        for path in sorted((ROOT / folder).rglob("*")):
            if path.is_file() and "__pycache__" not in path.parts:
                hashes[str(path.relative_to(ROOT))] = hashlib.sha256(path.read_bytes()).hexdigest()
    return hashes


def check_unchanged(before):
    after = snapshot()
    changed = sorted(path for path in before.keys() | after.keys() if before.get(path) != after.get(path))
    if changed:
        fail(f"these inputs changed during the runs, so no record is written: {', '.join(changed)}")


def layout_of(cell, config=CONFIG):
    """The layout file of a cell in the configuration, or None while it is simulated as a schematic."""
    with open(ROOT / config, "rb") as handle:
        settings = tomllib.load(handle)
    entries = [entry for entry in settings.get("cell", []) if entry.get("name") == cell]
    for entry in entries + [settings.get("library", {})]:
        for key in LAYOUT_KEYS:
            if key in entry:
                path = entry[key]
                if not path:
                    return None
                for name, value in settings.get("vars", {}).items():
                    path = path.replace(f"${name}", str(value))
                path = path.replace("{cell}", cell)
                if not path:
                    return None
                if not (ROOT / path).exists():
                    fail(f"{config} gives {cell} {key} = {entry[key]}, and {path} is missing")
                return path
    return None


def drawn_blocks(config=CONFIG):
    """Layout file of every drawn block of the amplifier, or None for a block left schematic."""
    return {cell: layout_of(cell, config) for cell in DRAWN_CELLS}


def source_note(config=CONFIG):
    """Which blocks the configuration simulates from layout, the amplifier's and the front end's, as a sentence."""
    layouts = drawn_blocks(config)
    extracted = [cell for cell, path in layouts.items() if path]
    front = [cell for cell in FRONT if layout_of(cell, config)]
    names = " and ".join(FRONT_NAMES[cell] for cell in front)
    if len(extracted) == len(layouts) and len(front) == len(FRONT):
        return (f"{config} gives every block of the amplifier, the multiplexer and the crossing its layout under "
                "build/gds, so every one is simulated as extracted")
    if len(extracted) == len(layouts):
        rest = f", and {names} too" if front else ""
        return (f"{config} gives every block of the amplifier its layout under build/gds{rest}, so those are "
                "simulated as extracted and every other block as its schematic")
    if not extracted:
        if front:
            return (f"{config} gives only {names} a layout, so those are simulated as extracted and every "
                    "block of the amplifier from its schematic")
        return f"{config} gives no block a layout, so every block is simulated from its schematic"
    extracted += front
    return (f"{config} gives {', '.join(extracted)} a layout, so those are simulated as extracted and "
            "every other block as its schematic")


def every_layout(config=CONFIG):
    """Layout file of the amplifier's drawn blocks and of the front end's, or None for each left schematic."""
    return {**drawn_blocks(config), **{cell: layout_of(cell, config) for cell in FRONT}}


def header(title, command, rows=True):
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = [line[3:] for line in git("status", "--porcelain").splitlines() if line.strip()]
    source = source_note()
    layouts = every_layout()
    if rows and any(layouts.values()) and not all(layouts.values()):
        source += (". signoff's status column reads 'on the schematic' for every row whose bench holds a block "
                   "simulated from its schematic")
    lines = [
        f"# {title}",
        "",
        f"Made by `{command}` at commit {commit} on "
        f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC.",
    ]
    if changed:
        lines.append(f"The tree had uncommitted changes: {', '.join(f'`{path}`' for path in changed)}.")
    lines += [f"Note that {source}.", ""]
    return lines


def misses(missed, place, none_text):
    """The record's closing section: a table of (row, place, figure, limit), or none_text."""
    lines = ["## Misses", ""]
    if missed:
        lines += [f"| Row | {place} | Figure | Limit |", "|---|---|---|---|"]
        lines += [f"| {row} | {where} | {value:g} | {limit.text()} |" for row, where, value, limit in missed]
    else:
        lines.append(none_text)
    return lines
