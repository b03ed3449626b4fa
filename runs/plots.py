#!/usr/bin/env python3
"""The datasheet's curves in doc/plots, drawn from signoff runs kept under build/plots."""

import argparse

from record import CONFIG, ROOT, fail, git, run

from alcentro import loopgain, plots

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
OFFSET_CORNER = "ss_cold"
OFFSET_SAMPLES = 300
OUT = "build/plots"
PICTURES = "doc/plots"

# --samples 0 leaves out the mismatch runs of rows that a figure does not show. The model's short
# run comes first, so that a missing spectrum stops the target before the long runs.
SIMULATIONS = {
    "hd3": ("model", ["--corner", "tt"]),
    "settling": ("settling", ["--corner", ",".join(CORNERS), "--samples", "0"]),
    "closed_loop": ("closed_loop", ["--corner", "tt", "--samples", "0"]),
    "loop_gain": ("loop_gain", ["--corner", "tt", "--samples", "0"]),
    "offset": ("offset", ["--corner", OFFSET_CORNER, "--samples", str(OFFSET_SAMPLES)]),
    "timing": (("front_scan", "front_fixed", "front_swap"), ["--corner", "tt"]),
}
FIGURES = list(SIMULATIONS)
PICTURE_NAMES = {"timing": "front_timing"}
# strobes that the reset of each deck cuts
FRONT_CUTS = {"front_scan": 0, "front_fixed": 1, "front_swap": 0}


def commit():
    """Short commit, marked when the tree (the pictures aside) has uncommitted changes."""
    head = git("rev-parse", "--short", "HEAD").strip()
    changed = git("status", "--porcelain", "--", ".", f":!{PICTURES}").strip()
    return f"{head} with uncommitted changes" if changed else head


def simulate(name, stamp):
    """Runs one figure's benches into build/plots/NAME and returns the bench folder, or a list of them for a
    figure of several benches, and the footer."""
    benches, options = SIMULATIONS[name]
    several = not isinstance(benches, str)
    benches = list(benches) if several else [benches]
    out = f"{OUT}/{name}"
    command = ["signoff", "sim", CONFIG, *benches, *options, "--out", out]
    code, _ = run(command, f"{OUT}/{name}.log")
    if code != 0:
        fail(f"{' '.join(command)} ended with exit status {code}, see {OUT}/{name}.log")
    folders = [ROOT / out / "spec" / bench for bench in benches]
    return folders if several else folders[0], f"make plots: {' '.join(command)}, commit {stamp}"


def run_folders(bench_folder, corners):
    folders = {corner: bench_folder / corner for corner in corners}
    missing = [str(folder) for folder in folders.values() if not folder.is_dir()]
    if missing:
        fail(f"no run folder {', '.join(missing)}")
    return folders


def spectrum(stamp, out, model=None):
    if model:
        folder, footer = ROOT / model, f"make plots: {model}/spectrum.csv, commit {stamp}"
    else:
        bench_folder, footer = simulate("hd3", stamp)
        folder = run_folders(bench_folder, ["tt"])["tt"]
    path = folder / "spectrum.csv"
    if not path.is_file():
        raise plots.PlotError(f"{path} is missing, so the model's spectrum cannot be drawn")
    freq, level = plots.read_spectrum(path)
    return lambda: plots.spectrum_figure(freq, level, footer, out / "hd3.png")


def step(stamp, out):
    bench_folder, footer = simulate("settling", stamp)
    folders = run_folders(bench_folder, CORNERS)
    steps = {corner: plots.read_step(folder / "settle.dat") for corner, folder in folders.items()}
    source = plots.common_source(folders.values())
    return lambda: plots.settling_figure(steps, source, footer, out / "settling.png")


def closed_loop(stamp, out):
    bench_folder, footer = simulate("closed_loop", stamp)
    folder = run_folders(bench_folder, ["tt"])["tt"]
    freq, gain = plots.read_response(folder / "closed_loop.dat")
    bandwidth = plots.printed_figure(folder / "run.log", "bw_mhz") * 1e6
    source = plots.common_source([folder])
    return lambda: plots.closed_loop_figure(freq, gain, bandwidth, "tt", source, footer, out / "closed_loop.png")


def loop_gain(stamp, out):
    bench_folder, footer = simulate("loop_gain", stamp)
    folder = run_folders(bench_folder, ["tt"])["tt"]
    loops = {"differential": loopgain.read_probe(folder / "loop_dm.dat"),
             "common mode": loopgain.read_probe(folder / "loop_cm.dat")}
    source = plots.common_source([folder])
    return lambda: plots.loop_gain_figure(loops, "tt", source, footer, out / "loop_gain.png")


def offset(stamp, out):
    bench_folder, footer = simulate("offset", stamp)
    offsets = plots.read_offsets(bench_folder, OFFSET_CORNER, OFFSET_SAMPLES)
    source = plots.common_source(bench_folder / f"{OFFSET_CORNER}_sample_{number}"
                                 for number in range(1, OFFSET_SAMPLES + 1))
    return lambda: plots.offset_figure(offsets, OFFSET_CORNER, source, footer, out / "offset.png")


def timing(stamp, out):
    bench_folders, footer = simulate("timing", stamp)
    folders = [run_folders(folder, ["tt"])["tt"] for folder in bench_folders]
    benches = SIMULATIONS["timing"][0]
    scan, fixed, swap = (plots.read_front(folder / "front.dat", FRONT_CUTS[bench])
                         for folder, bench in zip(folders, benches))
    source = plots.common_source(folders)
    return lambda: plots.timing_figure(scan, fixed, swap, "tt", source, footer,
                                       out / f"{PICTURE_NAMES['timing']}.png")


def main():
    parser = argparse.ArgumentParser()
    # argparse rejects an empty list against choices, so the names are checked here
    parser.add_argument("figures", nargs="*", help=f"some of {', '.join(FIGURES)} (default: every one)")
    parser.add_argument("--model", help="a model bench's run folder that holds spectrum.csv, in place of a new run")
    parser.add_argument("--out", default=PICTURES)
    arguments = parser.parse_args()
    figures = arguments.figures or FIGURES
    unknown = sorted(set(figures) - set(FIGURES))
    if unknown:
        parser.error(f"no figure {', '.join(unknown)}")
    stamp = commit()
    out = ROOT / arguments.out
    readers = {"settling": step, "closed_loop": closed_loop, "loop_gain": loop_gain, "offset": offset,
               "timing": timing, "hd3": lambda stamp, out: spectrum(stamp, out, arguments.model)}

    # every input is read before anything is drawn
    try:
        drawings = [readers[name](stamp, out) for name in SIMULATIONS if name in figures]
        for draw in drawings:
            draw()
    except ValueError as error:
        fail(str(error))

    for name in figures:
        path = out / f"{PICTURE_NAMES.get(name, name)}.png"
        print(f"{path}: {path.stat().st_size / 1024:.0f} kB")


if __name__ == "__main__":
    main()
