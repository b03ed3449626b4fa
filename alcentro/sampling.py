"""Samples that the ADC's capacitors hold: error against the settled output, track settling and strobe width."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from alcentro import waveform
from alcentro.characterise import FULL_SCALE_V
from alcentro.settling import BAND_FRACTION, DRIFT_V, GAP_S, WINDOW_S, window_mean

EDGE_TOLERANCE_S = 1e-9
FOOT_FRACTION = 1e-3
# a switch counts as open below this fraction of the logic high, and as closed above its complement
OPEN_FRACTION = 0.1
# three quarters of the strobe cycle, before the conversion uses the capacitors from the next edge
READ_DELAY_S = 15e-9

POLARITIES = ("straight", "crossed")
OWN = "over its own conversion"
BEFORE = "before the strobe"


class SamplingError(ValueError):
    pass


@dataclass
class Strobe:
    rise: float
    foot: float
    read: float
    width: float
    position: int
    polarity: str
    track_start: float
    reference: str
    settled: float
    held: float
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


def stays_high(time, signal, level, start, stop):
    """True if signal is above level at start, at stop and at every point between."""
    inside = (time > start) & (time < stop)
    values = np.concatenate(([np.interp(start, time, signal), np.interp(stop, time, signal)], signal[inside]))
    return bool(np.all(values > level))


def check_switches(time, switches, high, foot, read, rise):
    """Every sampling switch closed at the strobe's foot and open from its own edge through the read."""
    for name, signal in switches.items():
        if np.interp(foot, time, signal) < (1 - OPEN_FRACTION) * high:
            raise SamplingError(f"switch {name} is not closed at the strobe at {rise * 1e9:.2f} ns")
        if np.interp(read, time, signal) > OPEN_FRACTION * high:
            raise SamplingError(f"switch {name} is still closed at the read at {read * 1e9:.2f} ns")
        reclosed = crossings(time, signal, high / 2, True)
        if np.any((reclosed > foot) & (reclosed <= read)):
            raise SamplingError(f"switch {name} closes again between the strobe at {rise * 1e9:.2f} ns "
                                f"and the read at {read * 1e9:.2f} ns")


def strobes(time, output, held, clock, sample, convert, busy, switches, enables, expected, expected_cut=0,
            read_delay=READ_DELAY_S, full_scale=FULL_SCALE_V, band_fraction=BAND_FRACTION, window=WINDOW_S,
            drift=DRIFT_V, swaps=None, named=None):
    """One Strobe for each rising edge of sample.

    output is the amplifier's differential output and held the differential sample on the ADC's capacitors.
    The logic signals swing from 0 to the clock's high level: convert is high while the capacitors are off
    the output, busy while the conversion uses them, each of switches (a {name: signal} mapping) while its
    switch conducts, and each of enables while its position is on. swaps, if given, maps the polarities
    straight and crossed to their enables: exactly one must be on at every strobe, and it counts with the
    position's enable for the track window and the settled reference. named, if given, is the sequencer's
    sample_crossed, which must be high through the strobe exactly when crossed is on."""
    time, output = waveform.series(time, output, SamplingError, ("time", "output"))
    logic = {"held sample": held, "clock": clock, "sample": sample, "convert": convert, "busy": busy}
    logic.update({f"switch {name}": signal for name, signal in switches.items()})
    logic.update({f"enable {position}": signal for position, signal in enumerate(enables)})
    swaps = dict(swaps or {})
    logic.update({f"swap {name}": signal for name, signal in swaps.items()})
    if named is not None:
        if set(swaps) != set(POLARITIES):
            raise SamplingError("sample_crossed is judged against straight and crossed enables")
        logic["sample_crossed"] = named
    for name, signal in logic.items():
        waveform.series(time, signal, SamplingError, ("time", name))
    if not switches:
        raise SamplingError("at least one sampling switch is needed")
    if len(enables) < 2:
        raise SamplingError("at least two enables are needed")
    if expected < 1 or not 0 <= expected_cut <= expected:
        raise SamplingError(f"{expected} strobes with {expected_cut} cut by a reset cannot be expected")
    if not read_delay > 0:
        raise SamplingError("the read delay must be positive")
    high = np.max(clock)
    if not high > 0:
        raise SamplingError("the clock never rises")
    level = high / 2

    clock_edges = crossings(time, clock, level, True)
    rises = crossings(time, sample, level, True)
    feet = crossings(time, sample, FOOT_FRACTION * high, True)
    falls = crossings(time, sample, level, False)
    takes = crossings(time, convert, level, True)
    returns = crossings(time, convert, level, False)
    uses = crossings(time, busy, level, True)
    if rises.size != expected:
        raise SamplingError(f"{rises.size} strobes where {expected} are expected")

    found = []
    cut = 0
    for rise in rises:
        if clock_edges.size == 0 or np.min(np.abs(clock_edges - rise)) > EDGE_TOLERANCE_S:
            raise SamplingError(f"the strobe at {rise * 1e9:.2f} ns is not on a rising clock edge")
        after = falls[falls > rise]
        if after.size == 0:
            raise SamplingError(f"the strobe at {rise * 1e9:.2f} ns never ends")
        width = after[0] - rise
        foot = feet[feet <= rise]
        foot = foot[-1] if foot.size else rise

        on = [position for position, signal in enumerate(enables) if np.interp(rise, time, signal) > level]
        if len(on) != 1:
            raise SamplingError(f"{len(on)} enables are high at the strobe at {rise * 1e9:.2f} ns")
        position = on[0]
        polarity = [name for name, signal in swaps.items() if np.interp(rise, time, signal) > level]
        if swaps and len(polarity) != 1:
            raise SamplingError(f"{len(polarity)} swap enables are high at the strobe at {rise * 1e9:.2f} ns")
        polarity = polarity[0] if swaps else ""
        paths = [enables[position]] + ([swaps[polarity]] if swaps else [])
        if named is not None:
            middle = rise + width / 2
            if (np.interp(middle, time, named) > level) != (polarity == "crossed"):
                raise SamplingError(f"sample_crossed does not name the {polarity} strobe at {rise * 1e9:.2f} ns")

        # the sample is taken as convert rises, and the capacitors return as it falls
        if takes.size == 0 or np.min(np.abs(takes - rise)) > EDGE_TOLERANCE_S:
            raise SamplingError(f"no sample is taken at the strobe at {rise * 1e9:.2f} ns")
        back = returns[returns > rise]
        if back.size == 0:
            raise SamplingError(f"the conversion of the strobe at {rise * 1e9:.2f} ns does not end in the record")
        back = back[0]

        read = rise + read_delay
        if read >= back:
            raise SamplingError(f"the capacitors return at {back * 1e9:.2f} ns, before the read at "
                                f"{read * 1e9:.2f} ns")
        check_switches(time, switches, high, foot, read, rise)
        if np.any((uses > rise) & (uses <= read)) or np.interp(read, time, busy) > level:
            raise SamplingError(f"the conversion uses the capacitors before the read at {read * 1e9:.2f} ns")

        # a position that stays on through its conversion has settled at its end; a reset that
        # opens it leaves the output settled before the strobe as the only reference
        stop = back - GAP_S
        if stop - window <= rise:
            raise SamplingError(f"the conversion of the strobe at {rise * 1e9:.2f} ns is shorter than the window")
        position_held = stays_high(time, enables[position], level, rise, stop)
        cut += not position_held
        if position_held and all(stays_high(time, path, level, rise, stop) for path in paths[1:]):
            reference = OWN
        else:
            reference = BEFORE
            stop = rise - GAP_S
        settled, spread = window_mean(time, output, stop - window, stop)
        if spread > drift:
            raise SamplingError(f"the output still moves {spread * 1e3:.3f} mV in the window that ends at "
                                f"{stop * 1e9:.1f} ns (at most {drift * 1e3:.3f} mV)")
        sampled = np.interp(read, time, held)

        start = time[0]
        for path in paths:
            enable_rises = crossings(time, path, level, True)
            enable_rises = enable_rises[enable_rises < rise]
            if enable_rises.size:
                start = max(start, enable_rises[-1])
        returned = returns[returns < rise]
        if returned.size:
            start = max(start, returned[-1])

        # a strobe taken outside the band is tracked up to the end of the settled window
        band = band_fraction * full_scale
        end = foot
        if abs(np.interp(foot, time, output) - settled) > band and reference == OWN:
            end = stop - window
        track_settle = last_exit(time, output, settled, band, start, end)
        found.append(Strobe(rise, foot, read, width, position, polarity, start, reference, settled, sampled,
                            abs(sampled - settled), track_settle))

    if cut != expected_cut:
        raise SamplingError(f"{cut} strobes lose their position before the end of their conversion where "
                            f"{expected_cut} are expected")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alcentro.sampling", description=__doc__)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--file", required=True, help="wrdata file of the transient")
    parser.add_argument("--output", required=True, help="differential output vector")
    parser.add_argument("--held", required=True, help="differential sample on the capacitors, top minus lower plate")
    parser.add_argument("--clock", required=True)
    parser.add_argument("--sample", required=True)
    parser.add_argument("--convert", required=True, help="high while the ADC's capacitors are off the output")
    parser.add_argument("--busy", required=True, help="high while the conversion uses the capacitors")
    parser.add_argument("--switches", required=True,
                        help="comma-separated vectors, each high while one sampling switch conducts")
    parser.add_argument("--enables", required=True, help="comma-separated enable vectors, position order")
    parser.add_argument("--swaps", help="comma-separated straight and crossed enable vectors")
    parser.add_argument("--sample-crossed", help="the sequencer's polarity beside the strobe, with --swaps")
    parser.add_argument("--strobes", type=int, required=True, help="strobes the run must hold")
    parser.add_argument("--cut", type=int, default=0, help="strobes whose position a reset opens")
    parser.add_argument("--read-ns", type=float, default=READ_DELAY_S * 1e9,
                        help="read of the held sample after the strobe's rise")
    args = parser.parse_args(argv)

    try:
        path = waveform.run_folder(args.dir) / args.file
        _, time, vectors = waveform.read(path)
        swaps = None
        if args.swaps is not None:
            names = args.swaps.split(",")
            if len(names) != 2:
                raise SamplingError(f"--swaps names {len(names)} vectors, straight and crossed expected")
            swaps = {polarity: waveform.vector(vectors, name, path) for polarity, name in zip(POLARITIES, names)}
        elif args.sample_crossed is not None:
            raise SamplingError("--sample-crossed needs --swaps")
        found = strobes(time, waveform.vector(vectors, args.output, path),
                        waveform.vector(vectors, args.held, path),
                        waveform.vector(vectors, args.clock, path),
                        waveform.vector(vectors, args.sample, path),
                        waveform.vector(vectors, args.convert, path),
                        waveform.vector(vectors, args.busy, path),
                        {name: waveform.vector(vectors, name, path) for name in args.switches.split(",")},
                        [waveform.vector(vectors, name, path) for name in args.enables.split(",")],
                        args.strobes, args.cut, read_delay=args.read_ns * 1e-9, swaps=swaps,
                        named=None if args.sample_crossed is None else waveform.vector(vectors, args.sample_crossed, path))
    except ValueError as error:
        sys.exit(f"sampling: {error}")

    for strobe in found:
        print(f"strobe at {strobe.rise * 1e9:.2f} ns: position {strobe.position}{' ' if strobe.polarity else ''}"
              f"{strobe.polarity}, "
              f"settled {strobe.settled * 1e3:.3f} mV {strobe.reference}, "
              f"held {strobe.held * 1e3:.3f} mV at {strobe.read * 1e9:.2f} ns, error {strobe.error * 1e3:.4f} mV, "
              f"track settling {strobe.track_settle * 1e9:.2f} ns, width {strobe.width * 1e9:.3f} ns")
    print(f"sample_error_mv = {max(strobe.error for strobe in found) * 1e3:.6g}")
    print(f"track_settle_ns = {max(strobe.track_settle for strobe in found) * 1e9:.6g}")
    print(f"strobe_width_ns = {min(strobe.width for strobe in found) * 1e9:.6g}")


if __name__ == "__main__":
    main()
