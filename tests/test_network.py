from pathlib import Path

import numpy as np
import pytest

from alcentro import network, waveform

CASES = Path(__file__).parent / "cases"


def sweep(gain, offset_in):
    scale = np.array([-0.1, 0.0, 0.1])
    return scale, gain * (scale + offset_in)


def test_known_gain_and_offset():
    error, offset = network.figures(*sweep(4.04, 0.2e-3), 0.1, 4)
    assert error == pytest.approx(1.0)
    assert offset == pytest.approx(0.2e-3)


def test_offset_sign_follows_the_output():
    _, offset = network.figures(*sweep(4.0, -0.3e-3), 0.1, 4)
    assert offset == pytest.approx(-0.3e-3)


def test_gain_of_two_reads_half():
    error, _ = network.figures(*sweep(2.0, 0.0), 0.1, 4)
    assert error == pytest.approx(-50.0)


def test_crossed_network_fails():
    with pytest.raises(network.NetworkError, match="not positive"):
        network.figures(*sweep(-4.0, 0.0), 0.1, 4)


def test_case_file():
    _, scale, vectors = waveform.read(CASES / "network_sweep.dat")
    error, offset = network.figures(scale, vectors["vdiff"], 0.1, 4)
    assert error == pytest.approx(0.0)
    assert offset == pytest.approx(0.8e-3)


def test_missing_point_fails():
    _, scale, vectors = waveform.read(CASES / "network_no_zero.dat")
    with pytest.raises(network.NetworkError, match="0 V"):
        network.figures(scale, vectors["vdiff"], 0.1, 4)


def test_missing_vector_or_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="no vector"):
        network.main(["--dir", str(CASES), "--file", "network_sweep.dat", "--output", "vout", "--step", "0.1",
                      "--gain", "4"])
    with pytest.raises(SystemExit, match="cannot be read"):
        network.main(["--dir", str(tmp_path), "--file", "none.dat", "--output", "vdiff", "--step", "0.1",
                      "--gain", "4"])
