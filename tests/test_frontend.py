import math
from pathlib import Path

import pytest

from alcentro import frontend

CASES = Path(__file__).parent / "cases"
SCAN = CASES / "sampling_scan_post.log"
FIXED = CASES / "sampling_fixed_post.log"
RECORD = CASES / "frontend_noise_record.md"
LSB = 1.6 / 1024
QUANTISATION = LSB / math.sqrt(12)
LINE = ("strobe at 530.43 ns: position 0, settled -787.103 mV over its own conversion, held -787.157 mV at "
        "545.43 ns, error 0.0537 mV, track settling 61.87 ns, width 20.000 ns")


# strobe lines

def test_read_strobes():
    strobes = frontend.read_strobes(SCAN)
    assert [strobe.position for strobe in strobes] == [0, 1, 2, 0]
    assert strobes[1].rise_ns == pytest.approx(1030.43)
    assert strobes[1].settled_mv == pytest.approx(787.103)
    assert strobes[1].held_mv == pytest.approx(787.157)
    assert strobes[1].read_ns == pytest.approx(1045.43)
    assert strobes[0].error_mv == pytest.approx(0.0537)
    assert strobes[0].track_settle_ns == pytest.approx(61.87)
    assert strobes[3].width_ns == pytest.approx(20.01)
    assert {strobe.reference for strobe in strobes} == {frontend.OWN}


def test_read_strobes_with_their_polarity(tmp_path):
    path = tmp_path / "post.log"
    crossed = LINE.replace("position 0,", "position 0 crossed,").replace("-787.103", "787.103")
    path.write_text(f"{LINE.replace('position 0,', 'position 0 straight,')}\n{crossed}\n{LINE}\n")
    strobes = frontend.read_strobes(path)
    assert [strobe.polarity for strobe in strobes] == ["straight", "crossed", ""]
    assert strobes[1].settled_mv == pytest.approx(787.103)
    path.write_text(LINE.replace("position 0,", "position 0 sideways,") + "\n")
    with pytest.raises(frontend.FrontEndError, match="not a whole strobe line"):
        frontend.read_strobes(path)


def test_read_strobes_of_a_cut_strobe():
    strobes = frontend.read_strobes(FIXED)
    assert [strobe.reference for strobe in strobes] == [frontend.OWN, frontend.BEFORE, frontend.OWN]
    assert strobes[1].error_mv == pytest.approx(0.0555)


def test_settled_outputs():
    outputs = frontend.settled_outputs(frontend.read_strobes(SCAN), [0, 1, 2])
    assert outputs == pytest.approx({0: -0.787103, 1: 0.787103, 2: 0.0})


def test_settled_outputs_average_a_position_strobed_again(tmp_path):
    path = tmp_path / "post.log"
    path.write_text(f"{LINE}\n{LINE.replace('-787.103', '-786.103').replace('530.43', '2030.42')}\n")
    assert frontend.settled_outputs(frontend.read_strobes(path), [0]) == pytest.approx({0: -0.786603})
    path.write_text(f"{LINE}\n{LINE.replace('-787.103', '-785.403').replace('530.43', '2030.42')}\n")
    with pytest.raises(frontend.FrontEndError, match="apart"):
        frontend.settled_outputs(frontend.read_strobes(path), [0])


def test_settled_outputs_leave_out_a_cut_strobe():
    strobes = frontend.read_strobes(FIXED)
    assert frontend.settled_outputs(strobes, [1]) == pytest.approx({1: 0.787103})
    with pytest.raises(frontend.FrontEndError, match="no strobe that settled over its own conversion"):
        frontend.settled_outputs([strobes[1]], [1])


@pytest.mark.parametrize("name", ["sampling_scan_cut.log", "frontend_noise_record.md", "absent.log"])
def test_read_strobes_rejects(name):
    with pytest.raises(frontend.FrontEndError):
        frontend.read_strobes(CASES / name)


@pytest.mark.parametrize("line", [
    LINE.replace("-787.103", "nan"),
    LINE.replace("position 0", "position x"),
    LINE.replace(" mV over", " over"),
    LINE.replace("over its own conversion", "over the strobe"),
    LINE.replace(", held -787.157 mV at 545.43 ns", ""),
    LINE + " extra",
    "strobe at 530.43 ns",
])
def test_garbled_strobe_line(tmp_path, line):
    path = tmp_path / "post.log"
    path.write_text(f"{LINE}\n{line}\nsample_error_mv = 0.0537\n")
    with pytest.raises(frontend.FrontEndError):
        frontend.read_strobes(path)


@pytest.mark.parametrize("positions", [[0, 1, 3], [1, 1, 2]])
def test_settled_outputs_missing(positions):
    strobes = frontend.read_strobes(SCAN)
    chosen = [strobe for position in positions for strobe in strobes if strobe.position == position]
    with pytest.raises(frontend.FrontEndError):
        frontend.settled_outputs(chosen, [0, 1, 2])


# gain error

def test_gain_error_at_both_full_scales():
    assert frontend.gain_error_percent(-0.787102, -0.2) == pytest.approx(-1.61225, abs=1e-5)
    assert frontend.gain_error_percent(0.787102, 0.2) == pytest.approx(-1.61225, abs=1e-5)
    assert frontend.gain_error_percent(0.8, 0.2) == pytest.approx(0.0, abs=1e-12)
    assert frontend.gain_error_percent(0.808, 0.2) == pytest.approx(1.0)


def test_gain_error_catches_a_swapped_sign_or_half_gain():
    assert frontend.gain_error_percent(0.787102, -0.2) == pytest.approx(-198.38775, abs=1e-5)
    assert frontend.gain_error_percent(0.4, 0.2) == pytest.approx(-50.0)


def test_gain_error_needs_a_source():
    with pytest.raises(frontend.FrontEndError):
        frontend.gain_error_percent(0.001, 0.0)


# sampled noise

def test_quantisation_noise():
    assert frontend.quantisation_noise() == pytest.approx(451.05e-6, rel=1e-4)
    assert frontend.quantisation_noise(1.6, 9) == pytest.approx(2 * QUANTISATION)


def test_effective_bits():
    assert frontend.effective_bits(QUANTISATION) == pytest.approx(10.0)
    assert frontend.effective_bits(2 * QUANTISATION) == pytest.approx(9.0)


@pytest.mark.parametrize("noise", [0.0, -1e-3, float("nan")])
def test_effective_bits_rejects(noise):
    with pytest.raises(frontend.FrontEndError):
        frontend.effective_bits(noise)


def test_sampled_noise():
    # sqrt(3) LSB/sqrt(12) of amplifier noise doubles the total, one bit lost
    amplifier, total, bits = frontend.sampled_noise(math.sqrt(3) * QUANTISATION)
    assert total == pytest.approx(2 * QUANTISATION)
    assert bits == pytest.approx(9.0)
    # four samples halve the amplifier's part only
    amplifier, total, bits = frontend.sampled_noise(math.sqrt(3) * QUANTISATION, samples=4)
    assert amplifier == pytest.approx(math.sqrt(3) / 2 * QUANTISATION)
    assert total == pytest.approx(math.sqrt(1.75) * QUANTISATION)
    assert bits == pytest.approx(10 - math.log2(math.sqrt(1.75)))
    assert frontend.sampled_noise(0.0)[2] == pytest.approx(10.0)


@pytest.mark.parametrize("amplifier, samples", [(-1e-6, 1), (1e-3, 0), (float("nan"), 1)])
def test_sampled_noise_rejects(amplifier, samples):
    with pytest.raises(frontend.FrontEndError):
        frontend.sampled_noise(amplifier, samples)


def test_series_resistor_noise():
    assert frontend.series_resistor_noise(33.58, 100, 100) == pytest.approx(33.58)
    assert frontend.series_resistor_noise(33.58, 100, 25) == pytest.approx(16.79)
    assert frontend.series_resistor_noise(33.58, 100, 400) == pytest.approx(67.16)
    with pytest.raises(frontend.FrontEndError):
        frontend.series_resistor_noise(33.58, 0, 100)


# noise record

def test_record_origin():
    assert frontend.record_origin(RECORD.read_text()) == ("make characterise", "6d86211", "2026-12-25 12:40 UTC")


@pytest.mark.parametrize("text", ["", "Made by make characterise at commit 6d86211.\n",
                                  RECORD.read_text() + RECORD.read_text()])
def test_record_origin_rejects(text):
    with pytest.raises(frontend.FrontEndError):
        frontend.record_origin(text)


def test_markdown_table():
    text = RECORD.read_text()
    noise = frontend.markdown_table(text, "## Noise")
    assert [row["Corner"] for row in noise] == ["tt", "ss_hot"]
    assert frontend.table_value(noise, "Corner", "ss_hot", "Output, 1 kHz to 1 GHz (uV rms)") == 904.2
    contributors = frontend.markdown_table(text, "### Contributors at tt")
    assert frontend.table_value(contributors, "Group", "bench source resistors", "Output (uV rms)") == 33.58


def test_markdown_table_stops_at_the_next_heading():
    # the noise section's own table, not the contributors' below it
    rows = frontend.markdown_table(RECORD.read_text(), "## Noise")
    assert all("Group" not in row for row in rows)


@pytest.mark.parametrize("heading", ["## Slew rate", "## noise", "Noise"])
def test_markdown_table_missing_heading(heading):
    with pytest.raises(frontend.FrontEndError):
        frontend.markdown_table(RECORD.read_text(), heading)


@pytest.mark.parametrize("old, new", [("| tt | 48.12 | 862.1 |", "| tt | 48.12 |"),
                                      ("|---|---|---|\n| tt | 48.12", "| tt | 48.12"),
                                      ("## Noise\n", "## Noise\n\n## Noise\n")])
def test_markdown_table_garbled(old, new):
    text = RECORD.read_text().replace(old, new, 1)
    assert text != RECORD.read_text()
    with pytest.raises(frontend.FrontEndError):
        frontend.markdown_table(text, "## Noise")


@pytest.mark.parametrize("key, column", [("ff_hot", "Output, 1 kHz to 1 GHz (uV rms)"), ("tt", "Output (uV rms)"),
                                         ("tt", "Corner")])
def test_table_value_rejects(key, column):
    rows = frontend.markdown_table(RECORD.read_text(), "## Noise")
    with pytest.raises(frontend.FrontEndError):
        frontend.table_value(rows, "Corner", key, column)
