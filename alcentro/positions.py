"""Every position of the front end read straight and crossed against its own sense point, and zero against sense
points at zero differential over the common-mode range, each read both ways."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from alcentro import waveform
from alcentro.worst import worst

GAIN = 4
CHANNELS = 8
ZERO = 8
STRAIGHT = "straight"
CROSSED = "crossed"
CM_TARGET_V = 0.8
CM_TOLERANCE_V = 0.05
# a channel on the gain line must be well away from zero differential, and the calibration
# points must be exactly at it
MIN_SENSE_V = 0.01
ZERO_SENSE_V = 1e-9
# common modes of the calibration points are told apart to a microvolt
LEVEL_DIGITS = 6


class PositionsError(ValueError):
    pass


@dataclass(frozen=True)
class Reading:
    point: int
    position: int
    polarity: str
    sense: float
    level: float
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
    pairs: dict
    swap_gains: dict
    swap_errors: dict
    swap_error: tuple
    swap_residuals: dict
    zero_residuals: dict
    swap_residual: tuple
    zero_residual: tuple


def readings(outputs, commons, senses, levels, enables, swaps, cm_target=CM_TARGET_V, cm_tolerance=CM_TOLERANCE_V):
    """One Reading a sweep point: the position and the polarity that are on, its channel's sense voltage and
    common mode, the output."""
    if len(senses) != CHANNELS or len(levels) != CHANNELS:
        raise PositionsError(f"{len(senses)} sense and {len(levels)} level vectors where {CHANNELS} of each "
                             f"are needed")
    if len(enables) != CHANNELS + 1:
        raise PositionsError(f"{len(enables)} enable vectors where {CHANNELS + 1} are needed")
    if len(swaps) != 2:
        raise PositionsError(f"{len(swaps)} swap enable vectors where 2 (straight, crossed) are needed")
    outputs = np.asarray(outputs, dtype=float)
    columns = [np.asarray(column, dtype=float) for column in (commons, *senses, *levels, *enables, *swaps)]
    if outputs.ndim != 1 or outputs.size == 0 or any(column.shape != outputs.shape for column in columns):
        raise PositionsError("every vector must hold one value for each sweep point")
    commons = columns[0]
    senses = columns[1:1 + CHANNELS]
    levels = columns[1 + CHANNELS:1 + 2 * CHANNELS]
    enables = columns[1 + 2 * CHANNELS:2 + 3 * CHANNELS]
    swaps = columns[2 + 3 * CHANNELS:]
    high = max(float(np.max(enable)) for enable in (*enables, *swaps))
    if not high > 0:
        raise PositionsError("no enable is ever high")

    found = []
    for point in range(outputs.size):
        on = [position for position, enable in enumerate(enables) if enable[point] > high / 2]
        if len(on) != 1:
            raise PositionsError(f"point {point}: {len(on)} enables high, exactly one expected")
        polarity = [name for name, swap in zip((STRAIGHT, CROSSED), swaps) if swap[point] > high / 2]
        if len(polarity) != 1:
            raise PositionsError(f"point {point}: {len(polarity)} swap enables high, exactly one expected")
        if abs(commons[point] - cm_target) > cm_tolerance:
            raise PositionsError(f"point {point}: output common mode {commons[point]:.4f} V, expected "
                                 f"{cm_target} +- {cm_tolerance} V")
        position = on[0]
        if position == ZERO:
            sense, level = 0.0, float("nan")
        else:
            sense, level = float(senses[position][point]), float(levels[position][point])
        found.append(Reading(point, position, polarity[0], sense, level, float(outputs[point])))
    return found


def gain_line(senses, outputs, gain):
    """Gains of each channel, their mean, and each channel's distance from the mean gain line."""
    gains = {position: outputs[position] / (gain * senses[position]) for position in senses}
    mean_gain = float(np.mean(list(gains.values())))
    errors = {position: outputs[position] - mean_gain * gain * senses[position] for position in senses}
    return gains, mean_gain, errors


def largest(values):
    """(key, signed value) of the value largest in magnitude."""
    key, _ = worst({key: abs(value) for key, value in values.items()}, "max")
    return key, values[key]


def judge(found, reference, gain=GAIN):
    """Gain lines of the straight readings and of the pairs' half differences, zero's output, and the residuals
    of both calibrations at every common mode of channel 0 at zero differential. reference is zero_ref's
    common mode, at which the zero calibration is judged alone."""
    channel = {STRAIGHT: {}, CROSSED: {}}
    zero = []
    calibration = {STRAIGHT: {}, CROSSED: {}}
    for reading in found:
        if reading.position == ZERO:
            if reading.polarity == STRAIGHT:
                zero.append(reading)
        elif reading.position == 0 and abs(reading.sense) < ZERO_SENSE_V:
            level = round(reading.level, LEVEL_DIGITS)
            if level in calibration[reading.polarity]:
                raise PositionsError(f"channel 0 at zero differential and {level} V read {reading.polarity} at "
                                     f"points {calibration[reading.polarity][level].point} and {reading.point}")
            calibration[reading.polarity][level] = reading
        elif abs(reading.sense) < MIN_SENSE_V:
            raise PositionsError(f"point {reading.point}: channel {reading.position} at {reading.sense * 1e3:.3f} mV, "
                                 f"too near zero differential to check its wiring")
        elif reading.position in channel[reading.polarity]:
            raise PositionsError(f"channel {reading.position} is read {reading.polarity} at points "
                                 f"{channel[reading.polarity][reading.position].point} and {reading.point}")
        else:
            channel[reading.polarity][reading.position] = reading
    for polarity in (STRAIGHT, CROSSED):
        missing = sorted(set(range(CHANNELS)) - set(channel[polarity]))
        if missing:
            raise PositionsError(f"channel {', '.join(map(str, missing))} never read {polarity} with a sense level")
    if len(zero) != 1:
        raise PositionsError(f"zero read straight at {len(zero)} points, exactly one expected")
    if not calibration[STRAIGHT]:
        raise PositionsError("channel 0 is never read at zero differential")
    if set(calibration[STRAIGHT]) != set(calibration[CROSSED]):
        raise PositionsError(f"channel 0 at zero differential is read straight at {sorted(calibration[STRAIGHT])} V "
                             f"and crossed at {sorted(calibration[CROSSED])} V")
    reference = round(reference, LEVEL_DIGITS)
    if reference not in calibration[STRAIGHT]:
        raise PositionsError(f"channel 0 is never read at zero differential at zero_ref's {reference} V")

    straight = dict(sorted(channel[STRAIGHT].items()))
    crossed = channel[CROSSED]
    for position, reading in straight.items():
        if crossed[position].sense != reading.sense:
            raise PositionsError(f"channel {position} is read straight at {reading.sense * 1e3:.3f} mV and crossed "
                                 f"at {crossed[position].sense * 1e3:.3f} mV")
    senses = {position: reading.sense for position, reading in straight.items()}
    gains, mean_gain, errors = gain_line(senses, {position: reading.output for position, reading in straight.items()},
                                         gain)
    pairs = {position: (reading.output - crossed[position].output) / 2 for position, reading in straight.items()}
    swap_gains, _, swap_errors = gain_line(senses, pairs, gain)
    worst_gain = worst({position: abs(value - 1) for position, value in gains.items()}, "max")

    levels = sorted(calibration[STRAIGHT])
    swap_residuals = {level: (calibration[STRAIGHT][level].output - calibration[CROSSED][level].output) / 2
                      for level in levels}
    zero_residuals = {level: zero[0].output - calibration[STRAIGHT][level].output for level in levels}
    return Judgement(straight, gains, errors, mean_gain, largest(errors), (worst_gain[0], gains[worst_gain[0]] - 1),
                     zero[0].output, zero_residuals[reference], calibration[STRAIGHT][reference].output,
                     pairs, swap_gains, swap_errors, largest(swap_errors), swap_residuals, zero_residuals,
                     largest(swap_residuals), largest(zero_residuals))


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
                         [waveform.vector(vectors, f"level{index}", path) for index in range(CHANNELS)],
                         [waveform.vector(vectors, f"enable{index}", path) for index in range(CHANNELS + 1)],
                         [waveform.vector(vectors, name, path) for name in (STRAIGHT, CROSSED)])
        reference = np.unique(waveform.vector(vectors, "reference", path))
        if reference.size != 1:
            raise PositionsError(f"zero_ref's common mode moves over the sweep ({reference.size} values)")
        result = judge(found, float(reference[0]))
    except ValueError as error:
        sys.exit(f"positions: {error}")

    for position, gain in result.gains.items():
        reading = result.readings[position]
        print(f"position {position}: sense {reading.sense * 1e3:.3f} mV, output {reading.output * 1e3:.4f} mV, "
              f"gain error {(gain - 1) * 100:.4f}%, off the mean gain line by {result.errors[position] * 1e3:.4f} mV; "
              f"half the pair {result.pairs[position] * 1e3:.4f} mV, off its gain line by "
              f"{result.swap_errors[position] * 1e3:.4f} mV", file=sys.stderr)
    print(f"zero: output {result.zero_output * 1e3:.4f} mV; channel 0 at zero differential "
          f"{result.calibration_output * 1e3:.4f} mV; mean gain {result.mean_gain:.6f}", file=sys.stderr)
    for level, residual in result.swap_residuals.items():
        print(f"channel 0 at zero differential and {level:.3f} V: zero calibration off by "
              f"{result.zero_residuals[level] * 1e3:.4f} mV, half the pair {residual * 1e3:.4f} mV", file=sys.stderr)
    print(f"position_error_mv = {abs(result.position_error[1]) * 1e3:.6g}")
    print(f"gain_error_pct = {result.gain_error[1] * 100:.6g}")
    print(f"zero_output_mv = {abs(result.zero_output) * 1e3:.6g}")
    print(f"calibration_residual_mv = {abs(result.calibration_residual) * 1e3:.6g}")
    print(f"swap_error_mv = {abs(result.swap_error[1]) * 1e3:.6g}")
    print(f"swap_residual_mv = {abs(result.swap_residual[1]) * 1e3:.6g}")
    print(f"zero_residual_mv = {abs(result.zero_residual[1]) * 1e3:.6g}")

    # by common mode in millivolts, for the datasheet's table of both calibrations
    for level, residual in result.swap_residuals.items():
        print(f"swap_residual_{round(level * 1e3)}_mv = {abs(residual) * 1e3:.6g}")
        print(f"zero_residual_{round(level * 1e3)}_mv = {abs(result.zero_residuals[level]) * 1e3:.6g}")

    # signed, for the offset's spread over mismatch samples and the datasheet's table
    print(f"output_offset_mv = {result.zero_output * 1e3:.6g}")
    print(f"sense_offset_mv = {result.zero_output / (GAIN * result.mean_gain) * 1e3:.6g}")
    for position, gain in result.gains.items():
        print(f"gain_error_{position}_pct = {(gain - 1) * 100:.6g}")


if __name__ == "__main__":
    main()
