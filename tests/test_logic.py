import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from alcentro import logic

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BENCH = ROOT / "benches" / "sequencer.py"
FAULTS = Path(__file__).parent / "faults"


def good_text():
    return (CASES / "logic_good.log").read_text()


def run_bench(tmp_path, *arguments, env=None):
    return subprocess.run([sys.executable, str(BENCH), "--dir", str(tmp_path / "run"), *arguments],
                          cwd=ROOT, capture_output=True, text=True, env=env)


def test_good_log_counts():
    summary = logic.read_log(good_text())
    assert (summary.checks, summary.failures, summary.unknown_outputs) == (581427, 3, 3)
    assert summary.cases["reset_in_strobe"] == (4473, 2, 0)
    assert summary.cases["short_reset_in_strobe"] == (4535, 0, 3)
    assert summary.cases["swap_every_bit"] == (5060, 1, 0)
    assert [rule for _, rule in summary.failed_rules] == ["track_window", "sample_value", "swap_break"]


def test_case_order_does_not_matter():
    lines = good_text().splitlines()
    cases = [line for line in lines if line.startswith("case ")]
    others = [line for line in lines if not line.startswith("case ")]
    reordered = logic.read_log("\n".join(cases[::-1] + others))
    assert (reordered.checks, reordered.failures, reordered.unknown_outputs) == (581427, 3, 3)


def test_main_prints_both_figures(capsys):
    logic.main([str(CASES / "logic_good.log")])
    assert capsys.readouterr().out == "failures = 3\nunknown_outputs = 3\n"


@pytest.mark.parametrize("name, message", [
    ("logic_no_end.log", "no end line"),
    ("logic_garbled_count.log", "unrecognised line 'failures = 2x'"),
    ("logic_duplicate.log", "failures reported twice"),
    ("logic_cycle_limit.log", "unrecognised line 'cycle limit"),
])
def test_bad_logs_fail(name, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.read_log((CASES / name).read_text())


@pytest.mark.parametrize("old, new, message", [
    ("failures = 3\n", "failures = 2\n", "add up to 3 failures, the total says 2"),
    ("FAIL 570591.000 ns swap_break: swap_on = 10 0 cycles after the other enable opened\n", "",
     "2 FAIL lines for failures = 3"),
    ("case reset_during_settle: 2483", "case reset_during_settle: 2482", "add up to 581426 checks"),
    ("case short_reset_in_strobe: 4535 checks, 0 failures, 3", "case short_reset_in_strobe: 4535 checks, 0 failures, 1",
     "add up to 1 unknown_outputs"),
    ("case reset_during_break: 569 checks, 0 failures, 0 unknown outputs\n", "", "cases reset_during_break did not"),
    ("case reset_between_readings: 19935 checks, 0 failures, 0 unknown outputs\n", "",
     "cases reset_between_readings did not"),
    ("unknown_outputs = 3\n", "", "no unknown_outputs line"),
    ("(1ps)\n", "(1ps)\ncase extra: 1 checks, 0 failures, 0 unknown outputs\n", "after the end line"),
    ("random: seed 1", "random: seed one", "unrecognised line"),
    ("random_swap: seed 2", "random_swaps: seed 2", "unrecognised line"),
])
def test_inconsistent_logs_fail(old, new, message):
    text = good_text()
    assert old in text
    with pytest.raises(logic.LogicError, match=message):
        logic.read_log(text.replace(old, new))


def test_empty_log_and_missing_file_fail(tmp_path):
    with pytest.raises(logic.LogicError, match="no end line"):
        logic.read_log("")
    with pytest.raises(SystemExit, match="logic: "):
        logic.main([str(tmp_path / "absent.log")])


def test_bench_on_the_rtl(tmp_path):
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 0\nunknown_outputs = 0\n"
    summary = logic.read_log((tmp_path / "run" / "sequencer.log").read_text())
    assert summary.checks > 500000
    assert set(logic.REQUIRED_CASES) <= set(summary.cases)
    for name in ("reset_held", "reset_released_in_break", "short_reset", "reset_while_zero_on",
                 "reset_between_readings", "swap_lowered_during_conversion"):
        assert summary.cases[name][0] > 1000


# each planted fault must be counted by the rule it breaks, and only in the cases that can reach it
@pytest.mark.parametrize("name, rule, clean_cases", [
    ("sequencer_no_break", "break", ()),
    ("sequencer_no_swap_break", "swap_break", ("power_up", "every_bit", "reset_while_zero_on", "random")),
])
def test_bench_counts_the_planted_fault(tmp_path, name, rule, clean_cases):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    with (FAULTS / f"{name}.patch").open() as stream:
        subprocess.run(["patch", "-p1", "-d", str(copy)], stdin=stream, check=True, capture_output=True)
    result = run_bench(tmp_path, "--rtl", str(copy / "rtl"))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert int(figures["failures"]) > 0
    summary = logic.read_log((tmp_path / "run" / "sequencer.log").read_text())
    assert rule in {failed for _, failed in summary.failed_rules}
    for case in clean_cases:
        assert summary.cases[case][1] == 0


def test_bench_without_iverilog_prints_no_figure(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "vvp").symlink_to(shutil.which("vvp"))
    result = run_bench(tmp_path, env={**os.environ, "PATH": str(tools)})
    assert result.returncode != 0
    assert "iverilog is not on PATH" in result.stderr
    assert result.stdout == ""


def test_bench_without_vvp_prints_no_figure(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "iverilog").symlink_to(shutil.which("iverilog"))
    result = run_bench(tmp_path, env={**os.environ, "PATH": str(tools)})
    assert result.returncode != 0
    assert "vvp is not on PATH" in result.stderr
    assert result.stdout == ""


def test_bench_fails_on_a_broken_design(tmp_path):
    broken = tmp_path / "rtl"
    broken.mkdir()
    text = (ROOT / "rtl" / "alcentro_sequencer.sv").read_text()
    (broken / "alcentro_sequencer.sv").write_text(text.replace("endmodule", ""))
    result = run_bench(tmp_path, "--rtl", str(broken))
    assert result.returncode != 0
    assert "iverilog failed" in result.stderr
    assert result.stdout == ""

    result = run_bench(tmp_path, "--rtl", str(tmp_path / "absent"))
    assert result.returncode != 0
    assert result.stdout == ""


def test_bench_stopped_by_its_cycle_limit_prints_no_figure(tmp_path):
    result = run_bench(tmp_path, "--cycle-limit", "500")
    assert result.returncode != 0
    assert "cycle limit of 500 reached" in result.stderr
    assert result.stdout == ""


def bracket_lists(text, device):
    """The node lists in brackets of one A-device line of a deck, continuations joined."""
    joined = re.sub(r"\n\+", " ", text)
    line = next(line for line in joined.splitlines() if line.startswith(device + " "))
    return [names.split() for names in re.findall(r"\[([^\]]*)\]", line)]


# the deck's bridges map the wrapper's vectors most significant bit first, so their order is the interface
def test_deck_maps_the_wrapper_ports_in_order():
    text = (ROOT / "benches" / "front" / "logic.spice").read_text()
    inputs, outputs = bracket_lists(text, "alogic")
    assert inputs == ["d_clk", "d_rst_n", "d_swap", "d_scan", *[f"d_mask{bit}" for bit in range(8, -1, -1)],
                      *[f"d_channel{bit}" for bit in range(3, -1, -1)]]
    assert outputs == [*[f"d_on{bit}" for bit in range(8, -1, -1)], "d_crossed", "d_straight", "d_sample",
                       "d_sample_crossed", *[f"d_position{bit}" for bit in range(3, -1, -1)], "d_convert", "d_busy"]
    received, _ = bracket_lists(text, "areceive")
    assert ["d_" + name for name in received] == inputs
    driven, nodes = bracket_lists(text, "adrive")
    assert nodes == [name.removeprefix("d_") for name in driven]
    assert {"d_straight", "d_crossed", "d_sample_crossed"} <= set(driven)

    wrapper = (ROOT / "benches" / "front" / "front_logic.sv").read_text()
    assert "input  logic [16:0] in" in wrapper and "output logic [18:0] out" in wrapper
    assert "assign {clk, rst_n, swap, scan, mask, channel} = in;" in wrapper
    assert "assign out = {switch_on, swap_on, sample, sample_crossed, sample_channel, converting, busy};" in wrapper


def test_wrapper_compiles_with_the_rtl(tmp_path):
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(tmp_path / "front_logic.vvp"),
                             str(ROOT / "benches" / "front" / "front_logic.sv"),
                             str(ROOT / "rtl" / "alcentro_sequencer.sv")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "port" not in result.stderr.lower(), result.stderr
