#!/usr/bin/env python3
"""The crossing's four paths with its wiring extracted with resistance, beside the sign-off's capacitance-only
extraction, recorded in runs/swap_wiring.md."""

import datetime
import re

from record import ROOT, check_unchanged, fail, git, number, run, snapshot, table, timed_run

import numpy as np

from alcentro import swap, sweeps

CONFIG = "signoff/alcentro_swap.toml"
FRONT_CONFIG = "signoff/alcentro.toml"
CELL = "alcentro_swap"
BENCH = "swap"
OUT = "build/swap_wiring"
RC_CONFIG = f"{OUT}/alcentro_swap_rc.toml"
RECORD = "runs/swap_wiring.md"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
PATHS = ("straight_p", "straight_n", "crossed_p", "crossed_n")
LEG_V = 0.5
# the amplifier's virtual ground and its input resistor, nominal
GROUND_V = 0.25
INPUT_OHM = 9.9e3
LEG_SLACK_V = 1e-6
RESISTOR = re.compile(r"^r\S*\s+\S+\s+\S+\s+\S+", re.IGNORECASE | re.MULTILINE)


def rc_config():
    """The committed configuration with the crossing's wires extracted with resistance too."""
    text = (ROOT / CONFIG).read_text()
    return f'{text}\n[[cell]]\nname = "{CELL}"\nparasitics = "rc"\n'


def paths_at(path, volts=LEG_V):
    """{path name: ohms} of the four paths at the sweep point of the leg at volts."""
    leg, resistances = swap.read_resistances(path)
    leg = np.asarray(leg, dtype=float)
    near = np.flatnonzero(np.abs(leg - volts) <= LEG_SLACK_V)
    if near.size != 1:
        raise ValueError(f"{path}: the leg sweep has {near.size} points at {volts:g} V, not one")
    found = {}
    for name in PATHS:
        ohms = float(np.asarray(resistances[name], dtype=float)[near[0]])
        if not (np.isfinite(ohms) and ohms > 0):
            raise ValueError(f"{path}: {name} reads {ohms:g} Ohm at {volts:g} V")
        found[name] = ohms
    return found


def differences(paths):
    """Straight minus crossed of each leg, and the n leg's two paths minus the p leg's, in ohms."""
    return {
        "p": paths["straight_p"] - paths["crossed_p"],
        "n": paths["straight_n"] - paths["crossed_n"],
        "legs": paths["straight_n"] + paths["crossed_n"] - paths["straight_p"] - paths["crossed_p"],
    }


def residual_volts(paths, leg_v=LEG_V, ground_v=GROUND_V, input_ohm=INPUT_OHM):
    """Swap residual at the output that the paths leave uncancelled, half the straight-minus-crossed pair at
    zero differential: each leg carries (leg - ground) / R_in, and the gain of four turns the difference of
    the n and p legs' path sums into 2 (leg - ground) (R_sn + R_cn - R_sp - R_cp) / R_in."""
    return 2 * (leg_v - ground_v) * differences(paths)["legs"] / input_ohm


def listed(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def resistor_count(netlist):
    return len(RESISTOR.findall(netlist.read_text()))


def simulate(config, name):
    out = f"{OUT}/{name}"
    command = ["signoff", "sim", config, BENCH, "--corner", ",".join(CORNERS), "-j", "2", "--out", out]
    code, output, minutes = timed_run(command, f"{out}.log")
    return command, code, collect(output, out), minutes


def collect(output, out):
    """{corner: (row figure, {path: ohms at the leg}, resistors in the netlist)} of one call's runs."""
    found = {}
    for corner in CORNERS:
        folder = ROOT / out / "spec" / BENCH / corner
        try:
            printed = sweeps.printed_values(output, BENCH, corner, ["on_resistance_ohm"])
            found[corner] = (printed["on_resistance_ohm"], paths_at(folder / "resistance.dat"),
                             resistor_count(folder / "cells.spice"))
        except (OSError, ValueError) as problem:
            fail(f"{problem}, see {out}.log")
    return found


def main():
    code, _ = run(["python3", "-m", f"layout.{CELL}", f"build/gds/{CELL}.gds"], f"{OUT}/layout.log")
    if code != 0:
        fail(f"the layout of {CELL} was not written, see {OUT}/layout.log")
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    (ROOT / RC_CONFIG).write_text(rc_config())
    try:
        limit = sweeps.read_limits(FRONT_CONFIG, ROOT)["swap_residual"]
        row_limit = sweeps.read_limits(CONFIG, ROOT)["on_resistance"]
    except (KeyError, OSError, ValueError) as problem:
        fail(f"{FRONT_CONFIG} or {CONFIG} gives no bound of its row ({problem})")

    inputs = snapshot()
    c_command, c_code, c_only, c_minutes = simulate(CONFIG, "c")
    rc_command, rc_code, rc, rc_minutes = simulate(RC_CONFIG, "rc")
    check_unchanged(inputs)
    for corner in CORNERS:
        if c_only[corner][2] != 0:
            fail(f"the capacitance-only run at {corner} holds {c_only[corner][2]} resistors in its netlist")
        if rc[corner][2] == 0:
            fail(f"the run with wire resistance at {corner} holds no resistor in its netlist")

    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = [line[3:] for line in git("status", "--porcelain").splitlines() if line.strip()]
    now = datetime.datetime.now(datetime.timezone.utc)
    lines = [
        "# Wiring resistance of the crossing",
        "",
        f"Made by `python3 runs/swap_wiring.py` at commit {commit} on {now:%Y-%m-%d %H:%M} UTC.",
    ]
    if changed:
        lines.append(f"The tree had uncommitted changes: {', '.join(f'`{path}`' for path in changed)}.")
    lines += [
        "",
        f"The sign-off extracts every block with capacitance only, so the crossing's on-resistance row in `{CONFIG}` "
        "sees the switches' channels and no wire. This record runs the crossing's own `swap` bench once as "
        f"signed off and once with `{CELL}` extracted with wire resistance as well, through a copy of the "
        f"configuration under `{OUT}` that adds `parasitics = \"rc\"` for the cell. It is a check outside the "
        "sign-off, and no row reads its figures. Each run's netlist was checked for resistors, none in the "
        f"first and {min(found[2] for found in rc.values())} in the second. The runs were:",
        "",
        f"- `{' '.join(c_command)}` ({number(c_minutes, 2)} min, exit status {c_code})",
        f"- `{' '.join(rc_command)}` ({number(rc_minutes, 2)} min, exit status {rc_code})",
        "",
        "## Paths",
        "",
        f"Each path's resistance in ohms at a {LEG_V:g} V leg, where it is largest, with the wiring extracted "
        "and, in parentheses, what the wiring adds to the capacitance-only figure. The last column is the row's "
        "figure, the largest path over 0.3 to 0.5 V, capacitance-only and with the wiring.",
        "",
    ]
    rows = []
    for corner in CORNERS:
        row = [corner]
        for name in PATHS:
            row.append(f"{number(rc[corner][1][name])} ({number(rc[corner][1][name] - c_only[corner][1][name], 3)})")
        row.append(f"{number(c_only[corner][0])} / {number(rc[corner][0])}")
        rows.append(row)
    lines += table(["Corner", *PATHS, "Row figure, C / RC"], rows)
    beyond = [corner for corner in CORNERS if row_limit.margin(rc[corner][0]) < 0]
    held = [corner for corner in CORNERS if row_limit.margin(c_only[corner][0]) < 0]
    lines += [
        f"With the capacitance-only extraction the row ({row_limit.text()}) "
        + (f"is missed at {listed(held)}" if held else "holds at every corner")
        + ". With the wiring extracted the largest path "
        + (f"exceeds the bound at {listed(beyond)}, which is why the second run ends with exit status "
           f"{rc_code}" if beyond else "stays within the bound at every corner")
        + ".",
        "",
    ]

    lines += [
        "## Differences and the residual",
        "",
        "A path difference times the leg current is an offset that the swap pair does not cancel. Half the "
        f"pair's difference at zero differential comes to 2 v' (R_sn + R_cn - R_sp - R_cp) / R_in at the output, "
        f"with v' the leg less the amplifier's {GROUND_V:g} V virtual ground and R_in its nominal "
        f"{number(INPUT_OHM / 1e3, 2)} kOhm input resistor. At a {LEG_V:g} V common mode, the worst of the "
        "swap_residual row's range, that estimate with the wiring extracted stands against the row's bound "
        f"({limit.text()}). The capacitance-only runs give every difference below 1 mOhm.",
        "",
    ]
    rows = []
    for corner in CORNERS:
        found = differences(rc[corner][1])
        rows.append([corner, f"{found['p']:+.4f}", f"{found['n']:+.4f}", f"{found['legs']:+.4f}",
                     f"{residual_volts(rc[corner][1]) * 1e6:+.3f}"])
    lines += table(["Corner", "Straight - crossed, p leg (Ohm)", "Straight - crossed, n leg (Ohm)",
                    "n paths - p paths (Ohm)", "Residual estimate (uV)"], rows)
    worst = max(abs(residual_volts(rc[corner][1])) for corner in CORNERS)
    small = max(abs(value) for corner in CORNERS for value in differences(c_only[corner][1]).values())
    if small >= 1e-3:
        fail(f"the capacitance-only paths differ by {small:.3g} Ohm, where the schematic's switches are alike")
    lines.append(f"The largest estimate is {worst * 1e6:.3f} uV, against the row's bound of "
                 f"{limit.maximum:g} {limit.unit}.")

    (ROOT / RECORD).write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {RECORD}")


if __name__ == "__main__":
    main()
