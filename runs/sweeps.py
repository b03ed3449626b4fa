#!/usr/bin/env python3
"""Mismatch runs of 300 samples and the settling sweep over supply and temperature, recorded in runs/sweeps.md."""

import argparse
import shutil

from record import CONFIG, ROOT, check_unchanged, fail, header, misses, run, snapshot

from alcentro import sweeps

SAMPLES = 300
CI_SAMPLES = 30
MISMATCH_CORNERS = ["ss_cold", "ss_hot"]
SUPPLIES = [1.62, 1.8, 1.98]
TEMPERATURES = [-20, 27, 105]
OUT = "build/sweeps"
RECORD = "runs/sweeps.md"


def simulate(config, bench, arguments, name):
    """Runs signoff sim on one bench and returns its values and printed output, kept under build/sweeps/NAME."""
    folder = ROOT / "build/signoff" / f"{ROOT.joinpath(config).stem}.sim.{bench}" / "spec"
    (folder / "values.csv").unlink(missing_ok=True)
    code, output = run(["signoff", "sim", config, bench, *arguments], f"{OUT}/{name}.log")
    if code != 0:
        fail(f"signoff sim {bench} {' '.join(arguments)} ended with exit status {code}, see {OUT}/{name}.log")

    kept = ROOT / OUT / name
    kept.mkdir(parents=True, exist_ok=True)
    for file in ("values.csv", "table.md"):
        if not (folder / file).is_file():
            fail(f"signoff sim {bench} {' '.join(arguments)} left no {file}")
        shutil.copy(folder / file, kept / file)
    return sweeps.read_values(kept / "values.csv"), output


def sigma_row(values, row, corner, samples):
    """signoff's sigma of a row, after checking that it was taken over the samples asked for."""
    picked = sweeps.of_row(values, row)
    expected = f"{corner}, sigma of {samples} samples"
    if len(picked) != 1 or picked[0].where != expected:
        fail(f"row {row} gave {[value.where for value in picked]}, expected one value at '{expected}'")
    return picked[0].value


def number(value):
    return f"{value:.4g}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--record", default=RECORD)
    arguments = parser.parse_args()

    inputs = snapshot()
    lines = header("Long sweeps", "make sweeps")
    limits = sweeps.read_limits(arguments.config, ROOT)
    shutil.rmtree(ROOT / OUT, ignore_errors=True)
    mismatch, missed = [], []

    # offset sigma at the row's own samples and at 300
    offsets = []
    for samples, extra in ((CI_SAMPLES, []), (SAMPLES, ["--samples", str(SAMPLES)])):
        values, output = simulate(arguments.config, "offset", ["--corner", "ss_cold", *extra],
                                  f"offset_ss_cold_{samples}")
        sigma = sigma_row(values, "offset_sigma", "ss_cold", samples)
        missed += sweeps.misses(values, limits)
        least, greatest, _ = sweeps.mismatch_ranges(output, "offset", "ss_cold", ["offset_mv"])["offset_mv"]
        offsets.append((samples, sigma, least, greatest))

    # gain and common mode, every sample
    for bench, row, extra_row in (("open_loop", "gain_mismatch", None), ("closed_loop", "cm_mismatch", "bw_mhz")):
        for corner in MISMATCH_CORNERS:
            values, output = simulate(arguments.config, bench, ["--corner", corner, "--samples", str(SAMPLES)],
                                      f"{bench}_{corner}_{SAMPLES}")
            sweeps.check_points(values, row, SAMPLES)
            summary = sweeps.summarise(values, row, limits[row])
            mismatch.append((summary, corner, limits[row]))
            missed += sweeps.misses([value for value in values if value.row == row], limits)
            if extra_row:
                ranges = sweeps.mismatch_ranges(output, bench, corner, [extra_row])[extra_row]
                mismatch.append((ranges, corner, limits["closed_loop_bandwidth"]))

    # settling over supply and temperature at tt
    at = ["--at", "vdd=" + ",".join(map(str, SUPPLIES)), "--at", "temp=" + ",".join(map(str, TEMPERATURES))]
    values, _ = simulate(arguments.config, "settling", ["--corner", "tt", *at], "settling_tt")
    sweeps.check_points(values, "settling", len(SUPPLIES) * len(TEMPERATURES))
    settling = {value.where: value.value for value in sweeps.of_row(values, "settling")}
    missed += sweeps.misses([value for value in values if value.row == "settling"], limits)
    settling_summary = sweeps.summarise(values, "settling", limits["settling"])

    check_unchanged(inputs)
    lines += [f"Each figure comes from `signoff sim {arguments.config}` on one bench, with the options given "
              "in its table. Mismatch samples are signoff's fixed-seed draws, so a rerun of the same netlist "
              f"draws the same samples. The runs' own tables and values are kept under `{OUT}/` until the next "
              "`make clean`.", ""]

    lines += ["## Offset", "",
              "The sigma is signoff's figure of the row `offset_sigma` (at most 2.5 mV, stretch 1.5 mV). "
              "The range is the one that signoff prints for the samples.", "",
              "| Corner | Samples | Options | Sigma (mV) | Least (mV) | Greatest (mV) |", "|---|---|---|---|---|---|"]
    for samples, sigma, least, greatest in offsets:
        options = "the row's samples" if samples == CI_SAMPLES else f"`--samples {samples}`"
        lines.append(f"| ss_cold | {samples} | {options} | {number(sigma)} | {number(least)} | {number(greatest)} |")
    lines.append("")

    lines += ["## Gain, common mode and bandwidth over mismatch", "",
              f"Options `--corner CORNER --samples {SAMPLES}`. Gain and common-mode error are read from every "
              "sample's value, and sigma is the sample standard deviation. The bandwidth row holds at typical "
              "samples, so only the range that signoff prints is known for it, and a sample below the limit "
              "cannot be named.", "",
              "| Figure | Corner | Samples | Mean | Sigma | Least | Greatest | Worst | Limit |",
              "|---|---|---|---|---|---|---|---|---|"]
    for entry, corner, limit in mismatch:
        if isinstance(entry, sweeps.Summary):
            lines.append(f"| `{entry.row}` ({entry.unit}) | {corner} | {entry.count} | {number(entry.mean)} "
                         f"| {number(entry.sigma)} | {number(entry.least)} | {number(entry.greatest)} "
                         f"| {number(entry.worst)} ({entry.worst_where}) | {limit.text()} |")
        else:
            least, greatest, sigma = entry
            below = " (below the limit)" if limit.missed_by(least) else ""
            lines.append(f"| `closed_loop.bw_mhz` (MHz) | {corner} | {SAMPLES} | | {number(sigma)} "
                         f"| {number(least)} | {number(greatest)} | {number(least)}{below} | {limit.text()} |")
            if below:
                missed.append(("closed_loop_bandwidth", f"{corner}, least of {SAMPLES} samples", least, limit))
    lines.append("")

    lines += ["## Settling over supply and temperature", "",
              f"Options `--corner tt {' '.join(at)}`, against the row `settling` "
              f"({limits['settling'].text()}). Times are in ns.", "",
              "| Temperature (C) | " + " | ".join(f"{supply} V" for supply in SUPPLIES) + " |",
              "|---|" + "---|" * len(SUPPLIES)]
    for temperature in TEMPERATURES:
        cells = []
        for supply in SUPPLIES:
            where = f"tt temp={float(temperature)} vdd={supply}"
            if where not in settling:
                fail(f"settling has no value at '{where}'")
            cells.append(number(settling[where]))
        lines.append(f"| {temperature} | " + " | ".join(cells) + " |")
    lines += ["", f"The slowest point is {settling_summary.worst_where} at {number(settling_summary.worst)} ns.", ""]

    lines += misses(missed, "Where", "None. Every sample and every sweep point holds its row's limit.")
    (ROOT / arguments.record).write_text("\n".join(lines) + "\n")
    print(f"{len(missed)} misses in the sweeps, recorded in {arguments.record}")


if __name__ == "__main__":
    main()
