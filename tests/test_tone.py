# SPDX-License-Identifier: Apache-2.0

import numpy as np
import pytest

from pontia import MeasurementError, read_vector, read_wrdata
from pontia.tone import amplitude, window_amplitude
from signals import CASES, ROOT, record, run_module, write_wrdata

FREQUENCY = 100e6




# KNOWN TONES

@pytest.mark.parametrize("phase", [0.0, 1.0, np.pi / 2, 2.5])
def test_sine_amplitude_is_peak(phase):
    time, value = record(40e-9, (0.37, FREQUENCY, phase))
    assert amplitude(time, value, FREQUENCY) == pytest.approx(0.37, rel=1e-4)


def test_offset_over_a_part_period_is_left_out():
    time, value = record(45e-9, (0.37, FREQUENCY, 1.0), offset=0.5)
    assert amplitude(time, value, FREQUENCY) == pytest.approx(0.37, rel=1e-4)


def test_second_tone_is_left_out():
    time, value = record(40.5e-9, (0.37, FREQUENCY, 0.3), (0.5, 3 * FREQUENCY, 2.0), offset=-0.2, points=8000)
    assert amplitude(time, value, FREQUENCY) == pytest.approx(0.37, rel=1e-4)
    assert amplitude(time, value, 3 * FREQUENCY) == pytest.approx(0.5, rel=1e-4)


def test_absent_tone_reads_zero():
    time, value = record(40e-9, (0.37, FREQUENCY, 0.3), offset=0.5)
    assert amplitude(time, value, 2 * FREQUENCY) == pytest.approx(0.0, abs=1e-4)


def test_uneven_time_steps():
    rng = np.random.default_rng(3)
    time = np.sort(np.concatenate(([0.0, 45e-9], rng.uniform(0.0, 45e-9, 3000))))
    value = 0.8 + 0.25 * np.cos(2 * np.pi * FREQUENCY * time)
    assert amplitude(time, value, FREQUENCY) == pytest.approx(0.25, rel=1e-3)


@pytest.mark.parametrize("small_first", [True, False])
def test_windows_see_their_own_part(small_first):
    time = np.linspace(0.0, 80e-9, 8001)
    small = np.where(time < 40e-9, 0.1, 0.3) if small_first else np.where(time < 40e-9, 0.3, 0.1)
    value = small * np.sin(2 * np.pi * FREQUENCY * time)
    early, late = (0.1, 0.3) if small_first else (0.3, 0.1)
    assert window_amplitude(time, value, FREQUENCY, 0.0, 40e-9) == pytest.approx(early, rel=1e-4)
    assert window_amplitude(time, value, FREQUENCY, 40e-9, 80e-9) == pytest.approx(late, rel=1e-4)


# BAD INPUTS

def test_record_shorter_than_a_period():
    time, value = record(9e-9, (0.37, FREQUENCY, 0.0))
    with pytest.raises(MeasurementError, match="shorter than one period"):
        amplitude(time, value, FREQUENCY)


def test_non_increasing_time():
    time, value = record(40e-9, (0.37, FREQUENCY, 0.0))
    time[10], time[11] = time[11], time[10]
    with pytest.raises(MeasurementError, match="does not increase"):
        amplitude(time, value, FREQUENCY)


def test_nan_value():
    time, value = record(40e-9, (0.37, FREQUENCY, 0.0))
    value[7] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        amplitude(time, value, FREQUENCY)


def test_nan_time():
    time, value = record(40e-9, (0.37, FREQUENCY, 0.0))
    time[7] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        amplitude(time, value, FREQUENCY)


@pytest.mark.parametrize("frequency", [0.0, -FREQUENCY])
def test_bad_frequency(frequency):
    time, value = record(40e-9, (0.37, FREQUENCY, 0.0))
    with pytest.raises(MeasurementError):
        amplitude(time, value, frequency)


@pytest.mark.parametrize("time, value", [([], []), ([0.0], [1.0]), ([0.0, 1e-8, 2e-8], [1.0, 2.0])])
def test_empty_or_mismatched_arrays(time, value):
    with pytest.raises(MeasurementError):
        amplitude(time, value, FREQUENCY)


@pytest.mark.parametrize("begin, end", [(-1e-9, 20e-9), (20e-9, 41e-9), (30e-9, 20e-9)])
def test_window_outside_or_empty(begin, end):
    time, value = record(40e-9, (0.37, FREQUENCY, 0.0))
    with pytest.raises(MeasurementError):
        window_amplitude(time, value, FREQUENCY, begin, end)


# WRDATA FILES

def test_reads_an_ngspice_file():
    time, values = read_wrdata(CASES / "ngspice_sine.txt")
    assert values.shape == (len(time), 2)
    assert time[0] == 0.0 and time[-1] == pytest.approx(45e-9)
    assert values[0, 0] == pytest.approx(0.725)
    assert amplitude(time, values[:, 0], FREQUENCY) == pytest.approx(0.25, rel=1e-3)


def test_vector_out_of_range():
    with pytest.raises(MeasurementError, match="vector 2"):
        read_vector(CASES / "ngspice_sine.txt", 2)


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "no such file"), ("empty.txt", "empty"), ("garbled.txt", "not a row of numbers"),
    ("truncated.txt", "columns"), ("odd_columns.txt", "columns"), ("time_mismatch.txt", "differs"),
    ("backwards.txt", "does not increase"), ("nan.txt", "NaN"),
])
def test_reader_refuses_bad_files(case, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(CASES / case)


# COMMAND LINE

def test_cli_on_the_ngspice_file():
    result = run_module("pontia.tone", str(CASES / "ngspice_sine.txt"), "--frequency", "100e6", "--window", "0", "45e-9",
                      "--name", "sine_mv", "--scale", "1e3")
    assert result.returncode == 0, result.stderr
    name, number = result.stdout.strip().split(" = ")
    assert name == "sine_mv"
    assert float(number) == pytest.approx(250.0, abs=0.25)


def test_cli_names_follow_their_windows(tmp_path):
    time = np.linspace(0.0, 80e-9, 8001)
    value = np.where(time < 40e-9, 0.02, 0.5) * np.sin(2 * np.pi * FREQUENCY * time)
    write_wrdata(tmp_path / "wave.txt", time, -value, value)
    result = run_module("pontia.tone", str(tmp_path / "wave.txt"), "--frequency", "100e6", "--column", "1",
                      "--window", "40e-9", "80e-9", "--name", "large_mv",
                      "--window", "0", "40e-9", "--name", "small_mv", "--scale", "1e3")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["large_mv", "small_mv"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(500.0, rel=1e-4)
    assert float(lines[1].split(" = ")[1]) == pytest.approx(20.0, rel=1e-4)


def test_cli_scale_for_each_window(tmp_path):
    time, value = record(40e-9, (0.25, FREQUENCY, 0.0), points=4001)
    write_wrdata(tmp_path / "wave.txt", time, value)
    result = run_module("pontia.tone", str(tmp_path / "wave.txt"), "--frequency", "100e6",
                      "--window", "0", "20e-9", "--name", "first_v", "--scale", "1",
                      "--window", "20e-9", "40e-9", "--name", "second_mv", "--scale", "1e3")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["first_v", "second_mv"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(0.25, rel=1e-4)
    assert float(lines[1].split(" = ")[1]) == pytest.approx(250.0, rel=1e-4)


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "no such file"), ("empty.txt", "empty"), ("garbled.txt", "not a row of numbers"),
    ("truncated.txt", "columns"), ("odd_columns.txt", "columns"), ("time_mismatch.txt", "differs"),
    ("backwards.txt", "does not increase"), ("nan.txt", "NaN"), ("short.txt", "shorter than one period"),
])
def test_cli_fails_on_bad_files(case, message):
    end = "1e-9" if case == "short.txt" else "2e-9"
    result = run_module("pontia.tone", str(CASES / case), "--frequency", "100e6", "--window", "0", end, "--name", "x_mv")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "pontia.tone: error:" in result.stderr and message in result.stderr


@pytest.mark.parametrize("extra", [["--name", "second"], ["--scale", "1", "--scale", "2"]])
def test_cli_counts_must_agree(extra):
    result = run_module("pontia.tone", str(CASES / "ngspice_sine.txt"), "--frequency", "100e6", "--window", "0", "40e-9",
                      "--name", "first", *extra)
    assert result.returncode != 0
    assert "pontia.tone: error:" in result.stderr
