#!/usr/bin/env python3
"""The settling tail's overshoot on the model, one element at a time, recorded in runs/overshoot.md."""

import re
import sys

import numpy as np

from record import ROOT, check_unchanged, fail, header, run, snapshot

sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from alcentro import settling, sweeps, waveform  # noqa: E402

CONFIG = "signoff/alcentro.toml"
OUT = "build/overshoot"
RECORD = "runs/overshoot.md"
EDGE_S = 100.5e-9
CORES = {"extracted": [], "schematic": ["-D", "drawn="]}
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
DRAWN_LENGTH = 10
LENGTHS = [DRAWN_LENGTH, 14, 16]


def declared():
    """Names of the Verilog-A model's parameters; model.params also holds the bench's checks."""
    return set(re.findall(r"^\s*parameter real (\w+)", (ROOT / "model" / "alcentro_ota.va").read_text(), re.MULTILINE))


def parameters(core):
    """The model's parameters from the model bench at tt, with the first stage as CORES says."""
    out = f"{OUT}/{core}"
    code, _ = run(["signoff", "sim", CONFIG, "model", "--corner", "tt", "--out", out, *CORES[core]], f"{out}.log")
    if code != 0:
        fail(f"the model bench with the {core} core ended with exit status {code}, see {out}.log")
    folder = ROOT / out / "spec" / "model" / "tt"
    values, names = {}, declared()
    for line in (folder / "model.params").read_text().splitlines():
        name, value = line.split()
        if name in names:
            values[name] = float(value)
    return folder, values


def step(folder, values, name):
    """(settling time, overshoot beyond the final value, peak common-mode excursion) of the model's step."""
    bench = model.Bench(ROOT / OUT / name, folder / "header.spice", folder / "cells.spice")
    bench.folder.mkdir(parents=True, exist_ok=True)
    model.write_model(bench.folder, values)
    bench.simulate("settling")
    return response(bench.folder / "settle.dat")


def response(path):
    """(settling time, overshoot, common-mode excursion) of a settle.dat holding vdiff and vcm."""
    _, time, vectors = waveform.read(path)
    vdiff = waveform.vector(vectors, "vdiff", path)
    vcm = waveform.vector(vectors, "vcm", path)
    settle = settling.settling_time(time, vdiff, EDGE_S, 1.0)
    final, _ = settling.window_mean(time, vdiff, time[-1] - settling.WINDOW_S, time[-1])
    after = time > EDGE_S
    overshoot = np.max(vdiff[after]) - final
    before, _ = settling.window_mean(time, vcm, EDGE_S - 21e-9, EDGE_S - 1e-9)
    excursion = np.max(np.abs(vcm[after] - before))
    return settle, overshoot, excursion


def transistors(length):
    """{corner: (settling, differential margin, common-mode margin)} with Rz drawn length um long."""
    config = CONFIG
    if length != DRAWN_LENGTH:
        miller = (ROOT / "design" / "alcentro_miller.spice").read_text()
        if miller.count(f"l={DRAWN_LENGTH}\n") != 2:
            fail(f"design/alcentro_miller.spice does not draw both Rz at l={DRAWN_LENGTH}")
        folder = ROOT / OUT / f"rz_{length}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "alcentro_miller.spice").write_text(miller.replace(f"l={DRAWN_LENGTH}\n", f"l={length}\n"))
        settings = (ROOT / CONFIG).read_text()
        override = f'[[cell]]\nname = "alcentro_miller"\nschematic = "{OUT}/rz_{length}/alcentro_miller.spice"\n\n'
        if settings.count("[[cell]]") != 1:
            fail(f"{CONFIG} does not hold exactly one [[cell]] entry to put the Rz override beside")
        config = f"{OUT}/rz_{length}/alcentro.toml"
        (ROOT / config).write_text(settings.replace("[[cell]]\n", override + "[[cell]]\n"))
    out = f"{OUT}/transistors_{length}"
    code, output = run(["signoff", "sim", config, "settling", "loop_gain", "--corner", ",".join(CORNERS),
                        "--samples", "0", "--out", out], f"{out}.log")
    if code != 0:
        fail(f"the transistor runs with Rz at l={length} ended with exit status {code}, see {out}.log")
    try:
        found = {}
        for corner in CORNERS:
            settle = sweeps.printed_values(output, "settling", corner, ["settle_ns"])["settle_ns"]
            margins = sweeps.printed_values(output, "loop_gain", corner, ["pm_diff_deg", "pm_cm_deg"])
            found[corner] = (settle, margins["pm_diff_deg"], margins["pm_cm_deg"])
    except sweeps.SweepError as problem:
        fail(f"{problem}, see {out}.log")
    return found


def main():
    inputs = snapshot()
    lines = header("Overshoot of the settling step on the model", "make overshoot", rows=False)
    folders, values = {}, {}
    for core in CORES:
        folders[core], values[core] = parameters(core)
    changed = sorted(name for name in values["extracted"]
                     if not np.isclose(values["extracted"][name], values["schematic"][name], rtol=1e-3, atol=0))

    extracted = values["extracted"]
    cases = [("model, extracted core", extracted), ("model, schematic core", values["schematic"])]
    for name in changed:
        cases.append((f"extracted, {name} from the schematic", {**extracted, name: values["schematic"][name]}))
    others = {name: values["schematic"][name] for name in changed if name != "c1"}
    cases.append(("extracted, every change but c1 undone", {**extracted, **others}))
    for r_z in (1.4e3, 2.2e3, 2.6e3, 3.0e3):
        cases.append((f"extracted, r_z = {r_z / 1e3:g} kOhm", {**extracted, "r_z": r_z}))

    results = []
    for index, (label, card) in enumerate(cases):
        try:
            results.append((label, *step(folders["extracted"], card, f"case{index}")))
            print("{}: settling {:.1f} ns, overshoot {:.2f} mV, common-mode excursion {:.2f} mV".format(
                label, results[-1][1] * 1e9, results[-1][2] * 1e3, results[-1][3] * 1e3), flush=True)
        except (ValueError, model.fit.ModelError) as problem:
            fail(f"{label}: {problem}")
    runs = {length: transistors(length) for length in LENGTHS}
    try:
        drawn = response(ROOT / OUT / f"transistors_{DRAWN_LENGTH}" / "spec" / "settling" / "tt" / "settle.dat")
    except ValueError as problem:
        fail(f"the transistors' step at tt: {problem}")
    check_unchanged(inputs)

    lines += [
        "The `model` bench is run at tt with the first stage extracted and, with `-D drawn=`, as its schematic. "
        "Each case below writes a model card from those parameters, changes what its name says, and runs the "
        "settling row's step (-0.2 V to +0.2 V differential, 1 ns edge at 100.5 ns) in the same loop and loads "
        "as the transistors, at the settling deck's tolerances. The settling time is read as in the `settling` "
        "bench, the overshoot is the peak of the differential output above its final value, and the common-mode "
        "excursion is the largest departure of the output common mode from its level before the step.",
        "",
        f"Parameters that differ by more than 0.1% between the two cores: {', '.join(changed)}.",
        "",
        "| Case | Settling (ns) | Overshoot (mV) | Common-mode excursion (mV) |",
        "|---|---|---|---|",
    ]
    lines += [f"| {label} | {settle * 1e9:.1f} | {overshoot * 1e3:.2f} | {excursion * 1e3:.2f} |"
              for label, settle, overshoot, excursion in results]
    lines.append(f"| transistors, extracted core (the `settling` bench at tt, below) | {drawn[0] * 1e9:.1f} | "
                 f"{drawn[1] * 1e3:.2f} | {drawn[2] * 1e3:.2f} |")
    lines += [
        "",
        "## Rz on the transistors",
        "",
        f"The `settling` and `loop_gain` benches are run at the five corners with the first stage extracted, once "
        f"as drawn (both Rz at w=2, l={DRAWN_LENGTH}) and once for each longer Rz, through a copy of {CONFIG} under "
        f"{OUT}/ that gives `alcentro_miller` a schematic with that length.",
        "",
        "| Rz length (um) | Corner | Settling (ns) | Differential margin (deg) | Common-mode margin (deg) |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {length} | {corner} | {settle:.1f} | {diff:.1f} | {cm:.1f} |"
              for length, found in runs.items() for corner, (settle, diff, cm) in found.items()]
    worst = {length: max(settle for settle, _, _ in found.values()) for length, found in runs.items()}
    lines += ["", "Worst-corner settling: " + ", ".join(f"{worst[length]:.1f} ns at l={length}"
                                                        for length in LENGTHS) + "."]
    (ROOT / RECORD).write_text("\n".join(lines) + "\n")
    print(f"wrote {RECORD}")


if __name__ == "__main__":
    main()
