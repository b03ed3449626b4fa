#!/usr/bin/env python3
"""The front end with the multiplexer as its schematic and as extracted, side by side in runs/mux_extracted.md."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from record import (CONFIG, MUX, ROOT, check_unchanged, fail, header, layout_of, misses, number, snapshot, table,
                    timed_run)

from alcentro import comparison, plots, sweeps

MUX_CONFIG = "signoff/alcentro_mux.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
FRONT_BENCHES = ["front_scan", "front_fixed", "positions", "isolation"]
MUX_BENCH = "mux"
MUX_FOLDER = "mux"
OUT = "build/mux_extracted"
RECORD = "runs/mux_extracted.md"

# label, bench, printed figure
PRINTED = [
    ("On-resistance, worst leg (Ohm)", MUX_BENCH, "on_resistance_ohm"),
    ("Largest leg difference of a position (Ohm)", MUX_BENCH, "leg_difference_ohm"),
    ("Capacitance on sig_p (fF)", MUX_BENCH, "sig_cap_p_ff"),
    ("Capacitance on sig_n (fF)", MUX_BENCH, "sig_cap_n_ff"),
    ("Capacitance on sig, larger pin (fF)", MUX_BENCH, "sig_cap_ff"),
    ("Gate edge, 10 to 90% (ns)", MUX_BENCH, "gate_edge_ns"),
    ("Enable charge on a leg, largest common mode (fC)", MUX_BENCH, "leg_charge_fc"),
    ("Enable charge, largest leg difference (fC)", MUX_BENCH, "leg_charge_difference_fc"),
    ("Gain error, worst position (%)", "positions", "gain_error_pct"),
    ("Scan track settling (ns)", "front_scan", "track_settle_ns"),
    ("Fixed track settling (ns)", "front_fixed", "track_settle_ns"),
    ("Scan sample error (mV)", "front_scan", "sample_error_mv"),
    ("Fixed sample error (mV)", "front_fixed", "sample_error_mv"),
]
# label, bench, row whose mismatch samples are searched
SAMPLED = [
    ("Calibration residual, worst sample (mV)", "positions", "calibration_residual"),
    ("Isolation, worst sample (mV)", "isolation", "isolation_mismatch"),
]


@dataclass(frozen=True)
class Pass:
    name: str               # also the netlist of the multiplexer that each of the pass's runs must hold
    front_arguments: tuple
    mux_arguments: tuple


PASSES = [
    Pass("schematic", ("-D", "mux="), ("--schematic",)),
    Pass("extracted", (), ()),
]
# the netlist column of signoff's values.csv, for a bench that holds any block as its schematic
SCHEMATIC_LABEL = "schematic"


@dataclass(frozen=True)
class Call:
    command: list
    code: int
    output: str
    minutes: float


def change(before, after):
    return "0" if after == before else f"{after - before:+.3g}"


def simulate(config, benches, corners, extra, out, jobs):
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners), *extra, "-j", jobs, "--out", out]
    return Call(command, *timed_run(command, f"{out}.log"))


def call_misses(call, config, limits, spec, source):
    """The values of one call beyond their rows' limits, named for the record; they must agree with the exit status."""
    values = sweeps.read_values(spec / "values.csv")
    labels = {value.netlist for value in values}
    # the label of an extracted run depends on the configuration's kind, the schematic's does not
    if source == "schematic" and labels != {SCHEMATIC_LABEL}:
        fail(f"{spec}/values.csv labels values {', '.join(sorted(labels))}, where every bench held a schematic")
    if source != "schematic" and SCHEMATIC_LABEL in labels:
        fail(f"{spec}/values.csv labels values {SCHEMATIC_LABEL}, where no bench held a schematic")
    name = Path(config).stem
    missed = [(f"{name}:spec:{row}", f"{source}, {where}", value, limit)
              for row, where, value, limit in sweeps.misses(values, limits)]
    if call.code and not missed:
        fail(f"{' '.join(call.command)} ended with exit status {call.code}, and every value holds its row's limit")
    if missed and not call.code:
        fail(f"{' '.join(call.command)} ended with exit status 0, and {len(missed)} values miss their rows' limits")
    return values, missed


def check_netlists(folders, source, where):
    wrong = comparison.wrong_sources(folders, MUX, source)
    if wrong:
        found = ", ".join(f"{Path(folder).relative_to(ROOT)} ({held})" for folder, held in wrong[:3])
        fail(f"{len(wrong)} of the {where} did not hold {MUX} as its {source} netlist, among them {found}")


def run_pass(spec_pass, corners, jobs, samples):
    """Both calls of one pass, their checks, and {(corner, label): (value, run folder)}."""
    out = f"{OUT}/{spec_pass.name}"
    mux_out = f"{out}/{MUX_FOLDER}"
    front = simulate(CONFIG, FRONT_BENCHES, corners, spec_pass.front_arguments, out, jobs)
    alone = simulate(MUX_CONFIG, [MUX_BENCH], corners, spec_pass.mux_arguments, mux_out, jobs)
    front_spec, mux_spec = ROOT / out / "spec", ROOT / mux_out / "spec"

    front_folders = comparison.run_folders(front_spec, FRONT_BENCHES)
    mux_folders = comparison.run_folders(mux_spec, [MUX_BENCH])
    check_netlists(front_folders, spec_pass.name, f"{spec_pass.name} pass's front-end runs")
    check_netlists(mux_folders, spec_pass.name, f"{spec_pass.name} pass's {MUX_BENCH} runs")
    if plots.common_source(front_folders) != "extracted":
        fail(f"the {spec_pass.name} pass's front-end runs did not hold every block of the amplifier extracted")

    limits = sweeps.read_limits(CONFIG, ROOT)
    values, missed = call_misses(front, CONFIG, limits, front_spec, spec_pass.name)
    _, mux_missed = call_misses(alone, MUX_CONFIG, sweeps.read_limits(MUX_CONFIG, ROOT), mux_spec, spec_pass.name)

    figures = {}
    for corner in corners:
        for label, bench, figure in PRINTED:
            output, folder = (alone.output, f"{MUX_FOLDER}/spec/{bench}/{corner}") if bench == MUX_BENCH else \
                (front.output, f"spec/{bench}/{corner}")
            value = sweeps.printed_values(output, bench, corner, [figure])[figure]
            figures[corner, label] = (value, folder)
        for label, bench, row in SAMPLED:
            sample, value = comparison.worst_sample(values, row, corner, samples[row], limits[row])
            figures[corner, label] = (value, f"spec/{bench}/{comparison.sample_folder(corner, sample)}")
    for value, folder in figures.values():
        if not (ROOT / out / folder / "post.log").is_file():
            fail(f"{out}/{folder} holds no finished run")
    seconds = {(bench, corner): comparison.run_seconds(ROOT / out / "spec" / bench / corner)
               for bench in FRONT_BENCHES for corner in corners}
    seconds |= {(MUX_BENCH, corner): comparison.run_seconds(mux_spec / MUX_BENCH / corner) for corner in corners}
    counts = (len(front_folders), len(mux_folders))
    return [front, alone], figures, missed + mux_missed, counts, seconds


def corner_list(text):
    corners = [corner.strip() for corner in text.split(",") if corner.strip()]
    unknown = [corner for corner in corners if corner not in CORNERS]
    if not corners or unknown:
        raise argparse.ArgumentTypeError(f"corners must be among {', '.join(CORNERS)}, not {text!r}")
    return corners


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", type=corner_list, default=CORNERS, help="commas between them")
    parser.add_argument("--record", default=RECORD)
    arguments = parser.parse_args()
    corners = arguments.corners

    layout = layout_of(MUX)
    if not layout:
        fail(f"{CONFIG} gives {MUX} no layout, so there is no extracted netlist to compare")
    inputs = snapshot()
    made_by = "make mux-record" if corners == CORNERS and arguments.record == RECORD else \
        " ".join(["python3", "runs/mux_extracted.py", *sys.argv[1:]])
    lines = header("Multiplexer, schematic and extracted", made_by, rows=False)
    jobs = str(len(os.sched_getaffinity(0)))

    try:
        samples = {row: comparison.row_samples(CONFIG, row, ROOT) for _, _, row in SAMPLED}
        calls, figures, missed, counts, seconds = {}, {}, [], {}, {}
        for spec_pass in PASSES:
            name = spec_pass.name
            calls[name], figures[name], pass_missed, counts[name], seconds[name] = \
                run_pass(spec_pass, corners, jobs, samples)
            missed += pass_missed
    except ValueError as error:
        fail(f"{error}, see the logs under {OUT}")
    check_unchanged(inputs)

    schematic, extracted = (spec_pass.name for spec_pass in PASSES)
    counted = sorted(set(samples.values()))
    sample_counts = " and ".join(str(count) for count in [samples[row] for _, _, row in SAMPLED]) \
        if len(counted) > 1 else str(counted[0])
    lines += [
        f"The front end was simulated twice at {', '.join(corners)}, with the amplifier's six blocks extracted both "
        f"times. In the schematic pass the multiplexer is its schematic, design/{MUX}.spice, selected by "
        f"`-D mux=` for {CONFIG} and by `--schematic` for {MUX_CONFIG}. In the extracted pass it is the netlist "
        f"that Magic extracts from {layout}. Each pass is one `signoff sim` call of the front-end benches and one "
        f"of the `{MUX_BENCH}` bench, on {jobs} cores.",
        "",
        f"The `cells.spice` of every run folder was read. The schematic pass held the schematic of {MUX} in all "
        f"{sum(counts[schematic])} of its runs, and the extracted pass held Magic's extraction in all "
        f"{sum(counts[extracted])} of its own. Every front-end run held the amplifier's six blocks extracted.",
        "",
    ]
    lines += table(["Pass", "Command", "Exit status", "Time (min)"],
                   [[name, f"`{' '.join(call.command)}`", str(call.code), f"{call.minutes:.1f}"]
                    for name, pass_calls in calls.items() for call in pass_calls])
    lines += [
        "A corner of each bench, without samples, took the time below, from the netlist that signoff writes "
        "into its run folder to the post log that ends the run. The time of a call also holds the mismatch "
        "samples and, in the extracted pass, the extraction of the multiplexer.",
        "",
    ]
    benches = [*FRONT_BENCHES, MUX_BENCH]
    lines += table(["Corner", "Pass", *(f"`{bench}` (s)" for bench in benches)],
                   [[corner, name, *(f"{seconds[name][bench, corner]:.0f}" for bench in benches)]
                    for corner in corners for name in seconds])

    lines += [
        "## Figures",
        "",
        f"The on-resistance, the leg difference, the capacitance on `sig` and the gate edge come from the "
        f"`{MUX_BENCH}` bench, which holds the multiplexer alone. The on-resistance is the worst leg over a DC "
        "sweep of the leg from 0.3 to 0.5 V, and the leg difference is the largest difference between the two legs "
        "of one position at one leg voltage. The extracted netlist holds the devices and their capacitance but "
        "no wire resistance, so these two move only with the devices as drawn. The gain error comes from the `positions` bench, which "
        "compares each channel's output with four times its sense voltage, the ideal gain, and it is given for "
        "the channel where it is largest. Track "
        "settling and sample error are those of `front_scan` and `front_fixed`. The calibration residual and the "
        f"isolation are the worst of the {sample_counts} mismatch samples that the rows calibration_residual and "
        "isolation_mismatch ask for, run at each corner of the record. Note that the extracted netlist holds the "
        "multiplexer's devices under other names and in another order and number than its schematic, so a sample "
        "of the extracted pass is another mismatch draw than the same sample of the schematic pass, for the "
        "amplifier's devices as well. The worst samples of the two passes therefore differ by the spread of the "
        "draws as well as by the drawing.",
        "",
        f"The last column names the run folder of each figure under {OUT}/schematic and {OUT}/extracted, "
        "which are kept until the next `make clean`. Where the two passes' worst samples differ, both are given, "
        "the schematic's first.",
        "",
    ]
    for corner in corners:
        rows = []
        for label in [label for label, *_ in PRINTED + SAMPLED]:
            before, before_folder = figures[schematic][corner, label]
            after, after_folder = figures[extracted][corner, label]
            folders = f"`{before_folder}`" if before_folder == after_folder else \
                f"`{before_folder}`, `{after_folder}`"
            rows.append([label, number(before), number(after), change(before, after), folders])
        lines += [f"### {corner}", ""]
        lines += table(["Figure", "Schematic", "Extracted", "Extracted less schematic", "Run"], rows)

    lines += misses(missed, "Pass and place", "None. Every row held in both passes.")
    (ROOT / arguments.record).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / arguments.record).write_text("\n".join(lines).rstrip() + "\n")
    print(f"{len(missed)} misses, recorded in {arguments.record}")


if __name__ == "__main__":
    main()
