import numpy as np
import pytest

from alcentro import sampling

PERIOD = 20e-9
EDGE = 0.1e-9
HIGH = 1.8
TAU = 12e-9
STEP = 1.6
BAND = 1.6e-3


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


def record(strobe_cycles, enable_cycle=5, levels=(-0.8,), tau=TAU, stop_cycles=None, shift=0.0):
    """One position on from enable_cycle; the output settles on it; strobes at the given cycles."""
    stop_cycles = stop_cycles or strobe_cycles[-1] + 20
    time = grid(stop_cycles * PERIOD)
    rises = np.array(strobe_cycles) * PERIOD + shift
    sample = square(time, rises, rises + PERIOD)
    convert = square(time, rises, rises + 14 * PERIOD)
    enable = square(time, [enable_cycle * PERIOD], [time[-1] + 1])
    other = np.zeros_like(time)
    output = settle(time, enable_cycle * PERIOD, 0.0, levels[0], tau)
    return time, output, clock(time), sample, convert, [enable, other]


def measure(parts, expected):
    time, output, clock_signal, sample, convert, enables = parts
    return sampling.strobes(time, output, clock_signal, sample, convert, enables, expected)


def test_settled_first_order_step():
    found = measure(record([15]), 1)
    assert len(found) == 1
    strobe = found[0]
    assert strobe.position == 0
    assert strobe.settled == pytest.approx(-0.8, abs=1e-6)
    # 0.8 V to within 1.6 mV takes tau ln(500)
    assert strobe.track_settle == pytest.approx(TAU * np.log(0.8 / BAND), abs=0.1e-9)
    # 200 ns of tracking leaves 0.8 exp(-200/12) V
    assert strobe.error == pytest.approx(0.8 * np.exp(-200e-9 / TAU), rel=0.05)
    assert strobe.width == pytest.approx(PERIOD - EDGE, abs=0.01e-9)


def test_slow_settling_is_reported_large():
    fast = measure(record([15]), 1)[0]
    slow = measure(record([15], tau=4 * TAU, stop_cycles=60), 1)[0]
    assert slow.track_settle == pytest.approx(4 * fast.track_settle, rel=0.02)
    assert slow.error > 1.6e-3


def test_track_starts_at_the_end_of_a_conversion():
    time, output, clock_signal, sample, convert, enables = record([15, 39], stop_cycles=60)
    # the capacitor returns at cycle 29 and kicks the output by 0.2 V
    kick = 29 * PERIOD
    output = output + np.where(time > kick, 0.2 * np.exp(-(time - kick) / TAU), 0.0)
    found = sampling.strobes(time, output, clock_signal, sample, convert, enables, 2)
    assert found[1].track_start == pytest.approx(kick - EDGE / 2, abs=0.01e-9)
    assert found[1].track_settle == pytest.approx(TAU * np.log(0.2 / BAND), abs=0.2e-9)


def test_worst_of_two_strobes_in_both_orders():
    for order in ((15, 39), (39, 15)):
        time, output, clock_signal, sample, convert, enables = record(sorted(order), stop_cycles=60)
        late = max(order) * PERIOD
        # a 2 mV error on one strobe only, decaying after it
        output = output + np.where(abs(time - late) < 2e-9, 2e-3, 0.0)
        found = sampling.strobes(time, output, clock_signal, sample, convert, enables, 2)
        errors = [strobe.error for strobe in found]
        assert errors[1] == pytest.approx(2e-3, abs=1e-5)
        assert errors[0] < 1e-4


def test_negative_step_reads_positive_error():
    high = measure(record([15], levels=(0.8,)), 1)[0]
    low = measure(record([15], levels=(-0.8,)), 1)[0]
    assert high.error == pytest.approx(low.error, rel=1e-6)
    assert high.settled == pytest.approx(-low.settled, abs=1e-6)


def test_strobe_on_the_falling_edge_fails():
    with pytest.raises(sampling.SamplingError, match="not on a rising clock edge"):
        measure(record([15], shift=PERIOD / 2), 1)


def test_missing_strobe_fails():
    with pytest.raises(sampling.SamplingError, match="1 strobes where 2 are expected"):
        measure(record([15]), 2)


def test_strobe_with_no_position_on_fails():
    time, output, clock_signal, sample, convert, enables = record([15])
    with pytest.raises(sampling.SamplingError, match="0 enables are high"):
        sampling.strobes(time, output, clock_signal, sample, convert, [enables[1], enables[1]], 1)


def test_conversion_cut_by_the_record_fails():
    with pytest.raises(sampling.SamplingError, match="does not end in the record"):
        measure(record([15], stop_cycles=25), 1)


def test_drifting_output_fails():
    with pytest.raises(sampling.SamplingError, match="still moves"):
        measure(record([15], tau=10 * TAU, stop_cycles=40), 1)


def test_garbled_input_fails():
    time, output, clock_signal, sample, convert, enables = record([15])
    output[100] = np.nan
    with pytest.raises(sampling.SamplingError):
        sampling.strobes(time, output, clock_signal, sample, convert, enables, 1)
    with pytest.raises(sampling.SamplingError):
        sampling.strobes(time[:-1], output[:-1], clock_signal, sample, convert, enables, 1)


def test_command_line_prints_figures(tmp_path, capsys):
    time, output, clock_signal, sample, convert, enables = record([15])
    names = ["time", "vdiff", "clk", "sample", "convert", "en0", "en1"]
    table = np.column_stack([time, output, clock_signal, sample, convert, *enables])
    np.savetxt(tmp_path / "front.dat", table, header=" ".join(names), comments="")
    sampling.main(["--dir", str(tmp_path), "--file", "front.dat", "--output", "vdiff", "--clock", "clk",
                   "--sample", "sample", "--convert", "convert", "--enables", "en0,en1", "--strobes", "1"])
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(figures["track_settle_ns"]) == pytest.approx(TAU * np.log(0.8 / BAND) * 1e9, abs=0.1)
    assert float(figures["strobe_width_ns"]) == pytest.approx(19.9, abs=0.01)


def test_command_line_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit) as exit_info:
        sampling.main(["--dir", str(tmp_path), "--file", "none.dat", "--output", "vdiff", "--clock", "clk",
                       "--sample", "sample", "--convert", "convert", "--enables", "en0,en1", "--strobes", "1"])
    assert "sampling:" in str(exit_info.value)


def test_kick_during_the_strobe_edge_is_not_the_sample():
    time, output, clock_signal, sample, convert, enables = record([15])
    edge_start = 15 * PERIOD
    kicked = output + np.where((time > edge_start + 0.002e-9) & (time < edge_start + 3e-9), 30e-3, 0.0)
    strobe = sampling.strobes(time, kicked, clock_signal, sample, convert, enables, 1)[0]
    assert strobe.instant == pytest.approx(edge_start + sampling.FOOT_FRACTION * EDGE, abs=2e-12)
    assert strobe.error < 1e-4
    # the same kick before the edge is read
    early = output + np.where((time > edge_start - 3e-9) & (time < edge_start + 3e-9), 30e-3, 0.0)
    assert sampling.strobes(time, early, clock_signal, sample, convert, enables, 1)[0].error > 29e-3
