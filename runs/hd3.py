#!/usr/bin/env python3
"""The model's HD3 against a transistor transient of the same record at tt, recorded in runs/hd3.md."""

from record import ROOT, check_unchanged, drawn_blocks, fail, header, run, snapshot

from alcentro import comparison, sweeps

CONFIG = "signoff/alcentro.toml"
OUT = "build/hd3"
RECORD = "runs/hd3.md"
LIMIT_DB = 6.0
FIGURES = ["gain_model", "gain_transistors", "bw_model_mhz", "bw_transistors_mhz", "swing_vpp",
           "swing_transistors_vpp", "hd3_dbc", "hd3_transistors_dbc", "hd3_difference_db"]


def main():
    inputs = snapshot()
    lines = header("HD3 of the model and the transistors", "make hd3", rows=False)
    command = ["signoff", "sim", CONFIG, "hd3", "--corner", "tt", "--out", OUT]
    code, output = run(command, f"{OUT}.log")
    if code != 0:
        fail(f"{' '.join(command)} ended with exit status {code}, see {OUT}.log")
    try:
        figure = sweeps.printed_values(output, "hd3", "tt", FIGURES)
        folders = comparison.run_folders(ROOT / OUT / "spec", ["hd3"])
        wrong = [cell for cell, path in drawn_blocks(CONFIG).items()
                 if comparison.wrong_sources(folders, cell, "extracted" if path else "schematic")]
    except ValueError as problem:
        fail(f"{problem}, see {OUT}.log")
    if wrong:
        fail(f"the hd3 run does not hold {', '.join(wrong)} as {CONFIG} gives them, see {OUT}")
    check_unchanged(inputs)

    difference = figure["hd3_difference_db"]
    lines += [
        f"The bench `hd3` (`{' '.join(command)}`) extracts the model's parameters from the block runs at tt, "
        "then drives the model and the transistors, in the same closed loop with the kit's feedback network and "
        "1 pF loads, with a 1 MHz sine sized for 1 Vpp differential output. Both records are 16 periods after 4 "
        "periods of settling, the record of the `model` bench, sampled coherently and read with numpy's FFT.",
        "",
        "| Figure | Model | Transistors |",
        "|---|---|---|",
        f"| Closed-loop gain | {figure['gain_model']:.4f} | {figure['gain_transistors']:.4f} |",
        f"| -3 dB bandwidth (MHz) | {figure['bw_model_mhz']:.4g} | {figure['bw_transistors_mhz']:.4g} |",
        f"| Output swing (Vpp differential) | {figure['swing_vpp']:.4g} | {figure['swing_transistors_vpp']:.4g} |",
        f"| HD3, 16-period record (dBc) | {figure['hd3_dbc']:.2f} | {figure['hd3_transistors_dbc']:.2f} |",
        "",
        f"The model's HD3 lies {abs(difference):.2f} dB {'above' if difference > 0 else 'below'} the "
        f"transistors' over the same record.",
    ]
    if abs(difference) > LIMIT_DB:
        lines.append(f"That is more than {LIMIT_DB:g} dB, so the model's fit of the distortion is not trusted "
                     "until it is repaired.")
    else:
        lines.append(f"That is within the {LIMIT_DB:g} dB that the model's distortion is held to.")
    (ROOT / RECORD).write_text("\n".join(lines) + "\n")
    print(f"wrote {RECORD}")


if __name__ == "__main__":
    main()
