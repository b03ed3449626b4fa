#!/usr/bin/env python3
"""Loop gain of the front end with zero selected and with every switch open, recorded in runs/front_loop_gain.md."""

from record import check_unchanged, fail, header, run, snapshot, ROOT

from alcentro import sweeps

CONFIG = "signoff/alcentro.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
BENCHES = {"front_loop_zero": "zero selected", "front_loop_open": "every switch open"}
FIGURES = ["pm_diff_deg", "fc_diff_mhz", "pm_cm_deg", "fc_cm_mhz"]
OUT = "build/front_loop"
RECORD = "runs/front_loop_gain.md"


def main():
    inputs = snapshot()
    lines = header("Loop gain of the front end", "make front-loop", rows=False)
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(CORNERS), "--out", OUT]
    code, output = run(command, f"{OUT}.log")
    if code != 0:
        fail(f"{' '.join(command)} ended with exit status {code}, see {OUT}.log")
    try:
        figures = {(bench, corner): sweeps.printed_values(output, bench, corner, FIGURES)
                   for bench in BENCHES for corner in CORNERS}
    except sweeps.SweepError as problem:
        fail(f"{problem}, see {OUT}.log")
    check_unchanged(inputs)

    lines += [
        f"`{' '.join(command)}` runs the loop_gain bench's Tian probes on the amplifier behind "
        "`alcentro_mux` and `alcentro_swap`, with every sense point and `zero_ref` at mid-scale behind 100 Ohm a "
        "leg, once with `zero` and `straight` selected and once with every switch open, the crossing's too. The "
        "operating point is checked as in the loop_gain bench, with the switches and buffers of the multiplexer and "
        "the crossing left out of the saturation check.",
        "",
        "| Corner | State | Differential margin (deg) | Crossover (MHz) | Common-mode margin (deg) | Crossover (MHz) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for bench, state in BENCHES.items():
            value = figures[(bench, corner)]
            lines.append(f"| {corner} | {state} | {value['pm_diff_deg']:.1f} | {value['fc_diff_mhz']:.2f} | "
                         f"{value['pm_cm_deg']:.1f} | {value['fc_cm_mhz']:.2f} |")
    worst = {bench: min(figures[(bench, corner)]["pm_diff_deg"] for corner in CORNERS) for bench in BENCHES}
    lines += [
        "",
        f"The least differential margin is {worst['front_loop_zero']:.1f} degrees with `zero` selected and "
        f"{worst['front_loop_open']:.1f} degrees with every switch open, against the specification's 55 degrees. "
        "The sequencer leaves every switch open only for the one-cycle break between two positions, and for "
        "one cycle after a reset arrives.",
    ]
    (ROOT / RECORD).write_text("\n".join(lines) + "\n")
    print(f"wrote {RECORD}")


if __name__ == "__main__":
    main()
