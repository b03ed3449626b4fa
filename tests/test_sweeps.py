import math
from pathlib import Path

import pytest

from alcentro import sweeps
from alcentro.sweeps import Limit, SweepError, Value

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
GAIN = Limit(55, None, "dB")
CM = Limit(None, 30, "mV")


def values(*pairs, row="gain_mismatch"):
    return [Value(row, where, value, "dB", "schematic") for where, value in pairs]


def test_reads_every_value_in_order():
    read = sweeps.read_values(CASES / "sweeps_values.csv")
    assert len(read) == 8
    assert read[1] == Value("gain_mismatch", "ss_cold sample 2", 54.0, "dB", "schematic")
    assert read[-1].where == "ss_cold, sigma of 300 samples"


@pytest.mark.parametrize("name", ["sweeps_garbled.csv", "sweeps_nan.csv", "sweeps_short_row.csv",
                                  "sweeps_header.csv", "sweeps_empty.csv", "sweeps_absent.csv"])
def test_bad_values_fail(name):
    with pytest.raises(SweepError):
        sweeps.read_values(CASES / name)


def test_known_statistics():
    summary = sweeps.summarise(values(("a", 60.0), ("b", 62.0), ("c", 64.0), ("d", 66.0)), "gain_mismatch", GAIN)
    assert summary.count == 4
    assert summary.mean == pytest.approx(63.0)
    assert summary.sigma == pytest.approx(math.sqrt(20 / 3))
    assert (summary.least, summary.greatest) == (60.0, 66.0)


@pytest.mark.parametrize("order", [[("low", 56.0), ("high", 70.0)], [("high", 70.0), ("low", 56.0)]])
def test_worst_gain_is_the_lowest_in_either_order(order):
    summary = sweeps.summarise(values(*order), "gain_mismatch", GAIN)
    assert (summary.worst_where, summary.worst) == ("low", 56.0)


@pytest.mark.parametrize("order", [[("small", 2.0), ("large", 29.0)], [("large", 29.0), ("small", 2.0)]])
def test_worst_cm_error_is_the_highest_in_either_order(order):
    summary = sweeps.summarise(values(*order, row="cm_mismatch"), "cm_mismatch", CM)
    assert (summary.worst_where, summary.worst) == ("large", 29.0)


@pytest.mark.parametrize("order", [[("near_top", 19.0), ("mid", 15.0), ("near_bottom", 11.5)],
                                   [("near_bottom", 11.5), ("mid", 15.0), ("near_top", 19.0)]])
def test_worst_of_a_window_is_nearest_a_bound(order):
    summary = sweeps.summarise(values(*order, row="window"), "window", Limit(10, 20, "dB"))
    assert summary.worst == 19.0


def test_misses_on_both_sides_in_file_order():
    read = sweeps.read_values(CASES / "sweeps_values.csv")
    limits = {"gain_mismatch": GAIN, "cm_mismatch": CM, "offset_sigma": Limit(None, 2.5, "mV")}
    found = sweeps.misses(read, limits)
    assert [(row, where, value) for row, where, value, _ in found] == [
        ("gain_mismatch", "ss_cold sample 2", 54.0),
        ("cm_mismatch", "ss_hot sample 2", 31.5),
    ]
    assert found[0][3].text() == "at least 55 dB"


def test_values_on_the_bound_are_no_miss():
    assert sweeps.misses(values(("edge", 55.0)), {"gain_mismatch": GAIN}) == []


def test_miss_of_a_row_without_limit_fails():
    with pytest.raises(SweepError):
        sweeps.misses(values(("a", 60.0)), {"cm_mismatch": CM})


def test_point_count():
    read = sweeps.read_values(CASES / "sweeps_values.csv")
    sweeps.check_points(read, "gain_mismatch", 4)
    with pytest.raises(SweepError):
        sweeps.check_points(read, "gain_mismatch", 300)
    with pytest.raises(SweepError):
        sweeps.check_points(read, "settling", 9)


def test_limits_from_a_configuration_and_its_include():
    limits = sweeps.read_limits("tests/cases/sweeps_config.toml", ROOT)
    assert limits["cm_mismatch"] == CM
    assert limits["gain_mismatch"] == GAIN
    assert limits["window"].text() == "at least 10 and at most 20 dB"


def test_row_without_bound_fails():
    with pytest.raises(SweepError):
        sweeps.read_limits("tests/cases/sweeps_unbounded.toml", ROOT)


def test_printed_mismatch_range():
    output = (CASES / "sweeps_sim.log").read_text()
    assert sweeps.mismatch_ranges(output, "closed_loop", "ss_hot", ["bw_mhz"]) == {"bw_mhz": (7.5, 10.316, 0.194)}
    ranges = sweeps.mismatch_ranges(output, "offset", "ss_cold", ["offset_mv", "vout"])
    assert ranges["offset_mv"] == (-2.5674, 4.799, 1.5)
    assert ranges["vout"] == (-0.02455, 0.045888, 0.0144)


@pytest.mark.parametrize("bench, corner, figure", [
    ("closed_loop", "ff_hot", "bw_mhz"),
    ("closed_loop", "ss_cold", "slew"),
    ("open_loop", "ss_cold", "gain_db"),
    ("offset", "ss_hot", "offset_mv"),
])
def test_bad_printed_range_fails(bench, corner, figure):
    with pytest.raises(SweepError):
        sweeps.mismatch_ranges((CASES / "sweeps_sim.log").read_text(), bench, corner, [figure])


def test_printed_values():
    output = (CASES / "sweeps_sim.log").read_text()
    assert sweeps.printed_values(output, "closed_loop", "ss_cold", ["bw_mhz", "cm_error_mv"]) == {
        "bw_mhz": 14.009, "cm_error_mv": 3.8261}
    assert sweeps.printed_values(output, "offset", "ff_hot", ["offset_mv"]) == {"offset_mv": -1.9037e-12}


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "sf_hot"])
def test_failed_or_garbled_run_fails(corner):
    with pytest.raises(SweepError):
        sweeps.printed_values((CASES / "sweeps_sim.log").read_text(), "offset", corner, ["offset_mv"])
