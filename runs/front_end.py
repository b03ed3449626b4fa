#!/usr/bin/env python3
"""The front end's sampling, gain error, isolation and sampled noise at the five corners, recorded in runs/front_end.md."""

import argparse
import os
import re

from record import CONFIG, ROOT, check_unchanged, fail, header, number, snapshot, table, timed_run

from alcentro import comparison, frontend, plots, sweeps

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SAMPLING_BENCHES = ["front_scan", "front_fixed", "front_swap"]
SAMPLING_NAMES = {"front_scan": "Scan", "front_fixed": "Fixed", "front_swap": "Swap"}
SAMPLING_FIGURES = ["sample_error_mv", "track_settle_ns", "strobe_width_ns"]
ISOLATION_FIGURES = ["isolation_mv", "on_resistance_ohm"]
BENCHES = [*SAMPLING_BENCHES, "isolation"]
# differential volts at the sense point of each scanned position
SOURCES = {0: -0.2, 1: 0.2}
MID_SCALE = 2
AVERAGED = 4
OUT = "build/front_end"
RECORD = "runs/front_end.md"
NOISE_RECORD = "runs/characterisation.md"
NOISE_COLUMN = "Output, 1 kHz to 1 GHz (uV rms)"
CONTRIBUTORS = "### Contributors at tt"
SOURCE_GROUP = "bench source resistors"
SOURCE_OHMS = 100
# the crossing's own row holds each of its switches to this at every corner
SWAP_OHMS = 15
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$", re.MULTILINE)


def row_verdicts(output):
    """(row, verdict, text) of every row line that signoff sim printed; none at all fails."""
    found = ROW_LINE.findall(output)
    if not found:
        fail(f"signoff sim printed no row verdict, see {OUT}.log")
    return found


def amplifier_noise():
    """Origin of the characterisation record, {corner: output noise in V rms}, and the source resistors' share."""
    path = ROOT / NOISE_RECORD
    try:
        text = path.read_text()
    except OSError as error:
        fail(f"{NOISE_RECORD} cannot be read ({error})")
    origin = frontend.record_origin(text, NOISE_RECORD)
    rows = frontend.markdown_table(text, "## Noise", NOISE_RECORD)
    noise = {corner: frontend.table_value(rows, "Corner", corner, NOISE_COLUMN, NOISE_RECORD) * 1e-6
             for corner in CORNERS}
    contributors = frontend.markdown_table(text, CONTRIBUTORS, NOISE_RECORD)
    source = frontend.table_value(contributors, "Group", SOURCE_GROUP, "Output (uV rms)", NOISE_RECORD) * 1e-6
    return origin, noise, source


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default=RECORD)
    arguments = parser.parse_args()

    inputs = snapshot()
    lines = header("Front end", "make front-end")
    jobs = str(len(os.sched_getaffinity(0)))
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(CORNERS), "-j", jobs, "--out", OUT]
    code, output, minutes = timed_run(command, f"{OUT}.log")

    try:
        sampling = {(bench, corner): sweeps.printed_values(output, bench, corner, SAMPLING_FIGURES)
                    for bench in SAMPLING_BENCHES for corner in CORNERS}
        isolation = {corner: sweeps.printed_values(output, "isolation", corner, ISOLATION_FIGURES)
                     for corner in CORNERS}
        folders = [ROOT / OUT / "spec" / bench / corner for bench in BENCHES for corner in CORNERS]
        if plots.common_source(folders) != "extracted":
            fail(f"the runs under {OUT} did not simulate every block of the amplifier as extracted")
        settled = {corner: frontend.settled_outputs(
            frontend.read_strobes(ROOT / OUT / "spec" / "front_scan" / corner / "post.log"), [*SOURCES, MID_SCALE])
            for corner in CORNERS}
        origin, noise, source_noise = amplifier_noise()
        seconds = {(bench, corner): comparison.run_seconds(ROOT / OUT / "spec" / bench / corner)
                   for bench in BENCHES for corner in CORNERS}
    except ValueError as error:
        fail(f"{error}, see {OUT}.log")
    verdicts = row_verdicts(output)
    unmet = [(row, verdict, text) for row, verdict, text in verdicts if not verdict.startswith("met")]
    if code and not unmet:
        fail(f"{' '.join(command)} ended with exit status {code} with every row met, see {OUT}.log")
    check_unchanged(inputs)

    lines += [
        f"`{' '.join(command)}` ran the four front-end benches at the five corners in {minutes:.1f} minutes on "
        f"{jobs} cores. Their run folders are kept under `{OUT}/` until the next `make clean`. Most of that "
        "time is the isolation bench's 30 mismatch samples at each corner. A corner of each bench, without "
        "samples, took the time below, from the netlist that signoff writes into its run folder to the post "
        "log that ends the run.",
        "",
    ]
    lines += table(["Corner", *(f"`{bench}` (s)" for bench in BENCHES)],
                   [[corner, *(f"{seconds[(bench, corner)]:.0f}" for bench in BENCHES)] for corner in CORNERS])
    lines += [
        "## Sampling",
        "",
        "`front_scan` scans -full scale, +full scale and mid-scale (positions 0, 1 and 2) and wraps to "
        "position 0 for a fourth strobe, and the ADC returns from each conversion holding its last sample. "
        "`front_fixed` takes strobes of position 1 at +full scale while the ADC clears both capacitors to `vss` "
        "as it converts, and a reset arrives in the second strobe cycle and is held for three cycles. The sample "
        "error is the largest difference between the differential sample held on the ADC's capacitors, read "
        "15 ns after the strobe, and that position's settled output, or for the strobe that the reset cuts the "
        "output settled before it. `front_swap` takes strobes of position 1 at +full scale in swap mode, so "
        "that they come straight and crossed in turn and the output steps by the full 1.6 V under each "
        "conversion, and the ADC returns holding the sample of the other sign. Track settling is the time to "
        "0.1% of full scale from the later of the last enable edge (the position's or the crossing's) and the "
        "return of the capacitors, and the strobe width is the narrowest strobe.",
        "",
    ]
    headings = {"sample_error_mv": "sample error (mV)", "track_settle_ns": "track settling (ns)",
                "strobe_width_ns": "strobe (ns)"}
    lines += table(["Corner", *(f"{SAMPLING_NAMES[bench]} {headings[figure]}" for figure in SAMPLING_FIGURES
                                for bench in SAMPLING_BENCHES)],
                   [[corner, *(number(sampling[(bench, corner)][figure]) for figure in SAMPLING_FIGURES
                               for bench in SAMPLING_BENCHES)] for corner in CORNERS])

    lines += [
        "## Gain error and offset",
        "",
        "The settled outputs are those that `front_scan` prints for each strobe. Positions 0 and 1 are -0.2 V "
        "and +0.2 V differential at the sense point, ahead of the 100 Ohm source resistors and the switches, so "
        "the gain error is the settled output over four times that voltage, less one. Position 2 is at "
        "mid-scale and gives the output offset, which is zero to the 1 uV that the bench prints, because the "
        "circuit is nominal and symmetric. Mismatch is not included.",
        "",
    ]
    lines += table(["Corner", "-Full scale (mV)", "-Full-scale gain error (%)", "+Full scale (mV)",
                    "+Full-scale gain error (%)", "Mid-scale (mV)"],
                   [[corner, *(value for position, source in SOURCES.items() for value in (
                       f"{settled[corner][position] * 1e3:.3f}",
                       f"{frontend.gain_error_percent(settled[corner][position], source):.3f}")),
                     f"{settled[corner][MID_SCALE] * 1e3 + 0.0:.3f}"] for corner in CORNERS])

    lines += [
        "## Isolation and on-resistance",
        "",
        "The `isolation` bench holds channel 0 at +full scale and at -full scale and moves every other channel "
        "from the middle of its range to the rails, both ways round. The isolation is the largest change of the "
        "differential output. The on-resistance is the largest of either leg over a DC sweep of the leg from "
        "0.3 to 0.5 V.",
        "",
    ]
    lines += table(["Corner", "Isolation (mV)", "On-resistance (Ohm)"],
                   [[corner, number(isolation[corner]["isolation_mv"], 3),
                     number(isolation[corner]["on_resistance_ohm"])] for corner in CORNERS])

    command_name, commit, date = origin
    quantisation = frontend.quantisation_noise()
    lines += [
        "## Sampled noise",
        "",
        f"No noise analysis of the front end was run. The amplifier's output noise is taken from the "
        f"Characterisation record, section Noise (`{command_name}` at commit {commit}, {date}), where `.noise` "
        "gives the rms of the differential output over 1 kHz to 1 GHz, behind 100 Ohm source resistors and "
        "without the multiplexer or the crossing. ngspice has no periodic noise analysis, so that "
        "continuous-time rms stands for the noise of one sample.",
        "",
        f"The 10-bit ADC over the 1.6 V differential full scale has an LSB of {frontend.FULL_SCALE_V / 1024 * 1e3:.4g} "
        f"mV and a quantisation noise of {quantisation * 1e6:.4g} uV rms. The total is their root-sum-square, "
        "and the effective number of bits is that of an ideal ADC over the same full scale whose quantisation "
        "noise alone is the total. The mean of four samples in fixed mode divides the amplifier's noise by 2 "
        "and leaves the quantisation noise as it is. This takes the four samples' noise as uncorrelated. They "
        "are 480 ns apart, which is long against the loop's settling, but the flicker noise at the lowest "
        "frequencies is common to them, so the effective bits given for four samples are an upper bound.",
        "",
    ]
    rows = []
    for corner in CORNERS:
        one = frontend.sampled_noise(noise[corner])
        four = frontend.sampled_noise(noise[corner], AVERAGED)
        rows.append([corner, number(noise[corner] * 1e6), number(one[1] * 1e6), f"{one[2]:.2f}",
                     number(four[0] * 1e6), number(four[1] * 1e6), f"{four[2]:.2f}"])
    lines += table(["Corner", "Amplifier (uV rms)", "Total, one sample (uV rms)", "Effective bits, one sample",
                    "Amplifier, mean of four (uV rms)", "Total, mean of four (uV rms)",
                    "Effective bits, mean of four"], rows)

    lines += [
        "### Switch noise, an estimate",
        "",
        "Each closed switch is a channel in triode with no drain-source voltage, whose thermal noise is close "
        "to that of a resistor of its on-resistance. A leg passes one switch of the multiplexer and one of the "
        f"crossing, taken at its row's limit of {SWAP_OHMS} Ohm, in series with the 100 Ohm source resistor of "
        f"its leg, whose output noise at tt the same record gives ({source_noise * 1e6:.4g} uV rms for both "
        "legs). The switches' share is that figure scaled by the square root of their resistance over 100 Ohm, at "
        "every corner, which leaves out the corners' own temperatures and bandwidths. This is a hand estimate, "
        "not a simulation.",
        "",
    ]
    rows = []
    for corner in CORNERS:
        ohms = isolation[corner]["on_resistance_ohm"]
        switch = frontend.series_resistor_noise(source_noise, SOURCE_OHMS, ohms + SWAP_OHMS)
        total = frontend.sampled_noise(noise[corner])[1]
        with_switch = frontend.sampled_noise((noise[corner] ** 2 + switch ** 2) ** 0.5)
        rows.append([corner, number(ohms), number(switch * 1e6, 3),
                     f"{100 * (with_switch[1] / total - 1):.2f}", f"{with_switch[2]:.2f}"])
    lines += table(["Corner", "Multiplexer on-resistance (Ohm)", "Switch noise (uV rms)", "Change of the total (%)",
                    "Effective bits, one sample"], rows)

    lines += ["## Rows", "", "signoff's verdicts on the rows that these benches feed, as it printed them:", ""]
    lines += table(["Row", "Verdict", "Figure"], [[row, verdict, text] for row, verdict, text in verdicts])
    if unmet:
        lines.append(f"{len(unmet)} of these rows were not found met, so `signoff sim` ended with exit status "
                     f"{code}.")
    else:
        lines.append("Every row was found met.")

    (ROOT / arguments.record).write_text("\n".join(lines).rstrip() + "\n")
    print(f"front end recorded in {arguments.record}")


if __name__ == "__main__":
    main()
