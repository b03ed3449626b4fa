import math
import re

import numpy as np

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class ModelError(ValueError):
    pass


def spice_number(text):
    """A SPICE number with its scale letter, such as 10f or 2.5meg."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ModelError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def wire_loads(netlist, cell, ground="vss"):
    """{net: farads} of the capacitors from a net to ground that a subcircuit holds itself."""
    loads, inside = {}, False
    for line in netlist.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("c"):
            if len(words) < 4 or ground not in words[1:3] or words[1] == words[2]:
                raise ModelError(f"{cell}: {line.strip()!r} is not a capacitor from a net to {ground}")
            net = words[2] if words[1] == ground else words[1]
            loads[net] = loads.get(net, 0.0) + spice_number(words[3])
    if not loads:
        raise ModelError(f"{cell} holds no capacitor of its own")
    return loads


def zero_crossing(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    signs = np.sign(y)
    changes = np.flatnonzero(signs[:-1] * signs[1:] < 0)
    exact = np.flatnonzero(y == 0)
    if len(changes) + len(exact) != 1:
        raise ModelError(f"expected one zero crossing, found {len(changes) + len(exact)}")
    if len(exact):
        return float(x[exact[0]])
    index = changes[0]
    return float(x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index]))


def slope(x, y, centre, half_width):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    near = np.abs(x - centre) <= half_width
    if near.sum() < 4:
        raise ModelError(f"fewer than four points within {half_width} of {centre}")
    # the quadratic term keeps curvature out of the slope when the window is lopsided
    return float(np.polyfit(x[near] - centre, y[near], 2)[1])


def same_frequencies(first, second):
    """Fails unless two sweeps are on the same frequencies."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or not np.allclose(first, second, rtol=1e-9, atol=0):
        raise ModelError("the two runs of a two-port are not on the same frequencies")


def shunt_rc(frequency, admittance):
    """Conductance and capacitance of y = g + j w c, fitted over the band."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if len(omega) < 2:
        raise ModelError("an admittance needs two frequencies")
    conductance = float(np.mean(admittance.real))
    capacitance = float(np.dot(omega, admittance.imag) / np.dot(omega, omega))
    return conductance, capacitance


def series_rc(frequency, admittance):
    """Resistance and capacitance of z = r + 1/(j w c), fitted over the band."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if len(omega) < 2:
        raise ModelError("an admittance needs two frequencies")
    if np.any(admittance == 0):
        raise ModelError("a series branch with zero admittance")
    impedance = 1 / admittance
    resistance = float(np.mean(impedance.real))
    elastance = np.dot(1 / omega, -impedance.imag) / np.dot(1 / omega, 1 / omega)
    if elastance <= 0:
        raise ModelError("the series branch is not capacitive")
    return resistance, float(1 / elastance)


def stage2_two_port(frequency, y11, y21, y12, y22):
    """gm2, c_gs, c_gd and c_out of one side of the second stage, from its two-port under differential drive."""
    _, c_gd = shunt_rc(frequency, -np.asarray(y12))
    _, c_input = shunt_rc(frequency, y11)
    gm2, _ = shunt_rc(frequency[:3], y21[:3])
    _, c_output = shunt_rc(frequency, y22)
    return gm2, c_input - c_gd, c_gd, c_output - c_gd


def miller_two_port(frequency, y11, y12, y22):
    """r_z, c_c and the shunt capacitance at mid and at out of one side of the Miller network, from its
    two-port under differential drive."""
    series = -np.asarray(y12)
    r_z, c_c = series_rc(frequency, series)
    _, c_mid = shunt_rc(frequency, y11 - series)
    _, c_out = shunt_rc(frequency, y22 - series)
    return r_z, c_c, c_mid, c_out


def input_pair(differential, side, small=0.005):
    """gm1 of the pair and its tail current, from the side current against the differential input."""
    differential = np.asarray(differential, dtype=float)
    side = np.asarray(side, dtype=float)
    order = np.argsort(differential)
    differential, side = differential[order], side[order]
    gm1 = 2 * slope(differential, side, 0.0, small)
    tail = float(side[-1] - side[0])
    if gm1 <= 0 or tail <= 0:
        raise ModelError(f"the pair steers the wrong way (gm1 {gm1:.3g}, tail {tail:.3g})")
    edge = max(3, len(side) // 20)
    for end in (side[:edge], side[-edge:]):
        if np.ptp(end) > 0.02 * tail:
            raise ModelError("the pair is not fully steered at the ends of the sweep")
    return gm1, tail


SINK_TERMS = ("k00", "k10", "k01", "k20", "k11", "k02", "k30", "k21", "k12", "k03")


def fit_sink(mid, out, sink, v_mid, v_out):
    """Cubic in u = mid - v_mid and w = out - v_out, with the names of the model's parameters."""
    u = np.asarray(mid, dtype=float) - v_mid
    w = np.asarray(out, dtype=float) - v_out
    sink = np.asarray(sink, dtype=float)
    powers = [(int(name[1]), int(name[2])) for name in SINK_TERMS]
    basis = np.column_stack([u**i * w**j for i, j in powers])
    if len(sink) < 2 * len(SINK_TERMS):
        raise ModelError(f"{len(sink)} points for a fit of {len(SINK_TERMS)} terms")
    if np.ptp(u) == 0 or np.ptp(w) == 0:
        raise ModelError("the sweep does not span both mid and out")
    coefficients, _, rank, _ = np.linalg.lstsq(basis, sink, rcond=None)
    if rank < len(SINK_TERMS):
        raise ModelError("the sweep does not determine every term of the fit")
    residual = sink - basis @ coefficients
    return dict(zip(SINK_TERMS, map(float, coefficients))), float(np.max(np.abs(residual)))


def swing(mid, out, share=0.1):
    """Output range over which the open-output stage keeps a share of its peak gain."""
    mid = np.asarray(mid, dtype=float)
    out = np.asarray(out, dtype=float)
    gain = np.abs(np.gradient(out, mid))
    live = gain >= share * gain.max()
    if live.all():
        raise ModelError("the sweep does not reach either end of the output swing")
    return float(out[live].min()), float(out[live].max())


def second_order(frequency, response, highest):
    """(a0 + a1 s) / (1 + b1 s + b2 s^2), fitted by linear least squares up to the frequency 'highest'."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    keep = frequency <= highest
    if keep.sum() < 4:
        raise ModelError("fewer than four frequencies for a second-order fit")

    # normalised to the band's top, so that the four unknowns are of one order
    omega = 2 * math.pi * highest
    s = 2j * math.pi * frequency[keep] / omega
    h = response[keep]

    # a0 + a1 s - b1 s h - b2 s^2 h = h, weighted by 1/|h| so that every frequency counts alike
    weight = 1 / np.abs(h)
    matrix = np.column_stack([np.ones_like(s), s, -s * h, -s * s * h]) * weight[:, None]
    target = h * weight
    stacked = np.vstack([matrix.real, matrix.imag])
    solution, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
    a0, a1, b1, b2 = map(float, solution / np.array([1, omega, omega, omega * omega]))
    if b1 <= 0 or b2 < 0:
        raise ModelError(f"the fit is not a stable low-pass (b1 {b1:.3g}, b2 {b2:.3g})")
    return a0, a1, b1, b2


def bandwidth(frequency, gain):
    """-3 dB frequency of a low-pass response, against its first point."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    if len(frequency) < 2 or magnitude[0] <= 0:
        raise ModelError("no response to read a bandwidth from")
    level = magnitude[0] / math.sqrt(2)
    below = np.flatnonzero(magnitude < level)
    if not len(below):
        raise ModelError("the response never falls 3 dB")
    index = below[0]
    if index == 0:
        raise ModelError("the response starts below its own -3 dB level")
    low, high = np.log10(frequency[index - 1]), np.log10(frequency[index])
    position = (magnitude[index - 1] - level) / (magnitude[index - 1] - magnitude[index])
    return float(10 ** (low + position * (high - low)))


def error_pct(value, reference):
    if reference == 0:
        raise ModelError("a zero reference")
    return 100 * abs(value - reference) / abs(reference)
