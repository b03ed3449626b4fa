import math
import shutil
from pathlib import Path

import gdstk
import numpy as np
import pytest

from alcentro import characterise
from alcentro.characterise import CharacteriseError

CASES = Path(__file__).parent / "cases"
KT_27 = 1.380649e-23 * 300.15


def write_columns(path, names, columns):
    rows = [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


# slew

def ramp_steps(rise_rate, fall_rate, step=1.6, start=-0.8):
    """Flat, a ramp up at rise_rate from 100 ns, flat, a ramp down at fall_rate from 700 ns, flat."""
    time = np.arange(0, 1300e-9, 0.1e-9)
    up = np.clip((time - 100e-9) * rise_rate, 0, step)
    down = np.clip((time - 700e-9) * fall_rate, 0, step)
    return time, start + up - down


def test_ramps_of_known_slope():
    time, signal = ramp_steps(50e6, 80e6)
    rise = characterise.slew_rate(time, signal, 100e-9, 699e-9, True, 1.0)
    fall = characterise.slew_rate(time, signal, 700e-9, time[-1], False, 1.0)
    assert rise == pytest.approx(50e6, rel=1e-3)
    assert fall == pytest.approx(80e6, rel=1e-3)


def test_first_order_step_takes_tau_ln4_from_20_to_80_percent():
    tau = 10e-9
    time = np.arange(0, 600e-9, 0.05e-9)
    signal = -0.8 + 1.6 * (1 - np.exp(-np.clip(time - 100e-9, 0, None) / tau))
    rate = characterise.slew_rate(time, signal, 100e-9, time[-1], True, 1.0)
    assert rate == pytest.approx(0.6 * 1.6 / (tau * math.log(4)), rel=1e-3)


def test_wrong_direction_and_small_step_fail():
    time, signal = ramp_steps(50e6, 80e6)
    with pytest.raises(CharacteriseError, match="not falling"):
        characterise.slew_rate(time, signal, 100e-9, 699e-9, False, 1.0)
    with pytest.raises(CharacteriseError, match="not rising"):
        characterise.slew_rate(time, signal, 700e-9, time[-1], True, 1.0)
    with pytest.raises(CharacteriseError, match="smaller"):
        characterise.slew_rate(time, signal * 0.1, 100e-9, 699e-9, True, 1.0)


def test_slew_post_prints_both_edges(tmp_path, capsys):
    time, signal = ramp_steps(60e6, 40e6)
    write_columns(tmp_path / "slew.dat", ["time", "vdiff"], [time, signal])
    characterise.main(["slew", "--dir", str(tmp_path), "--file", "slew.dat", "--signal", "vdiff",
                       "--rise-ns", "100", "--fall-ns", "700", "--min-step", "1.0"])
    figures = characterise.read_figures(capsys.readouterr().out, ["slew_rise_v_per_us", "slew_fall_v_per_us"])
    assert figures["slew_rise_v_per_us"] == pytest.approx(60, rel=1e-3)
    assert figures["slew_fall_v_per_us"] == pytest.approx(40, rel=1e-3)


@pytest.mark.parametrize("name", ["characterise_slew_ragged.dat", "characterise_absent.dat"])
def test_slew_post_fails_on_a_bad_record(tmp_path, name):
    if (CASES / name).exists():
        shutil.copy(CASES / name, tmp_path / "slew.dat")
    with pytest.raises(SystemExit, match="characterise"):
        characterise.main(["slew", "--dir", str(tmp_path), "--file", "slew.dat", "--signal", "vdiff",
                           "--rise-ns", "100", "--fall-ns", "700", "--min-step", "1.0"])


# output swing

def tanh_point(amplitude, fraction=0.01):
    """Output of amplitude * tanh(x / scale) where its slope has fallen by fraction from the peak."""
    return amplitude * math.tanh(math.acosh(1 / math.sqrt(1 - fraction)))


def test_tanh_compresses_one_percent_at_the_known_level():
    vin = np.arange(-0.5, 0.5001, 0.5e-3)
    vout = 1.6 * np.tanh(vin / 0.4)
    small, high, low = characterise.compression(vin, vout)
    assert small == pytest.approx(4.0, rel=1e-4)
    assert high == pytest.approx(tanh_point(1.6), rel=2e-3)
    assert low == pytest.approx(-tanh_point(1.6), rel=2e-3)


@pytest.mark.parametrize("upper, lower", [(1.2, 1.6), (1.6, 1.2)])
def test_swing_is_the_smaller_side_in_either_order(upper, lower):
    vin = np.arange(-0.5, 0.5001, 0.5e-3)
    vout = np.where(vin > 0, upper * np.tanh(4 * vin / upper), lower * np.tanh(4 * vin / lower))
    _, high, low = characterise.compression(vin, vout)
    assert high == pytest.approx(tanh_point(upper), rel=2e-3)
    assert low == pytest.approx(-tanh_point(lower), rel=2e-3)
    side, smaller = characterise.swing(high, low)
    assert side == ("high" if upper < lower else "low")
    assert smaller == pytest.approx(tanh_point(min(upper, lower)), rel=2e-3)


def test_offset_moves_the_reference_to_zero_output():
    vin = np.arange(-0.5, 0.5001, 0.5e-3)
    _, high, low = characterise.compression(vin, 1.6 * np.tanh((vin - 0.02) / 0.4))
    assert (high, low) == pytest.approx((tanh_point(1.6), -tanh_point(1.6)), rel=2e-3)


def test_inverting_short_and_bad_sweeps_fail():
    vin = np.arange(-0.5, 0.5001, 0.5e-3)
    with pytest.raises(CharacteriseError, match="rises through zero 0 times"):
        characterise.compression(vin, -1.6 * np.tanh(vin / 0.4))
    with pytest.raises(CharacteriseError, match="before the gain falls"):
        characterise.compression(vin[np.abs(vin) < 0.02], 1.6 * np.tanh(vin[np.abs(vin) < 0.02] / 0.4))
    with pytest.raises(CharacteriseError):
        characterise.compression(vin[::-1], 1.6 * np.tanh(vin[::-1] / 0.4))
    with pytest.raises(CharacteriseError, match="straddle"):
        characterise.swing(0.5, 0.2)


def test_swing_post_fails_on_a_nan(tmp_path):
    shutil.copy(CASES / "characterise_swing_nan.dat", tmp_path / "swing.dat")
    with pytest.raises(SystemExit, match="NaN"):
        characterise.main(["swing", "--dir", str(tmp_path), "--file", "swing.dat", "--input", "vin",
                           "--output", "vout"])


# noise

FREQ = np.logspace(3, 9, 121)


def test_white_density_integrates_to_its_band():
    rms = characterise.integrate_density(FREQ, np.full(FREQ.size, 10e-9), 1e3, 1e9)
    assert rms == pytest.approx(10e-9 * math.sqrt(1e9 - 1e3), rel=1e-9)
    inner = characterise.integrate_density(FREQ, np.full(FREQ.size, 10e-9), 2e4, 3e7)
    assert inner == pytest.approx(10e-9 * math.sqrt(3e7 - 2e4), rel=1e-9)


def test_flicker_density_integrates_to_its_logarithm():
    constant = 1e-12
    rms = characterise.integrate_density(FREQ, np.sqrt(constant / FREQ), 1e3, 1e9)
    assert rms == pytest.approx(math.sqrt(constant * math.log(1e6)), rel=1e-9)


def test_single_pole_density_against_its_arctangent():
    level, corner = 50e-9, 10e6
    density = level / np.sqrt(1 + (FREQ / corner) ** 2)
    expected = level * math.sqrt(corner * (math.atan(1e9 / corner) - math.atan(1e3 / corner)))
    assert characterise.integrate_density(FREQ, density, 1e3, 1e9) == pytest.approx(expected, rel=5e-3)


def test_density_between_samples_follows_the_power_law():
    density = 1e-7 * (FREQ / 1e3) ** -0.5
    assert characterise.density_at(FREQ, density, 1.5e4) == pytest.approx(1e-7 / math.sqrt(15), rel=1e-9)


def test_bad_band_or_density_fails():
    white = np.full(FREQ.size, 10e-9)
    with pytest.raises(CharacteriseError, match="does not cover"):
        characterise.integrate_density(FREQ, white, 100, 1e9)
    with pytest.raises(CharacteriseError, match="empty"):
        characterise.integrate_density(FREQ, white, 1e6, 1e4)
    with pytest.raises(CharacteriseError, match="positive"):
        characterise.integrate_density(FREQ, np.zeros(FREQ.size), 1e3, 1e9)
    with pytest.raises(CharacteriseError, match="outside"):
        characterise.density_at(FREQ, white, 2e9)


def test_totals_keep_devices_and_drop_their_sources():
    total, devices = characterise.read_totals(CASES / "characterise_totals.txt")
    assert total == pytest.approx(6.2481997407e-4)
    assert sorted(devices) == sorted([
        "m.xdut.xota.xstage1.x4.msky130_fd_pr__pfet_01v8", "m.xdut.xota.xstage1.x17.msky130_fd_pr__pfet_01v8",
        "m.xdut.xota.xstage1.x13.msky130_fd_pr__nfet_01v8", "m.xdut.xota.xstage1.x0.msky130_fd_pr__pfet_01v8",
        "r.xdut.xfeedback.xinp.rbody", "r.xdut.xfeedback.xinp.rhead", "rsrc_p"])


@pytest.mark.parametrize("name", ["characterise_totals_garbled.txt", "characterise_totals_no_total.txt",
                                  "characterise_totals_absent.txt"])
def test_bad_totals_fail(name):
    with pytest.raises(CharacteriseError):
        characterise.read_totals(CASES / name)


def test_a_line_printed_twice_fails(tmp_path):
    path = tmp_path / "totals.txt"
    path.write_text("onoise_total = 1e-3\nonoise_total_rsrc_p = 1e-5\nonoise_total_rsrc_p = 2e-5\n")
    with pytest.raises(CharacteriseError, match="twice"):
        characterise.read_totals(path)


def test_groups_from_gate_nets_and_names():
    stage1 = characterise.stage1_devices(characterise.netlist_cells(CASES / "characterise_cells_extracted.spice"))
    assert stage1["x13"] == ("mid_p", "cm_control", "vss")
    total, devices = characterise.read_totals(CASES / "characterise_totals.txt")
    groups = characterise.noise_groups(total, devices, stage1)
    assert groups == pytest.approx({"input_pair": math.sqrt(18) * 1e-4, "stage1_loads": 4e-4,
                                    "stage1_dummies": 0.0, "r_in": math.sqrt(5) * 1e-4, "source": 2e-5})


def test_unknown_devices_and_short_totals_fail(tmp_path):
    stage1 = characterise.stage1_devices(characterise.netlist_cells(CASES / "characterise_cells_extracted.spice"))
    assert characterise.group_of("m.xdut.xota.xstage1.x1.msky130_fd_pr__pfet_01v8", stage1) == "stage1_tail"
    assert characterise.group_of("m.xdut.xota.xstage1.x12.msky130_fd_pr__pfet_01v8", stage1) == "stage1_dummies"
    assert characterise.group_of("m.xdut.xota.xstage2.xdriven.msky130_fd_pr__nfet_01v8", stage1) == "stage2_drivers"
    with pytest.raises(CharacteriseError, match="not a device"):
        characterise.group_of("m.xdut.xota.xstage1.x99.msky130_fd_pr__pfet_01v8", stage1)
    with pytest.raises(CharacteriseError, match="no noise group"):
        characterise.group_of("r.xdut.xota.xstray.rbody", stage1)
    with pytest.raises(CharacteriseError, match="add up"):
        characterise.noise_groups(1e-3, {"rsrc_p": 2e-5}, stage1)
    (tmp_path / "cells.spice").write_text("* alcentro_stage1\n.subckt alcentro_stage1 a b\nc0 a b 1f\n.ends\n")
    with pytest.raises(CharacteriseError, match="no MOS device"):
        characterise.stage1_devices(characterise.netlist_cells(tmp_path / "cells.spice"))


def test_sources_come_from_signoffs_comments(tmp_path):
    extracted = characterise.netlist_cells(CASES / "characterise_cells_extracted.spice")
    schematic = characterise.netlist_cells(CASES / "characterise_cells_schematic.spice")
    assert {source for source, _, _ in extracted.values()} == {"extracted"}
    assert {source for source, _, _ in schematic.values()} == {"schematic"}
    assert characterise.sources_line(extracted) == [
        "netlist: extracted alcentro_cmfb, alcentro_feedback, alcentro_miller, alcentro_stage1"]

    mixed = (CASES / "characterise_cells_schematic.spice").read_text().replace(
        "* alcentro_miller\n", "* alcentro_miller, extracted by Magic\n")
    (tmp_path / "mixed.spice").write_text(mixed)
    assert characterise.sources_line(characterise.netlist_cells(tmp_path / "mixed.spice")) == [
        "netlist: extracted alcentro_miller",
        "netlist: schematic alcentro_cmfb, alcentro_feedback, alcentro_stage1"]

    (tmp_path / "bare.spice").write_text(mixed.replace("* alcentro_cmfb\n", ""))
    with pytest.raises(ValueError, match="names neither"):
        characterise.netlist_cells(tmp_path / "bare.spice")
    with pytest.raises(CharacteriseError, match="cannot be read"):
        characterise.netlist_cells(tmp_path / "absent.spice")


def test_r_in_is_found_by_its_nets_in_either_netlist(tmp_path):
    extracted = characterise.netlist_cells(CASES / "characterise_cells_extracted.spice")
    schematic = characterise.netlist_cells(CASES / "characterise_cells_schematic.spice")
    assert characterise.leg_resistors(extracted, "sig_p", "in_p") == {"x0", "x1"}
    assert characterise.leg_resistors(extracted, "sig_n", "in_n") == {"x2"}
    assert characterise.leg_resistors(schematic, "sig_p", "in_p") == {"xinp"}
    assert characterise.leg_resistors(schematic, "sig_n", "in_n") == {"xinn"}

    text = (CASES / "characterise_cells_extracted.spice").read_text()
    (tmp_path / "wrapped.spice").write_text(text.replace("X2 sig_n in_n vss sky130", "X2 sig_n in_n vss\n+ sky130"))
    wrapped = characterise.netlist_cells(tmp_path / "wrapped.spice")
    assert characterise.leg_resistors(wrapped, "sig_n", "in_n") == {"x2"}


def test_a_leg_that_leaks_to_another_port_or_is_missing_fails(tmp_path):
    text = (CASES / "characterise_cells_extracted.spice").read_text()
    leak = "X9 net_2_5 vss vss sky130_fd_pr__res_high_po w=2 l=30\n.ends\n* alcentro_miller,"
    (tmp_path / "leak.spice").write_text(text.replace(".ends\n* alcentro_miller,", leak))
    with pytest.raises(CharacteriseError, match="reach vss"):
        characterise.leg_resistors(characterise.netlist_cells(tmp_path / "leak.spice"), "sig_p", "in_p")
    with pytest.raises(CharacteriseError, match="reach in_p"):
        characterise.leg_resistors(characterise.netlist_cells(CASES / "characterise_cells_extracted.spice"),
                                   "sig_p", "in_n")
    (tmp_path / "open.spice").write_text(text.replace("X2 sig_n in_n vss sky130_fd_pr__res_high_po w=2 l=60\n", ""))
    with pytest.raises(CharacteriseError, match="no resistor chain joins sig_n to in_n"):
        characterise.leg_resistors(characterise.netlist_cells(tmp_path / "open.spice"), "sig_n", "in_n")


def test_a_kit_cell_may_nest_its_devices():
    block = ("xdut", "xota", "xcmfb")
    assert characterise.instance_in("r.xdut.xota.xcmfb.x0.x0.rbody", block) == "x0"
    assert characterise.instance_in("r.xdut.xota.xcmfb.x7.rbody", block) == "x7"
    assert characterise.instance_in("r.xdut.xota.xcmfb.x7", block) is None
    assert characterise.instance_in("r.xdut.xota.xmiller.x7.rbody", block) is None
    noise = characterise.instance_noise({"r.xdut.xota.xcmfb.x0.x0.rbody": 3e-6, "r.xdut.xota.xcmfb.x0.x0.rhead": 4e-6,
                                         "r.xdut.xota.xcmfb.x1.rbody": 1e-6}, block, {"x0", "x1"})
    assert noise == pytest.approx({"x0": 5e-6, "x1": 1e-6})
    with pytest.raises(CharacteriseError, match="no noise from xdut.xota.xcmfb x2"):
        characterise.instance_noise({"r.xdut.xota.xcmfb.x1.rbody": 1e-6}, block, {"x1", "x2"})


def test_densities_at_one_kilohertz(tmp_path):
    path = tmp_path / "density.txt"
    path.write_text("frequency = 1.000000e+03\ninoise_spectrum = 1e-8\nonoise.m.xdut.x1.mfet = 3e-8\n"
                    "onoise.m.xdut.x1.mfet.id = 3e-8\nonoise_r.xdut.x2.rbody = 4e-8\nonoise_spectrum = 5e-8\n")
    output, inputs, devices = characterise.read_density(path)
    assert (output, inputs) == (5e-8, 1e-8)
    assert devices == {"m.xdut.x1.mfet": 3e-8, "r.xdut.x2.rbody": 4e-8}
    path.write_text(path.read_text().replace("1.000000e+03", "1.000000e+04"))
    with pytest.raises(CharacteriseError, match="not at 1000 Hz"):
        characterise.read_density(path)
    path.write_text("frequency = 1.000000e+03\nonoise_spectrum = 5e-8\nonoise_rsrc_p = 1e-9\n")
    with pytest.raises(CharacteriseError, match="no inoise_spectrum"):
        characterise.read_density(path)


def test_thermal_ratio_of_a_known_resistor():
    density = math.sqrt(4 * KT_27 * 10e3) * 4
    assert characterise.thermal_ratio(density, 10e3, 27.0, 4.0) == pytest.approx(1.0, rel=1e-9)
    assert characterise.thermal_ratio(2 * density, 10e3, 27.0, 4.0) == pytest.approx(2.0, rel=1e-9)
    assert characterise.thermal_ratio(density, 10e3, 27.0, 2.0) == pytest.approx(2.0, rel=1e-9)


# power shares of the output noise, and the R_in devices with their shares of R_in's density
NOISE_DEVICES = {
    "extracted": ({"r.xdut.xfeedback.x0.rbody": 0.05, "r.xdut.xfeedback.x1.rhead": 0.03,
                   "r.xdut.xfeedback.x2.rbody": 0.07, "r.xdut.xfeedback.x4.rbody": 0.05,
                   "r.xdut.xfeedback.x5.rbody": 0.05, "r.xdut.xfeedback.x6.rbody": 0.05,
                   "r.xdut.xfeedback.x7.rbody": 0.05, "r.xdut.xota.xmiller.x0.rbody": 0.05,
                   "r.xdut.xota.xmiller.x1.rbody": 0.05, "r.xdut.xota.xcmfb.x0.x0.rbody": 0.05,
                   "r.xdut.xota.xcmfb.x1.x0.rbody": 0.05,
                   "m.xdut.xota.xstage1.x4.msky130_fd_pr__pfet_01v8": 0.4,
                   "m.xdut.xota.xstage1.x13.msky130_fd_pr__nfet_01v8": 0.05},
                  {"r.xdut.xfeedback.x0.rbody": 0.3, "r.xdut.xfeedback.x1.rhead": 0.2,
                   "r.xdut.xfeedback.x2.rbody": 0.5}),
    "schematic": ({"r.xdut.xfeedback.xinp.rbody": 0.08, "r.xdut.xfeedback.xinn.rbody": 0.07,
                   "r.xdut.xfeedback.xfbp1.rbody": 0.05, "r.xdut.xfeedback.xfbn1.rbody": 0.05,
                   "r.xdut.xfeedback.xshp.rbody": 0.05, "r.xdut.xfeedback.xshn.rbody": 0.05,
                   "r.xdut.xota.xmiller.xrzp.rbody": 0.05, "r.xdut.xota.xmiller.xrzn.rbody": 0.05,
                   "r.xdut.xota.xcmfb.xsensep.x0.rbody": 0.05, "r.xdut.xota.xcmfb.xsensen.x0.rbody": 0.05,
                   "m.xdut.xota.xstage1.xpaira1.msky130_fd_pr__pfet_01v8": 0.4,
                   "m.xdut.xota.xstage1.xloada1.msky130_fd_pr__nfet_01v8": 0.05},
                  {"r.xdut.xfeedback.xinp.rbody": 0.5, "r.xdut.xfeedback.xinn.rbody": 0.5}),
}
RIN_OHM = {"p": 10.2e3, "n": 9.8e3}


def noise_folder(folder, source="extracted", rin_scale=1.0, silent=None):
    """A run folder of a white 40 nV/rtHz output at a gain of 4, with R_in's noise rin_scale times 4kTR."""
    white, gain = 40e-9, 4.0
    shares, legs = NOISE_DEVICES[source]
    ones = np.ones(FREQ.size)
    write_columns(folder / "spectrum.dat", ["frequency", "onoise_spectrum", "inoise_spectrum"],
                  [FREQ, white * ones, white / gain * ones])

    total = white * math.sqrt(FREQ[-1] - FREQ[0])
    lines = [f"onoise_total = {total:.10e}"]
    for name, share in shares.items():
        value = 0.0 if name == silent else math.sqrt(share) * total
        lines += [f"onoise_total{'_' if name.startswith('r.') else '.'}{name} = {value:.10e}",
                  f"onoise_total{'_' if name.startswith('r.') else '.'}{name}{'_thermal' if name.startswith('r.') else '.id'}"
                  f" = {value:.10e}"]
    (folder / "totals.txt").write_text("\n".join(lines) + "\n")

    rin = rin_scale * math.sqrt(4 * KT_27 * sum(RIN_OHM.values())) * gain
    lines = ["frequency = 1.000000e+03", f"inoise_spectrum = {white / gain:.10e}", f"onoise_spectrum = {white:.10e}",
             "onoise.m.xdut.xota.xstage1.x4.msky130_fd_pr__pfet_01v8 = 2.0000000000e-08"]
    lines += [f"onoise_{name} = {math.sqrt(share) * rin:.10e}" for name, share in legs.items()]
    (folder / "density.txt").write_text("\n".join(lines) + "\n")

    shutil.copy(CASES / f"characterise_cells_{source}.spice", folder / "cells.spice")
    shutil.copy(CASES / "op_show_saturated.log", folder / "run.log")
    write_columns(folder / "op.dat", ["vdd", "out_p", "out_n", "rin_p_ohm", "rin_n_ohm"],
                  [[1.8], [0.8], [0.8], [RIN_OHM["p"]], [RIN_OHM["n"]]])
    return total


def run_noise(folder):
    characterise.main(["noise", "--dir", str(folder), "--spectrum", "spectrum.dat", "--totals", "totals.txt",
                       "--density", "density.txt", "--netlist", "cells.spice", "--temperature", "27",
                       "--op", "op.dat", "--expect", "out_p=0.8", "--expect", "out_n=0.8", "--log", "run.log"])


@pytest.mark.parametrize("rin_scale", [1.0, 0.95])
def test_noise_post_of_a_known_extracted_run(tmp_path, capsys, rin_scale):
    total = noise_folder(tmp_path, rin_scale=rin_scale)
    run_noise(tmp_path)
    printed = capsys.readouterr().out
    figures = characterise.read_figures(printed, ["in_10k_nv", "in_1m_nv", "out_rms_uv", "lsb_ratio",
                                                  "rin_noise_ratio"])
    assert figures["in_10k_nv"] == pytest.approx(10.0, rel=1e-6)
    assert figures["in_1m_nv"] == pytest.approx(10.0, rel=1e-6)
    assert figures["out_rms_uv"] == pytest.approx(total * 1e6, rel=1e-6)
    assert figures["lsb_ratio"] == pytest.approx(total / (1.6 / 1024), rel=1e-5)
    assert figures["rin_noise_ratio"] == pytest.approx(rin_scale, rel=1e-5)
    assert "netlist: extracted alcentro_cmfb, alcentro_feedback, alcentro_miller, alcentro_stage1" in printed
    assert "noise_input_pair_uv" not in printed
    assert "contributors: read by device on the schematic alone" in printed


def test_noise_post_of_a_known_schematic_run(tmp_path, capsys):
    total = noise_folder(tmp_path, "schematic")
    run_noise(tmp_path)
    printed = capsys.readouterr().out
    figures = characterise.read_figures(printed, ["rin_noise_ratio", "noise_input_pair_uv", "noise_r_in_uv",
                                                  "noise_cmfb_sense_uv", "noise_stage1_tail_uv"])
    assert figures["rin_noise_ratio"] == pytest.approx(1.0, rel=1e-5)
    assert figures["noise_input_pair_uv"] == pytest.approx(math.sqrt(0.4) * total * 1e6, rel=1e-5)
    assert figures["noise_r_in_uv"] == pytest.approx(math.sqrt(0.15) * total * 1e6, rel=1e-5)
    assert figures["noise_cmfb_sense_uv"] == pytest.approx(math.sqrt(0.1) * total * 1e6, rel=1e-5)
    assert figures["noise_stage1_tail_uv"] == 0
    assert "netlist: schematic alcentro_cmfb, alcentro_feedback, alcentro_miller, alcentro_stage1" in printed


@pytest.mark.parametrize("source, case, message", [
    ("extracted", {"rin_scale": 0.5}, "4kTR"),
    ("schematic", {"rin_scale": 1.2}, "4kTR"),
    ("extracted", {"silent": "r.xdut.xota.xcmfb.x1.x0.rbody"}, "no noise: xdut.xota.xcmfb.x1"),
    ("schematic", {"silent": "r.xdut.xfeedback.xshn.rbody"}, "no noise: xdut.xfeedback.xshn"),
])
def test_noise_post_fails_on_quiet_resistors(tmp_path, source, case, message):
    noise_folder(tmp_path, source, **case)
    with pytest.raises(SystemExit, match=message):
        run_noise(tmp_path)


def test_noise_post_fails_on_a_resistor_missing_from_the_totals(tmp_path):
    noise_folder(tmp_path)
    lines = (tmp_path / "totals.txt").read_text().splitlines()
    (tmp_path / "totals.txt").write_text("\n".join(line for line in lines if ".xmiller.x1." not in line) + "\n")
    with pytest.raises(SystemExit, match="no noise from xdut.xota.xmiller x1"):
        run_noise(tmp_path)


@pytest.mark.parametrize("name", ["totals.txt", "density.txt", "cells.spice", "op.dat"])
def test_noise_post_fails_without_an_input(tmp_path, name):
    noise_folder(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(SystemExit, match=name.replace(".", r"\.")):
        run_noise(tmp_path)


# rejection

def test_rejection_ratio_of_known_transfers():
    assert characterise.ratio_db(4.0, 0.004) == pytest.approx(60.0)
    assert characterise.ratio_db(0.004, 4.0) == pytest.approx(-60.0)
    assert characterise.ratio_db(4j, -0.002 + 0j) == pytest.approx(20 * math.log10(2000))
    with pytest.raises(CharacteriseError, match="unbounded"):
        characterise.ratio_db(4.0, 0.0)


@pytest.mark.parametrize("values", [[72.0, 60.0, 90.0], [90.0, 60.0, 72.0], [60.0, 72.0, 90.0]])
def test_worst_rejection_is_the_lowest_in_any_order(values):
    assert characterise.summary(values) == (60.0, 72.0)


def test_summary_of_nothing_and_a_missing_frequency_fail():
    with pytest.raises(CharacteriseError):
        characterise.summary([])
    with pytest.raises(CharacteriseError, match="0 points"):
        characterise.at_frequency([1.0, 10.0], [1, 2], 1e6)


def write_transfer(path, out_p, out_n):
    freq = np.logspace(0, 6, 61)
    ones = np.ones(freq.size)
    write_columns(path, ["frequency", "v(out_p)", "v(out_p)", "v(out_n)", "v(out_n)"],
                  [freq, out_p.real * ones, out_p.imag * ones, out_n.real * ones, out_n.imag * ones])


def test_rejection_post_of_known_transfers(tmp_path, capsys):
    write_transfer(tmp_path / "differential.dat", 2 + 0j, -2 + 0j)
    write_transfer(tmp_path / "supply.dat", 0.0201 + 0j, 0.0199 + 0j)
    write_transfer(tmp_path / "common.dat", 0.002 + 0.0004j, 0.002 + 0j)
    write_columns(tmp_path / "op.dat", ["vdd", "out_p", "out_n"], [[1.8], [0.8], [0.8]])
    shutil.copy(CASES / "op_show_saturated.log", tmp_path / "run.log")
    characterise.main(["rejection", "--dir", str(tmp_path), "--differential", "differential.dat",
                       "--supply", "supply.dat", "--common", "common.dat", "--op", "op.dat",
                       "--expect", "out_p=0.8", "--expect", "out_n=0.8", "--log", "run.log"])
    names = ["psrr_dc_db", "psrr_1m_db", "cmrr_dc_db", "supply_cm_dc_db", "common_cm_1m_db"]
    figures = characterise.read_figures(capsys.readouterr().out, names)
    assert figures["psrr_dc_db"] == pytest.approx(20 * math.log10(4 / 2e-4), abs=1e-4)
    assert figures["psrr_1m_db"] == pytest.approx(20 * math.log10(4 / 2e-4), abs=1e-4)
    assert figures["cmrr_dc_db"] == pytest.approx(20 * math.log10(4 / 4e-4), abs=1e-4)
    assert figures["supply_cm_dc_db"] == pytest.approx(20 * math.log10(0.02), abs=1e-4)
    assert figures["common_cm_1m_db"] == pytest.approx(20 * math.log10(abs(0.002 + 0.0002j)), abs=1e-4)


def test_rejection_post_fails_on_a_missing_run(tmp_path):
    write_transfer(tmp_path / "differential.dat", 2 + 0j, -2 + 0j)
    write_transfer(tmp_path / "supply.dat", 0.0201 + 0j, 0.0199 + 0j)
    write_columns(tmp_path / "op.dat", ["vdd", "out_p", "out_n"], [[1.8], [0.8], [0.8]])
    shutil.copy(CASES / "op_show_saturated.log", tmp_path / "run.log")
    with pytest.raises(SystemExit, match="common.dat"):
        characterise.main(["rejection", "--dir", str(tmp_path), "--differential", "differential.dat",
                           "--supply", "supply.dat", "--common", "common.dat", "--op", "op.dat",
                           "--expect", "out_p=0.8", "--expect", "out_n=0.8", "--log", "run.log"])


# records

def test_figures_read_once_each():
    text = "noise tt\nout_rms_uv = 862.1\nlsb_ratio = 0.55\nother = x\n"
    assert characterise.read_figures(text, ["out_rms_uv", "lsb_ratio"]) == {"out_rms_uv": 862.1, "lsb_ratio": 0.55}
    with pytest.raises(CharacteriseError, match="no in_1m_nv"):
        characterise.read_figures(text, ["in_1m_nv"])
    with pytest.raises(CharacteriseError, match="twice"):
        characterise.read_figures(text + "lsb_ratio = 0.6\n", ["lsb_ratio"])
    with pytest.raises(CharacteriseError, match="not a number"):
        characterise.read_figures("lsb_ratio = 0.5.5\n", ["lsb_ratio"])
    with pytest.raises(CharacteriseError, match="not finite"):
        characterise.read_figures("lsb_ratio = nan\n", ["lsb_ratio"])


def test_idle_power_of_known_current():
    assert characterise.idle_power(0.5, 1.8) == pytest.approx(0.9)
    with pytest.raises(CharacteriseError):
        characterise.idle_power(-0.5, 1.8)


def test_area_of_a_known_layout(tmp_path):
    library = gdstk.Library()
    child = library.new_cell("unit")
    child.add(gdstk.rectangle((0, 0), (4, 3)))
    top = library.new_cell("top")
    top.add(gdstk.rectangle((-1, -2), (10, 20)))
    top.add(gdstk.Reference(child, (12, 0)))
    library.write_gds(str(tmp_path / "top.gds"))
    width, height, area = characterise.core_area(tmp_path / "top.gds")
    assert (width, height, area) == pytest.approx((17, 22, 374))

    library.new_cell("stray").add(gdstk.rectangle((0, 0), (1, 1)))
    library.write_gds(str(tmp_path / "two.gds"))
    with pytest.raises(CharacteriseError, match="2 top cells"):
        characterise.core_area(tmp_path / "two.gds")
    with pytest.raises(CharacteriseError, match="no such file"):
        characterise.core_area(tmp_path / "absent.gds")
