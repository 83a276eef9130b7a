# SPDX-License-Identifier: Apache-2.0
import math

import numpy as np
import pytest

from pontia import MeasurementError
from pontia.input_range import one_db_point
from signals import CASES, run_module, write_wrdata

FREQUENCY = 100e6
LENGTH = 40e-9
SIZES = [60e-6 / 16] + [60e-6 * 0.25 * 2 ** (index / 3) for index in range(10)]


# KNOWN POINTS

def test_compression_interpolated_on_log_size():
    sizes = [1.0, 10.0, 20.0]
    amplitudes = [1.0, 10.0, 20.0 * 10 ** (-2 / 20)]
    point, reached = one_db_point(sizes, amplitudes)
    assert reached
    assert point == pytest.approx(math.exp(math.log(10.0) + 0.5 * math.log(2.0)))


def test_expansion_counts_like_compression():
    sizes = [1.0, 10.0, 20.0]
    compressed = one_db_point(sizes, [1.0, 10.0, 20.0 * 10 ** (-2 / 20)])
    expanded = one_db_point(sizes, [1.0, 10.0, 20.0 * 10 ** (2 / 20)])
    assert compressed[0] == pytest.approx(expanded[0])


def test_first_crossing_wins_over_a_later_recovery():
    sizes = [1.0, 2.0, 4.0, 8.0]
    amplitudes = [1.0, 2.0 * 10 ** (1.5 / 20), 4.0, 8.0 * 10 ** (1.5 / 20)]
    point, reached = one_db_point(sizes, amplitudes)
    assert reached
    assert point == pytest.approx(math.exp(math.log(1.0) + (1 / 1.5) * math.log(2.0)))


def test_first_window_past_the_limit_uses_the_reference():
    point, reached = one_db_point([1.0, 4.0], [1.0, 4.0 * 10 ** (-2 / 20)])
    assert reached
    assert point == pytest.approx(2.0)


def test_not_reached_gives_the_largest_size():
    point, reached = one_db_point([1.0, 2.0, 3.0], [1.0, 2.0, 3.0 * 10 ** (-0.5 / 20)])
    assert not reached
    assert point == 3.0


@pytest.mark.parametrize("sizes, amplitudes", [([1.0], [1.0]), ([1.0, 2.0], [1.0]), ([1.0, -2.0], [1.0, 2.0]),
                                               ([1.0, 2.0, 1.5], [1.0, 2.0, 1.5]), ([1.0, 2.0], [0.0, 2.0])])
def test_bad_inputs_fail(sizes, amplitudes):
    with pytest.raises(MeasurementError):
        one_db_point(sizes, amplitudes)


# COMMAND LINE

def write_record(path, gains_db):
    """A tone that steps in size every window, with the output gain of each window given in dB."""
    time = np.linspace(0.0, LENGTH * len(SIZES), 20001)
    index = np.minimum((time / LENGTH).astype(int), len(SIZES) - 1)
    size = np.array(SIZES)[index]
    gain = 1e3 * 10 ** (np.array(gains_db)[index] / 20)
    output = 0.5 * size * gain * np.sin(2 * np.pi * FREQUENCY * time) + 0.4
    write_wrdata(path, time, output, size)


def run_range(folder, *names):
    return run_module("pontia.input_range", "--files", *[str(folder / name) for name in names],
                      "--names", *[name.replace(".txt", "_uapp") for name in names], "--frequency", "100e6",
                      "--length", "40e-9", "--settle", "10e-9", "--windows", str(len(SIZES)))


def test_cli_on_known_records(tmp_path):
    flat = [0.0] * len(SIZES)
    compressed = [0.0] * 7 + [-0.5, -1.5, -3.0, -5.0]
    write_record(tmp_path / "g0.txt", flat)
    write_record(tmp_path / "g3.txt", compressed)
    result = run_range(tmp_path, "g0.txt", "g3.txt")
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures["g0_uapp"] == pytest.approx(120.0, rel=1e-3)
    expected = math.exp(math.log(SIZES[7]) + 0.5 * (math.log(SIZES[8]) - math.log(SIZES[7]))) * 1e6
    assert figures["g3_uapp"] == pytest.approx(expected, rel=1e-2)
    assert figures["g3_gain_dbohm"] == pytest.approx(60.0, abs=0.01)
    assert "g0_uapp" in result.stderr


def test_cli_missing_file_fails(tmp_path):
    write_record(tmp_path / "g0.txt", [0.0] * len(SIZES))
    result = run_range(tmp_path, "g0.txt", "g1.txt")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_cli_garbled_file_fails(tmp_path):
    (tmp_path / "g0.txt").write_text((CASES / "garbled.txt").read_text())
    result = run_range(tmp_path, "g0.txt")
    assert result.returncode != 0
    assert result.stdout == ""


def test_cli_short_record_fails(tmp_path):
    time = np.linspace(0.0, 100e-9, 2001)
    write_wrdata(tmp_path / "g0.txt", time, np.sin(2 * np.pi * FREQUENCY * time), np.ones_like(time))
    result = run_range(tmp_path, "g0.txt")
    assert result.returncode != 0
