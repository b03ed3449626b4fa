import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from alcentro import macromodel as fit  # noqa: E402
from alcentro import spectrum, waveform  # noqa: E402

DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "alcentro_ota.osdi"
OTA = ROOT / "design" / "alcentro_ota.spice"
# the model holds its bias nodes ideal, so their wire loads have nowhere to go
BIAS_NETS = ("bias_p", "bias_n")
V_OUT = 0.8
U_SPAN = 0.03
IBIAS = 10e-6
FREQUENCY = 1e6
SWING_PP = 1.0
SETTLE_PERIODS = 4
RECORD_PERIODS = 16
POINTS_PER_PERIOD = 64


class Bench:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)

    def simulate(self, deck, **parameters):
        lines = [
            ".control",
            "set num_threads=1",
            ".endc",
            f".include {self.header}",
            f".include {self.netlist}",
        ]
        lines += [f".param {name}={value:.12g}" for name, value in parameters.items()]
        (self.folder / "setup.spice").write_text("\n".join(lines) + "\n")
        log = self.folder / f"{deck}.log"
        with log.open("w") as stream:
            result = subprocess.run(
                ["ngspice", "-b", str(DECKS / f"{deck}.sp")],
                cwd=self.folder, stdout=stream, stderr=subprocess.STDOUT)
        text = log.read_text()
        if result.returncode != 0 or "error" in text.lower() or "singular" in text.lower():
            raise fit.ModelError(f"ngspice failed on {deck}, see {log}")

    def read(self, name, *columns, kind="real"):
        """The scale of a wrdata file and the vectors asked for."""
        path = self.folder / name
        _, scale, vectors = waveform.read(path)
        return scale, *(waveform.vector(vectors, column, path, kind) for column in columns)

    def point(self, name, *columns):
        """The values of an operating point."""
        _, *values = self.read(name, *columns)
        return [float(value[0]) for value in values]

    def two_port(self, block):
        """Frequency, y11, y21, y12 and y22 of one side, from the runs with mid and then out driven."""
        frequency, y11, y21 = self.read(f"{block}_ac_mid.dat", "y11", "y21", kind="complex")
        other, y12, y22 = self.read(f"{block}_ac_out.dat", "y12", "y22", kind="complex")
        fit.same_frequencies(frequency, other)
        return frequency, y11, y21, y12, y22


def wires():
    """alcentro_ota's own wire loads on mid, out and cm_control, which no block run holds."""
    loads = fit.wire_loads(OTA.read_text(), "alcentro_ota")
    for net in ("mid", "out"):
        if not np.isclose(loads.get(f"{net}_p", 0.0), loads.get(f"{net}_n", 0.0), rtol=1e-9, atol=0):
            raise fit.ModelError(f"alcentro_ota loads {net}_p and {net}_n unequally, and the model is symmetric")
    unknown = sorted(set(loads) - {"mid_p", "mid_n", "out_p", "out_n", "cm_control", *BIAS_NETS})
    if unknown:
        raise fit.ModelError(f"alcentro_ota loads {', '.join(unknown)}, which the model does not have")
    return loads.get("mid_p", 0.0), loads.get("out_p", 0.0), loads.get("cm_control", 0.0)


def measure_blocks(bench):
    p = {}
    wire_mid, wire_out, wire_control = wires()
    bench.simulate("bias")
    v_ibias, v_bias_p, v_bias_n, supply = bench.point("bias.dat", "v_ibias", "v_bias_p", "v_bias_n", "supply")
    p["r_ibias"] = v_ibias / IBIAS

    bench.simulate("feedback")
    v_in_cm, = bench.point("feedback.dat", "v_in_cm")

    # second stage
    bench.simulate("stage2_balance", v_bias_p=v_bias_p)
    mid, sink = bench.read("stage2_balance.dat", "sink")
    v_mid = fit.zero_crossing(mid, sink)
    p["v_mid"], p["v_out"], p["u_span"] = v_mid, V_OUT, U_SPAN

    bench.simulate("stage2", v_bias_p=v_bias_p, v_mid=v_mid, v_out=V_OUT, u_span=U_SPAN)
    supply += bench.point("stage2_op.dat", "supply")[0]
    _, mid, out, sink = bench.read("stage2_grid.dat", "mid", "out", "sink")
    terms, residual = fit.fit_sink(mid, out, sink, v_mid, V_OUT)
    p.update(terms)
    p["v_low"], p["v_high"] = fit.swing(*bench.read("stage2_open.dat", "out"))
    gm2, p["c_gs"], p["c_gd"], c_out = fit.stage2_two_port(*bench.two_port("stage2"))

    # first stage
    bench.simulate("stage1_balance", v_bias_p=v_bias_p, v_in_cm=v_in_cm, v_mid=v_mid)
    _, control, sink = bench.read("stage1_balance.dat", "control", "sink")
    v_control = fit.zero_crossing(control, sink)

    bench.simulate("stage1", v_bias_p=v_bias_p, v_in_cm=v_in_cm, v_mid=v_mid, v_control=v_control)
    supply += bench.point("stage1_op.dat", "supply")[0]
    p["gm1"], p["i_tail"] = fit.input_pair(*bench.read("stage1_pair.dat", "side"))
    p["g_load"] = fit.slope(*bench.read("stage1_load.dat", "sink"), v_control, 0.01)
    frequency, y_in, y_forward = bench.read("stage1_input.dat", "y_in", "y_forward", kind="complex")
    _, p["c_in"] = fit.shunt_rc(frequency, y_in)
    # current into mid_p per volt on in_p, with in_n in antiphase
    _, p["c_forward"] = fit.shunt_rc(frequency, -y_forward)
    g_mid, c_mid = fit.shunt_rc(*bench.read("stage1_mid.dat", "y_mid", kind="complex"))
    p["r1"] = 1 / g_mid
    _, c_control = fit.shunt_rc(*bench.read("stage1_control.dat", "y_control", kind="complex"))

    # miller network
    bench.simulate("miller", v_mid=v_mid, v_out=V_OUT)
    frequency, y11, _, y12, y22 = bench.two_port("miller")
    p["r_z"], p["c_c"], c_miller_mid, c_miller_out = fit.miller_two_port(frequency, y11, y12, y22)
    p["c1"] = c_mid + c_miller_mid + wire_mid
    p["c_out"] = c_out + c_miller_out + wire_out

    # common-mode feedback
    bench.simulate("cmfb", v_bias_n=v_bias_n, v_out=V_OUT, c_control=c_control + wire_control)
    cmfb_supply, cmfb_control = bench.point("cmfb_op.dat", "supply", "control")
    supply += cmfb_supply
    p["g_sense"], p["c_sense"] = fit.shunt_rc(*bench.read("cmfb_dm.dat", "y_dm", kind="complex"))
    frequency, h, y_cm = bench.read("cmfb_cm.dat", "h", "y_cm", kind="complex")
    _, p["c_sense_cm"] = fit.shunt_rc(frequency[:40], y_cm[:40])
    p["a_cm"], p["a1_cm"], p["b1_cm"], p["b2_cm"] = fit.second_order(frequency, h, 100e6)
    p["i_supply"] = supply

    checks = {"gm2_ac": gm2, "gm2_fit": p["k10"], "sink_fit_residual": residual, "v_in_cm": v_in_cm,
              "v_control": v_control, "v_control_cmfb": cmfb_control, "v_bias_p": v_bias_p, "v_bias_n": v_bias_n}
    return p, checks


def write_model(folder, parameters):
    card = " ".join(f"{name}={value:.9g}" for name, value in sorted(parameters.items()))
    text = "\n".join([
        ".control",
        f"pre_osdi {OSDI}",
        ".endc",
        f".model alcentro_ota_card alcentro_ota {card}",
        ".subckt alcentro_ota in_p in_n out_p out_n cm_target ibias vdd vss",
        "nota in_p in_n out_p out_n cm_target ibias vdd vss alcentro_ota_card",
        ".ends alcentro_ota",
    ])
    (Path(folder) / "ota.spice").write_text(text + "\n")


def write_transistors(folder):
    (Path(folder) / "ota.spice").write_text(f".include {ROOT / 'design' / 'alcentro_ota.spice'}\n")


def closed_loop(bench, name):
    bench.simulate("closed_loop")
    frequency, gain = bench.read("closed_loop_ac.dat", "gain", kind="complex")
    (bench.folder / f"closed_loop_{name}.dat").write_text((bench.folder / "closed_loop_ac.dat").read_text())
    return abs(gain[0]), fit.bandwidth(frequency, gain)


def distortion(bench, gain, settle=SETTLE_PERIODS, periods=RECORD_PERIODS, name="spectrum"):
    amplitude = SWING_PP / 2 / gain / 2
    (bench.folder / "stimulus.spice").write_text(
        f".param amplitude={amplitude:.9g} frequency={FREQUENCY:.9g} points_per_period={POINTS_PER_PERIOD}\n"
        f".param settle_periods={settle} record_periods={periods}\n")
    bench.simulate("distortion")
    time, vdiff = bench.read("distortion.dat", "vdiff")
    record = spectrum.coherent_record(time, vdiff, settle / FREQUENCY, FREQUENCY, periods, POINTS_PER_PERIOD)
    levels = spectrum.harmonics(record, periods)
    bins, dbc = spectrum.spectrum_dbc(record, periods, FREQUENCY)
    with (bench.folder / f"{name}.csv").open("w") as stream:
        stream.write("frequency_hz,level_dbc\n")
        for frequency, level in zip(bins, dbc):
            stream.write(f"{frequency:.6g},{level:.3f}\n")
    return levels, np.ptp(record)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--compare", action="store_true",
                        help="also run the transistors over the model's distortion record and compare the HD3")
    arguments = parser.parse_args()
    env = os.environ
    if not OSDI.is_file():
        raise fit.ModelError(f"{OSDI} is not built (make model)")
    bench = Bench(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    parameters, checks = measure_blocks(bench)
    (bench.folder / "model.params").write_text(
        "".join(f"{name} {value:.9g}\n" for name, value in sorted({**parameters, **checks}.items())))

    write_model(bench.folder, parameters)
    gain_model, bw_model = closed_loop(bench, "model")
    levels, swing_pp = distortion(bench, gain_model)

    write_transistors(bench.folder)
    gain_transistors, bw_transistors = closed_loop(bench, "transistors")
    if arguments.compare:
        levels_transistors, swing_transistors = distortion(bench, gain_transistors, name="spectrum_transistors")

    print(f"gain_model = {gain_model:.5g}")
    print(f"gain_transistors = {gain_transistors:.5g}")
    print(f"bw_model_mhz = {bw_model / 1e6:.5g}")
    print(f"bw_transistors_mhz = {bw_transistors / 1e6:.5g}")
    print(f"bw_error_pct = {fit.error_pct(bw_model, bw_transistors):.4g}")
    print(f"swing_vpp = {swing_pp:.4g}")
    print(f"hd2_dbc = {levels[2]:.2f}")
    print(f"hd3_dbc = {levels[3]:.2f}")
    if arguments.compare:
        print(f"swing_transistors_vpp = {swing_transistors:.4g}")
        print(f"hd3_transistors_dbc = {levels_transistors[3]:.2f}")
        print(f"hd3_difference_db = {levels[3] - levels_transistors[3]:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (fit.ModelError, spectrum.SpectrumError, waveform.WaveformError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        sys.exit(1)
