"""Operating-point guard.

The real logs and op files below were written by ngspice 45, run beside a .spiceinit that holds
set ngbehavior=hsa and set num_threads=1. Both decks load the kit's models with these lines after
the title line:

    .param MC_MM_SWITCH=0
    .param MC_PR_SWITCH=0
    .param corner_factor=1
    .param process_mc_factor=1
    .param mismatch_factor=1
    .include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
    .include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
    .include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
    .include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
    .include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
    .include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice
    .include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice

op_ngspice.dat and op_ngspice.log come from ngspice -b op.cir > run.log with this op.cir:

    t
    (the kit lines)
    v1 a 0 1
    r1 a b 1k
    r2 b 0 1k
    vdd vdd 0 1.8
    iref vdd gate 10u
    xmirror_branch vdd gate mirror
    .subckt mirror top gate
    xdev_in gate gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
    xdev_out top gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
    .ends
    .control
    set wr_singlescale
    set wr_vecnames
    op
    let out_p = v(b)
    let sat_x = 0.3
    wrdata op.dat out_p sat_x
    echo "opcheck: devices"
    show m : vds vdsat
    echo "opcheck: end"
    .endc
    .end

The first column is the op plot's scale, the first node of the circuit (v(a) here), not a vector
that was asked for. show cuts device names to 21 characters, so both mirror devices are listed as
m.xmirror_branch.xdev. sat_x is an ordinary vector to the guard. op_first_node.dat comes from the
same deck with node a renamed out_p and the let out_p line removed, so the scale and the written
vector share a name. op_error.log is the log of the deck with v(nonode) added to the wrdata line,
taken with > run.log 2>&1 because ngspice writes its Error lines to stderr. ngspice 45 ends that
run with exit code 0 and no op.dat. op_show_none.log is the log of the deck without the kit lines
and without the lines from vdd to .ends, for which show prints a single line instead of a table.

op_show_triode.dat and op_show_triode.log come from ngspice -b deck.sp > run.log with this deck.sp:

    opcheck show
    (the kit lines)
    vdd vdd 0 1.8
    vbias nbias 0 0.7
    vpgate pbias 0 1.0
    vlow low 0 0.05
    iref vdd diode 10u
    xdiode diode diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
    xsink vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
    xsource 0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
    xswitch low vdd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
    .control
    set wr_singlescale
    set wr_vecnames
    op
    wrdata op.dat v(diode) v(low)
    echo "opcheck: devices"
    show m : vds vdsat
    echo "opcheck: end"
    .endc
    .end

xswitch is in triode and the other three devices are saturated. At the default width of 80
columns show prints three devices per block, so the table has two blocks. op_show_wide.log comes
from the same deck with set width=1000 before show, which puts all four devices in one block.
The other op_show_ logs are edited copies of these two, and the remaining op_ files are written
in the same shape as the real ones.
"""

import subprocess
import sys
from pathlib import Path

import pytest

from alcentro import opcheck

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
OUTPUTS = {"out_p": 0.8, "out_n": 0.8}
TRIODE = [("m.xswitch.msky130_fd_", 0.0468474, 0.638493),
          ("m.xsource.msky130_fd_", 1.79999, 0.0477748),
          ("m.xsink.msky130_fd_pr", 1.79968, 0.0967342),
          ("m.xdiode.msky130_fd_p", 0.7601, 0.130917)]


def failures(op_name, log_name="op_ngspice.log", expect=OUTPUTS, tolerance=0.05):
    return opcheck.failures(CASES / op_name, CASES / log_name, expect, tolerance)


def table(log_name):
    return opcheck.devices((CASES / log_name).read_text(), log_name)


def test_real_ngspice_op_passes():
    assert failures("op_ngspice.dat", expect={"out_p": 0.5}) == []


def test_scale_sharing_a_vector_name_passes():
    assert failures("op_first_node.dat", expect={"out_p": 1.0}) == []


def test_scale_alone_is_not_a_node():
    found = failures("op_ngspice.dat", expect={"out_p": 0.5, "a": 1.0})
    assert len(found) == 1 and "a: no real vector" in found[0]


def test_good_op_passes():
    assert failures("op_good.dat") == []
    results = opcheck.checks(CASES / "op_good.dat", CASES / "op_ngspice.log", OUTPUTS)
    assert len(results) == 2 + 2 + 1 and all(passed for passed, _ in results)


def test_output_60_mv_off_fails():
    found = failures("op_out_off.dat")
    assert len(found) == 1 and found[0].startswith("out_n = 0.8600 V")


def test_tolerance_edges():
    assert failures("op_good.dat", expect={"out_p": 0.8123 + 0.049}) == []
    assert len(failures("op_good.dat", expect={"out_p": 0.8123 + 0.051})) == 1
    assert len(failures("op_good.dat", expect={"out_p": 0.8123 - 0.051})) == 1
    assert len(failures("op_good.dat", expect={"out_p": 0.8123}, tolerance=0.0)) == 0


@pytest.mark.parametrize("name", ["op_no_sat.dat", "op_negative_sat.dat"])
def test_sat_columns_are_ordinary_vectors(name):
    assert failures(name) == []


def test_missing_expected_node_fails():
    found = failures("op_missing_node.dat")
    assert len(found) == 1 and "out_p: no real vector" in found[0]


def test_no_expectation_fails():
    assert any("no expected node" in text for text in failures("op_good.dat", expect={}))


@pytest.mark.parametrize("name, message", [
    ("op_two_rows.dat", "exactly one"),
    ("op_absent.dat", "cannot be read"),
    ("wave_text.dat", "not a number"),
    ("wave_ac.dat", "exactly one"),
])
def test_bad_op_file_fails(name, message):
    found = failures(name)
    assert any(message in text for text in found)


@pytest.mark.parametrize("log_name, message", [
    ("op_transient.log", "Transient op started"),
    ("op_error.log", "Error: no such vector nonode"),
    ("op_empty.log", "empty log"),
    ("op_blank.log", "empty log"),
    ("op_absent.log", "cannot be read"),
])
def test_bad_log_fails(log_name, message):
    found = failures("op_good.dat", log_name)
    assert len(found) == 1 and message in found[0]


def test_failed_transient_op_has_no_table():
    found = failures("op_good.dat", "op_transient_failed.log")
    assert len(found) == 2
    assert "Transient op failed" in found[0] and "0 'opcheck: devices' lines" in found[1]


def test_error_only_at_line_start_and_case_sensitive():
    assert failures("op_good.dat", "op_error_like.log") == []


def test_real_table_in_two_blocks():
    assert table("op_show_triode.log") == TRIODE


def test_wide_table_reads_like_the_narrow_one():
    banners = [line for line in (CASES / "op_show_wide.log").read_text().splitlines() if "BSIM4v5:" in line]
    assert len(banners) == 1
    assert table("op_show_wide.log") == TRIODE


def test_truncated_names_may_repeat():
    assert table("op_ngspice.log") == [("m.xmirror_branch.xdev", 1.79925, 0.133216),
                                       ("m.xmirror_branch.xdev", 0.7601, 0.130917)]


@pytest.mark.parametrize("log_name", ["op_show_triode.log", "op_show_wide.log"])
def test_triode_device_fails(log_name):
    found = failures("op_show_triode.dat", log_name, expect={"v(diode)": 0.7608, "v(low)": 0.05}, tolerance=0.001)
    assert found == ["m.xswitch.msky130_fd_: vds = 0.0468 V, vdsat = 0.6385 V, |vds| must be above |vdsat|"]


@pytest.mark.parametrize("log_name, count, margin, name", [
    ("op_show_saturated.log", 3, "0.6292", "m.xdiode.msky130_fd_p"),
    ("op_show_least_first.log", 3, "0.6292", "m.xdiode.msky130_fd_p"),
    ("op_ngspice.log", 2, "0.6292", "m.xmirror_branch.xdev"),
])
def test_summary_names_the_least_margin(log_name, count, margin, name):
    results = opcheck.checks(CASES / "op_good.dat", CASES / log_name, OUTPUTS)
    assert results[-1] == (True, f"{count} MOS devices saturated, least margin {margin} V ({name})")


def test_signs_are_ignored():
    assert failures("op_good.dat", "op_show_signs.log") == [
        "m.xb: vds = -0.0300 V, vdsat = -0.6000 V, |vds| must be above |vdsat|",
        "m.xd: vds = -0.1000 V, vdsat = 0.5000 V, |vds| must be above |vdsat|",
    ]


def test_vds_equal_to_vdsat_fails():
    found = failures("op_good.dat", "op_show_equal.log")
    assert [text.split(":")[0] for text in found] == ["m.xe", "m.xf"]


@pytest.mark.parametrize("log_name, message", [
    ("op_show_no_start.log", "0 'opcheck: devices' lines"),
    ("op_show_twice.log", "2 'opcheck: devices' lines"),
    ("op_show_no_end.log", "no single 'opcheck: end' line after 'opcheck: devices'"),
    ("op_show_swapped.log", "no single 'opcheck: end' line after 'opcheck: devices'"),
    ("op_show_empty.log", "no MOS device between"),
    ("op_show_none.log", "'No matching instances or models' is not part of a device table"),
    ("op_show_no_device.log", "line 23: device block with no device"),
    ("op_show_no_vdsat.log", "line 23: device block without a vdsat row"),
    ("op_show_count.log", "line 20: 2 vds entries for 3 devices"),
    ("op_show_garbled.log", "line 27: vdsat '?????????' is not a number"),
    ("op_show_nan.log", "line 21: vdsat 'nan' is not a number"),
    ("op_show_extra_row.log", "line 28: 'foo ?????????' is not part of a device table"),
])
def test_bad_table_fails(log_name, message):
    found = failures("op_good.dat", log_name)
    assert len(found) == 1 and message in found[0] and log_name in found[0]
    with pytest.raises(opcheck.DeviceTableError):
        table(log_name)


def run(*args):
    return subprocess.run([sys.executable, "-m", "alcentro.opcheck", "--dir", str(CASES), *args],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_pass_prints_checks_on_stderr_only():
    result = run("--op", "op_good.dat", "--expect", "out_p=0.8", "--expect", "out_n=0.8",
                 "--tolerance", "0.05", "--log", "op_ngspice.log")
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 5 and all(line.startswith("opcheck: ok ") for line in lines)
    assert lines[-1] == "opcheck: ok 2 MOS devices saturated, least margin 0.6292 V (m.xmirror_branch.xdev)"


@pytest.mark.parametrize("op_name, log_name", [
    ("op_out_off.dat", "op_ngspice.log"),
    ("op_good.dat", "op_show_triode.log"),
    ("op_good.dat", "op_show_no_end.log"),
    ("op_good.dat", "op_transient.log"),
    ("op_good.dat", "op_absent.log"),
])
def test_cli_failure_exits_1(op_name, log_name):
    result = run("--op", op_name, "--expect", "out_p=0.8", "--expect", "out_n=0.8", "--log", log_name)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "FAIL" in result.stderr
    assert result.stderr.splitlines()[-1].startswith("opcheck: operating point rejected")


def test_cli_names_the_triode_device():
    result = run("--op", "op_show_triode.dat", "--expect", "v(diode)=0.76", "--log", "op_show_triode.log")
    assert result.returncode == 1
    assert "opcheck: FAIL m.xswitch.msky130_fd_: vds = 0.0468 V, vdsat = 0.6385 V" in result.stderr


@pytest.mark.parametrize("expect", ["out_p", "out_p=high", "=0.8"])
def test_cli_garbled_expectation_fails(expect):
    result = run("--op", "op_good.dat", "--expect", expect, "--log", "op_ngspice.log")
    assert result.returncode != 0 and result.stdout == ""


def test_cli_repeated_node_fails():
    result = run("--op", "op_good.dat", "--expect", "out_p=0.8", "--expect", "out_p=0.9", "--log", "op_ngspice.log")
    assert result.returncode == 1 and "twice" in result.stderr


def test_shorted_dummies_are_left_out_and_counted():
    results = opcheck.checks(CASES / "op_good.dat", CASES / "op_show_dummies.log", OUTPUTS)
    failed = [text for passed, text in results if not passed]
    assert failed == ["m.xdut.xstage1.x2: vds = 0.0000 V, vdsat = 0.0500 V, |vds| must be above |vdsat|"]
    assert opcheck.shorted((CASES / "op_show_dummies.log").read_text()) == ["m.xdut.xstage1.x0"]


def test_dummy_count_in_summary():
    lines = (CASES / "op_show_dummies.log").read_text().splitlines()
    log = "\n".join(line.replace("-0.612                     0", "-0.612                  0.82")
                     if line.strip().startswith("vds") else line for line in lines)
    table = opcheck.devices(log)
    assert [name for name, _, _ in table] == ["m.xdut.xstage1.x1", "m.xdut.xstage1.x2", "m.xdut.xstage1.x3"]
    summary = opcheck.saturation(table, 1)
    assert summary == [(True, "3 MOS devices saturated, least margin 0.5300 V (m.xdut.xstage1.x3), "
                              "1 shorted dummies left out")]


def test_zero_vds_without_vgs_row_is_not_a_dummy():
    log = (CASES / "op_show_dummies.log").read_text()
    log = "\n".join(line for line in log.splitlines() if not line.strip().startswith("vgs"))
    assert opcheck.shorted(log) == []
    assert len(opcheck.devices(log)) == 4
    assert [text.split(":")[0] for _, text in opcheck.saturation(opcheck.devices(log))] == [
        "m.xdut.xstage1.x0", "m.xdut.xstage1.x2"]


def test_only_dummies_fails():
    results = opcheck.checks(CASES / "op_good.dat", CASES / "op_show_only_dummies.log", OUTPUTS)
    assert results[-1] == (False, "no MOS device left to check after 2 shorted dummies")


def test_vgs_count_mismatch_fails():
    with pytest.raises(opcheck.DeviceTableError, match="1 vgs entries for 2 devices"):
        table("op_show_vgs_count.log")


def test_switches_are_left_out_by_prefix():
    results = opcheck.checks(CASES / "op_show_triode.dat", CASES / "op_show_triode.log",
                             {"v(diode)": 0.7608, "v(low)": 0.05}, 0.001, switches=("m.xswitch.",))
    assert (True, "1 devices under m.xswitch. left out of the saturation check") in results
    assert results[-1][0] and results[-1][1].startswith("3 MOS devices saturated")


def test_switch_prefix_matching_nothing_fails():
    found = failures("op_show_triode.dat", "op_show_triode.log", expect={"v(diode)": 0.7608, "v(low)": 0.05},
                     tolerance=0.001)
    with_prefix = opcheck.failures(CASES / "op_show_triode.dat", CASES / "op_show_triode.log",
                                   {"v(diode)": 0.7608, "v(low)": 0.05}, 0.001, switches=("m.xmux.",))
    assert with_prefix == ["0 devices under m.xmux. left out of the saturation check", *found]
