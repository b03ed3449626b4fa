"""Positions measurement.

positions_tt.dat is the select sweep of one run of benches/positions.sp at tt, made by signoff sim with
the amplifier's blocks extracted and the multiplexer from its schematic. positions_no_zero.dat drops
its last column (enable8) and positions_garbled.dat spoils one number of it.
"""

import subprocess
import sys
from pathlib import Path

import pytest

from alcentro import positions

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SENSES = [0.2, -0.2, 0.1, -0.1, 0.05, -0.15, 0.15, -0.05]


def sweep(gain=0.98, shifts=None, zero=0.0, calibration=0.0, order=None):
    """Columns of a select sweep: channels 0 to 7, zero, channel 0 at zero differential."""
    shifts = shifts or {}
    order = order or list(range(10))
    outputs, commons, enables = [], [], [[] for _ in range(9)]
    senses = [[] for _ in range(8)]
    for point in order:
        position = 0 if point == 9 else point
        for channel in range(8):
            senses[channel].append(0.0 if (point == 9 and channel == 0) else SENSES[channel])
        for index in range(9):
            enables[index].append(1.8 if index == position else 0.0)
        if point == 8:
            outputs.append(zero)
        elif point == 9:
            outputs.append(calibration)
        else:
            outputs.append(4 * gain * SENSES[point] + shifts.get(point, 0.0))
        commons.append(0.8)
    return outputs, commons, senses, enables


def judged(**options):
    return positions.judge(positions.readings(*sweep(**options)))


def test_known_answer():
    result = judged(shifts={3: 0.8e-3}, zero=2.5e-3, calibration=2.2e-3)
    # channel 3 alone is 0.8 mV off, so the mean gain moves by its eighth
    shifted_gain = 0.98 + (0.8e-3 / (4 * -0.1)) / 8
    assert result.mean_gain == pytest.approx(shifted_gain, rel=1e-12)
    assert result.position_error[0] == 3
    assert result.position_error[1] == pytest.approx(0.8e-3 - (shifted_gain - 0.98) * 4 * -0.1, rel=1e-9)
    assert result.gain_error == (3, pytest.approx(0.98 + 0.8e-3 / (4 * -0.1) - 1, rel=1e-9))
    assert result.zero_output == pytest.approx(2.5e-3)
    assert result.calibration_residual == pytest.approx(0.3e-3, rel=1e-9)


def test_exact_gain_line_has_no_error():
    result = judged(gain=0.97)
    assert result.mean_gain == pytest.approx(0.97, rel=1e-12)
    assert abs(result.position_error[1]) < 1e-15
    assert result.gain_error[1] == pytest.approx(-0.03, rel=1e-9)


def test_crossed_legs_stand_out():
    outputs, commons, senses, enables = sweep()
    outputs[5] = -outputs[5]
    result = positions.judge(positions.readings(outputs, commons, senses, enables))
    assert result.position_error[0] == 5
    assert abs(result.position_error[1]) > 0.9


def test_a_factor_of_two_in_one_channel_is_an_error():
    outputs, commons, senses, enables = sweep()
    outputs[6] = 2 * outputs[6]
    result = positions.judge(positions.readings(outputs, commons, senses, enables))
    assert result.position_error[0] == 6
    assert result.gain_error == (6, pytest.approx(2 * 0.98 - 1, rel=1e-9))


@pytest.mark.parametrize("shifts, position", [
    ({2: 0.5e-3, 6: -0.3e-3}, 2),
    ({2: 0.3e-3, 6: -0.5e-3}, 6),
])
def test_largest_error_in_either_order(shifts, position):
    assert judged(shifts=shifts).position_error[0] == position


def test_residual_keeps_its_sign_and_order_of_points_does_not_matter():
    forward = judged(zero=1.0e-3, calibration=1.5e-3)
    backward = judged(zero=1.0e-3, calibration=1.5e-3, order=list(reversed(range(10))))
    assert forward.calibration_residual == pytest.approx(-0.5e-3, rel=1e-9)
    assert backward.calibration_residual == forward.calibration_residual


@pytest.mark.parametrize("spoil, message", [
    (lambda columns: columns[3][2].__setitem__(0, 1.8), "2 enables high"),
    (lambda columns: columns[3][8].__setitem__(8, 0.0), "0 enables high"),
    (lambda columns: columns[1].__setitem__(4, 0.6), "common mode"),
    (lambda columns: columns[2][4].__setitem__(4, 0.001), "too near zero differential"),
])
def test_bad_sweep_fails(spoil, message):
    columns = sweep()
    spoil(columns)
    with pytest.raises(positions.PositionsError, match=message):
        positions.judge(positions.readings(*columns))


def test_missing_positions_fail():
    outputs, commons, senses, enables = sweep(order=[0, 1, 2, 3, 4, 5, 6, 8, 9])
    with pytest.raises(positions.PositionsError, match="channel 7 never closed"):
        positions.judge(positions.readings(outputs, commons, senses, enables))
    with pytest.raises(positions.PositionsError, match="zero closed at 0 points"):
        positions.judge(positions.readings(*sweep(order=[0, 1, 2, 3, 4, 5, 6, 7, 9])))
    with pytest.raises(positions.PositionsError, match="zero differential at 0 points"):
        positions.judge(positions.readings(*sweep(order=list(range(9)))))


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
    assert float(figures["position_error_mv"]) == pytest.approx(0.190948, rel=1e-4)
    assert float(figures["gain_error_pct"]) == pytest.approx(-1.65281, rel=1e-4)
    assert float(figures["zero_output_mv"]) < 1e-6
    assert float(figures["calibration_residual_mv"]) < 1e-6
    assert "position 5: sense -150.000 mV" in done.stderr
    assert float(figures["gain_error_3_pct"]) == pytest.approx(-1.65281, rel=1e-4)
    assert float(figures["gain_error_2_pct"]) == pytest.approx(-1.5587, rel=1e-3)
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
    outputs, commons, senses, enables = sweep(zero=-2e-3, calibration=-2.1e-3)
    names = ["select", "output", "common", *(f"sense{index}" for index in range(8)),
             *(f"enable{index}" for index in range(9))]
    columns = [list(range(10)), outputs, commons, *senses, *enables]
    folder = tmp_path / "run"
    folder.mkdir()
    rows = [" ".join(names)] + [" ".join(f"{column[row]:.10e}" for column in columns) for row in range(10)]
    (folder / "positions.dat").write_text("\n".join(rows) + "\n")
    done = subprocess.run([sys.executable, "-m", "alcentro.positions", "--dir", str(folder), "--file", "positions.dat"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["output_offset_mv"]) == pytest.approx(-2.0, rel=1e-6)
    assert float(figures["sense_offset_mv"]) == pytest.approx(-2.0 / (4 * 0.98), rel=1e-6)
    assert float(figures["zero_output_mv"]) == pytest.approx(2.0, rel=1e-6)
    assert float(figures["calibration_residual_mv"]) == pytest.approx(0.1, rel=1e-6)
