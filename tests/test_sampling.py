from pathlib import Path

import numpy as np
import pytest

from alcentro import sampling

CASES = Path(__file__).parent / "cases"
PERIOD = 20e-9
EDGE = 0.1e-9
HIGH = 1.8
TAU = 12e-9
BAND = 1.6e-3
CONVERT = 14
BOTTOM_DELAY = 0.1e-9
TOP_DELAY = 1.5e-9
ARGUMENTS = ["--file", "front.dat", "--output", "vdiff", "--held", "held", "--clock", "clk", "--sample", "sample",
             "--convert", "convert", "--busy", "busy", "--switches", "bottom,top", "--enables", "en0,en1"]


def grid(stop):
    return np.arange(0, stop, 0.05e-9)


def square(time, starts, stops):
    """0 to HIGH pulses with 0.1 ns edges, each from a start to its stop."""
    signal = np.zeros_like(time)
    for start, stop in zip(starts, stops):
        signal = np.maximum(signal, np.clip((time - start) / EDGE, 0, 1) * np.clip((stop - time) / EDGE, 0, 1))
    return HIGH * signal


def clock(time):
    rises = np.arange(0, time[-1], PERIOD)
    return square(time, rises, rises + PERIOD / 2)


def settle(time, start, initial, final, tau=TAU):
    age = np.clip(time - start, 0, None)
    return final + (initial - final) * np.exp(-age / tau)


def record(strobe_cycles, enable_cycle=5, level=-0.8, tau=TAU, stop_cycles=None, shift=0.0, offset=0.0,
           cut_cycle=None):
    """Position 0 on from enable_cycle (off from cut_cycle); the output settles on it; strobes at the given
    cycles, each held on the capacitors with the given offset from the output at the strobe."""
    stop_cycles = stop_cycles or strobe_cycles[-1] + 20
    time = grid(stop_cycles * PERIOD)
    rises = np.array(strobe_cycles) * PERIOD + shift
    returns = rises + CONVERT * PERIOD
    end = time[-1] + 1
    output = settle(time, enable_cycle * PERIOD, 0.0, level, tau)
    enable_stop = end
    if cut_cycle is not None:
        enable_stop = cut_cycle * PERIOD + 0.5e-9
        output = np.where(time < enable_stop, output, settle(time, enable_stop, np.interp(enable_stop, time, output),
                                                              0.0, tau))

    away = square(time, rises, returns)
    held = output.copy()
    for rise, back in zip(rises, returns):
        inside = (time > rise + BOTTOM_DELAY) & (time < back)
        held[inside] = np.interp(rise + BOTTOM_DELAY, time, output) + offset
    return {
        "time": time,
        "output": output,
        "held": held,
        "clock": clock(time),
        "sample": square(time, rises, rises + PERIOD),
        "convert": away,
        "busy": square(time, rises + PERIOD, returns - PERIOD),
        "switches": {"bottom": HIGH - square(time, rises + BOTTOM_DELAY, returns + BOTTOM_DELAY),
                     "top": HIGH - square(time, rises + TOP_DELAY, returns + TOP_DELAY)},
        "enables": [square(time, [enable_cycle * PERIOD], [enable_stop]), np.zeros_like(time)],
    }


def measure(parts, expected, cut=0, **options):
    return sampling.strobes(parts["time"], parts["output"], parts["held"], parts["clock"], parts["sample"],
                            parts["convert"], parts["busy"], parts["switches"], parts["enables"], expected, cut,
                            **options)


def write(folder, parts, names=None):
    columns = {"vdiff": parts["output"], "held": parts["held"], "clk": parts["clock"], "sample": parts["sample"],
               "convert": parts["convert"], "busy": parts["busy"], "bottom": parts["switches"]["bottom"],
               "top": parts["switches"]["top"], "en0": parts["enables"][0], "en1": parts["enables"][1]}
    names = names or list(columns)
    table = np.column_stack([parts["time"], *(columns[name] for name in names)])
    np.savetxt(folder / "front.dat", table, header=" ".join(["time", *names]), comments="")


# held sample against the settled output

def test_settled_first_order_step():
    strobe = measure(record([15]), 1)[0]
    assert strobe.position == 0
    assert strobe.reference == sampling.OWN
    assert strobe.settled == pytest.approx(-0.8, abs=1e-6)
    assert strobe.read == pytest.approx(15 * PERIOD + EDGE / 2 + 15e-9, abs=0.01e-9)
    # 0.8 V to within 1.6 mV takes tau ln(500)
    assert strobe.track_settle == pytest.approx(TAU * np.log(0.8 / BAND), abs=0.1e-9)
    # 200 ns of tracking leaves 0.8 exp(-200/12) V on the capacitors
    assert strobe.error == pytest.approx(0.8 * np.exp(-200e-9 / TAU), rel=0.05)
    assert strobe.width == pytest.approx(PERIOD - EDGE, abs=0.01e-9)


@pytest.mark.parametrize("offset", [0.5e-3, -0.5e-3, 1.7e-3])
def test_held_offset_is_the_error(offset):
    strobe = measure(record([15], tau=TAU / 4), 1)[0]
    shifted = measure(record([15], tau=TAU / 4, offset=offset), 1)[0]
    assert strobe.error < 1e-9
    assert shifted.held - strobe.held == pytest.approx(offset, abs=1e-9)
    assert shifted.error == pytest.approx(abs(offset), abs=1e-9)


def test_the_held_sample_is_read_not_the_output():
    parts = record([15], tau=TAU / 4)
    rise = 15 * PERIOD
    # the output kicked through the strobe cycle is not the sample
    kicked = dict(parts, output=parts["output"] + np.where((parts["time"] > rise) & (parts["time"] < rise + PERIOD),
                                                          30e-3, 0.0))
    assert measure(kicked, 1)[0].error < 1e-9
    # a change of the held charge after the top-plate gate opens is
    moved = parts["held"] + np.where(parts["time"] > rise + 10e-9, 1e-3, 0.0)
    assert measure(dict(parts, held=moved), 1)[0].error == pytest.approx(1e-3, abs=1e-9)
    assert measure(dict(parts, held=moved), 1, read_delay=5e-9)[0].error < 1e-9


def test_negative_step_reads_positive_error():
    high = measure(record([15], level=0.8, offset=1e-3), 1)[0]
    low = measure(record([15], level=-0.8, offset=-1e-3), 1)[0]
    assert high.error == pytest.approx(low.error, rel=1e-6)
    assert high.error == pytest.approx(1e-3, abs=1e-6)
    assert high.settled == pytest.approx(-low.settled, abs=1e-6)


def test_worst_of_two_strobes_in_both_orders():
    for first, second in ((1e-3, 0.25e-3), (0.25e-3, 1e-3)):
        early = record([15, 39], tau=TAU / 4, offset=first, stop_cycles=60)
        late = record([15, 39], tau=TAU / 4, offset=second, stop_cycles=60)
        split = 30 * PERIOD
        parts = dict(early, held=np.where(early["time"] < split, early["held"], late["held"]))
        errors = [strobe.error for strobe in measure(parts, 2)]
        assert errors == pytest.approx([first, second], abs=1e-9)


# a strobe that a reset cuts

def test_cut_strobe_is_read_against_the_output_before_it():
    parts = record([15, 39], tau=TAU / 4, stop_cycles=60, cut_cycle=39, offset=0.3e-3)
    found = measure(parts, 2, cut=1)
    assert [strobe.reference for strobe in found] == [sampling.OWN, sampling.BEFORE]
    assert found[1].settled == pytest.approx(-0.8, abs=1e-6)
    assert found[1].error == pytest.approx(0.3e-3, abs=1e-9)
    # its own conversion ends near zero, 0.8 V away
    assert abs(np.interp(53 * PERIOD - 2e-9, parts["time"], parts["output"])) < 1e-3


def test_cut_strobe_count_must_match():
    with pytest.raises(sampling.SamplingError, match="1 strobes lose their position"):
        measure(record([15, 39], stop_cycles=60, cut_cycle=39), 2, cut=0)
    with pytest.raises(sampling.SamplingError, match="0 strobes lose their position"):
        measure(record([15, 39], stop_cycles=60), 2, cut=1)


def test_cut_strobe_with_a_moving_output_before_it_fails():
    parts = record([15, 39], stop_cycles=60, cut_cycle=39)
    rise = 39 * PERIOD
    ramp = np.where((parts["time"] > rise - 15e-9) & (parts["time"] < rise), 1e-3, 0.0)
    with pytest.raises(sampling.SamplingError, match="still moves"):
        measure(dict(parts, output=parts["output"] + ramp), 2, cut=1)


# the read instant

def test_switch_still_closed_at_the_read_fails():
    parts = record([15])
    rise = 15 * PERIOD
    late = HIGH - square(parts["time"], [rise + 16e-9], [rise + CONVERT * PERIOD])
    with pytest.raises(sampling.SamplingError, match="switch top is still closed at the read"):
        measure(dict(parts, switches={"bottom": parts["switches"]["bottom"], "top": late}), 1)
    # the same switch is open in time for a later read
    assert measure(dict(parts, switches={"bottom": parts["switches"]["bottom"], "top": late}), 1,
                   read_delay=18e-9)[0].read > rise + 17e-9


def test_switch_that_closes_again_before_the_read_fails():
    parts = record([15])
    rise = 15 * PERIOD
    glitch = parts["switches"]["bottom"] + square(parts["time"], [rise + 5e-9], [rise + 7e-9])
    with pytest.raises(sampling.SamplingError, match="switch bottom closes again"):
        measure(dict(parts, switches={"bottom": glitch, "top": parts["switches"]["top"]}), 1)


def test_switch_open_before_the_strobe_fails():
    parts = record([15])
    with pytest.raises(sampling.SamplingError, match="switch bottom is not closed at the strobe"):
        measure(dict(parts, switches={"bottom": np.zeros_like(parts["time"]), "top": parts["switches"]["top"]}), 1)


def test_conversion_before_the_read_fails():
    parts = record([15])
    rise = 15 * PERIOD
    early = square(parts["time"], [rise + 10e-9], [rise + (CONVERT - 1) * PERIOD])
    with pytest.raises(sampling.SamplingError, match="uses the capacitors before the read"):
        measure(dict(parts, busy=early), 1)


def test_capacitors_back_before_the_read_fails():
    parts = record([15])
    rise = 15 * PERIOD
    short = square(parts["time"], [rise], [rise + 10e-9])
    with pytest.raises(sampling.SamplingError, match="return at"):
        measure(dict(parts, convert=short), 1)


def test_no_sample_at_the_strobe_fails():
    parts = record([15])
    with pytest.raises(sampling.SamplingError, match="no sample is taken"):
        measure(dict(parts, convert=np.zeros_like(parts["time"])), 1)


# tracking and the strobe

def test_slow_settling_is_reported_large():
    fast = measure(record([15]), 1)[0]
    slow = measure(record([15], tau=4 * TAU, stop_cycles=60), 1)[0]
    assert slow.track_settle == pytest.approx(4 * fast.track_settle, rel=0.02)
    assert slow.error > 1.6e-3


def test_track_starts_at_the_return_of_the_capacitors():
    parts = record([15, 39], stop_cycles=60)
    # the capacitors return at cycle 29 and kick the output by 0.2 V
    kick = 29 * PERIOD
    kicked = parts["output"] + np.where(parts["time"] > kick, 0.2 * np.exp(-(parts["time"] - kick) / TAU), 0.0)
    found = measure(dict(parts, output=kicked), 2)
    assert found[1].track_start == pytest.approx(kick - EDGE / 2, abs=0.01e-9)
    assert found[1].track_settle == pytest.approx(TAU * np.log(0.2 / BAND), abs=0.2e-9)


def test_strobe_on_the_falling_edge_fails():
    with pytest.raises(sampling.SamplingError, match="not on a rising clock edge"):
        measure(record([15], shift=PERIOD / 2), 1)


def test_missing_strobe_fails():
    with pytest.raises(sampling.SamplingError, match="1 strobes where 2 are expected"):
        measure(record([15]), 2)


def test_strobe_with_no_position_on_fails():
    parts = record([15])
    with pytest.raises(sampling.SamplingError, match="0 enables are high"):
        measure(dict(parts, enables=[parts["enables"][1], parts["enables"][1]]), 1)


def test_conversion_cut_by_the_record_fails():
    with pytest.raises(sampling.SamplingError, match="does not end in the record"):
        measure(record([15], stop_cycles=25), 1)


def test_drifting_output_fails():
    with pytest.raises(sampling.SamplingError, match="still moves"):
        measure(record([15], tau=10 * TAU, stop_cycles=40), 1)


def test_garbled_input_fails():
    parts = record([15])
    held = parts["held"].copy()
    held[100] = np.nan
    with pytest.raises(sampling.SamplingError, match="held sample"):
        measure(dict(parts, held=held), 1)
    with pytest.raises(sampling.SamplingError):
        measure(dict(parts, time=parts["time"][:-1], output=parts["output"][:-1]), 1)


# command line

def test_command_line_prints_figures(tmp_path, capsys):
    write(tmp_path, record([15, 39], stop_cycles=60, cut_cycle=39, offset=0.4e-3, tau=TAU / 4))
    sampling.main(["--dir", str(tmp_path), *ARGUMENTS, "--strobes", "2", "--cut", "1"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("strobe at 300.05 ns: position 0, settled -800.000 mV over its own conversion, "
                               "held -799.600 mV at 315.05 ns, error 0.4000 mV")
    assert "position 0, settled -800.000 mV before the strobe" in lines[1]
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(figures["sample_error_mv"]) == pytest.approx(0.4, abs=1e-6)
    assert float(figures["track_settle_ns"]) == pytest.approx(TAU / 4 * np.log(0.8 / BAND) * 1e9, abs=0.1)
    assert float(figures["strobe_width_ns"]) == pytest.approx(19.9, abs=0.01)


def test_command_line_missing_held_vector_fails(tmp_path):
    names = ["vdiff", "clk", "sample", "convert", "busy", "bottom", "top", "en0", "en1"]
    write(tmp_path, record([15]), names)
    with pytest.raises(SystemExit, match="sampling: .*no vector held"):
        sampling.main(["--dir", str(tmp_path), *ARGUMENTS, "--strobes", "1"])


@pytest.mark.parametrize("name", ["sampling_garbled.dat", "sampling_no_held.dat", "absent.dat"])
def test_command_line_bad_file_fails(tmp_path, name):
    source = CASES / name
    if source.exists():
        (tmp_path / "front.dat").write_text(source.read_text())
    with pytest.raises(SystemExit, match="sampling: "):
        sampling.main(["--dir", str(tmp_path), *ARGUMENTS, "--strobes", "1"])


# swap pairs

def pair(flip_cycle=17, strobe_cycles=(15, 39), crossed_stop=None):
    """Position 0 read straight at the first strobe, then crossed from flip_cycle after a one-cycle break;
    the output settles to +0.8 V and flips with the crossing."""
    parts = record(list(strobe_cycles), level=0.8)
    time = parts["time"]
    flip = flip_cycle * PERIOD
    parts["output"] = np.where(time < flip, parts["output"], settle(time, flip, np.interp(flip, time, parts["output"]),
                                                                    -0.8))
    rises = np.array(strobe_cycles) * PERIOD
    for rise, back in zip(rises, rises + CONVERT * PERIOD):
        inside = (time > rise + BOTTOM_DELAY) & (time < back)
        parts["held"][inside] = np.interp(rise + BOTTOM_DELAY, time, parts["output"])
    outside = ~np.any([(time > rise + BOTTOM_DELAY) & (time < rise + CONVERT * PERIOD) for rise in rises], axis=0)
    parts["held"][outside] = parts["output"][outside]
    end = time[-1] + 1
    parts["swaps"] = {"straight": square(time, [5 * PERIOD], [flip - PERIOD]),
                      "crossed": square(time, [flip], [crossed_stop * PERIOD if crossed_stop else end])}
    return parts


def test_pair_polarities_and_flip_inside_the_conversion():
    first, second = measure(pair(), 2, swaps=pair()["swaps"])
    assert (first.polarity, second.polarity) == ("straight", "crossed")
    # the flip moves the output under the straight sample's conversion, so it counts as settled before
    assert first.reference == sampling.BEFORE
    assert first.settled == pytest.approx(0.8, abs=1e-4)
    assert second.settled == pytest.approx(-0.8, abs=1e-6)
    # the flip at cycle 17 ends before the capacitors return at cycle 29, which starts the window
    assert second.track_start == pytest.approx(29 * PERIOD - EDGE / 2, abs=0.05e-9)
    assert second.reference == sampling.OWN


def test_a_flip_after_the_return_starts_the_window():
    parts = pair(flip_cycle=31)
    second = measure(parts, 2, swaps=parts["swaps"])[1]
    assert second.track_start == pytest.approx(31 * PERIOD + EDGE / 2, abs=0.05e-9)
    assert second.track_settle == pytest.approx(TAU * np.log(1.6 / BAND), abs=0.2e-9)


def test_no_swap_enables_take_the_position_alone():
    parts = pair()
    assert [strobe.polarity for strobe in measure(parts, 2)] == ["", ""]


@pytest.mark.parametrize("spoil, message", [
    (lambda swaps: swaps.__setitem__("crossed", np.maximum(swaps["crossed"], swaps["straight"])), "2 swap enables"),
    (lambda swaps: swaps.__setitem__("crossed", np.zeros_like(swaps["crossed"])), "0 swap enables"),
])
def test_swap_enables_at_a_strobe_must_be_one(spoil, message):
    parts = pair()
    spoil(parts["swaps"])
    with pytest.raises(sampling.SamplingError, match=message):
        measure(parts, 2, swaps=parts["swaps"])


def test_a_reset_in_the_crossed_conversion_is_the_only_cut():
    parts = pair(crossed_stop=45)
    parts["enables"][0] = square(parts["time"], [5 * PERIOD], [45 * PERIOD])
    strobes = measure(parts, 2, 1, swaps=parts["swaps"])
    assert [strobe.reference for strobe in strobes] == [sampling.BEFORE, sampling.BEFORE]
    with pytest.raises(sampling.SamplingError, match="1 strobes lose their position"):
        measure(parts, 2, 0, swaps=parts["swaps"])


def test_cli_swaps_need_two_names(tmp_path):
    parts = pair()
    write(tmp_path, parts)
    with pytest.raises(SystemExit, match="straight and crossed expected"):
        sampling.main(["--dir", str(tmp_path), *ARGUMENTS, "--strobes", "2", "--swaps", "en1"])


def test_sample_crossed_must_name_each_polarity():
    parts = pair()
    named = square(parts["time"], [39 * PERIOD], [40 * PERIOD])
    assert len(measure(parts, 2, swaps=parts["swaps"], named=named)) == 2
    with pytest.raises(sampling.SamplingError, match="does not name the crossed strobe at 780"):
        measure(parts, 2, swaps=parts["swaps"], named=np.zeros_like(named))
    with pytest.raises(sampling.SamplingError, match="does not name the straight strobe at 300"):
        measure(parts, 2, swaps=parts["swaps"], named=square(parts["time"], [15 * PERIOD], [40 * PERIOD]))
