"""Readers of the signoff run folders behind the datasheet's curves, and the curves themselves."""

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np
from matplotlib.figure import Figure
from matplotlib.patches import Patch

from alcentro import loopgain, sampling, settling, waveform

EDGE_S = 100.5e-9
MIN_STEP_V = 1.0
SPECTRUM_COLUMNS = ["frequency_hz", "level_dbc"]
FUNDAMENTAL_TOLERANCE_DB = 0.01
EXTRACTED = re.compile(r"^\* (alcentro_\w+), extracted by ", re.MULTILINE)
AMPLIFIER = ("alcentro_stage1", "alcentro_stage2", "alcentro_miller", "alcentro_cmfb", "alcentro_bias",
             "alcentro_feedback")
WIDTH = 7.5
DPI = 100
TIMING_WIDTH = 10.5
TIMING_MARGIN_S = 40e-9
ZERO_POSITION = 8
FRONT_VECTORS = ["vdiff", "held", "clock", "strobe", "converting", "busy"]
FRONT_SWITCHES = ["bottom_gate", "top_gate_n", "top_gate_p"]
FRONT_ENABLES = [f"on{position}" for position in range(9)]


class PlotError(ValueError):
    pass


def netlist_source(folder):
    """How the run's cells.spice holds the amplifier's blocks: 'extracted' for every one extracted,
    'core' for the first stage alone, 'schematic' for none."""
    path = Path(folder) / "cells.spice"
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot be read ({error})") from None
    if ".subckt alcentro_stage1 " not in text:
        raise PlotError(f"{path}: holds no alcentro_stage1")
    extracted = set(EXTRACTED.findall(text)) & set(AMPLIFIER)
    if not extracted:
        return "schematic"
    if extracted == {"alcentro_stage1"}:
        return "core"
    if extracted == set(AMPLIFIER):
        return "extracted"
    raise PlotError(f"{path}: only {', '.join(sorted(extracted))} of the amplifier's blocks are extracted")


def common_source(folders):
    sources = {netlist_source(folder) for folder in folders}
    if len(sources) != 1:
        raise PlotError(f"the runs mix netlists ({', '.join(sorted(sources))})")
    return sources.pop()


def source_text(source):
    if source == "extracted":
        return "transistors, every block extracted"
    if source == "core":
        return "transistors, extracted stage-1 core"
    if source == "schematic":
        return "transistors, schematic"
    if source == "model":
        return "Verilog-A model"
    raise PlotError(f"unknown source {source!r}")


def printed_figure(path, name):
    """The number of the one line 'NAME = NUMBER' of a run log."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot be read ({error})") from None
    lines = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", text, re.MULTILINE)
    if len(lines) != 1:
        raise PlotError(f"{path}: {len(lines)} lines print {name}, exactly one expected")
    try:
        value = float(lines[0])
    except ValueError:
        raise PlotError(f"{path}: {name} = {lines[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}: {name} is not finite")
    return value


def read_step(path):
    """Time and vdiff of the settling bench's settle.dat."""
    scale_name, time, vectors = waveform.read(path)
    if scale_name != "time":
        raise PlotError(f"{path}: the scale is {scale_name}, not time")
    return time, waveform.vector(vectors, "vdiff", path)


def step_error(time, signal, edge=EDGE_S):
    """Signed distance from the final value as a fraction of the step, and the settling time."""
    time, signal = waveform.series(time, np.asarray(signal, dtype=float), PlotError, ("time", "signal"))
    window = settling.WINDOW_S
    initial, _ = settling.window_mean(time, signal, edge - settling.GAP_S - window, edge - settling.GAP_S)
    final, _ = settling.window_mean(time, signal, time[-1] - window, time[-1])
    settle = settling.settling_time(time, signal, edge, MIN_STEP_V)
    return (signal - final) / abs(final - initial), settle


def read_response(path):
    """Frequency and the complex differential gain of the closed-loop bench's closed_loop.dat."""
    scale_name, freq, vectors = waveform.read(path)
    if scale_name != "frequency":
        raise PlotError(f"{path}: the scale is {scale_name}, not frequency")
    if len(vectors) != 1:
        raise PlotError(f"{path}: {len(vectors)} vectors, the differential gain alone expected")
    name = next(iter(vectors))
    gain = waveform.vector(vectors, name, path, "complex")
    if freq[0] <= 0 or np.any(gain == 0):
        raise PlotError(f"{path}: a frequency or a gain is zero or negative")
    return freq, gain


def read_offsets(folder, corner, samples):
    """offset_mv of the runs CORNER_sample_1 to CORNER_sample_SAMPLES of the offset bench's folder."""
    folder = Path(folder)
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    found = sorted(int(match.group(1)) for path in folder.glob(f"{corner}_sample_*")
                   if (match := pattern.fullmatch(path.name)) and path.is_dir())
    if found != list(range(1, samples + 1)):
        raise PlotError(f"{folder}: {len(found)} runs of {corner} samples, numbered 1 to {samples} expected")
    return np.array([printed_figure(folder / f"{corner}_sample_{number}" / "run.log", "offset_mv")
                     for number in found])


def statistics(values):
    """Mean and sample standard deviation."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise PlotError("a mean and sigma need two finite values or more")
    return float(values.mean()), float(values.std(ddof=1))


def read_spectrum(path):
    """Frequency and level of a spectrum.csv, one row a bin."""
    path = Path(path)
    try:
        rows = list(csv.reader(path.read_text().splitlines()))
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot be read ({error})") from None
    if not rows or [field.strip() for field in rows[0]] != SPECTRUM_COLUMNS:
        raise PlotError(f"{path}: the header is not {','.join(SPECTRUM_COLUMNS)}")
    data = []
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != 2:
            raise PlotError(f"{path}: line {number} has {len(fields)} fields, 2 expected")
        try:
            data.append([float(field) for field in fields])
        except ValueError:
            raise PlotError(f"{path}: line {number} holds a field that is not a number") from None
    if len(data) < 2:
        raise PlotError(f"{path}: fewer than two bins")
    freq, level = np.array(data).T
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(level))):
        raise PlotError(f"{path}: a NaN or infinite value")
    if freq[0] < 0 or np.any(np.diff(freq) <= 0):
        raise PlotError(f"{path}: the frequencies are not increasing from zero or above")
    return freq, level


def harmonic(freq, level, order):
    """(fundamental in Hz, level in dBc of the bin at order times the fundamental)."""
    peak = int(np.argmax(level))
    if abs(level[peak]) > FUNDAMENTAL_TOLERANCE_DB:
        raise PlotError(f"the highest bin is {level[peak]:.3g} dBc, where the fundamental must read 0 dBc")
    fundamental = freq[peak]
    if fundamental <= 0:
        raise PlotError("the highest bin is at DC")
    target = order * fundamental
    nearest = int(np.argmin(np.abs(freq - target)))
    spacing = np.median(np.diff(freq))
    if abs(freq[nearest] - target) > spacing / 2:
        raise PlotError(f"no bin at {target:.4g} Hz, {order} times the fundamental")
    return float(fundamental), float(level[nearest])


def _figure(rows, title, footer, height=6.0):
    figure = Figure(figsize=(WIDTH, height), dpi=DPI)
    axes = figure.subplots(rows, 1)
    figure.suptitle(title, fontsize=11)
    figure.text(0.01, 0.01, footer, fontsize=6.5, color="0.35", wrap=True)
    return figure, axes


def _save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout(rect=(0, 0.25 / figure.get_figheight(), 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": None})


def _require(data, what):
    if not data:
        raise PlotError(f"no data for {what}")


def settling_figure(steps, source, footer, path):
    """steps is {corner: (time, vdiff)}."""
    _require(steps, "the settling plot")
    band = settling.BAND_FRACTION * 100
    figure, (whole, zoom) = _figure(2, f"Differential output step at {len(steps)} corners "
                                       f"({source_text(source)})", footer)
    for corner, (time, signal) in steps.items():
        error, settle = step_error(time, signal)
        age = (time - EDGE_S) * 1e9
        line, = whole.plot(time * 1e9, signal, linewidth=1, label=f"{corner}, {settle * 1e9:.1f} ns")
        zoom.plot(age, error * 100, linewidth=1, color=line.get_color())
        zoom.plot(settle * 1e9, np.copysign(band, np.interp(settle, time - EDGE_S, error)), "o",
                  color=line.get_color(), markersize=4)

    whole.set_xlim(EDGE_S * 1e9 - 20, EDGE_S * 1e9 + 200)
    whole.set_xlabel("Time (ns)")
    whole.set_ylabel("v(out_p) - v(out_n) (V)")
    whole.legend(title="Corner, settling time", fontsize=8, title_fontsize=8, loc="lower right")
    whole.grid(alpha=0.3)

    zoom.axhspan(-band, band, color="0.85", zorder=0, label=f"{band:g}% band")
    zoom.set_xlim(0, 150)
    zoom.set_ylim(-4 * band, 4 * band)
    zoom.set_xlabel(f"Time after the input edge at {EDGE_S * 1e9:g} ns (ns)")
    zoom.set_ylabel("Error from final value (% of step)")
    zoom.legend(fontsize=8, loc="upper right")
    zoom.grid(alpha=0.3)
    _save(figure, path)


def closed_loop_figure(freq, gain, bandwidth, corner, source, footer, path):
    """bandwidth is the bench's own -3 dB figure in Hz."""
    _require(len(freq), "the closed-loop plot")
    title = f"Closed-loop differential gain, {corner} ({source_text(source)})"
    figure, (magnitude, phase) = _figure(2, title, footer)
    magnitude.semilogx(freq, 20 * np.log10(np.abs(gain)), linewidth=1.2)
    magnitude.axvline(bandwidth, color="C3", linestyle="--", linewidth=1,
                      label=f"-3 dB at {bandwidth / 1e6:.3g} MHz")
    magnitude.set_ylabel("Gain (dB)")
    magnitude.legend(fontsize=8, loc="lower left")
    phase.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), linewidth=1.2)
    phase.axvline(bandwidth, color="C3", linestyle="--", linewidth=1)
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    for axis in (magnitude, phase):
        axis.set_xlim(freq[0], freq[-1])
        axis.grid(alpha=0.3, which="both")
    _save(figure, path)


def loop_gain_figure(loops, corner, source, footer, path):
    """loops is {label: (frequency, complex loop gain T)}."""
    _require(loops, "the loop-gain plot")
    title = f"Differential and common-mode loop gain T, {corner} ({source_text(source)})"
    figure, (magnitude, phase) = _figure(2, title, footer)
    for label, (freq, loop) in loops.items():
        crossover, margin = loopgain.phase_margin(freq, loop)
        angle = np.degrees(np.unwrap(np.angle(loop)))
        line, = magnitude.semilogx(freq, 20 * np.log10(np.abs(loop)), linewidth=1.2,
                                   label=f"{label}: {crossover / 1e6:.3g} MHz, PM {margin:.1f} deg")
        color = line.get_color()
        magnitude.plot(crossover, 0, "o", color=color, markersize=5)
        phase.semilogx(freq, angle, linewidth=1.2, color=color)
        at_crossover = np.interp(np.log(crossover), np.log(freq), angle)
        phase.plot(crossover, at_crossover, "o", color=color, markersize=5)
        phase.annotate("", xy=(crossover, at_crossover), xytext=(crossover, at_crossover - margin),
                       arrowprops={"arrowstyle": "<->", "color": color, "linewidth": 1})
        phase.axhline(at_crossover - margin, color="0.5", linestyle=":", linewidth=1)

    magnitude.axhline(0, color="0.5", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.legend(title="Loop: crossover, phase margin", fontsize=8, title_fontsize=8, loc="lower left")
    phase.set_ylabel("Phase of T (deg)")
    phase.set_xlabel("Frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both")
    _save(figure, path)


def offset_figure(offsets, corner, source, footer, path):
    _require(len(offsets), "the offset histogram")
    mean, sigma = statistics(offsets)
    figure, axis = _figure(1, f"Input-referred offset, {len(offsets)} mismatch samples at {corner} "
                              f"({source_text(source)})", footer, height=4.5)
    axis.hist(offsets, bins=30, color="C0", edgecolor="white")
    axis.axvline(mean, color="C3", linewidth=1)
    axis.text(0.02, 0.95, f"mean {mean:.3f} mV\nsigma {sigma:.3f} mV\n"
              f"{offsets.min():.2f} to {offsets.max():.2f} mV", transform=axis.transAxes,
              va="top", fontsize=9, bbox={"facecolor": "white", "edgecolor": "0.7"})
    axis.set_xlabel("Offset (mV)")
    axis.set_ylabel("Samples")
    axis.grid(alpha=0.3)
    _save(figure, path)


def spectrum_figure(freq, level, footer, path):
    _require(len(freq), "the spectrum plot")
    fundamental, hd3 = harmonic(freq, level, 3)
    figure, axis = _figure(1, f"Differential output spectrum at {fundamental / 1e6:.3g} MHz "
                              f"({source_text('model')})", footer, height=4.5)
    # the record's numerical floor sits near -200 dBc, far below anything that matters
    floor = max(min(level.min(), hd3) - 10, -200)
    axis.vlines(freq / 1e6, floor, np.maximum(level, floor), linewidth=1)
    axis.plot(3 * fundamental / 1e6, hd3, "o", color="C3", markersize=5, label=f"HD3 {hd3:.1f} dBc")
    axis.set_ylim(floor, 10)
    axis.set_xlim(0, freq[-1] / 1e6)
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("Level (dBc)")
    axis.legend(fontsize=8, loc="upper right")
    axis.grid(alpha=0.3)
    _save(figure, path)


@dataclass(frozen=True)
class TimingWindow:
    strobe: sampling.Strobe
    previous: int
    start: float
    end: float


def _position_name(position):
    return "zero" if position == ZERO_POSITION else f"position {position}"


class FrontRecord(NamedTuple):
    time: np.ndarray
    output: np.ndarray
    held: np.ndarray
    clock: np.ndarray
    strobe: np.ndarray
    converting: np.ndarray
    busy: np.ndarray
    switches: dict
    enables: list
    cut: int
    swaps: dict | None = None


def read_front(path, cut):
    """A front-end deck's front.dat as a FrontRecord; cut counts the strobes that the deck's reset cuts. The
    swap enables are read when the file holds them."""
    scale_name, time, vectors = waveform.read(path)
    if scale_name != "time":
        raise PlotError(f"{path}: the scale is {scale_name}, not time")
    signals = [waveform.vector(vectors, name, path) for name in FRONT_VECTORS]
    switches = {name: waveform.vector(vectors, name, path) for name in FRONT_SWITCHES}
    enables = [waveform.vector(vectors, name, path) for name in FRONT_ENABLES]
    present = [name for name in sampling.POLARITIES if name in vectors]
    if present and len(present) != len(sampling.POLARITIES):
        raise PlotError(f"{path}: {present[0]} is written without the other swap enable")
    swaps = {name: waveform.vector(vectors, name, path) for name in present} or None
    return FrontRecord(time, *signals, switches, enables, cut, swaps)


def _front_record(record):
    """A record as a FrontRecord of checked float arrays, and the logic threshold. switches maps each sampling
    switch to its gate, swaps (or None) each polarity to its enable, and cut counts the strobes that a reset
    cuts."""
    record = FrontRecord(*record)
    if len(record.enables) < 2:
        raise PlotError("at least two enables are needed")
    swaps = record.swaps
    if swaps is not None and set(swaps) != set(sampling.POLARITIES):
        raise PlotError(f"the swap enables are {', '.join(sorted(swaps))}, not straight and crossed")
    named = {name: getattr(record, name) for name in ("output", "held", "clock", "strobe", "converting", "busy")}
    named.update({f"switch {name}": signal for name, signal in record.switches.items()})
    named.update({_position_name(position): signal for position, signal in enumerate(record.enables)})
    named.update({name: signal for name, signal in (swaps or {}).items()})
    arrays = {name: waveform.series(record.time, signal, PlotError, ("time", name))[1].astype(float)
              for name, signal in named.items()}
    level = np.max(arrays["clock"]) / 2
    if not level > 0:
        raise PlotError("the clock never rises")
    checked = FrontRecord(np.asarray(record.time, dtype=float),
                          *(arrays[name] for name in ("output", "held", "clock", "strobe", "converting", "busy")),
                          {name: arrays[f"switch {name}"] for name in record.switches},
                          [arrays[_position_name(position)] for position in range(len(record.enables))], record.cut,
                          None if swaps is None else {name: arrays[name] for name in sampling.POLARITIES})

    # the two swap enables short the sense point's legs together
    if swaps is not None:
        both = np.nonzero((checked.swaps["straight"] > level) & (checked.swaps["crossed"] > level))[0]
        if both.size:
            raise PlotError(f"both swap enables are on at {checked.time[both[0]] * 1e9:.2f} ns")
    return checked, level


def _front_strobes(record):
    record, level = _front_record(record)
    rises = sampling.crossings(record.time, record.strobe, level, True)
    if rises.size == 0:
        raise PlotError("the record holds no strobe")
    return record, level, sampling.strobes(record.time, record.output, record.held, record.clock, record.strobe,
                                           record.converting, record.busy, record.switches, record.enables,
                                           rises.size, record.cut, swaps=record.swaps)


def _conversion_end(time, converting, level, strobe):
    ends = sampling.crossings(time, converting, level, False)
    ends = ends[ends > strobe.rise]
    if ends.size == 0:
        raise PlotError(f"the conversion of the strobe at {strobe.rise * 1e9:.2f} ns does not end in the record")
    return ends[0]


def scan_step(record):
    """The first strobe whose position differs from the last strobe's; start is where the break begins."""
    record, level, found = _front_strobes(record)
    time, converting, enables = record.time, record.converting, record.enables
    for last, strobe in zip(found, found[1:]):
        if strobe.position == last.position:
            continue
        falls = sampling.crossings(time, enables[last.position], level, False)
        falls = falls[(falls > last.rise) & (falls <= strobe.track_start)]
        if falls.size != 1:
            raise PlotError(f"{_position_name(last.position)} turns off {falls.size} times before the strobe at "
                            f"{strobe.rise * 1e9:.2f} ns, once expected")
        return TimingWindow(strobe, last.position, falls[0], _conversion_end(time, converting, level, strobe))
    raise PlotError("no strobe follows a change of position")


def fixed_strobe(record):
    """The first strobe that repeats the last strobe's position and polarity; start is where the ADC's capacitor
    returns."""
    record, level, found = _front_strobes(record)
    time, converting, enables = record.time, record.converting, record.enables
    for last, strobe in zip(found, found[1:]):
        if (strobe.position, strobe.polarity) != (last.position, last.polarity):
            continue
        turned = sampling.crossings(time, enables[strobe.position], level, False)
        if np.any((turned > last.rise) & (turned < strobe.rise)):
            continue
        returns = sampling.crossings(time, converting, level, False)
        returns = returns[(returns > last.rise) & (returns < strobe.rise)]
        if returns.size != 1:
            raise PlotError(f"the ADC's capacitor returns {returns.size} times before the strobe at "
                            f"{strobe.rise * 1e9:.2f} ns, once expected")
        return TimingWindow(strobe, last.position, returns[0], _conversion_end(time, converting, level, strobe))
    raise PlotError("no strobe repeats the last strobe's position and polarity with its switch held on")


def swap_pair(record):
    """The first crossed strobe that follows a straight strobe of the same position; start is where the straight
    enable opens for the flip."""
    record, level, found = _front_strobes(record)
    if record.swaps is None:
        raise PlotError("the record holds no swap enables")
    time, converting, straight = record.time, record.converting, record.swaps["straight"]
    for last, strobe in zip(found, found[1:]):
        if (last.polarity, strobe.polarity) != ("straight", "crossed") or last.position != strobe.position:
            continue
        falls = sampling.crossings(time, straight, level, False)
        falls = falls[(falls > last.rise) & (falls < strobe.rise)]
        if falls.size != 1:
            raise PlotError(f"straight opens {falls.size} times between the strobes at {last.rise * 1e9:.2f} and "
                            f"{strobe.rise * 1e9:.2f} ns, once expected")
        return TimingWindow(strobe, last.position, falls[0], _conversion_end(time, converting, level, strobe))
    raise PlotError("no crossed strobe follows a straight strobe of its position")


def _shade(axis, age, where, color):
    axis.fill_between(age, 0, 1, where=where, transform=axis.get_xaxis_transform(), color=color, alpha=0.15,
                      linewidth=0)


def _switching(signal, level):
    return bool(np.any(signal > level) and np.any(signal < level))


def timing_figure(scan, fixed, swap, corner, source, footer, path):
    """scan, fixed and swap are records of the three front-end decks, as read_front gives them."""
    windows = [scan_step(scan), fixed_strobe(fixed), swap_pair(swap)]
    spans = [(window.start - window.strobe.rise - TIMING_MARGIN_S, window.end - window.strobe.rise + TIMING_MARGIN_S)
             for window in windows]
    band = sampling.BAND_FRACTION * sampling.FULL_SCALE_V * 1e3

    # columns as wide as their windows, so that every column has the same time scale
    figure = Figure(figsize=(TIMING_WIDTH, 6.5), dpi=DPI)
    axes = figure.subplots(3, 3, sharex="col", gridspec_kw={"height_ratios": [1.6, 1, 1],
                                                            "width_ratios": [right - left for left, right in spans]})
    figure.suptitle(f"Front-end timing at {corner} ({source_text(source)})", fontsize=11)
    figure.text(0.01, 0.01, footer, fontsize=6.5, color="0.35", wrap=True)
    titles = [f"Scan step, {_position_name(windows[0].previous)} to {_position_name(windows[0].strobe.position)}",
              f"Fixed mode, {_position_name(windows[1].strobe.position)}",
              f"Swap pair, {_position_name(windows[2].strobe.position)} straight to crossed"]

    for column, (record, window, (left, right), title) in enumerate(zip((scan, fixed, swap), windows, spans, titles)):
        logic, output, error = axes[:, column]
        record, level = _front_record(record)
        strobe_at = window.strobe.rise
        age = (record.time - strobe_at) * 1e9
        inside = (age >= left * 1e9) & (age <= right * 1e9)
        age, vdiff, strobe, converting = (age[inside], record.output[inside], record.strobe[inside],
                                          record.converting[inside])
        enables = [signal[inside] for signal in record.enables]
        swaps = {name: signal[inside] for name, signal in (record.swaps or {}).items()}

        # lanes from the top: the enables that are on in the window, the swap enables where they flip,
        # then the strobe and the conversion
        lanes = [(_position_name(position), signal) for position, signal in enumerate(enables)
                 if np.any(signal > level)]
        if any(_switching(signal, level) for signal in swaps.values()):
            lanes += [(name, swaps[name]) for name in sampling.POLARITIES]
        lanes += [("strobe", strobe), ("converting", converting)]
        for lane, (name, signal) in enumerate(reversed(lanes)):
            logic.plot(age, lane + 0.7 * signal / (2 * level), linewidth=1.2, color="C0")
        logic.set_yticks(range(len(lanes)), labels=[name for name, _ in reversed(lanes)], fontsize=8)
        logic.set_ylim(-0.3, len(lanes) + 0.4)
        logic.set_title(title, fontsize=9)

        breaks = np.all(np.array(enables) < level, axis=0)
        if swaps:
            breaks |= np.all(np.array(list(swaps.values())) < level, axis=0)
        tracking = (age >= (window.strobe.track_start - strobe_at) * 1e9) & (age <= 0)
        for axis in (logic, output, error):
            _shade(axis, age, breaks, "C3")
            _shade(axis, age, tracking, "C2")
            _shade(axis, age, converting > level, "0.4")
            axis.axvline(0, color="C1", linestyle="--", linewidth=0.8)
            axis.grid(alpha=0.3, axis="x" if axis is logic else "both")

        output.plot(age, vdiff, linewidth=1.2, color="C0")
        output.plot((window.strobe.read - strobe_at) * 1e9, window.strobe.held, "o", color="C1", markersize=4)
        error.plot(age, (vdiff - window.strobe.settled) * 1e3, linewidth=1.2, color="C0")
        error.axhspan(-band, band, color="0.8", zorder=0)
        settle_at = (window.strobe.track_start + window.strobe.track_settle - strobe_at) * 1e9
        error.axvline(settle_at, color="C2", linestyle=":", linewidth=1)
        error.text(0.55, 0.95, f"within 0.1% in {window.strobe.track_settle * 1e9:.1f} ns", transform=error.transAxes,
                   ha="center", va="top", fontsize=8)
        error.set_ylim(-4 * band, 4 * band)
        error.set_xlim(left * 1e9, right * 1e9)
        error.set_xlabel("Time from the strobe (ns)")

    axes[1, 0].set_ylabel("vdiff (V)")
    axes[2, 0].set_ylabel("From settled (mV)")
    shades = [Patch(color=color, alpha=0.3, label=label) for color, label in
              (("C3", "break"), ("C2", "track window"), ("0.4", "conversion"))]
    figure.legend(handles=shades, fontsize=7, loc="lower right", ncol=3, frameon=False)
    _save(figure, path)
