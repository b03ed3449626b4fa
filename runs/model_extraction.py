#!/usr/bin/env python3
"""The model's bandwidth error with one block of the amplifier extracted at a time, on this tree and on an
earlier commit, recorded in runs/model_extraction.md."""

import argparse
import re
import shutil
import subprocess

from record import CONFIG, DRAWN_CELLS, ROOT, check_unchanged, fail, git, header, number, run, snapshot, table

from alcentro import macromodel, sweeps

OUT = "build/model_extraction"
RECORD = "runs/model_extraction.md"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
FIGURES = ["bw_model_mhz", "bw_transistors_mhz", "bw_error_pct"]
PARAMETERS = ["c_gs", "c_gd", "c_out", "c1", "c_c", "r_z"]
COUPLED = ["alcentro_stage2", "alcentro_miller"]
CAPACITOR = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)
SIDE = re.compile(r"^(mid|out|zero)_([pn])$")


def configurations():
    """(label, config, extra arguments) of the runs: every block schematic, each block alone extracted, all."""
    alone = [(cell, f"{OUT}/only_{cell}.toml", ["-D", "drawn="]) for cell in DRAWN_CELLS]
    return [("none", CONFIG, ["--schematic"])] + alone + [("all", CONFIG, [])]


def write_configs(tree):
    """Copies of the configuration under the tree's build folder, each with one block's layout alone."""
    text = (tree / CONFIG).read_text()
    (tree / OUT).mkdir(parents=True, exist_ok=True)
    for cell in DRAWN_CELLS:
        (tree / OUT / f"only_{cell}.toml").write_text(
            f'{text}\n[[cell]]\nname = "{cell}"\nlayout = "build/gds/{cell}.gds"\n')


def earlier_tree(commit):
    """A copy of the project at commit under build, with its layouts and model built."""
    tree = ROOT / OUT / "before"
    shutil.rmtree(tree, ignore_errors=True)
    tree.mkdir(parents=True)
    archive = subprocess.run(["git", "archive", commit], cwd=ROOT, capture_output=True, check=True).stdout
    subprocess.run(["tar", "-x", "-C", str(tree)], input=archive, check=True)
    code, _ = run(["make", "-C", str(tree), "layout", "model"], f"{OUT}/before_build.log")
    if code != 0:
        fail(f"make layout model failed on the copy of {commit}, see {OUT}/before_build.log")
    return tree


def sweep(tree, name, jobs):
    """{label: {corner: {figure: value}}} and {label: {parameter: value at tt}} of every configuration."""
    write_configs(tree)
    figures, parameters = {}, {}
    for label, config, extra in configurations():
        out = f"{OUT}/{name}_{label}"
        command = ["signoff", "sim", config, "model", "--corner", ",".join(CORNERS), "-j", jobs, *extra,
                   "--out", out]
        result = subprocess.run(command, cwd=tree, capture_output=True, text=True)
        (ROOT / f"{OUT}/{name}_{label}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            fail(f"{' '.join(command)} on the {name} tree ended with exit status {result.returncode}")
        try:
            figures[label] = {corner: sweeps.printed_values(result.stdout, "model", corner, FIGURES)
                              for corner in CORNERS}
        except sweeps.SweepError as problem:
            fail(f"{problem}, see {OUT}/{name}_{label}.log")
        parameters[label] = read_parameters(tree / out / "spec" / "model" / "tt" / "model.params")
    return figures, parameters


def read_parameters(path):
    values = {}
    for line in path.read_text().splitlines():
        name, value = line.split()
        values[name] = float(value)
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        fail(f"{path} gives no {', '.join(missing)}")
    return values


def couplings(path, cell):
    """[(net, net, farads)] of the capacitors of an extracted cell that join its p side to its n side."""
    found, inside = [], False
    for line in path.read_text().splitlines():
        words = line.lower().split()
        if words[:1] == [".subckt"]:
            inside = len(words) > 1 and words[1] == cell
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and (match := CAPACITOR.match(line)):
            first, second = SIDE.match(match.group(1)), SIDE.match(match.group(2))
            if first and second and first.group(2) != second.group(2):
                found.append((match.group(1), match.group(2), float(match.group(3))))
    return sorted(found)


def label_text(label):
    return {"none": "none (schematics)", "all": "all six"}.get(label, label)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--before", required=True, help="the commit of the earlier fit")
    arguments = parser.parse_args()
    before_commit = git("rev-parse", "--short", arguments.before).strip()
    jobs = "2"

    inputs = snapshot()
    lines = header("Model bandwidth error with the blocks extracted", "python3 runs/model_extraction.py "
                   f"--before {before_commit}", rows=False)
    try:
        loads = macromodel.wire_loads((ROOT / "design" / "alcentro_ota.spice").read_text(), "alcentro_ota")
        wire_mid, wire_out, wire_control = (loads[net] for net in ("mid_p", "out_p", "cm_control"))
    except (OSError, KeyError, macromodel.ModelError) as problem:
        fail(f"the wire loads of alcentro_ota cannot be read ({problem})")
    after, after_parameters = sweep(ROOT, "after", jobs)
    before, before_parameters = sweep(earlier_tree(arguments.before), "before", jobs)
    check_unchanged(inputs)

    lines += [
        "The `model` bench fits the Verilog-A model to block runs and compares its closed-loop -3 dB bandwidth "
        "with the transistors'. Its error grew when every block was extracted. Here the bench runs with each "
        "block of the amplifier extracted alone, and with none and all "
        f"of them, at the five locked corners, on this tree and on a copy of commit {before_commit}. A block "
        f"alone is extracted by a copy of `{CONFIG}` under `{OUT}` that adds the block's layout and is run "
        "with `-D drawn=`, so that every other block stays a schematic. The runs were:",
        "",
        f"- `signoff sim {CONFIG} model --corner {','.join(CORNERS)} -j {jobs} --schematic`",
        f"- `signoff sim {OUT}/only_CELL.toml model --corner {','.join(CORNERS)} -j {jobs} -D drawn=`, "
        "for each block",
        f"- `signoff sim {CONFIG} model --corner {','.join(CORNERS)} -j {jobs}`",
        "",
        "## Bandwidth error", "",
        f"The error in percent, on commit {before_commit} and on this tree, each pair at one corner.", "",
    ]
    rows = []
    for label, _, _ in configurations():
        row = [label_text(label)]
        for corner in CORNERS:
            row.append(f"{number(before[label][corner]['bw_error_pct'], 3)} / "
                       f"{number(after[label][corner]['bw_error_pct'], 3)}")
        rows.append(row)
    lines += table(["Extracted"] + CORNERS, rows)

    worst_before = {label: max(before[label][corner]["bw_error_pct"] for corner in CORNERS)
                    for label, _, _ in configurations()}
    base = worst_before["none"]
    moved = [cell for cell in DRAWN_CELLS if worst_before[cell] > 2 * base]
    worst_after = max(after[label][corner]["bw_error_pct"] for label, _, _ in configurations() for corner in CORNERS)
    lines += [
        f"On commit {before_commit} the worst error over the corners is {number(base, 3)}% with no block "
        f"extracted and {number(worst_before['all'], 3)}% with all of them. Of the blocks alone, "
        f"{' and '.join(moved) if moved else 'none'} more than doubled it "
        f"({', '.join(f'{cell} {number(worst_before[cell], 3)}%' for cell in moved)}), and every other block "
        f"stayed within {number(max(worst_before[cell] for cell in DRAWN_CELLS if cell not in moved), 3)}%. "
        f"On this tree no configuration exceeds {number(worst_after, 3)}%.",
        "",
        "## Cause", "",
        "Both blocks were measured as a two-port of one side with the p side's mid and the n side's out driven "
        "together, at 1 V each. Extraction adds capacitance between the two sides, which that drive misreads. "
        "A capacitor between `mid_p` and `mid_n` carried the current of `mid_p`'s drive into the `mid_n` "
        "source and was read as gate-drain capacitance, where the differential loop sees it as twice its "
        "value to ground. The block runs now drive each pair of nets differentially, mid first and out "
        "second, and read one side, so that every capacitor between the sides counts as it does in the "
        "differential loop. The schematics have no such capacitors, so either drive reads them alike.",
        "",
        "The model also left out the wire loads that `alcentro_ota` holds itself between its blocks, "
        f"{number(wire_mid * 1e15)} fF on each mid, {number(wire_out * 1e15)} fF on each output and "
        f"{number(wire_control * 1e15)} fF on `cm_control`, because no block run holds them. They are now "
        "read from `design/alcentro_ota.spice` and added to the model's nodes, which accounts for the change "
        "of the error with no block extracted.",
        "",
        "The capacitors between the sides in the extracted netlists:",
        "",
    ]
    netlists = {"alcentro_stage2": ROOT / OUT / "after_alcentro_stage2" / "spec" / "model" / "tt" / "cells.spice",
                "alcentro_miller": ROOT / OUT / "after_alcentro_miller" / "spec" / "model" / "tt" / "cells.spice"}
    rows = [[cell, first, second, number(value * 1e15)] for cell, path in netlists.items()
            for first, second, value in couplings(path, cell)]
    if not rows:
        fail("the extracted second stage and Miller network hold no capacitor between their sides")
    lines += table(["Cell", "Net", "Net", "Capacitance (fF)"], rows)

    lines += [f"The parameters that moved at tt when the block alone was extracted, on commit {before_commit} and "
              "on this tree:", ""]
    rows = []
    for cell in COUPLED:
        for name in PARAMETERS:
            values = [before_parameters["none"][name], before_parameters[cell][name],
                      after_parameters["none"][name], after_parameters[cell][name]]
            if values[1] != values[0] or values[3] != values[2]:
                scale, unit = (1, "Ohm") if name == "r_z" else (1e15, "fF")
                rows.append([cell, name] + [f"{number(value * scale)} {unit}" for value in values])
    lines += table(["Extracted", "Parameter", f"Schematics, {before_commit}", f"Extracted, {before_commit}",
                    "Schematics, this tree", "Extracted, this tree"], rows)

    lines += ["## Bandwidths on this tree", "",
              "The model's and the transistors' -3 dB bandwidth in MHz with every block extracted.", ""]
    lines += table(["Corner", "Model (MHz)", "Transistors (MHz)", "Error (%)"],
                   [[corner, number(after["all"][corner]["bw_model_mhz"]),
                     number(after["all"][corner]["bw_transistors_mhz"]),
                     number(after["all"][corner]["bw_error_pct"], 3)] for corner in CORNERS])

    (ROOT / RECORD).write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {RECORD}")


if __name__ == "__main__":
    main()
