#!/usr/bin/env python3
"""Datasheet figures beyond the specification's rows at every locked corner, recorded in runs/characterisation.md."""

import argparse
import os
import tomllib
from pathlib import Path

from record import CONFIG, ROOT, check_unchanged, drawn_blocks, fail, header, number, run, snapshot, table

from alcentro import characterise, comparison, sweeps

FIGURES = {
    "supply": ["idd_ma"],
    "slew": ["slew_rise_v_per_us", "slew_fall_v_per_us"],
    "swing": ["gain_small", "swing_high_v", "swing_low_v", "swing_v"],
    "noise": ["in_10k_nv", "in_1m_nv", "out_rms_uv", "lsb_ratio", "rin_noise_ratio"],
    "rejection": ["supply_cm_dc_db", "supply_cm_1m_db", "common_cm_dc_db", "common_cm_1m_db"],
}
SAMPLED = ["psrr_dc_db", "psrr_1m_db", "cmrr_dc_db", "cmrr_1m_db"]
CONTRIBUTORS_AT = "tt"
SAMPLES = 30
OUT = "build/characterise"
RECORD = "runs/characterisation.md"


def locked_corners(config):
    """(name, process, vdd, temp) of every [[corner]] of the configuration and its includes."""
    with open(ROOT / config, "rb") as handle:
        settings = tomllib.load(handle)
    includes = settings.get("include", [])
    corners = list(settings.get("corner", []))
    for include in [includes] if isinstance(includes, str) else includes:
        with open(ROOT / include, "rb") as handle:
            corners += tomllib.load(handle).get("corner", [])
    if not corners:
        fail(f"{config} and its includes name no corner")
    return [(corner["name"], corner["process"], corner["vdd"], corner["temp"]) for corner in corners]


def simulate(config, benches, arguments, name, source="extracted"):
    """Runs signoff sim and returns its folder and printed output; fails on any error, or unless every run
    holds each drawn block of the amplifier as its source netlist, 'extracted' or 'schematic'."""
    out = f"{OUT}/{name}"
    code, output = run(["signoff", "sim", config, *benches, *arguments, "--out", out], f"{OUT}/{name}.log")
    if code != 0:
        fail(f"signoff sim {' '.join(benches)} ended with exit status {code}, see {OUT}/{name}.log")
    folder = ROOT / out
    folders = comparison.run_folders(folder / "spec", benches)
    for cell in drawn_blocks(config):
        wrong = comparison.wrong_sources(folders, cell, source)
        if wrong:
            fail(f"{len(wrong)} runs of {' '.join(benches)} did not hold {cell} as its {source} netlist, "
                 f"among them {Path(wrong[0][0]).relative_to(ROOT)}")
    return folder, output


def sample_figures(folder, bench, corner, output):
    """{figure: [value of each sample]} from the samples' post logs, checked against signoff's printed range."""
    logs = sorted((folder / "spec" / bench).glob(f"{corner}_sample_*/post.log"))
    if len(logs) != SAMPLES:
        fail(f"{bench} at {corner} left {len(logs)} sample logs, {SAMPLES} expected")
    values = {name: [] for name in SAMPLED}
    for log in logs:
        for name, value in characterise.read_figures(log.read_text(), SAMPLED, log).items():
            values[name].append(value)

    for name, (least, greatest, _) in sweeps.mismatch_ranges(output, bench, corner, SAMPLED).items():
        found = (min(values[name]), max(values[name]))
        if any(abs(a - b) > 1e-3 * max(1.0, abs(b)) for a, b in zip(found, (least, greatest))):
            fail(f"{bench} {corner} {name}: the sample logs give {found}, signoff printed {least}..{greatest}")
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--record", default=RECORD)
    arguments = parser.parse_args()

    layouts = drawn_blocks(arguments.config)
    missing = [cell for cell, path in layouts.items() if not path]
    if missing:
        fail(f"{arguments.config} gives {', '.join(missing)} no layout, and these figures are taken extracted")
    inputs = snapshot()
    lines = header("Characterisation", "make characterise", rows=False)
    corners = locked_corners(arguments.config)
    names = [name for name, *_ in corners]
    jobs = str(len(os.sched_getaffinity(0)))
    where = ["--corner", ",".join(names), "-j", jobs]

    try:
        _, output = simulate(arguments.config, list(FIGURES), where, "corners")
        figures = {corner: {} for corner in names}
        for bench, wanted in FIGURES.items():
            for corner in names:
                figures[corner].update(sweeps.printed_values(output, bench, corner, wanted))

        _, schematic_output = simulate(arguments.config, ["noise"],
                                       ["--corner", CONTRIBUTORS_AT, "--schematic"], "noise_schematic", "schematic")
        contributors = sweeps.printed_values(schematic_output, "noise", CONTRIBUTORS_AT,
                                             [f"noise_{group}_uv" for group in characterise.GROUPS])
        schematic_total = sweeps.printed_values(schematic_output, "noise", CONTRIBUTORS_AT, ["out_rms_uv"])

        sampled_folder, sampled_output = simulate(arguments.config, ["rejection"],
                                                  [*where, "--samples", str(SAMPLES)], "rejection_samples")
        sampled = {corner: sample_figures(sampled_folder, "rejection", corner, sampled_output) for corner in names}
        areas = {cell: characterise.core_area(ROOT / path) for cell, path in layouts.items()}
        power = {corner: characterise.idle_power(figures[corner]["idd_ma"], vdd) for corner, _, vdd, _ in corners}
    except ValueError as error:
        fail(str(error))
    check_unchanged(inputs)

    corner_list = ",".join(names)
    lines += [
        "Every figure comes from transistors, with every block of the amplifier as its extracted layout, "
        "except the noise contributors, which come from the schematics. The surroundings are those that every "
        "bench shares: 100 Ohm source resistors, the 1 pF MIM loads, the 10 uA bench current and the 0.8 V "
        "target through 1 kOhm. The runs were:",
        "",
        f"- `signoff sim {arguments.config} {' '.join(FIGURES)} --corner {corner_list} -j {jobs}`",
        f"- `signoff sim {arguments.config} rejection --corner {corner_list} -j {jobs} --samples {SAMPLES}`",
        f"- `signoff sim {arguments.config} noise --corner {CONTRIBUTORS_AT} --schematic`",
        "",
        "Each run's netlist was checked to hold every block extracted, or every block as its schematic for the "
        "last run.",
        "",
        f"Their run folders and logs are kept under `{OUT}/` until the next `make clean`. None of these figures "
        "is a row of the specification, so none is held to a limit.",
        "",
    ]
    lines += table(["Corner", "Process", "Supply (V)", "Temperature (C)"],
                   [[name, process, f"{vdd:g}", f"{temp:g}"] for name, process, vdd, temp in corners])

    lines += ["## Idle power", "",
              "The `supply` bench averages the current from `vdd` over the last 200 ns of a 2 us idle transient, "
              "with both sources at 0.4 V. It includes the 10 uA bench current. The power is that current times "
              "the corner's supply.", ""]
    lines += table(["Corner", "Supply current (mA)", "Power (mW)"],
                   [[name, number(figures[name]["idd_ma"]), number(power[name])] for name in names])

    lines += ["## Slew rate", "",
              "The `slew` bench applies the settling row's step, -0.2 V to +0.2 V differential about the 0.4 V "
              "source common mode with 1 ns edges, rising at 100.5 ns and falling back at 700.5 ns, through the "
              "100 Ohm source resistors to the closed loop. The rate is the slope of the differential output "
              "between 20% and 80% of its 1.6 V step. The levels before and after each step are 20 ns means "
              "that end 1 ns before its own edge and before the next edge (or the end of the record). This is "
              "the slope that the step really shows, part slewing and part linear settling, so it is lower "
              "than the peak rate.", ""]
    lines += table(["Corner", "Rising (V/us)", "Falling (V/us)"],
                   [[name, number(figures[name]["slew_rise_v_per_us"]), number(figures[name]["slew_fall_v_per_us"])]
                    for name in names])

    lines += ["## Output swing", "",
              "The `swing` bench sweeps the differential source voltage at DC from -0.45 to +0.45 V in 2 mV "
              "steps, with the source common mode held at 0.4 V. The gain is incremental, the slope of the "
              "differential output against the differential source voltage. Its small-signal value is taken "
              "where the output crosses zero, and the compression levels are the differential outputs at "
              "which it has fallen 1% below that value on each side. The swing is the smaller of the two "
              "magnitudes, so the output can move by that much either way from zero.", ""]
    lines += table(["Corner", "Small-signal gain (V/V)", "Highest (V)", "Lowest (V)", "Swing (V)"],
                   [[name, number(figures[name]["gain_small"]), number(figures[name]["swing_high_v"]),
                     number(figures[name]["swing_low_v"]), number(figures[name]["swing_v"])] for name in names])

    lsb_mv = characterise.LSB_V * 1e3
    lines += ["## Noise", "",
              "The `noise` bench runs ngspice's `.noise` from 1 kHz to 1 GHz, 20 points a decade, on the "
              "differential output, with `vsrc_p` as the input, which carries the whole differential input. "
              "Input-referred densities are referred to the source voltage (`src_p - src_n`), ahead of the "
              "100 Ohm source resistors, whose noise is counted. The output noise is "
              "the rms of the differential output density over 1 kHz to 1 GHz, and the run fails unless it "
              "agrees with ngspice's own integral within 2%. Noise below 1 kHz is not counted.", "",
              "The specification gives no full scale for the ADC, so the 1.6 V differential output step of the "
              f"settling row is taken as full scale. One LSB of the 10-bit ADC is then {number(lsb_mv, 5)} mV, "
              "and the ratio to it is an estimate on that basis. The ADC samples the output, and ngspice has no "
              "periodic noise analysis, so the sampled noise is estimated by the continuous-time rms of "
              "`.noise`, into which sampling folds the whole band.", "",
              "Each run also checks that the kit's res_high_po resistors make noise in `.noise`. Every poly "
              "resistor of the feedback network, the Miller network and the CMFB must make noise at the output. "
              "R_in is found by its nets, as the resistors from `sig_p` to `in_p` and from `sig_n` to `in_n`, "
              "because extraction renames them, and its resistance is its drop over the source resistor's "
              "current at the operating point. Its output density at 1 kHz must be within 10% of 4kTR times "
              "the gain. The last column gives the measured over expected ratio.", ""]
    lines += table(["Corner", "Input at 10 kHz (nV/rtHz)", "Input at 1 MHz (nV/rtHz)",
                    "Output, 1 kHz to 1 GHz (uV rms)", "Ratio to 1 LSB", "R_in noise over 4kTR"],
                   [[name, number(figures[name]["in_10k_nv"]), number(figures[name]["in_1m_nv"]),
                     number(figures[name]["out_rms_uv"]), number(figures[name]["lsb_ratio"], 3),
                     number(figures[name]["rin_noise_ratio"])] for name in names])

    total = sum(value ** 2 for value in contributors.values())
    ranked = sorted(contributors.items(), key=lambda item: -item[1])
    lines += [f"### Contributors at {CONTRIBUTORS_AT}", "",
              "Extraction renames the devices of every block, so the breakdown by device is taken on the "
              "schematics, by the last run above. ngspice's integrated noise of each device, over the same "
              "band, is summed in power over the groups below, and a share is of that run's output noise "
              f"power. The schematics give {number(schematic_total['out_rms_uv'])} uV rms at {CONTRIBUTORS_AT}, "
              f"against {number(figures[CONTRIBUTORS_AT]['out_rms_uv'])} uV rms extracted.", ""]
    lines += table(["Group", "Output (uV rms)", "Share (%)"],
                   [[characterise.GROUPS[name.removeprefix("noise_").removesuffix("_uv")], number(value),
                     f"{100 * value ** 2 / total:.1f}"] for name, value in ranked])

    lines += ["## Supply and common-mode rejection", "",
              "The `rejection` bench runs three AC analyses from 1 Hz to 1 MHz: a differential input, 1 V on the "
              "`vdd` source, and 1 V of common mode on both sources. DC figures are those at 1 Hz. The "
              "differential gain A_d is the differential output over the differential source voltage. PSRR is "
              "A_d over the differential output per volt on `vdd`, and CMRR is A_d over the differential output "
              "per volt of input common mode. The bench current and the 0.8 V target are ideal sources, so "
              "supply ripple reaches the circuit through its own `vdd` pins only.", "",
              "A symmetric nominal circuit gives no differential output from `vdd` or from common mode, so PSRR "
              f"and CMRR are taken over {SAMPLES} fixed-seed mismatch samples at each corner. The worst is the "
              "lowest sample. Rejection into the output common mode is given on the nominal circuit, as the "
              "gain from `vdd` and from the input common mode to the output common mode, where the CMFB holds "
              "it.", ""]
    for kind, source, label in (("psrr", "supply_cm", "`vdd`"), ("cmrr", "common_cm", "Input common mode")):
        rows = []
        for name in names:
            dc = characterise.summary(sampled[name][f"{kind}_dc_db"])
            high = characterise.summary(sampled[name][f"{kind}_1m_db"])
            rows.append([name, number(dc[0]), number(dc[1]), number(high[0]), number(high[1]),
                         number(figures[name][f"{source}_dc_db"]), number(figures[name][f"{source}_1m_db"])])
        lines += table(["Corner", f"{kind.upper()} DC worst (dB)", "DC median (dB)", "1 MHz worst (dB)",
                        "1 MHz median (dB)", f"{label} to output CM, DC (dB)",
                        "Same at 1 MHz (dB)"], rows)

    lines += ["## Area", "",
              "Each area is the bounding box of the top cell of the block's GDS, which `make layout` draws under "
              "build/gds. The blocks are not yet assembled, so the sum leaves out the wiring between them.", ""]
    lines += table(["Cell", "Width (um)", "Height (um)", "Area (um2)"],
                   [[cell, number(width), number(height), number(area)] for cell, (width, height, area) in areas.items()]
                   + [["sum", "", "", number(sum(area for _, _, area in areas.values()))]])

    lines += ["## Not covered", "",
              "Slew, swing and noise are taken on the nominal circuit only, without mismatch, and only at the "
              "five corners above, not at the corner crossings. Slew is taken at the settling row's step alone. "
              "No transient noise was run, because ngspice's devices are silent in transient.", ""]

    (ROOT / arguments.record).write_text("\n".join(lines).rstrip() + "\n")
    print(f"characterisation recorded in {arguments.record}")


if __name__ == "__main__":
    main()
