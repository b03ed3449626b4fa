"""Every position of the front end against its own sense point, and zero against a sense point at zero differential."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from alcentro import waveform
from alcentro.worst import worst

GAIN = 4
CHANNELS = 8
ZERO = 8
CM_TARGET_V = 0.8
CM_TOLERANCE_V = 0.05
# a channel on the gain line must be well away from zero differential, and the calibration
# point must be exactly at it
MIN_SENSE_V = 0.01
ZERO_SENSE_V = 1e-9


class PositionsError(ValueError):
    pass


@dataclass(frozen=True)
class Reading:
    point: int
    position: int
    sense: float
    output: float


@dataclass(frozen=True)
class Judgement:
    readings: dict
    gains: dict
    errors: dict
    mean_gain: float
    position_error: tuple
    gain_error: tuple
    zero_output: float
    calibration_residual: float
    calibration_output: float


def readings(outputs, commons, senses, enables, cm_target=CM_TARGET_V, cm_tolerance=CM_TOLERANCE_V):
    """One Reading a sweep point: the position whose enable is high, its channel's sense voltage, the output."""
    if len(senses) != CHANNELS:
        raise PositionsError(f"{len(senses)} sense vectors where {CHANNELS} are needed")
    if len(enables) != CHANNELS + 1:
        raise PositionsError(f"{len(enables)} enable vectors where {CHANNELS + 1} are needed")
    outputs = np.asarray(outputs, dtype=float)
    columns = [np.asarray(column, dtype=float) for column in (commons, *senses, *enables)]
    if outputs.ndim != 1 or outputs.size == 0 or any(column.shape != outputs.shape for column in columns):
        raise PositionsError("every vector must hold one value for each sweep point")
    commons, senses, enables = columns[0], columns[1:1 + CHANNELS], columns[1 + CHANNELS:]
    high = max(float(np.max(enable)) for enable in enables)
    if not high > 0:
        raise PositionsError("no enable is ever high")

    found = []
    for point in range(outputs.size):
        on = [position for position, enable in enumerate(enables) if enable[point] > high / 2]
        if len(on) != 1:
            raise PositionsError(f"point {point}: {len(on)} enables high, exactly one expected")
        if abs(commons[point] - cm_target) > cm_tolerance:
            raise PositionsError(f"point {point}: output common mode {commons[point]:.4f} V, expected "
                                 f"{cm_target} +- {cm_tolerance} V")
        position = on[0]
        sense = 0.0 if position == ZERO else float(senses[position][point])
        found.append(Reading(point, position, sense, float(outputs[point])))
    return found


def judge(found, gain=GAIN):
    """Gains, errors against the mean gain line, zero's output and its residual against channel 0 at zero."""
    channel = {}
    zero = []
    calibration = []
    for reading in found:
        if reading.position == ZERO:
            zero.append(reading)
        elif reading.position == 0 and abs(reading.sense) < ZERO_SENSE_V:
            calibration.append(reading)
        elif abs(reading.sense) < MIN_SENSE_V:
            raise PositionsError(f"point {reading.point}: channel {reading.position} at {reading.sense * 1e3:.3f} mV, "
                                 f"too near zero differential to check its wiring")
        elif reading.position in channel:
            raise PositionsError(f"channel {reading.position} is closed at points {channel[reading.position].point} "
                                 f"and {reading.point}")
        else:
            channel[reading.position] = reading
    missing = sorted(set(range(CHANNELS)) - set(channel))
    if missing:
        raise PositionsError(f"channel {', '.join(map(str, missing))} never closed with a sense level")
    if len(zero) != 1:
        raise PositionsError(f"zero closed at {len(zero)} points, exactly one expected")
    if len(calibration) != 1:
        raise PositionsError(f"channel 0 at zero differential at {len(calibration)} points, exactly one expected")

    channel = dict(sorted(channel.items()))
    gains = {position: reading.output / (gain * reading.sense) for position, reading in channel.items()}
    mean_gain = float(np.mean(list(gains.values())))
    errors = {position: reading.output - mean_gain * gain * reading.sense
              for position, reading in channel.items()}
    worst_error = worst({position: abs(value) for position, value in errors.items()}, "max")
    worst_gain = worst({position: abs(value - 1) for position, value in gains.items()}, "max")
    return Judgement(channel, gains, errors, mean_gain,
                     (worst_error[0], errors[worst_error[0]]), (worst_gain[0], gains[worst_gain[0]] - 1),
                     zero[0].output, zero[0].output - calibration[0].output, calibration[0].output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alcentro.positions", description=__doc__)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--file", required=True, help="wrdata file of the select sweep")
    args = parser.parse_args(argv)

    try:
        path = waveform.run_folder(args.dir) / args.file
        _, _, vectors = waveform.read(path)
        found = readings(waveform.vector(vectors, "output", path), waveform.vector(vectors, "common", path),
                         [waveform.vector(vectors, f"sense{index}", path) for index in range(CHANNELS)],
                         [waveform.vector(vectors, f"enable{index}", path) for index in range(CHANNELS + 1)])
        result = judge(found)
    except ValueError as error:
        sys.exit(f"positions: {error}")

    for position, gain in result.gains.items():
        reading = result.readings[position]
        print(f"position {position}: sense {reading.sense * 1e3:.3f} mV, output {reading.output * 1e3:.4f} mV, "
              f"gain error {(gain - 1) * 100:.4f}%, off the mean gain line by {result.errors[position] * 1e3:.4f} mV",
              file=sys.stderr)
    print(f"zero: output {result.zero_output * 1e3:.4f} mV; channel 0 at zero differential "
          f"{result.calibration_output * 1e3:.4f} mV; mean gain {result.mean_gain:.6f}", file=sys.stderr)
    print(f"position_error_mv = {abs(result.position_error[1]) * 1e3:.6g}")
    print(f"gain_error_pct = {result.gain_error[1] * 100:.6g}")
    print(f"zero_output_mv = {abs(result.zero_output) * 1e3:.6g}")
    print(f"calibration_residual_mv = {abs(result.calibration_residual) * 1e3:.6g}")

    # signed, for the offset's spread over mismatch samples and the datasheet's table
    print(f"output_offset_mv = {result.zero_output * 1e3:.6g}")
    print(f"sense_offset_mv = {result.zero_output / (GAIN * result.mean_gain) * 1e3:.6g}")
    for position, gain in result.gains.items():
        print(f"gain_error_{position}_pct = {(gain - 1) * 100:.6g}")


if __name__ == "__main__":
    main()
