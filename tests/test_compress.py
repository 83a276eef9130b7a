# SPDX-License-Identifier: Apache-2.0
import numpy as np
import pytest

from pontia import MeasurementError
from pontia.compress import gain_change_db
from signals import CASES, record, run_module, write_wrdata

FREQUENCY = 100e6


# KNOWN CHANGES

def test_compressed_gain():
    assert gain_change_db(1.0, 2.0, 10.0, 25.0) == pytest.approx(20 * np.log10(0.5 / 0.4))


def test_expansion_counts_as_a_change():
    assert gain_change_db(10.0, 25.0, 1.0, 2.0) == pytest.approx(20 * np.log10(0.5 / 0.4))


def test_equal_gains_read_zero():
    assert gain_change_db(0.3, 20e-6, 7.5, 0.5e-3) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("numbers", [(0.0, 1.0, 1.0, 1.0), (1.0, -1.0, 1.0, 1.0), (1.0, 1.0, 0.0, 1.0)])
def test_non_positive_inputs_fail(numbers):
    with pytest.raises(MeasurementError):
        gain_change_db(*numbers)


# COMMAND LINE

def write_tone(path, size):
    time, value = record(80e-9, (size, FREQUENCY, 0.4), offset=0.43, points=8001)
    write_wrdata(path, time, value)


def run_compress(folder, *extra):
    return run_module("pontia.compress", "--small", str(folder / "small.txt"), "--large", str(folder / "large.txt"),
                      "--small-pp", "20e-6", "--large-pp", "0.5e-3", "--frequency", "100e6",
                      "--window", "40e-9", "80e-9", *extra)


def test_cli_on_known_tones(tmp_path):
    write_tone(tmp_path / "small.txt", 16e-3)
    write_tone(tmp_path / "large.txt", 16e-3 * 25 * 0.9)
    result = run_compress(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["gain_change_db"]) == pytest.approx(-20 * np.log10(0.9), abs=1e-3)
    assert float(figures["small_gain_dbohm"]) == pytest.approx(20 * np.log10(16e-3 / 10e-6), abs=1e-3)


def test_cli_missing_file_fails(tmp_path):
    write_tone(tmp_path / "small.txt", 16e-3)
    result = run_compress(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_cli_garbled_file_fails(tmp_path):
    write_tone(tmp_path / "small.txt", 16e-3)
    (tmp_path / "large.txt").write_text((CASES / "garbled.txt").read_text())
    result = run_compress(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
