"""Positions measurement.

positions_tt.dat is the select sweep of one run of benches/positions.sp at tt, made by signoff sim with
every block extracted, the crossing included. positions_no_zero.dat drops its enable8 column and
positions_garbled.dat spoils one number of it.
"""

import subprocess
import sys
from pathlib import Path

import pytest

from alcentro import positions

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SENSES = [0.2, -0.2, 0.1, -0.1, 0.05, -0.15, 0.15, -0.05]
LEVELS = [0.4, 0.4, 0.35, 0.45, 0.45, 0.38, 0.42, 0.35]
CMS = [0.30, 0.35, 0.40, 0.45, 0.50]
POINTS = 27


def sweep(gain=0.98, shifts=None, zero=0.0, calibration=None, offset=0.0, crossed_shifts=None, order=None):
    """Columns of a select sweep: channels 0 to 7 straight and crossed, zero, then channel 0 at zero
    differential at each of CMS straight and crossed. offset is added to every output, shifts to a
    straight channel's output, crossed_shifts to a crossed one's, and calibration (by common mode) to channel 0's
    at zero differential."""
    shifts = shifts or {}
    crossed_shifts = crossed_shifts or {}
    calibration = calibration or {}
    order = order or list(range(POINTS))
    outputs, commons, enables = [], [], [[] for _ in range(9)]
    senses = [[] for _ in range(8)]
    levels = [[] for _ in range(8)]
    swaps = [[], []]
    for point in order:
        crossed = 8 <= point < 16 or point > 21
        position = point % 8 if point < 16 else (8 if point == 16 else 0)
        cm = CMS[(point - 17) % 5] if point > 16 else None
        for channel in range(8):
            senses[channel].append(0.0 if (cm is not None and channel == 0) else SENSES[channel])
            levels[channel].append(cm if (cm is not None and channel == 0) else LEVELS[channel])
        for index in range(9):
            enables[index].append(1.8 if index == position else 0.0)
        swaps[0].append(0.0 if crossed else 1.8)
        swaps[1].append(1.8 if crossed else 0.0)
        sign = -1 if crossed else 1
        if point == 16:
            outputs.append(zero + offset)
        elif cm is not None:
            outputs.append(calibration.get(cm, 0.0) + offset)
        else:
            extra = crossed_shifts.get(position, 0.0) if crossed else shifts.get(position, 0.0)
            outputs.append(sign * 4 * gain * SENSES[position] + offset + extra)
        commons.append(0.8)
    return outputs, commons, senses, levels, enables, swaps


def judged(**options):
    return positions.judge(positions.readings(*sweep(**options)), 0.4)


def test_known_answer():
    result = judged(shifts={3: 0.8e-3}, zero=2.5e-3, calibration={0.4: 2.2e-3})
    # channel 3 alone is 0.8 mV off, so the mean gain moves by its eighth
    shifted_gain = 0.98 + (0.8e-3 / (4 * -0.1)) / 8
    assert result.mean_gain == pytest.approx(shifted_gain, rel=1e-12)
    assert result.position_error[0] == 3
    assert result.position_error[1] == pytest.approx(0.8e-3 - (shifted_gain - 0.98) * 4 * -0.1, rel=1e-9)
    assert result.gain_error == (3, pytest.approx(0.98 + 0.8e-3 / (4 * -0.1) - 1, rel=1e-9))
    assert result.zero_output == pytest.approx(2.5e-3)
    assert result.calibration_residual == pytest.approx(0.3e-3, rel=1e-9)
    # half the pair carries half the shift of the straight reading
    assert result.swap_error[0] == 3
    assert result.swap_error[1] == pytest.approx(0.4e-3 - 0.4e-3 / 8, rel=1e-9)


def test_exact_gain_line_has_no_error():
    result = judged(gain=0.97)
    assert result.mean_gain == pytest.approx(0.97, rel=1e-12)
    assert abs(result.position_error[1]) < 1e-15
    assert result.gain_error[1] == pytest.approx(-0.03, rel=1e-9)
    assert result.swap_gains[5] == pytest.approx(0.97, rel=1e-12)


def test_an_offset_cancels_in_the_pair_but_not_in_the_straight_reading():
    result = judged(offset=3e-3, zero=0.0)
    assert abs(result.swap_error[1]) < 1e-15
    assert result.pairs[4] == pytest.approx(4 * 0.98 * 0.05, rel=1e-12)
    assert abs(result.position_error[1]) > 1e-3
    assert all(abs(value) < 1e-15 for value in result.swap_residuals.values())


def test_residuals_by_common_mode():
    # a common-mode error of 8 mV per volt from 0.4 V, the same in both readings of a pair
    calibration = {cm: 8e-3 * (cm - 0.4) for cm in CMS}
    result = judged(calibration=calibration)
    assert sorted(result.zero_residuals) == CMS
    assert result.zero_residuals[0.3] == pytest.approx(0.8e-3, rel=1e-9)
    assert result.zero_residuals[0.5] == pytest.approx(-0.8e-3, rel=1e-9)
    assert result.calibration_residual == pytest.approx(0.0, abs=1e-15)
    assert all(abs(value) < 1e-15 for value in result.swap_residuals.values())
    assert abs(result.zero_residual[1]) == pytest.approx(0.8e-3, rel=1e-9)


def test_crossed_switch_on_the_wrong_leg_misses_the_pair():
    outputs, commons, senses, levels, enables, swaps = sweep()
    # the crossed reading of channel 2 loses its sign
    outputs[10] = -outputs[10]
    result = positions.judge(positions.readings(outputs, commons, senses, levels, enables, swaps), 0.4)
    assert abs(result.position_error[1]) < 1e-15
    assert result.swap_error[0] == 2
    assert abs(result.swap_error[1]) > 0.1


def test_crossed_legs_stand_out():
    outputs, commons, senses, levels, enables, swaps = sweep()
    outputs[5] = -outputs[5]
    result = positions.judge(positions.readings(outputs, commons, senses, levels, enables, swaps), 0.4)
    assert result.position_error[0] == 5
    assert abs(result.position_error[1]) > 0.9


def test_a_factor_of_two_in_one_channel_is_an_error():
    outputs, commons, senses, levels, enables, swaps = sweep()
    outputs[6] = 2 * outputs[6]
    result = positions.judge(positions.readings(outputs, commons, senses, levels, enables, swaps), 0.4)
    assert result.position_error[0] == 6
    assert result.gain_error == (6, pytest.approx(2 * 0.98 - 1, rel=1e-9))


@pytest.mark.parametrize("shifts, position", [
    ({2: 0.5e-3, 6: -0.3e-3}, 2),
    ({2: 0.3e-3, 6: -0.5e-3}, 6),
])
def test_largest_error_in_either_order(shifts, position):
    assert judged(shifts=shifts).position_error[0] == position
    assert judged(crossed_shifts=shifts).swap_error[0] == position


@pytest.mark.parametrize("first, second, worst", [
    (0.3e-3, -0.5e-3, 0.45),
    (0.5e-3, -0.3e-3, 0.35),
])
def test_worst_common_mode_in_either_order(first, second, worst):
    outputs, commons, senses, levels, enables, swaps = sweep()
    # crossed readings at 0.35 and 0.45 V
    outputs[23] -= 2 * first
    outputs[25] -= 2 * second
    result = positions.judge(positions.readings(outputs, commons, senses, levels, enables, swaps), 0.4)
    assert result.swap_residual[0] == pytest.approx(worst)
    assert result.swap_residual[1] == pytest.approx(max(first, -second, key=abs) * (1 if worst == 0.35 else -1))


def test_residual_keeps_its_sign_and_order_of_points_does_not_matter():
    forward = judged(zero=1.0e-3, calibration={0.4: 1.5e-3})
    backward = judged(zero=1.0e-3, calibration={0.4: 1.5e-3}, order=list(reversed(range(POINTS))))
    assert forward.calibration_residual == pytest.approx(-0.5e-3, rel=1e-9)
    assert backward.calibration_residual == forward.calibration_residual
    assert backward.swap_residuals == forward.swap_residuals


@pytest.mark.parametrize("spoil, message", [
    (lambda columns: columns[4][2].__setitem__(0, 1.8), "2 enables high"),
    (lambda columns: columns[4][8].__setitem__(16, 0.0), "0 enables high"),
    (lambda columns: columns[5][1].__setitem__(3, 1.8), "2 swap enables high"),
    (lambda columns: columns[5][0].__setitem__(3, 0.0), "0 swap enables high"),
    (lambda columns: columns[1].__setitem__(4, 0.6), "common mode"),
    (lambda columns: columns[2][4].__setitem__(4, 0.001), "too near zero differential"),
    (lambda columns: columns[2][4].__setitem__(12, 0.06), "read straight at 50.000 mV and crossed at 60.000"),
])
def test_bad_sweep_fails(spoil, message):
    columns = sweep()
    spoil(columns)
    with pytest.raises(positions.PositionsError, match=message):
        positions.judge(positions.readings(*columns), 0.4)


def test_missing_points_fail():
    def judge(order, reference=0.4):
        return positions.judge(positions.readings(*sweep(order=order)), reference)

    with pytest.raises(positions.PositionsError, match="channel 7 never read straight"):
        judge([point for point in range(POINTS) if point != 7])
    with pytest.raises(positions.PositionsError, match="channel 3 never read crossed"):
        judge([point for point in range(POINTS) if point != 11])
    with pytest.raises(positions.PositionsError, match="zero read straight at 0 points"):
        judge([point for point in range(POINTS) if point != 16])
    with pytest.raises(positions.PositionsError, match="read straight at .* and crossed at"):
        judge([point for point in range(POINTS) if point != 24])
    with pytest.raises(positions.PositionsError, match="never read at zero differential at zero_ref"):
        judge(list(range(POINTS)), reference=0.42)
    with pytest.raises(positions.PositionsError, match="never read at zero differential$"):
        judge(list(range(17)))
    with pytest.raises(positions.PositionsError, match="read straight at points 17 and 27"):
        judge(list(range(POINTS)) + [17])


def run(name, tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "positions.dat").write_bytes((CASES / name).read_bytes())
    return subprocess.run([sys.executable, "-m", "alcentro.positions", "--dir", str(folder), "--file", "positions.dat"],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_on_a_run(tmp_path):
    done = run("positions_tt.dat", tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["position_error_mv"]) == pytest.approx(0.227096, rel=1e-4)
    assert float(figures["swap_error_mv"]) == pytest.approx(0.227096, rel=1e-4)
    assert float(figures["swap_residual_mv"]) < 1e-6
    assert float(figures["gain_error_pct"]) == pytest.approx(-1.73981, rel=1e-4)
    assert float(figures["zero_output_mv"]) < 1e-6
    assert float(figures["calibration_residual_mv"]) < 1e-6
    assert "position 5: sense -150.000 mV" in done.stderr
    assert float(figures["gain_error_3_pct"]) == pytest.approx(-1.73981, rel=1e-4)
    assert float(figures["gain_error_2_pct"]) == pytest.approx(-1.6273, rel=1e-3)
    assert abs(float(figures["output_offset_mv"])) < 1e-6


@pytest.mark.parametrize("name, message", [
    ("positions_no_zero.dat", "no vector enable8"),
    ("positions_garbled.dat", "not a number"),
    ("positions_absent.dat", "cannot be read"),
])
def test_cli_bad_input_fails(name, message, tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    if (CASES / name).exists():
        (folder / "positions.dat").write_bytes((CASES / name).read_bytes())
    done = subprocess.run([sys.executable, "-m", "alcentro.positions", "--dir", str(folder), "--file", "positions.dat"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert message in done.stderr


def test_cli_offsets_keep_sign_and_scale(tmp_path):
    outputs, commons, senses, levels, enables, swaps = sweep(zero=-2e-3, calibration={0.4: -2.1e-3, 0.3: 1e-3})
    names = ["select", "output", "common", *(f"sense{index}" for index in range(8)),
             *(f"level{index}" for index in range(8)), *(f"enable{index}" for index in range(9)), "straight", "crossed",
             "reference"]
    columns = [list(range(POINTS)), outputs, commons, *senses, *levels, *enables, *swaps, [0.4] * POINTS]
    folder = tmp_path / "run"
    folder.mkdir()
    rows = [" ".join(names)] + [" ".join(f"{column[row]:.10e}" for column in columns) for row in range(POINTS)]
    (folder / "positions.dat").write_text("\n".join(rows) + "\n")
    done = subprocess.run([sys.executable, "-m", "alcentro.positions", "--dir", str(folder), "--file", "positions.dat"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["output_offset_mv"]) == pytest.approx(-2.0, rel=1e-6)
    assert float(figures["sense_offset_mv"]) == pytest.approx(-2.0 / (4 * 0.98), rel=1e-6)
    assert float(figures["zero_output_mv"]) == pytest.approx(2.0, rel=1e-6)
    assert float(figures["calibration_residual_mv"]) == pytest.approx(0.1, rel=1e-6)
    assert float(figures["zero_residual_300_mv"]) == pytest.approx(3.0, rel=1e-6)
    assert float(figures["zero_residual_mv"]) == pytest.approx(3.0, rel=1e-6)
    assert float(figures["swap_residual_mv"]) < 1e-9
