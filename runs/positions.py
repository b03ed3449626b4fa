#!/usr/bin/env python3
"""Every position's gain error, zero's output, the swap pairs and both calibrations' residuals, recorded in
runs/positions.md."""

from record import check_unchanged, fail, header, run, snapshot, ROOT

from alcentro import sweeps

CONFIG = "signoff/alcentro.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
MISMATCH_CORNERS = ["ss_cold", "ss_hot"]
SAMPLES = 30
POSITIONS = range(8)
# common modes of channel 0 at zero differential, in millivolts
LEVELS = [300, 350, 400, 450, 500]
NOMINAL = ["position_error_mv", "swap_error_mv", "zero_output_mv",
           *(f"gain_error_{position}_pct" for position in POSITIONS)]
RESIDUALS = [f"{kind}_residual_{level}_mv" for level in LEVELS for kind in ("zero", "swap")]
SPREAD = ["output_offset_mv", "sense_offset_mv", "calibration_residual_mv", "swap_residual_mv", "swap_error_mv",
          *RESIDUALS]
OUT = "build/positions"
RECORD = "runs/positions.md"


def main():
    inputs = snapshot()
    lines = header("Positions of the front end", "make positions", rows=False)
    command = ["signoff", "sim", CONFIG, "positions", "--out", OUT]
    code, output = run(command, f"{OUT}.log")
    if code != 0:
        fail(f"{' '.join(command)} ended with exit status {code}, see {OUT}.log")
    try:
        nominal = {corner: sweeps.printed_values(output, "positions", corner, NOMINAL) for corner in CORNERS}
        spread = {corner: sweeps.mismatch_ranges(output, "positions", corner, SPREAD) for corner in MISMATCH_CORNERS}
    except sweeps.SweepError as problem:
        fail(f"{problem}, see {OUT}.log")
    check_unchanged(inputs)

    lines += [
        f"`{' '.join(command)}` closes each of the nine positions in turn in one DC sweep, with a different "
        "sense level at each channel, first straight and then crossed, then `zero`, and then channel 0 at zero "
        "differential and 0.30 to 0.50 V common mode, straight and crossed. The gain error is a position's "
        "output against four times its sense voltage; the position error is its distance from the corner's "
        "mean gain line, and the swap error is half the straight-minus-crossed pair's distance from the mean gain "
        f"line of the pairs. The rows' own corners run {SAMPLES} mismatch samples at {' and '.join(MISMATCH_CORNERS)}.",
        "",
        "| Corner | " + " | ".join(f"Gain error {position} (%)" for position in POSITIONS)
        + " | Position error (mV) | Swap error (mV) | Zero output (mV) |",
        "|---|" + "---|" * (len(POSITIONS) + 3),
    ]
    for corner in CORNERS:
        value = nominal[corner]
        gains = " | ".join(f"{value[f'gain_error_{position}_pct']:.3f}" for position in POSITIONS)
        lines.append(f"| {corner} | {gains} | {value['position_error_mv']:.3f} | {value['swap_error_mv']:.3f} | "
                     f"{value['zero_output_mv']:.2g} |")

    lines += [
        "",
        f"Over {SAMPLES} mismatch samples, with `zero` selected (least to greatest, and sigma):",
        "",
        "| Corner | Output offset (mV) | Sigma (mV) | At the sense point (mV) | Sigma (mV) | Largest calibration residual (mV) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in MISMATCH_CORNERS:
        offset = spread[corner]["output_offset_mv"]
        sense = spread[corner]["sense_offset_mv"]
        residual = spread[corner]["calibration_residual_mv"]
        lines.append(f"| {corner} | {offset[0]:.2f} to {offset[1]:.2f} | {offset[2]:.2f} | {sense[0]:.3f} to "
                     f"{sense[1]:.3f} | {sense[2]:.3f} | {residual[1]:.3f} |")
    lines += [
        "",
        "Residual of a sense point at zero differential, largest of the samples, against its common mode. The "
        "`zero` calibration subtracts the `zero` reading from the straight one; swap mode takes half the "
        "straight-minus-crossed pair. Both readings of each sample come from one mismatch draw.",
        "",
        "| Corner | Calibration | " + " | ".join(f"{level / 1000:.2f} V (mV)" for level in LEVELS) + " |",
        "|---|---|" + "---|" * len(LEVELS),
    ]
    for corner in MISMATCH_CORNERS:
        for kind, name in (("zero", "`zero`"), ("swap", "swap")):
            cells = " | ".join(f"{spread[corner][f'{kind}_residual_{level}_mv'][1]:.3f}" for level in LEVELS)
            lines.append(f"| {corner} | {name} | {cells} |")
    worst_swap = max(spread[corner]["swap_residual_mv"][1] for corner in MISMATCH_CORNERS)
    worst_swap_error = {corner: spread[corner]["swap_error_mv"][1] for corner in MISMATCH_CORNERS}
    worst_error = max(nominal[corner]["position_error_mv"] for corner in CORNERS)
    worst_residual = max(spread[corner]["calibration_residual_mv"][1] for corner in MISMATCH_CORNERS)
    lines += [
        "",
        f"The largest position error is {worst_error:.3f} mV (at most 0.8 mV), and the largest calibration "
        f"residual {worst_residual:.3f} mV (at most 0.78 mV on every sample). The largest swap error is "
        f"{max(nominal[corner]['swap_error_mv'] for corner in CORNERS):.3f} mV (at most 0.8 mV), and the largest "
        f"swap residual {worst_swap:.3f} mV (at most 0.39 mV on every sample). Over the samples the swap error "
        "reaches " + " and ".join(f"{value:.3f} mV at {corner}" for corner, value in worst_swap_error.items())
        + ", where the switches' mismatch moves each position's gain; its row is taken without mismatch.",
    ]
    (ROOT / RECORD).write_text("\n".join(lines) + "\n")
    print(f"wrote {RECORD}")


if __name__ == "__main__":
    main()
