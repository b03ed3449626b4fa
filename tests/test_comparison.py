import os
import shutil
from pathlib import Path

import pytest

from alcentro import comparison, sweeps
from alcentro.comparison import ComparisonError
from alcentro.sweeps import Limit, Value

CASES = Path(__file__).parent / "cases"
MUX = "alcentro_mux"
AT_MOST = Limit(None, 0.78, "mV")
AT_LEAST = Limit(19, None, "ns")


def samples(*pairs, row="calibration_residual"):
    return [Value(row, where, value, "mV", "layout") for where, value in pairs]


def test_schematic_mux_beside_an_extracted_block():
    assert comparison.cell_source(CASES / "comparison_cells_schematic.spice", MUX) == "schematic"
    assert comparison.cell_source(CASES / "comparison_cells_schematic.spice", "alcentro_feedback") == "extracted"


def test_extracted_mux_beside_a_schematic_block():
    assert comparison.cell_source(CASES / "comparison_cells_extracted.spice", MUX) == "extracted"
    assert comparison.cell_source(CASES / "comparison_cells_extracted.spice", "alcentro_stage1") == "schematic"


@pytest.mark.parametrize("name", ["comparison_cells_two_mux.spice", "comparison_cells_no_mux.spice",
                                  "comparison_cells_unnamed.spice", "comparison_cells_other_comment.spice",
                                  "comparison_cells_binary.spice", "comparison_cells_absent.spice"])
def test_unclear_netlists_fail(name):
    with pytest.raises(ComparisonError):
        comparison.cell_source(CASES / name, MUX)


def runs(tmp_path, *cases):
    folders = []
    for index, case in enumerate(cases):
        folder = tmp_path / "spec" / "mux" / f"corner{index}"
        folder.mkdir(parents=True)
        shutil.copy(CASES / case, folder / "cells.spice")
        folders.append(folder)
    return folders


@pytest.mark.parametrize("order", [0, 1])
def test_the_one_wrong_run_is_named_in_either_order(tmp_path, order):
    cases = ["comparison_cells_extracted.spice", "comparison_cells_schematic.spice"]
    if order:
        cases.reverse()
    folders = runs(tmp_path, *cases)
    wrong = folders[cases.index("comparison_cells_schematic.spice")]
    assert comparison.wrong_sources(folders, MUX, "extracted") == [(wrong, "schematic")]
    right = folders[cases.index("comparison_cells_extracted.spice")]
    assert comparison.wrong_sources(folders, MUX, "schematic") == [(right, "extracted")]


def test_every_run_as_claimed(tmp_path):
    folders = runs(tmp_path, "comparison_cells_extracted.spice", "comparison_cells_extracted.spice")
    assert comparison.wrong_sources(folders, MUX, "extracted") == []


def test_a_run_without_cells_fails(tmp_path):
    runs(tmp_path, "comparison_cells_extracted.spice")
    (tmp_path / "spec" / "mux" / "bare").mkdir()
    with pytest.raises(ComparisonError):
        comparison.wrong_sources(comparison.run_folders(tmp_path / "spec", ["mux"]), MUX, "extracted")


def test_no_runs_or_an_unknown_source_fail(tmp_path):
    folders = runs(tmp_path, "comparison_cells_extracted.spice")
    with pytest.raises(ComparisonError):
        comparison.wrong_sources([], MUX, "extracted")
    with pytest.raises(ComparisonError):
        comparison.wrong_sources(folders, MUX, "layout")


def test_run_folders_of_each_bench(tmp_path):
    for bench, corner in [("positions", "tt"), ("positions", "tt_sample_1"), ("isolation", "tt")]:
        (tmp_path / bench / corner).mkdir(parents=True)
    (tmp_path / "positions" / "notes.txt").write_text("")
    found = comparison.run_folders(tmp_path, ["positions", "isolation"])
    assert [folder.relative_to(tmp_path).as_posix() for folder in found] == \
        ["positions/tt", "positions/tt_sample_1", "isolation/tt"]
    with pytest.raises(ComparisonError):
        comparison.run_folders(tmp_path, ["front_scan"])


def test_samples_of_a_row_in_the_config_and_its_include():
    assert comparison.row_samples("comparison_config.toml", "isolation_mismatch", CASES) == 30
    assert comparison.row_samples("comparison_config.toml", "calibration_residual", CASES) == 12


@pytest.mark.parametrize("config, row", [("comparison_config.toml", "isolation"),
                                         ("comparison_config.toml", "one_sample"),
                                         ("comparison_config.toml", "twice"),
                                         ("comparison_config.toml", "absent"),
                                         ("comparison_config_no_include.toml", "isolation"),
                                         ("comparison_absent.toml", "isolation")])
def test_rows_without_their_samples_fail(config, row):
    with pytest.raises(ComparisonError):
        comparison.row_samples(config, row, CASES)


@pytest.mark.parametrize("order", [[("tt sample 1", 0.12), ("tt sample 2", 0.31)],
                                   [("tt sample 2", 0.31), ("tt sample 1", 0.12)]])
def test_worst_residual_is_the_largest_in_either_order(order):
    assert comparison.worst_sample(samples(*order), "calibration_residual", "tt", 2, AT_MOST) == (2, 0.31)


@pytest.mark.parametrize("order", [[("ss_hot sample 4", 19.5), ("ss_hot sample 9", 25.0)],
                                   [("ss_hot sample 9", 25.0), ("ss_hot sample 4", 19.5)]])
def test_worst_of_a_lower_bound_is_the_smallest_in_either_order(order):
    assert comparison.worst_sample(samples(*order, row="width"), "width", "ss_hot", 2, AT_LEAST) == (4, 19.5)


def test_worst_sample_from_signoffs_values():
    values = sweeps.read_values(CASES / "comparison_values.csv")
    assert comparison.worst_sample(values, "calibration_residual", "tt", 3, AT_MOST) == (2, 0.31)
    assert comparison.worst_sample(values, "calibration_residual", "ss_hot", 3, AT_MOST) == (3, 0.6)


def test_nominal_runs_other_rows_and_corners_are_left_out():
    values = samples(("tt", 5.0), ("tt sample 1", 0.1), ("ss_hot sample 1", 3.0), ("tt sample 2", 0.2)) + \
        samples(("tt sample 3", 4.0), row="isolation_mismatch")
    assert comparison.worst_sample(values, "calibration_residual", "tt", 2, AT_MOST) == (2, 0.2)


@pytest.mark.parametrize("pairs", [[("tt sample 1", 0.1)],
                                   [("tt sample 1", 0.1), ("tt sample 2", 0.2), ("tt sample 3", 0.3)],
                                   [("tt sample 1", 0.1), ("tt sample 1", 0.2)],
                                   [("tt", 0.1), ("tt", 0.2)]])
def test_a_wrong_count_of_samples_fails(pairs):
    with pytest.raises(ComparisonError):
        comparison.worst_sample(samples(*pairs), "calibration_residual", "tt", 2, AT_MOST)


def test_sample_folder_matches_the_place():
    assert comparison.sample_folder("ss_cold", 17) == "ss_cold_sample_17"


def test_run_seconds_from_netlist_to_post_log(tmp_path):
    (tmp_path / "cells.spice").write_text("")
    (tmp_path / "post.log").write_text("")
    os.utime(tmp_path / "cells.spice", (1000.0, 1000.0))
    os.utime(tmp_path / "post.log", (1042.5, 1042.5))
    assert comparison.run_seconds(tmp_path) == pytest.approx(42.5)
    os.utime(tmp_path / "post.log", (900.0, 900.0))
    with pytest.raises(ComparisonError):
        comparison.run_seconds(tmp_path)
    (tmp_path / "post.log").unlink()
    with pytest.raises(ComparisonError):
        comparison.run_seconds(tmp_path)
