import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from alcentro import macromodel as fit
from alcentro import waveform

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def read_admittance(name, vector="y"):
    path = CASES / name
    _, scale, vectors = waveform.read(path)
    return scale, waveform.vector(vectors, vector, path, "complex")


def test_admittance_file_reads_back():
    frequency, admittance = read_admittance("model_admittance.dat")
    assert list(frequency) == [1e5, 1e6, 1e7]
    conductance, capacitance = fit.shunt_rc(frequency, admittance)
    assert conductance == pytest.approx(1e-4, rel=1e-6)
    assert capacitance == pytest.approx(1e-13, rel=1e-6)


@pytest.mark.parametrize("name", ["missing", "nan", "short", "garbled", "empty"])
def test_bad_admittance_file_fails(name):
    with pytest.raises(waveform.WaveformError):
        read_admittance(f"model_admittance_{name}.dat")


def test_admittance_file_without_the_vector_fails():
    with pytest.raises(waveform.WaveformError, match="no vector y_forward"):
        read_admittance("model_admittance.dat", "y_forward")


def test_fit_needs_two_frequencies():
    frequency, admittance = read_admittance("model_admittance.dat")
    with pytest.raises(fit.ModelError):
        fit.shunt_rc(frequency[:1], admittance[:1])
    with pytest.raises(fit.ModelError):
        fit.series_rc(frequency[:1], admittance[:1])


def test_zero_crossing_of_a_line():
    x = np.linspace(0.3, 1.2, 91)
    assert fit.zero_crossing(x, 2e-3 * (x - 0.7437)) == pytest.approx(0.7437, abs=1e-9)
    assert fit.zero_crossing(x, -2e-3 * (x - 0.7437)) == pytest.approx(0.7437, abs=1e-9)


@pytest.mark.parametrize("y", [np.ones(5), np.array([1.0, -1.0, 1.0, -1.0, 1.0])])
def test_zero_crossing_needs_exactly_one(y):
    with pytest.raises(fit.ModelError):
        fit.zero_crossing(np.arange(5.0), y)


def test_slope_of_a_parabola_at_its_centre():
    x = np.linspace(0.8, 0.84, 41)
    assert fit.slope(x, 1.8e-4 * (x - 0.82) + 5 * (x - 0.82) ** 2, 0.82, 0.01) == pytest.approx(1.8e-4, rel=1e-6)
    with pytest.raises(fit.ModelError):
        fit.slope(x, x, 2.0, 0.01)


def test_shunt_rc_of_a_known_rc():
    frequency = np.logspace(5, 8, 31)
    admittance = 1 / 390e3 + 2j * math.pi * frequency * 104e-15
    conductance, capacitance = fit.shunt_rc(frequency, admittance)
    assert 1 / conductance == pytest.approx(390e3, rel=1e-9)
    assert capacitance == pytest.approx(104e-15, rel=1e-9)


def test_series_rc_of_a_known_miller_branch():
    frequency = np.logspace(5, 8, 31)
    admittance = 1 / (1.83e3 + 1 / (2j * math.pi * frequency * 0.509e-12))
    resistance, capacitance = fit.series_rc(frequency, admittance)
    assert resistance == pytest.approx(1.83e3, rel=1e-6)
    assert capacitance == pytest.approx(0.509e-12, rel=1e-6)


def test_series_rc_refuses_an_inductive_branch():
    frequency = np.logspace(5, 8, 31)
    with pytest.raises(fit.ModelError):
        fit.series_rc(frequency, 1 / (1e3 + 2j * math.pi * frequency * 1e-6))


def test_input_pair_of_a_tanh_stage():
    differential = np.linspace(-0.8, 0.8, 801)
    side = 0.5 * 50e-6 * np.tanh(0.4e-3 * differential / 50e-6)
    gm1, tail = fit.input_pair(differential, side)
    assert gm1 == pytest.approx(0.4e-3, rel=1e-3)
    assert tail == pytest.approx(50e-6, rel=1e-4)
    with pytest.raises(fit.ModelError, match="wrong way"):
        fit.input_pair(differential, -side)


def test_input_pair_must_be_fully_steered():
    differential = np.linspace(-0.05, 0.05, 101)
    with pytest.raises(fit.ModelError, match="fully steered"):
        fit.input_pair(differential, 0.5 * 50e-6 * np.tanh(0.4e-3 * differential / 50e-6))


def test_fit_sink_recovers_a_cubic():
    mid, out = np.meshgrid(np.linspace(0.714, 0.774, 7), np.linspace(0.4, 1.2, 41))
    u, w = mid - 0.744, out - 0.8
    terms = dict(k00=1e-8, k10=1.9e-3, k01=29e-6, k20=7.7e-3, k11=1.8e-4, k02=-3.4e-6,
                 k30=1.1e-3, k21=6.2e-4, k12=-1.0e-4, k03=9.5e-6)
    sink = sum(value * u ** int(name[1]) * w ** int(name[2]) for name, value in terms.items())
    fitted, residual = fit.fit_sink(mid.ravel(), out.ravel(), sink.ravel(), 0.744, 0.8)
    for name, value in terms.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=1e-12)
    assert residual < 1e-15
    with pytest.raises(fit.ModelError):
        fit.fit_sink(mid.ravel()[:10], out.ravel()[:10], sink.ravel()[:10], 0.744, 0.8)


def test_swing_of_a_tanh_transfer():
    mid = np.linspace(0.4, 1.0, 6001)
    out = 0.9 - 0.8 * np.tanh((mid - 0.7) / 0.05)
    low, high = fit.swing(mid, out)
    edge = 0.8 * math.sqrt(0.9)
    assert low == pytest.approx(0.9 - edge, abs=2e-4)
    assert high == pytest.approx(0.9 + edge, abs=2e-4)
    with pytest.raises(fit.ModelError):
        fit.swing(mid[2900:3100], out[2900:3100])


def test_second_order_recovers_poles_and_zero():
    frequency = np.logspace(4, 9, 101)
    s = 2j * math.pi * frequency
    a0, a1, b1, b2 = -0.9, -0.9 / (2 * math.pi * 3e6), 0.0, 0.0
    p1, p2 = 2 * math.pi * 1e6, 2 * math.pi * 100e6
    b1, b2 = 1 / p1 + 1 / p2, 1 / (p1 * p2)
    response = (a0 + a1 * s) / (1 + b1 * s + b2 * s * s)
    fitted = fit.second_order(frequency, response, 300e6)
    for got, want in zip(fitted, (a0, a1, b1, b2)):
        assert got == pytest.approx(want, rel=1e-6)


def test_second_order_refuses_an_unstable_pole():
    frequency = np.logspace(4, 8, 41)
    s = 2j * math.pi * frequency
    with pytest.raises(fit.ModelError, match="stable"):
        fit.second_order(frequency, 1 / (1 - s / (2 * math.pi * 1e6)), 100e6)


def test_bandwidth_of_a_first_order_loop():
    frequency = np.logspace(4, 9, 201)
    gain = 4 / (1 + 1j * frequency / 18.8e6)
    assert fit.bandwidth(frequency, gain) == pytest.approx(18.8e6, rel=5e-3)


def test_bandwidth_of_a_butterworth_pair():
    frequency = np.logspace(4, 9, 401)
    s = 1j * frequency / 13.4e6
    assert fit.bandwidth(frequency, 4 / (1 + math.sqrt(2) * s + s * s)) == pytest.approx(13.4e6, rel=5e-3)


def test_bandwidth_needs_a_roll_off():
    frequency = np.logspace(4, 9, 51)
    with pytest.raises(fit.ModelError):
        fit.bandwidth(frequency, np.full(51, 4.0))


def test_error_is_against_the_transistors():
    assert fit.error_pct(11.0, 10.0) == pytest.approx(10.0)
    assert fit.error_pct(10.0, 11.0) == pytest.approx(100 / 11)
    with pytest.raises(fit.ModelError):
        fit.error_pct(1.0, 0.0)


def run_deck(folder, deck, cell, parameters):
    """Runs a block deck of the model bench on a stand-in cell from tests/cases."""
    card = " ".join(f"{name}={value}" for name, value in parameters.items())
    (folder / "setup.spice").write_text(f".control\nset num_threads=1\n.endc\n.param {card}\n"
                                        f".include {CASES / cell}\n")
    result = subprocess.run(["ngspice", "-b", str(ROOT / "benches" / "model" / deck)], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def two_port(folder, block):
    """Frequency, y11, y21, y12 and y22 from the runs with mid and then out driven."""
    columns = []
    for drive, names in (("mid", ("y11", "y21")), ("out", ("y12", "y22"))):
        path = folder / f"{block}_ac_{drive}.dat"
        _, frequency, vectors = waveform.read(path)
        columns.append((frequency, *(waveform.vector(vectors, name, path, "complex") for name in names)))
    fit.same_frequencies(columns[0][0], columns[1][0])
    return columns[0][0], columns[0][1], columns[0][2], columns[1][1], columns[1][2]


def test_stage2_two_port_counts_coupling_as_the_differential_loop_sees_it(tmp_path):
    # one side driven alone would read the 2 fF between the mids as c_gd
    run_deck(tmp_path, "stage2.sp", "model_stage2_coupled.spice",
             {"vdd": 1.8, "v_bias_p": 0.7, "v_mid": 0.74, "v_out": 0.8, "u_span": 0.03})
    gm2, c_gs, c_gd, c_out = fit.stage2_two_port(*two_port(tmp_path, "stage2"))
    assert gm2 == pytest.approx(2e-3, rel=1e-4)
    assert c_gd == pytest.approx(8e-15 - 0.5e-15, rel=1e-3)
    assert c_gs == pytest.approx(90e-15 + 2 * 2e-15 + 2 * 0.5e-15, rel=1e-3)
    assert c_out == pytest.approx(40e-15 + 2 * 3e-15 + 2 * 0.5e-15, rel=1e-3)


def test_miller_two_port_counts_coupling_as_the_differential_loop_sees_it(tmp_path):
    run_deck(tmp_path, "miller.sp", "model_miller_coupled.spice", {"v_mid": 0.74, "v_out": 0.8})
    frequency, y11, _, y12, y22 = two_port(tmp_path, "miller")
    r_z, c_c, c_mid, c_out = fit.miller_two_port(frequency, y11, y12, y22)
    assert r_z == pytest.approx(1.8e3, rel=1e-4)
    assert c_c == pytest.approx(500e-15, rel=1e-4)
    assert c_mid == pytest.approx(3e-15 + 2 * 1e-15, rel=1e-3)
    assert c_out == pytest.approx(6e-15 + 2 * 2e-15, rel=1e-3)


def test_two_runs_on_other_frequencies_fail():
    fit.same_frequencies([1e5, 1e6], [1e5, 1e6])
    with pytest.raises(fit.ModelError, match="same frequencies"):
        fit.same_frequencies([1e5, 1e6], [1e5, 2e6])
    with pytest.raises(fit.ModelError, match="same frequencies"):
        fit.same_frequencies([1e5, 1e6], [1e5, 1e6, 1e7])


@pytest.mark.parametrize("text, value", [("10f", 10e-15), ("2.5MEG", 2.5e6), ("1e-12", 1e-12), ("0.3p", 0.3e-12),
                                         ("15", 15.0)])
def test_spice_numbers_with_their_scale(text, value):
    assert fit.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["10x", "f", "1.2.3p", ""])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(fit.ModelError):
        fit.spice_number(text)


def test_wire_loads_of_the_cell_alone():
    netlist = ("* ota\n.subckt inner a vss\ncinner a vss 1p\n.ends inner\n"
               ".subckt ota mid_p out_p vss\nxinner mid_p vss inner\ncwire_mid mid_p vss 10f\n"
               "cwire_out vss out_p 15f\ncmore_out out_p vss 5f\n.ends ota\n")
    assert fit.wire_loads(netlist, "ota") == pytest.approx({"mid_p": 10e-15, "out_p": 20e-15})
    with pytest.raises(fit.ModelError, match="not a capacitor from a net to vss"):
        fit.wire_loads(netlist.replace("cwire_mid mid_p vss", "cwire_mid mid_p out_p"), "ota")
    with pytest.raises(fit.ModelError, match="no capacitor"):
        fit.wire_loads(netlist, "other")
