"""Readers and figures of the datasheet's curves.

The files under cases/plots_* are written by hand in the formats of the run folders: ngspice's
wrdata with wr_vecnames, its run logs, signoff's cells.spice, and the model's spectrum.csv.
"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from alcentro import loopgain, plots

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
OFFSETS = CASES / "plots_offset"
SPECTRUM = CASES / "plots_model" / "spectrum.csv"
EDGE = plots.EDGE_S
TAU = 10e-9
PNG = b"\x89PNG\r\n\x1a\n"
LIMIT_BYTES = 200 * 1024


def first_order(start, final):
    time = np.arange(0, EDGE + 700e-9, 0.1e-9)
    age = np.clip(time - EDGE, 0, None)
    return time, final + (start - final) * np.exp(-age / TAU)


def check_png(path):
    assert path.read_bytes()[:8] == PNG
    assert path.stat().st_size < LIMIT_BYTES


# settling step

def test_rising_step_error_and_settling():
    time, signal = first_order(-0.8, 0.8)
    error, settle = plots.step_error(time, signal)
    at_tau = np.argmin(np.abs(time - EDGE - TAU))
    assert error[at_tau] == pytest.approx(-np.exp(-1), rel=1e-3)
    assert error[-1] == pytest.approx(0, abs=1e-9)
    assert settle == pytest.approx(TAU * np.log(1000), abs=0.1e-9)


def test_falling_step_error_is_positive():
    time, signal = first_order(0.8, -0.8)
    error, _ = plots.step_error(time, signal)
    at_tau = np.argmin(np.abs(time - EDGE - TAU))
    assert error[at_tau] == pytest.approx(np.exp(-1), rel=1e-3)


def test_read_step():
    time, signal = plots.read_step(CASES / "settle_step.dat")
    assert time[2] == pytest.approx(110.5e-9)
    assert signal[2] == pytest.approx(0.9)
    assert len(time) == 7


@pytest.mark.parametrize("name", ["wave_ac.dat", "settle_missing_column.dat", "settle_garbled.dat", "absent.dat"])
def test_read_step_rejects(name):
    with pytest.raises(ValueError):
        plots.read_step(CASES / name)


# closed loop

def test_read_response():
    freq, gain = plots.read_response(CASES / "plots_closed_loop.dat")
    assert freq.tolist() == [1e4, 1e6, 2e7, 1e9]
    assert gain[2] == pytest.approx(2 - 2j)
    assert 20 * np.log10(abs(gain[0])) == pytest.approx(20 * np.log10(4), abs=1e-5)


@pytest.mark.parametrize("name", ["wave_ac.dat", "settle_step.dat", "wave_tran.dat", "absent.dat"])
def test_read_response_rejects(name):
    with pytest.raises(ValueError):
        plots.read_response(CASES / name)


# printed figures

def test_printed_figure():
    log = CASES / "plots_closed_loop.log"
    assert plots.printed_figure(log, "bw_mhz") == pytest.approx(18.8467)
    assert plots.printed_figure(log, "gain_low") == pytest.approx(3.952693)


@pytest.mark.parametrize("name", ["bw", "cm_error", "offset_mv"])
def test_printed_figure_rejects(name):
    with pytest.raises(plots.PlotError):
        plots.printed_figure(CASES / "plots_closed_loop.log", name)


def test_printed_figure_twice(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("bw_mhz = 18.8\nbw_mhz = 19.1\n")
    with pytest.raises(plots.PlotError, match="2 lines"):
        plots.printed_figure(log, "bw_mhz")


# offset samples

def test_read_offsets():
    assert plots.read_offsets(OFFSETS, "ss_cold", 3).tolist() == [1.5, -0.5, 2.0]


@pytest.mark.parametrize("samples", [2, 4])
def test_read_offsets_count(samples):
    with pytest.raises(plots.PlotError, match="numbered 1 to"):
        plots.read_offsets(OFFSETS, "ss_cold", samples)


def test_read_offsets_other_corner():
    with pytest.raises(plots.PlotError):
        plots.read_offsets(OFFSETS, "ss_hot", 3)


@pytest.mark.parametrize("text", ["offset_mv = n/a\n", "vout = 1e-3\n", "offset_mv = 1.0\noffset_mv = 1.2\n", ""])
def test_read_offsets_garbled(tmp_path, text):
    shutil.copytree(OFFSETS, tmp_path / "offset")
    (tmp_path / "offset" / "ss_cold_sample_2" / "run.log").write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_offsets(tmp_path / "offset", "ss_cold", 3)


def test_statistics():
    mean, sigma = plots.statistics([2, 4, 4, 4, 5, 5, 7, 9])
    assert mean == pytest.approx(5)
    assert sigma == pytest.approx(np.sqrt(32 / 7))
    assert plots.statistics([1.5, -0.5, 2.0]) == pytest.approx((1.0, np.sqrt(1.75)))


@pytest.mark.parametrize("values", [[], [1.0], [1.0, np.nan], [[1.0, 2.0], [3.0, 4.0]]])
def test_statistics_rejects(values):
    with pytest.raises(plots.PlotError):
        plots.statistics(values)


# netlist of the runs

def test_netlist_source():
    assert plots.netlist_source(OFFSETS / "ss_cold_sample_1") == "core"
    assert plots.netlist_source(CASES / "plots_schematic") == "schematic"
    assert plots.common_source([OFFSETS / "ss_cold_sample_1", OFFSETS / "ss_cold_sample_3"]) == "core"


def extracted_cells(folder, cells):
    folder.mkdir()
    text = "".join(f"* {cell}, extracted by Magic\n.subckt {cell} a b\n.ends {cell}\n" for cell in cells)
    (folder / "cells.spice").write_text(text)
    return folder


def test_every_block_extracted(tmp_path):
    assert plots.netlist_source(extracted_cells(tmp_path / "all", plots.AMPLIFIER)) == "extracted"
    assert plots.source_text("extracted") == "transistors, every block extracted"


def test_some_blocks_extracted_fail(tmp_path):
    folder = extracted_cells(tmp_path / "two", ["alcentro_stage1", "alcentro_miller"])
    with pytest.raises(plots.PlotError, match="alcentro_miller, alcentro_stage1 of the"):
        plots.netlist_source(folder)


@pytest.mark.parametrize("order", [1, -1])
def test_mixed_sources(order):
    folders = [OFFSETS / "ss_cold_sample_1", CASES / "plots_schematic"][::order]
    with pytest.raises(plots.PlotError, match="mix"):
        plots.common_source(folders)


def test_netlist_source_rejects(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.netlist_source(tmp_path)
    (tmp_path / "cells.spice").write_text("* alcentro_bias\n.subckt alcentro_bias ibias bias_p bias_n vdd vss\n.ends\n")
    with pytest.raises(plots.PlotError, match="no alcentro_stage1"):
        plots.netlist_source(tmp_path)


# model spectrum

def test_read_spectrum():
    freq, level = plots.read_spectrum(SPECTRUM)
    assert len(freq) == 8
    assert freq[2] == 1e6 and level[2] == 0
    assert plots.harmonic(freq, level, 3) == (1e6, -72.5)
    assert plots.harmonic(freq, level, 2) == (1e6, -85.0)


def test_harmonic_beyond_the_bins():
    with pytest.raises(plots.PlotError, match="no bin"):
        plots.harmonic(*plots.read_spectrum(SPECTRUM), 5)


def test_harmonic_needs_the_fundamental_at_zero():
    freq, level = plots.read_spectrum(CASES / "plots_spectrum_unreferenced.csv")
    with pytest.raises(plots.PlotError, match="0 dBc"):
        plots.harmonic(freq, level, 3)


@pytest.mark.parametrize("name", ["plots_spectrum_garbled.csv", "plots_spectrum_header.csv", "absent.csv",
                                  "plots_closed_loop.dat"])
def test_read_spectrum_rejects(name):
    with pytest.raises(plots.PlotError):
        plots.read_spectrum(CASES / name)


def test_read_spectrum_order(tmp_path):
    path = tmp_path / "spectrum.csv"
    path.write_text("frequency_hz,level_dbc\n0,-110\n2000000,-85\n1000000,0\n")
    with pytest.raises(plots.PlotError, match="increasing"):
        plots.read_spectrum(path)


# figures

def test_figures(tmp_path):
    steps = {"tt": first_order(-0.8, 0.8), "ss_cold": first_order(-0.79, 0.79)}
    plots.settling_figure(steps, "extracted", "footer", tmp_path / "settling.png")
    freq, gain = plots.read_response(CASES / "plots_closed_loop.dat")
    plots.closed_loop_figure(freq, gain, 2e7, "tt", "extracted", "footer", tmp_path / "closed_loop.png")
    loops = {"differential": loopgain.read_probe(CASES / "loop_dm.dat"),
             "common mode": loopgain.read_probe(CASES / "loop_cm.dat")}
    plots.loop_gain_figure(loops, "tt", "extracted", "footer", tmp_path / "loop_gain.png")
    offsets = plots.read_offsets(OFFSETS, "ss_cold", 3)
    plots.offset_figure(offsets, "ss_cold", "extracted", "footer", tmp_path / "offset.png")
    plots.spectrum_figure(*plots.read_spectrum(SPECTRUM), "footer", tmp_path / "hd3.png")
    for name in ("settling", "closed_loop", "loop_gain", "offset", "hd3"):
        check_png(tmp_path / f"{name}.png")


def test_empty_figures(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.settling_figure({}, "extracted", "footer", tmp_path / "settling.png")
    with pytest.raises(plots.PlotError):
        plots.loop_gain_figure({}, "tt", "extracted", "footer", tmp_path / "loop_gain.png")
    with pytest.raises(plots.PlotError):
        plots.offset_figure(np.array([]), "ss_cold", "extracted", "footer", tmp_path / "offset.png")
    assert not list(tmp_path.iterdir())


# generator

def generate(*arguments):
    return subprocess.run([sys.executable, "runs/plots.py", *arguments], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("figures", [["hd3"], []])
def test_generator_without_spectrum(tmp_path, figures):
    result = generate(*figures, "--model", str(tmp_path), "--out", str(tmp_path / "pictures"))
    assert result.returncode != 0
    assert "spectrum.csv is missing" in result.stderr
    assert not (tmp_path / "pictures").exists()


def test_generator_with_spectrum(tmp_path):
    result = generate("hd3", "--model", str(SPECTRUM.parent), "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    check_png(tmp_path / "hd3.png")


def test_generator_unknown_figure(tmp_path):
    result = generate("hd2", "--model", str(SPECTRUM.parent), "--out", str(tmp_path))
    assert result.returncode != 0
    assert "no figure hd2" in result.stderr


# front-end timing

CYCLE = 20e-9
LOGIC_EDGE = 0.1e-9
LOGIC_HIGH = 1.8
BAND = 1.6e-3


def pulses(time, starts, stops):
    """0 to LOGIC_HIGH pulses with 0.1 ns edges, each from a start to its stop in cycles."""
    signal = np.zeros_like(time)
    for start, stop in zip(np.array(starts) * CYCLE, np.array(stops) * CYCLE):
        signal = np.maximum(signal, np.clip((time - start) / LOGIC_EDGE, 0, 1) *
                            np.clip((stop - time) / LOGIC_EDGE, 0, 1))
    return LOGIC_HIGH * signal


def front_record(spans, strobes, levels, kick=0.0, cycles=80, cut=0, swaps=None):
    """spans is [(position, on, off)] in cycles; the output settles to each position's level from its enable
    edge and is kicked by kick at the end of every conversion. swaps, if given, is [(polarity, on, off)]: the
    crossed enable turns the level over, and the output settles from each swap enable's edge as well. The
    held sample follows the output while the capacitors track and keeps its value through each conversion."""
    time = np.arange(0, cycles * CYCLE, 0.05e-9)
    ticks = np.arange(cycles)
    clock = pulses(time, ticks, ticks + 0.5)
    strobe = pulses(time, strobes, np.array(strobes) + 1)
    converting = pulses(time, strobes, np.array(strobes) + 14)
    busy = pulses(time, np.array(strobes) + 1, np.array(strobes) + 13)
    switches = {"gate": LOGIC_HIGH - converting}
    enables = [np.zeros_like(time) for _ in range(9)]
    edges = []
    for position, on, off in spans:
        enables[position] += pulses(time, [on], [off])
        edges.append((on, position, None))
    polarities = None
    if swaps is not None:
        polarities = {"straight": np.zeros_like(time), "crossed": np.zeros_like(time)}
        for polarity, on, off in swaps:
            polarities[polarity] += pulses(time, [on], [off])
            edges.append((on, None, polarity))

    # each edge restarts the settling towards the level of whatever is on after it
    output = np.zeros_like(time)
    position, polarity = None, "straight"
    for on, turned, flipped in sorted(edges, key=lambda edge: edge[0]):
        position = position if turned is None else turned
        polarity = polarity if flipped is None else flipped
        if position is None:
            continue
        target = levels[position] * (-1 if polarity == "crossed" else 1)
        after = time >= on * CYCLE
        start = np.interp(on * CYCLE, time, output)
        output[after] = target + (start - target) * np.exp(-(time[after] - on * CYCLE) / TAU)
    for end in np.array(strobes) + 14:
        after = time >= end * CYCLE
        output[after] += kick * np.exp(-(time[after] - end * CYCLE) / TAU)
    held = output.copy()
    for start in np.array(strobes) * CYCLE:
        inside = (time >= start) & (time < start + 14 * CYCLE)
        held[inside] = np.interp(start, time, output)
    record = (time, output, held, clock, strobe, converting, busy, switches, enables, cut)
    return record if swaps is None else (*record, polarities)


STRAIGHT_HELD = [("straight", 0, 80)]
# straight strobe at 15, flip at 16 with a one-cycle break, return at 29, crossed strobe at 39
FLIP = [("straight", 5, 16), ("crossed", 17, 40), ("straight", 41, 80)]


def scan_record(levels=(-0.8, 0.8), swaps=None):
    return front_record([(0, 5, 29), (1, 30, 80)], [15, 40], dict(enumerate(levels)), swaps=swaps)


def fixed_record(kick=0.2, swaps=None):
    return front_record([(1, 5, 80)], [15, 39, 63], {1: 0.8}, kick=kick, swaps=swaps)


def swap_record(kick=0.2, swaps=FLIP, strobes=(15, 39, 63), level=0.8):
    return front_record([(1, 5, 80)], list(strobes), {1: level}, kick=kick, swaps=swaps)


def test_scan_step():
    window = plots.scan_step(scan_record())
    assert (window.previous, window.strobe.position) == (0, 1)
    assert window.strobe.rise == pytest.approx(40 * CYCLE + LOGIC_EDGE / 2, abs=1e-12)
    assert window.start == pytest.approx(29 * CYCLE - LOGIC_EDGE / 2, abs=1e-12)
    assert window.end == pytest.approx(54 * CYCLE - LOGIC_EDGE / 2, abs=1e-12)
    assert window.strobe.settled == pytest.approx(0.8, abs=1e-6)
    # 1.6 V into a 1.6 mV band takes tau ln(1000) from the enable edge
    assert window.strobe.track_start == pytest.approx(30 * CYCLE + LOGIC_EDGE / 2, abs=1e-12)
    assert window.strobe.track_settle == pytest.approx(TAU * np.log(1000), abs=0.1e-9)


def test_scan_step_falling():
    rising = plots.scan_step(scan_record())
    falling = plots.scan_step(scan_record((0.8, -0.8)))
    assert falling.strobe.settled == pytest.approx(-rising.strobe.settled, abs=1e-6)
    assert falling.strobe.track_settle == pytest.approx(rising.strobe.track_settle, abs=0.1e-9)


@pytest.mark.parametrize("kick", [0.2, 0.05])
def test_fixed_strobe(kick):
    window = plots.fixed_strobe(fixed_record(kick))
    assert (window.previous, window.strobe.position) == (1, 1)
    assert window.strobe.rise == pytest.approx(39 * CYCLE + LOGIC_EDGE / 2, abs=1e-12)
    assert window.start == pytest.approx(29 * CYCLE - LOGIC_EDGE / 2, abs=1e-12)
    assert window.end == pytest.approx(53 * CYCLE - LOGIC_EDGE / 2, abs=1e-12)
    assert window.strobe.track_start == pytest.approx(window.start, abs=1e-12)
    assert window.strobe.track_settle == pytest.approx(TAU * np.log(kick / BAND), abs=0.2e-9)


def test_scan_step_needs_a_change_of_position():
    with pytest.raises(plots.PlotError, match="no strobe follows a change"):
        plots.scan_step(fixed_record())


def test_fixed_strobe_needs_a_repeat():
    with pytest.raises(plots.PlotError, match="no strobe repeats"):
        plots.fixed_strobe(scan_record())


def test_straight_held_leaves_the_windows():
    for find, record in ((plots.scan_step, scan_record), (plots.fixed_strobe, fixed_record)):
        plain, swapped = find(record()), find(record(swaps=STRAIGHT_HELD))
        assert swapped.strobe.polarity == "straight"
        assert (swapped.start, swapped.end) == (plain.start, plain.end)
        assert swapped.strobe.track_settle == pytest.approx(plain.strobe.track_settle, abs=1e-12)


def test_fixed_strobe_is_no_flip():
    with pytest.raises(plots.PlotError, match="no strobe repeats"):
        plots.fixed_strobe(swap_record())


# swap pair

@pytest.mark.parametrize("kick", [0.2, 0.05])
def test_swap_pair(kick):
    window = plots.swap_pair(swap_record(kick))
    assert (window.previous, window.strobe.position, window.strobe.polarity) == (1, 1, "crossed")
    assert window.strobe.rise == pytest.approx(39 * CYCLE + LOGIC_EDGE / 2, abs=1e-12)
    assert window.start == pytest.approx(16 * CYCLE - LOGIC_EDGE / 2, abs=1e-12)
    assert window.end == pytest.approx(53 * CYCLE - LOGIC_EDGE / 2, abs=1e-12)
    assert window.strobe.settled == pytest.approx(-0.8, abs=1e-6)
    # the crossed enable has closed long before the return, which starts the track window
    assert window.strobe.track_start == pytest.approx(29 * CYCLE - LOGIC_EDGE / 2, abs=1e-12)
    assert window.strobe.track_settle == pytest.approx(TAU * np.log(kick / BAND), abs=0.2e-9)


def test_swap_pair_crossed_after_the_return():
    late = [("straight", 5, 16), ("crossed", 30, 40), ("straight", 41, 80)]
    window = plots.swap_pair(swap_record(swaps=late))
    assert window.start == pytest.approx(16 * CYCLE - LOGIC_EDGE / 2, abs=1e-12)
    assert window.strobe.track_start == pytest.approx(30 * CYCLE + LOGIC_EDGE / 2, abs=1e-12)
    # the flip from +0.8 V, plus what is left of the kick, into the band
    step = 1.6 + 0.2 * np.exp(-1 * CYCLE / TAU)
    assert window.strobe.track_settle == pytest.approx(TAU * np.log(step / BAND), abs=0.2e-9)


def test_swap_pair_negative_level():
    window = plots.swap_pair(swap_record(level=-0.8))
    assert window.strobe.settled == pytest.approx(0.8, abs=1e-6)


@pytest.mark.parametrize("record", [
    swap_record(strobes=(15, 63)),
    swap_record(swaps=[("straight", 0, 80)]),
    swap_record(swaps=[("crossed", 0, 80)]),
    fixed_record(swaps=[("crossed", 0, 40), ("straight", 41, 80)]),
], ids=["crossed strobe dropped", "never flipped", "crossed only", "crossed first"])
def test_swap_pair_needs_a_crossed_strobe(record):
    with pytest.raises(plots.PlotError, match="no crossed strobe follows"):
        plots.swap_pair(record)


@pytest.mark.parametrize("swaps", [
    [("straight", 5, 80), ("crossed", 17, 40)],
    [("straight", 5, 17.5), ("crossed", 17, 40), ("straight", 41, 80)],
    [("straight", 5, 16), ("crossed", 17, 41.5), ("straight", 41, 80)],
], ids=["through the strobe", "at the flip", "at the flip back"])
def test_swap_pair_both_on(swaps):
    with pytest.raises(plots.PlotError, match="both swap enables are on"):
        plots.swap_pair(swap_record(swaps=swaps))


def test_swap_pair_needs_the_swap_enables():
    with pytest.raises(plots.PlotError, match="no swap enables"):
        plots.swap_pair(fixed_record())


def test_swap_pair_straight_reopened():
    swaps = [("straight", 5, 16), ("straight", 16.3, 16.5), ("crossed", 17, 40), ("straight", 41, 80)]
    with pytest.raises(plots.PlotError, match="straight opens 2 times"):
        plots.swap_pair(swap_record(swaps=swaps))


# front-end records

def test_read_front():
    record = plots.read_front(CASES / "plots_front.dat", 1)
    assert record.time.tolist() == [0, 1e-9, 2e-9]
    assert record.output[2] == pytest.approx(1.2)
    assert record.held[0] == pytest.approx(2.0)
    assert record.converting[1] == pytest.approx(5.1)
    assert record.switches["top_gate_p"][0] == pytest.approx(9.0)
    assert [enable[0] for enable in record.enables] == pytest.approx(list(range(10, 19)))
    assert record.swaps["straight"][1] == pytest.approx(19.1)
    assert record.swaps["crossed"][1] == pytest.approx(20.1)
    assert record.cut == 1


def test_read_front_unswapped():
    record = plots.read_front(CASES / "plots_front_unswapped.dat", 0)
    assert record.swaps is None
    assert record.enables[8][2] == pytest.approx(18.2)


@pytest.mark.parametrize("name", ["plots_front_straight.dat", "wave_tran.dat", "plots_closed_loop.dat",
                                  "absent.dat"])
def test_read_front_rejects(name):
    with pytest.raises(ValueError):
        plots.read_front(CASES / name, 0)


# timing figure

def test_timing_figure(tmp_path):
    plots.timing_figure(scan_record(swaps=STRAIGHT_HELD), fixed_record(swaps=STRAIGHT_HELD), swap_record(), "tt",
                        "extracted", "footer", tmp_path / "front_timing.png")
    check_png(tmp_path / "front_timing.png")


def test_timing_figure_without_swap_enables(tmp_path):
    plots.timing_figure(scan_record(), fixed_record(), swap_record(), "tt", "extracted", "footer",
                        tmp_path / "front_timing.png")
    check_png(tmp_path / "front_timing.png")


def shortened(record):
    record = plots.FrontRecord(*record)
    return record._replace(time=record.time[:-1])


def emptied(record):
    record = plots.FrontRecord(*record)
    signals = {name: np.array([]) for name in ("time", "output", "held", "clock", "strobe", "converting", "busy")}
    return record._replace(**signals, switches={"gate": np.array([])}, enables=[np.array([]) for _ in range(9)])


def garbled(record):
    record = plots.FrontRecord(*record)
    output = record.output.copy()
    output[100] = np.nan
    return record._replace(output=output)


def one_enable(record):
    record = plots.FrontRecord(*record)
    return record._replace(enables=record.enables[:1])


def no_strobe(record):
    record = plots.FrontRecord(*record)
    return record._replace(strobe=np.zeros_like(record.strobe))


def switch_shut(record):
    record = plots.FrontRecord(*record)
    return record._replace(switches={"gate": np.full_like(record.switches["gate"], LOGIC_HIGH)})


def unswapped(record):
    return plots.FrontRecord(*record)._replace(swaps=None)


def crossed_missing(record):
    record = plots.FrontRecord(*record)
    return record._replace(swaps={"straight": record.swaps["straight"]})


def both_swapped(record):
    record = plots.FrontRecord(*record)
    return record._replace(swaps={name: np.full_like(record.time, LOGIC_HIGH) for name in ("straight", "crossed")})


RECORDS = {"scan": lambda: scan_record(swaps=STRAIGHT_HELD), "fixed": lambda: fixed_record(swaps=STRAIGHT_HELD),
           "swap": swap_record}


def rejected(tmp_path, which, change):
    records = {name: make() for name, make in RECORDS.items()}
    records[which] = change(records[which])
    with pytest.raises(ValueError):
        plots.timing_figure(records["scan"], records["fixed"], records["swap"], "tt", "extracted", "footer",
                            tmp_path / "front_timing.png")
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("change", [shortened, emptied, garbled, one_enable, no_strobe, switch_shut, crossed_missing,
                                    both_swapped])
@pytest.mark.parametrize("which", ["scan", "fixed", "swap"])
def test_timing_figure_rejects(tmp_path, change, which):
    rejected(tmp_path, which, change)


def test_timing_figure_needs_the_swap_enables(tmp_path):
    rejected(tmp_path, "swap", unswapped)
