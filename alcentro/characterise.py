"""Datasheet measurements beyond the specification's rows: slew, swing, noise, rejection, power and area."""

import argparse
import math
import os
import re
import statistics
import sys
from pathlib import Path

import numpy as np

from alcentro import comparison, opcheck, waveform
from alcentro.settling import window_mean
from alcentro.worst import worst

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
FULL_SCALE_V = 1.6
ADC_BITS = 10
LSB_V = FULL_SCALE_V / 2 ** ADC_BITS
SLEW_LEVELS = (0.2, 0.8)
COMPRESSION = 0.01
WINDOW_S = 20e-9
GAP_S = 1e-9
NOISE_BAND_HZ = (1e3, 1e9)
NOISE_POINTS_HZ = {"10k": 1e4, "1m": 1e6}
REJECTION_POINTS_HZ = {"dc": 1.0, "1m": 1e6}
THERMAL_TOLERANCE = 0.1
TOTAL_TOLERANCE = 0.02
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

GROUPS = {
    "input_pair": "stage-1 input pair",
    "stage1_tail": "stage-1 tail",
    "stage1_loads": "stage-1 loads",
    "stage1_dummies": "stage-1 dummies",
    "stage2_drivers": "stage-2 common-source devices",
    "stage2_loads": "stage-2 loads",
    "r_in": "input resistors R_in",
    "r_f": "feedback resistors R_f",
    "r_sh": "shunt resistors R_sh",
    "r_z": "nulling resistors R_z",
    "cmfb_sense": "CMFB sense resistors",
    "cmfb_devices": "CMFB error amplifier and mirrors",
    "bias": "bias mirrors",
    "source": "bench source resistors",
    "target": "bench target resistor",
}

# (block path, instance prefix, group) of the schematic; the first match wins
NAMED_GROUPS = [
    (("xdut", "xfeedback"), "xin", "r_in"),
    (("xdut", "xfeedback"), "xfb", "r_f"),
    (("xdut", "xfeedback"), "xsh", "r_sh"),
    (("xdut", "xota", "xmiller"), "xrz", "r_z"),
    (("xdut", "xota", "xstage2"), "xdrive", "stage2_drivers"),
    (("xdut", "xota", "xstage2"), "xload", "stage2_loads"),
    (("xdut", "xota", "xcmfb"), "xsense", "cmfb_sense"),
    (("xdut", "xota", "xcmfb"), "x", "cmfb_devices"),
    (("xdut", "xota", "xbias"), "x", "bias"),
    ((), "rsrc_", "source"),
    ((), "rtarget", "target"),
]
STAGE1 = ("xdut", "xota", "xstage1")
STAGE1_CELL = "alcentro_stage1"
STAGE1_GATES = {"in_p": "input_pair", "in_n": "input_pair", "bias_p": "stage1_tail", "cm_control": "stage1_loads"}

# the poly resistors of these blocks must make noise; upper-level paths keep their names when a block is extracted
FEEDBACK_CELL = "alcentro_feedback"
FEEDBACK = ("xdut", "xfeedback")
POLY_BLOCKS = {FEEDBACK_CELL: FEEDBACK, "alcentro_miller": ("xdut", "xota", "xmiller"),
               "alcentro_cmfb": ("xdut", "xota", "xcmfb")}
POLY_MODEL = "res_high_po"
R_IN_LEGS = (("sig_p", "in_p"), ("sig_n", "in_n"))
DENSITY_HZ = 1e3


class CharacteriseError(ValueError):
    pass


# slew

def crossing(time, signal, level, after):
    """First time at or after `after` where the signal passes level, interpolated."""
    index = np.nonzero(time >= after)[0]
    if index.size < 2:
        raise CharacteriseError(f"the record ends before {after * 1e9:.3f} ns")
    start = index[0]
    above = signal[start:] >= level
    changes = np.nonzero(above[:-1] != above[1:])[0]
    if changes.size == 0:
        raise CharacteriseError(f"the signal never passes {level:.4g} V after {after * 1e9:.3f} ns")
    k = start + changes[0]
    fraction = (level - signal[k]) / (signal[k + 1] - signal[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def slew_rate(time, signal, edge, end, rising, min_step, levels=SLEW_LEVELS):
    """V/s between the two fractions of the step that starts at edge and has settled by end."""
    time, signal = waveform.series(time, np.asarray(signal, dtype=float), CharacteriseError, ("time", "signal"))
    low, high = levels
    if not 0 < low < high < 1:
        raise CharacteriseError(f"levels {levels} must rise within (0, 1)")

    initial, _ = window_mean(time, signal, edge - GAP_S - WINDOW_S, edge - GAP_S)
    final, _ = window_mean(time, signal, end - WINDOW_S, end)
    step = final - initial
    if abs(step) < min_step:
        raise CharacteriseError(f"the step at {edge * 1e9:.3f} ns is {step:.4g} V, smaller than {min_step:.4g} V")
    if (step > 0) != rising:
        expected = "rising" if rising else "falling"
        raise CharacteriseError(f"the step at {edge * 1e9:.3f} ns is {step:+.4g} V, not {expected}")

    start = crossing(time, signal, initial + low * step, edge)
    stop = crossing(time, signal, initial + high * step, start)
    if not edge <= start < stop <= end:
        raise CharacteriseError(f"the {low:.0%} and {high:.0%} crossings lie outside the step's window")
    return (high - low) * abs(step) / (stop - start)


# output swing

def compression(vin, vout, fraction=COMPRESSION):
    """Small-signal gain, and the highest and lowest outputs before the incremental gain falls by fraction."""
    vin, vout = waveform.series(vin, np.asarray(vout, dtype=float), CharacteriseError, ("input", "output"))
    if vin.size < 5:
        raise CharacteriseError("the sweep has fewer than five points")
    gain = np.gradient(vout, vin)

    upward = np.nonzero((vout[:-1] <= 0) & (vout[1:] > 0))[0]
    if upward.size != 1:
        raise CharacteriseError(f"the output rises through zero {upward.size} times, exactly once expected")
    k = upward[0]
    share = -vout[k] / (vout[k + 1] - vout[k])
    small = gain[k] + share * (gain[k + 1] - gain[k])
    if small <= 0:
        raise CharacteriseError(f"the small-signal gain is {small:.4g}, not positive")
    limit = (1 - fraction) * small

    def level(first, second):
        share = (gain[first] - limit) / (gain[first] - gain[second])
        return vout[first] + share * (vout[second] - vout[first])

    above = [j for j in range(k + 1, vin.size) if gain[j] < limit]
    below = [j for j in range(k, -1, -1) if gain[j] < limit]
    if not above or not below:
        side = "high" if not above else "low"
        raise CharacteriseError(f"the sweep ends at its {side} end before the gain falls {fraction:.0%}")
    high = level(above[0] - 1, above[0])
    low = level(below[0] + 1, below[0])
    return small, high, low


def swing(high, low):
    """The smaller magnitude of the two compression levels, and its side."""
    if not high > 0 > low:
        raise CharacteriseError(f"compression levels {high:.4g} and {low:.4g} V do not straddle zero")
    return worst([("high", high), ("low", -low)], "min")


# noise

def density_at(freq, density, at):
    """Density at one frequency, linear in log-log between the samples."""
    freq, density = waveform.series(freq, np.asarray(density, dtype=float), CharacteriseError,
                                    ("frequency", "density"))
    if not freq[0] <= at <= freq[-1]:
        raise CharacteriseError(f"{at:.4g} Hz is outside the sweep, {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    if np.any(density <= 0):
        raise CharacteriseError("the density is not positive everywhere")
    return float(np.exp(np.interp(np.log(at), np.log(freq), np.log(density))))


def integrate_density(freq, density, start, stop):
    """RMS volts of a V/rtHz density over [start, stop], with the power a power law between samples."""
    freq, density = waveform.series(freq, np.asarray(density, dtype=float), CharacteriseError,
                                    ("frequency", "density"))
    if not 0 < start < stop:
        raise CharacteriseError(f"band {start:.4g} to {stop:.4g} Hz is empty or not positive")
    if start < freq[0] * (1 - 1e-9) or stop > freq[-1] * (1 + 1e-9):
        raise CharacteriseError(f"the sweep, {freq[0]:.4g} to {freq[-1]:.4g} Hz, does not cover "
                                f"{start:.4g} to {stop:.4g} Hz")
    if np.any(density <= 0):
        raise CharacteriseError("the density is not positive everywhere")

    inside = (freq > start) & (freq < stop)
    points = np.concatenate(([start], freq[inside], [stop]))
    power = np.exp(np.interp(np.log(points), np.log(freq), 2 * np.log(density)))
    total = 0.0
    for f1, f2, p1, p2 in zip(points[:-1], points[1:], power[:-1], power[1:]):
        exponent = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return math.sqrt(total)


def read_printed(path):
    """{name: value} of the lines 'NAME = VALUE' that ngspice's 'print all' wrote; garbled lines fail."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CharacteriseError(f"{path}: cannot be read ({error})") from None

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        try:
            value = float(value)
        except ValueError:
            value = math.nan
        if not equals or not math.isfinite(value) or value < 0 or not name or " " in name:
            raise CharacteriseError(f"{path} line {number}: {line.strip()!r} is not NAME = VOLTS")
        if name in values:
            raise CharacteriseError(f"{path} line {number}: {name} is printed twice")
        values[name] = value
    return values


def device_noise(values, total_name, prefix, source):
    """The total and {device: rms} of the vectors under prefix, without a device's own sources."""
    if total_name not in values:
        raise CharacteriseError(f"{source}: no {total_name} line")
    devices = {name[len(prefix) + 1:]: value for name, value in values.items()
               if name != total_name and name.startswith(prefix) and name[len(prefix):len(prefix) + 1] in (".", "_")}
    if not devices:
        raise CharacteriseError(f"{source}: no device under {prefix}")

    # a device's own sources (.id, .1overf, _thermal) extend its name; keep the device totals only
    leaves = {name: value for name, value in devices.items()
              if not any(name[:cut] in devices for cut, letter in enumerate(name) if letter in "._")}
    return values[total_name], leaves


def read_totals(path, prefix="onoise_total"):
    """The total and {device: rms} of the noise2 plot, integrated over the band."""
    return device_noise(read_printed(path), prefix, prefix, path)


def read_density(path, at=DENSITY_HZ):
    """Output and input density, and {device: V/rtHz}, of the one-point noise plot at the frequency at."""
    values = read_printed(path)
    if not math.isclose(values.get("frequency", math.nan), at, rel_tol=1e-6):
        raise CharacteriseError(f"{path}: the densities are not at {at:.4g} Hz")
    if "inoise_spectrum" not in values:
        raise CharacteriseError(f"{path}: no inoise_spectrum line")
    output, devices = device_noise(values, "onoise_spectrum", "onoise", path)
    return output, values["inoise_spectrum"], devices


def netlist_cells(path):
    """{cell: (source, ports, {instance: words})} of a run's cells.spice, with each cell's source, 'extracted' or
    'schematic', read from the comment that signoff writes above it."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CharacteriseError(f"{path}: cannot be read ({error})") from None

    # continuation lines join the line above
    logical = []
    for line in text.splitlines():
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)

    cells, inside = {}, None
    for line in logical:
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and len(words) > 1:
            inside = words[1]
            cells[inside] = (comparison.cell_source(path, inside), words[2:], {})
        elif words[0] == ".ends":
            inside = None
        elif inside and not words[0].startswith("."):
            cells[inside][2][words[0]] = words
    if not cells:
        raise CharacteriseError(f"{path}: holds no subcircuit")
    return cells


def sources_line(cells):
    """The lines that name the netlist of each cell, extracted first."""
    lines = []
    for source in ("extracted", "schematic"):
        names = sorted(name for name, (kind, _, _) in cells.items() if kind == source)
        if names:
            lines.append(f"netlist: {source} {', '.join(names)}")
    return lines


def model_of(words):
    """The model or subcircuit of an instance line: its last word that is not a parameter."""
    plain = [word for word in words[1:] if "=" not in word]
    return plain[-1] if plain else ""


def cell_of(cells, name):
    if name not in cells:
        raise CharacteriseError(f"the netlist holds no {name}")
    return cells[name]


def poly_resistors(cells, name):
    """{instance: (end, end)} of the res_high_po resistors of a cell whose ends are on two nets."""
    _, _, devices = cell_of(cells, name)
    resistors = {instance: tuple(words[1:3]) for instance, words in devices.items()
                 if POLY_MODEL in model_of(words) and len(words) >= 4 and words[1] != words[2]}
    if not resistors:
        raise CharacteriseError(f"{name} holds no {POLY_MODEL} resistor")
    return resistors


def leg_resistors(cells, start, end, name=FEEDBACK_CELL):
    """Instances of the resistor chain from the port start to the port end, through inner nets only."""
    _, ports, _ = cell_of(cells, name)
    resistors = poly_resistors(cells, name)
    chain, visited, frontier, reached = set(), {start}, [start], False
    while frontier:
        net = frontier.pop()
        for instance, ends in resistors.items():
            if net not in ends or instance in chain:
                continue
            chain.add(instance)
            other = ends[1] if ends[0] == net else ends[0]
            if other == end:
                reached = True
            elif other in ports:
                raise CharacteriseError(f"the resistors from {start} in {name} reach {other}, not only {end}")
            elif other not in visited:
                visited.add(other)
                frontier.append(other)
    if not reached:
        raise CharacteriseError(f"no resistor chain joins {start} to {end} in {name}")
    return chain


def instance_in(device, block):
    """The instance of the block path that holds a noise device, or None; a kit cell may nest its devices."""
    parts = device.lower().split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    if len(parts) >= len(block) + 2 and tuple(parts[:len(block)]) == block:
        return parts[len(block)]
    return None


def instance_noise(devices, block, instances):
    """{instance: rms} of the given instances of a block, summed in power over their devices."""
    power = {instance: 0.0 for instance in instances}
    found = set()
    for device, value in devices.items():
        instance = instance_in(device, block)
        if instance in power:
            power[instance] += value ** 2
            found.add(instance)
    missing = sorted(set(instances) - found)
    if missing:
        raise CharacteriseError(f"no noise from {'.'.join(block)} {', '.join(missing)}")
    return {instance: math.sqrt(value) for instance, value in power.items()}


def silent_resistors(cells, devices):
    """The poly resistors, by block and instance, that make no noise at the output."""
    silent = []
    for name, block in POLY_BLOCKS.items():
        noise = instance_noise(devices, block, poly_resistors(cells, name))
        silent += [f"{'.'.join(block)}.{instance}" for instance, value in sorted(noise.items()) if value <= 0]
    return silent


def stage1_devices(cells):
    """{instance: (drain, gate, source)} of the MOS devices of alcentro_stage1."""
    _, _, devices = cell_of(cells, STAGE1_CELL)
    found = {instance: tuple(words[1:4]) for instance, words in devices.items()
             if instance.startswith(("x", "m")) and len(words) >= 6 and "fet" in model_of(words)}
    if not found:
        raise CharacteriseError(f"the netlist holds no MOS device in {STAGE1_CELL}")
    return found


def group_of(device, stage1):
    """Group id of one noise source of the schematic, by its block and instance, or by its gate net in the
    first stage."""
    instance = instance_in(device, STAGE1)
    if instance is not None:
        if instance not in stage1:
            raise CharacteriseError(f"{device}: {instance} is not a device of {STAGE1_CELL}")
        drain, gate, source = stage1[instance]
        if drain == gate == source:
            return "stage1_dummies"
        if gate not in STAGE1_GATES:
            raise CharacteriseError(f"{device}: gate net {gate} belongs to no group")
        return STAGE1_GATES[gate]

    parts = device.lower().split(".")
    for path, prefix, group in NAMED_GROUPS:
        instance = instance_in(device, path) if path else (parts[0] if len(parts) == 1 else None)
        if instance is not None and instance.startswith(prefix):
            return group
    raise CharacteriseError(f"{device}: no noise group")


def noise_groups(total, devices, stage1):
    """{group: rms} over every device; the groups' power must add up to the total."""
    power = {}
    for device, value in devices.items():
        group = group_of(device, stage1)
        power[group] = power.get(group, 0.0) + value ** 2
    summed = sum(power.values())
    if not math.isclose(summed, total ** 2, rel_tol=1e-3):
        raise CharacteriseError(f"the devices add up to {math.sqrt(summed):.4g} V, the total is {total:.4g} V")
    return {group: math.sqrt(value) for group, value in power.items()}


def thermal_ratio(density, resistance, temperature, gain):
    """Measured over expected output density of a resistor whose noise sees the given gain."""
    if not (resistance > 0 and gain > 0 and temperature > -KELVIN):
        raise CharacteriseError("resistance, gain and absolute temperature must be positive")
    return density / (math.sqrt(4 * BOLTZMANN * (temperature + KELVIN) * resistance) * gain)


# rejection

def ratio_db(wanted, unwanted):
    """20 log10 of |wanted| over |unwanted|."""
    wanted, unwanted = abs(complex(wanted)), abs(complex(unwanted))
    if not (math.isfinite(wanted) and math.isfinite(unwanted)):
        raise CharacteriseError("a transfer is not finite")
    if wanted == 0 or unwanted == 0:
        raise CharacteriseError(f"transfers {wanted:.4g} and {unwanted:.4g} leave the ratio unbounded")
    return 20 * math.log10(wanted / unwanted)


def at_frequency(freq, values, at):
    """The sample at exactly one frequency of the sweep."""
    freq = np.asarray(freq, dtype=float)
    matches = np.nonzero(np.isclose(freq, at, rtol=1e-6, atol=0))[0]
    if matches.size != 1:
        raise CharacteriseError(f"the sweep has {matches.size} points at {at:.4g} Hz, exactly one expected")
    return values[matches[0]]


def read_outputs(path):
    """Frequency, differential and common-mode output of a wrdata file of complex v(out_p) and v(out_n)."""
    _, freq, vectors = waveform.read(path)
    out_p = waveform.vector(vectors, "v(out_p)", path, "complex")
    out_n = waveform.vector(vectors, "v(out_n)", path, "complex")
    return freq, out_p - out_n, (out_p + out_n) / 2


def summary(values):
    """(worst, median) of rejection figures in dB, the worst being the lowest."""
    values = list(values)
    if not values:
        raise CharacteriseError("no samples to summarise")
    _, lowest = worst(list(enumerate(values)), "min")
    return lowest, statistics.median(values)


# records

def read_figures(text, names, source="log"):
    """{name: value} of 'name = number' lines; each name exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise CharacteriseError(f"{source}: {match.group(1)} is printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise CharacteriseError(f"{source}: {line.strip()!r} is not a number") from None
            if not math.isfinite(value):
                raise CharacteriseError(f"{source}: {line.strip()!r} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacteriseError(f"{source}: no {', '.join(missing)}")
    return found


def idle_power(current_ma, supply_v):
    """Milliwatts from supply current in mA and supply in V."""
    if not (current_ma > 0 and supply_v > 0):
        raise CharacteriseError(f"current {current_ma} mA and supply {supply_v} V must be positive")
    return current_ma * supply_v


def core_area(path):
    """(width, height, area) in um and um2 of the bounding box of the one top cell of a GDS file."""
    import gdstk

    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except Exception as error:
        raise CharacteriseError(f"{path}: cannot be read ({error})") from None
    tops = library.top_level()
    if len(tops) != 1:
        raise CharacteriseError(f"{path}: {len(tops)} top cells, exactly one expected")
    box = tops[0].bounding_box()
    if box is None:
        raise CharacteriseError(f"{path}: the top cell {tops[0].name} is empty")
    (left, bottom), (right, top) = box
    return right - left, top - bottom, (right - left) * (top - bottom)


# post scripts

def _slew(args, folder):
    path = folder / args.file
    _, time, vectors = waveform.read(path)
    signal = waveform.vector(vectors, args.signal, path)
    rise, fall = args.rise_ns * 1e-9, args.fall_ns * 1e-9
    if not rise < fall:
        raise CharacteriseError("the rising step must come before the falling one")
    rates = [slew_rate(time, signal, rise, fall - GAP_S, True, args.min_step),
             slew_rate(time, signal, fall, time[-1], False, args.min_step)]
    return [f"slew_rise_v_per_us = {rates[0] * 1e-6:.6g}", f"slew_fall_v_per_us = {rates[1] * 1e-6:.6g}"]


def _swing(args, folder):
    path = folder / args.file
    _, _, vectors = waveform.read(path)
    small, high, low = compression(waveform.vector(vectors, args.input, path),
                                   waveform.vector(vectors, args.output, path))
    _, smaller = swing(high, low)
    return [f"gain_small = {small:.6g}", f"swing_high_v = {high:.6g}", f"swing_low_v = {low:.6g}",
            f"swing_v = {smaller:.6g}"]


def _noise(args, folder):
    temperature = args.temperature
    if temperature is None:
        if "SIGNOFF_TEMP" not in os.environ:
            raise CharacteriseError("no temperature: give --temperature or set SIGNOFF_TEMP")
        temperature = float(os.environ["SIGNOFF_TEMP"])

    path = folder / args.spectrum
    _, freq, vectors = waveform.read(path)
    output = waveform.vector(vectors, "onoise_spectrum", path)
    inputs = waveform.vector(vectors, "inoise_spectrum", path)
    figures = [f"in_{name}_nv = {density_at(freq, inputs, at) * 1e9:.6g}" for name, at in NOISE_POINTS_HZ.items()]
    rms = integrate_density(freq, output, *NOISE_BAND_HZ)

    total, devices = read_totals(folder / args.totals)
    if abs(rms - total) > TOTAL_TOLERANCE * total:
        raise CharacteriseError(f"the spectrum integrates to {rms:.4g} V and ngspice's total is {total:.4g} V")
    cells = netlist_cells(folder / args.netlist)
    silent = silent_resistors(cells, devices)
    if silent:
        raise CharacteriseError(f"poly resistors make no noise: {', '.join(silent)}")

    # r_in's thermal noise against 4kTR, found by its nets, since extraction renames it
    density_out, density_in, densities = read_density(folder / args.density)
    legs = set().union(*(leg_resistors(cells, start, end) for start, end in R_IN_LEGS))
    measured = math.hypot(*instance_noise(densities, FEEDBACK, legs).values())
    _, _, op = waveform.read(folder / args.op)
    resistance = sum(waveform.vector(op, f"rin_{side}_ohm", args.op)[0] for side in ("p", "n"))
    ratio = thermal_ratio(measured, resistance, temperature, density_out / density_in)
    if abs(ratio - 1) > THERMAL_TOLERANCE:
        raise CharacteriseError(f"R_in makes {ratio:.3f} times its 4kTR noise")
    figures += [f"out_rms_uv = {rms * 1e6:.6g}", f"lsb_ratio = {rms / LSB_V:.6g}", f"rin_noise_ratio = {ratio:.6g}"]

    # extraction renames the devices, so the breakdown by device is taken on the schematic alone
    if all(source == "schematic" for source, _, _ in cells.values()):
        groups = noise_groups(total, devices, stage1_devices(cells))
        figures += [f"noise_{group}_uv = {groups.get(group, 0.0) * 1e6:.6g}" for group in GROUPS]
    else:
        figures.append("contributors: read by device on the schematic alone (signoff sim --schematic)")
    return sources_line(cells) + figures


def _rejection(args, folder):
    wanted = read_outputs(folder / args.differential)
    supply = read_outputs(folder / args.supply)
    common = read_outputs(folder / args.common)
    for other, name in ((supply, args.supply), (common, args.common)):
        if other[0].shape != wanted[0].shape or not np.allclose(other[0], wanted[0], rtol=1e-9):
            raise CharacteriseError(f"{name} is not on the frequencies of {args.differential}")

    figures = []
    for label, at in REJECTION_POINTS_HZ.items():
        gain = at_frequency(wanted[0], wanted[1], at)
        for name, (freq, differential, common_mode) in (("psrr", supply), ("cmrr", common)):
            unwanted = at_frequency(freq, differential, at)
            # a symmetric circuit has no differential output, so only a mismatch sample has a ratio
            if unwanted == 0:
                print(f"characterise: {name} at {at:g} Hz is unbounded, no differential output", file=sys.stderr)
            else:
                figures.append(f"{name}_{label}_db = {ratio_db(gain, unwanted):.6g}")
            to_common = abs(at_frequency(freq, common_mode, at))
            if to_common == 0:
                raise CharacteriseError(f"no common-mode output at {at:g} Hz in the {name} run")
            source = "supply" if name == "psrr" else "common"
            figures.append(f"{source}_cm_{label}_db = {20 * math.log10(to_common):.6g}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alcentro.characterise", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    slew = commands.add_parser("slew", help="20 to 80% slew of steps in a transient")
    slew.add_argument("--file", required=True)
    slew.add_argument("--signal", required=True)
    slew.add_argument("--rise-ns", type=float, required=True, help="midpoint of the rising input edge")
    slew.add_argument("--fall-ns", type=float, required=True, help="midpoint of the later, falling edge")
    slew.add_argument("--min-step", type=float, required=True, help="smallest valid step in volts")

    sweep = commands.add_parser("swing", help="output levels at 1% incremental gain compression")
    sweep.add_argument("--file", required=True)
    sweep.add_argument("--input", required=True)
    sweep.add_argument("--output", required=True)

    noise = commands.add_parser("noise", help="noise densities, integrated noise and contributors")
    noise.add_argument("--spectrum", required=True)
    noise.add_argument("--totals", required=True)
    noise.add_argument("--density", required=True, help="every device's density at 1 kHz")
    noise.add_argument("--netlist", required=True)
    noise.add_argument("--temperature", type=float, help="C (default: $SIGNOFF_TEMP)")

    rejection = commands.add_parser("rejection", help="supply and common-mode rejection")
    rejection.add_argument("--differential", required=True)
    rejection.add_argument("--supply", required=True)
    rejection.add_argument("--common", required=True)

    for command in (slew, sweep, noise, rejection):
        command.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    for command in (noise, rejection):
        opcheck.add_options(command, required=True)
    args = parser.parse_args(argv)

    try:
        folder = waveform.run_folder(args.dir)
        if args.command in ("noise", "rejection"):
            reason = opcheck.guard(args, folder, "characterise")
            if reason:
                raise CharacteriseError(reason)
        run = {"slew": _slew, "swing": _swing, "noise": _noise, "rejection": _rejection}[args.command]
        figures = run(args, folder)
    except ValueError as error:
        sys.exit(f"characterise: {error}")
    print("\n".join(figures))


if __name__ == "__main__":
    main()
