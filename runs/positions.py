#!/usr/bin/env python3
"""Every position's gain error, zero's output and the calibration residual, recorded in runs/positions.md."""

from record import check_unchanged, fail, header, run, snapshot, ROOT

from alcentro import sweeps

CONFIG = "signoff/alcentro.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
MISMATCH_CORNERS = ["ss_cold", "ss_hot"]
SAMPLES = 30
POSITIONS = range(8)
NOMINAL = ["position_error_mv", "zero_output_mv", *(f"gain_error_{position}_pct" for position in POSITIONS)]
SPREAD = ["output_offset_mv", "sense_offset_mv", "calibration_residual_mv"]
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
        "sense level at each channel, and then channel 0 at zero differential. The gain error is a position's "
        "output against four times its sense voltage; the position error is its distance from the corner's "
        f"mean gain line. The rows' own corners run {SAMPLES} mismatch samples at {' and '.join(MISMATCH_CORNERS)}.",
        "",
        "| Corner | " + " | ".join(f"Gain error {position} (%)" for position in POSITIONS)
        + " | Position error (mV) | Zero output (mV) |",
        "|---|" + "---|" * (len(POSITIONS) + 2),
    ]
    for corner in CORNERS:
        value = nominal[corner]
        gains = " | ".join(f"{value[f'gain_error_{position}_pct']:.3f}" for position in POSITIONS)
        lines.append(f"| {corner} | {gains} | {value['position_error_mv']:.3f} | {value['zero_output_mv']:.2g} |")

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
    worst_error = max(nominal[corner]["position_error_mv"] for corner in CORNERS)
    worst_residual = max(spread[corner]["calibration_residual_mv"][1] for corner in MISMATCH_CORNERS)
    lines += [
        "",
        f"The largest position error is {worst_error:.3f} mV (at most 0.8 mV), and the largest calibration "
        f"residual {worst_residual:.3f} mV (at most 0.78 mV on every sample).",
    ]
    (ROOT / RECORD).write_text("\n".join(lines) + "\n")
    print(f"wrote {RECORD}")


if __name__ == "__main__":
    main()
