"""Strobed samples of the front end: error against the settled output, track settling and strobe width."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from alcentro import waveform
from alcentro.characterise import FULL_SCALE_V
from alcentro.settling import BAND_FRACTION, DRIFT_V, GAP_S, WINDOW_S, window_mean

EDGE_TOLERANCE_S = 1e-9
FOOT_FRACTION = 1e-3


class SamplingError(ValueError):
    pass


@dataclass
class Strobe:
    rise: float
    instant: float
    width: float
    position: int
    track_start: float
    settled: float
    error: float
    track_settle: float


def crossings(time, signal, level, rising):
    """Interpolated times at which signal crosses level upwards (rising) or downwards."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def last_exit(time, signal, centre, band, start, stop):
    """Seconds from start to the last exit from centre +- band before stop; zero if never outside."""
    inside = (time >= start) & (time <= stop)
    index = np.nonzero(inside)[0]
    outside = index[np.abs(signal[index] - centre) > band]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == index[-1]:
        raise SamplingError(f"the output is still outside the band at {stop * 1e9:.1f} ns")
    level = centre + np.copysign(band, signal[last] - centre)
    fraction = (level - signal[last]) / (signal[last + 1] - signal[last])
    return max(time[last] + fraction * (time[last + 1] - time[last]) - start, 0.0)


def strobes(time, output, clock, sample, convert, enables, expected, full_scale=FULL_SCALE_V,
            band_fraction=BAND_FRACTION, window=WINDOW_S, drift=DRIFT_V):
    """One Strobe for each rising edge of sample; the logic signals swing from 0 to the clock's high level."""
    time, output = waveform.series(time, output, SamplingError, ("time", "output"))
    logic = {"clock": clock, "sample": sample, "convert": convert}
    logic.update({f"enable {position}": signal for position, signal in enumerate(enables)})
    for name, signal in logic.items():
        waveform.series(time, signal, SamplingError, ("time", name))
    if len(enables) < 2:
        raise SamplingError("at least two enables are needed")
    if expected < 1:
        raise SamplingError("at least one strobe must be expected")
    high = np.max(clock)
    if not high > 0:
        raise SamplingError("the clock never rises")
    level = high / 2

    clock_edges = crossings(time, clock, level, True)
    rises = crossings(time, sample, level, True)
    feet = crossings(time, sample, FOOT_FRACTION * high, True)
    falls = crossings(time, sample, level, False)
    convert_rises = crossings(time, convert, level, True)
    convert_falls = crossings(time, convert, level, False)
    if rises.size != expected:
        raise SamplingError(f"{rises.size} strobes where {expected} are expected")

    found = []
    for rise in rises:
        if clock_edges.size == 0 or np.min(np.abs(clock_edges - rise)) > EDGE_TOLERANCE_S:
            raise SamplingError(f"the strobe at {rise * 1e9:.2f} ns is not on a rising clock edge")
        after = falls[falls > rise]
        if after.size == 0:
            raise SamplingError(f"the strobe at {rise * 1e9:.2f} ns never ends")
        width = after[0] - rise

        on = [position for position, signal in enumerate(enables) if np.interp(rise, time, signal) > level]
        if len(on) != 1:
            raise SamplingError(f"{len(on)} enables are high at the strobe at {rise * 1e9:.2f} ns")
        position = on[0]
        enable_rises = crossings(time, enables[position], level, True)
        enable_rises = enable_rises[enable_rises < rise]
        start = enable_rises[-1] if enable_rises.size else time[0]
        returned = convert_falls[convert_falls < rise]
        if returned.size:
            start = max(start, returned[-1])

        # the position stays on through its own conversion, so its end is the settled output
        ends = convert_falls[convert_falls > rise]
        begins = convert_rises[(convert_rises > rise - EDGE_TOLERANCE_S)]
        if begins.size == 0 or begins[0] - rise > EDGE_TOLERANCE_S:
            raise SamplingError(f"no conversion starts at the strobe at {rise * 1e9:.2f} ns")
        if ends.size == 0:
            raise SamplingError(f"the conversion of the strobe at {rise * 1e9:.2f} ns does not end in the record")
        stop = ends[0] - GAP_S
        if stop - window <= rise:
            raise SamplingError(f"the conversion of the strobe at {rise * 1e9:.2f} ns is shorter than the window")
        settled, spread = window_mean(time, output, stop - window, stop)
        if spread > drift:
            raise SamplingError(f"the output still moves {spread * 1e3:.3f} mV before the end of the conversion "
                                f"at {ends[0] * 1e9:.1f} ns (at most {drift * 1e3:.3f} mV)")

        # the output is read at the foot of the strobe's edge: the switch's charge kicks it as the edge goes on
        foot = feet[feet <= rise]
        instant = foot[-1] if foot.size else rise
        error = abs(np.interp(instant, time, output) - settled)

        # the adc's own switching after the strobe is not tracking, unless the strobe missed the band
        band = band_fraction * full_scale
        track = last_exit(time, output, settled, band, start, instant if error <= band else stop - window)
        found.append(Strobe(rise, instant, width, position, start, settled, error, track))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alcentro.sampling", description=__doc__)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--file", required=True, help="wrdata file of the transient")
    parser.add_argument("--output", required=True, help="differential output vector")
    parser.add_argument("--clock", required=True)
    parser.add_argument("--sample", required=True)
    parser.add_argument("--convert", required=True, help="high while the ADC's capacitor is off the output")
    parser.add_argument("--enables", required=True, help="comma-separated enable vectors, position order")
    parser.add_argument("--strobes", type=int, required=True, help="strobes the run must hold")
    args = parser.parse_args(argv)

    try:
        path = waveform.run_folder(args.dir) / args.file
        _, time, vectors = waveform.read(path)
        names = args.enables.split(",")
        found = strobes(time, waveform.vector(vectors, args.output, path),
                        waveform.vector(vectors, args.clock, path),
                        waveform.vector(vectors, args.sample, path),
                        waveform.vector(vectors, args.convert, path),
                        [waveform.vector(vectors, name, path) for name in names], args.strobes)
    except ValueError as error:
        sys.exit(f"sampling: {error}")

    for strobe in found:
        print(f"strobe at {strobe.rise * 1e9:.2f} ns: position {strobe.position}, "
              f"settled {strobe.settled * 1e3:.3f} mV, error {strobe.error * 1e3:.4f} mV, "
              f"track settling {strobe.track_settle * 1e9:.2f} ns, width {strobe.width * 1e9:.3f} ns")
    print(f"sample_error_mv = {max(strobe.error for strobe in found) * 1e3:.6g}")
    print(f"track_settle_ns = {max(strobe.track_settle for strobe in found) * 1e9:.6g}")
    print(f"strobe_width_ns = {min(strobe.width for strobe in found) * 1e9:.6g}")


if __name__ == "__main__":
    main()
