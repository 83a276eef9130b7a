# SPDX-License-Identifier: Apache-2.0
import numpy as np
import pytest

from pontia import MeasurementError
from pontia.servo_step import dwell_levels, offsets_after, step_names
from signals import CASES, run_module, write_wrdata

DWELL = 100e-6
WINDOW = 10e-6


def settling(levels, tau=5e-6, points=4000):
    """A servo current that moves to each level in turn with time constant tau, one dwell each."""
    time = np.linspace(0.0, DWELL * len(levels), points * len(levels) + 1)
    value = np.full_like(time, levels[0], dtype=float)
    for index in range(1, len(levels)):
        start = index * DWELL
        after = time >= start
        value[after] += (levels[index] - levels[index - 1]) * (1 - np.exp(-(time[after] - start) / tau))
    return time, value


# LEVELS

def test_levels_and_steps_known():
    levels = [8.6, 9.6, 9.4, 17.9, 9.4]
    time, value = settling(levels)
    found = dwell_levels(time, value, len(levels), DWELL, WINDOW, 0.1)
    assert found == pytest.approx(levels, abs=1e-3)
    assert np.diff(found) == pytest.approx([1.0, -0.2, 8.5, -8.5], abs=1e-3)


def test_gap_sign_follows_the_order():
    up = dwell_levels(*settling([10.0, 13.0]), 2, DWELL, WINDOW, 0.1)
    down = dwell_levels(*settling([13.0, 10.0]), 2, DWELL, WINDOW, 0.1)
    assert np.diff(up)[0] == pytest.approx(3.0, abs=1e-3)
    assert np.diff(down)[0] == pytest.approx(-3.0, abs=1e-3)


def test_unsettled_dwell_fails():
    # With tau at a third of the dwell, the level still moves by about 1.4 uA over the last window
    time, value = settling([0.0, 30.0], tau=DWELL / 3)
    with pytest.raises(MeasurementError):
        dwell_levels(time, value, 2, DWELL, WINDOW, 0.2)


def test_record_shorter_than_the_dwells_fails():
    time, value = settling([1.0, 2.0])
    with pytest.raises(MeasurementError):
        dwell_levels(time, value, 3, DWELL, WINDOW, 0.2)


# OFFSETS

def test_offsets_read_at_their_delays():
    time = np.linspace(0.0, 3 * DWELL, 30001)
    since = time % DWELL
    value = np.where(time >= DWELL, 10.0 * np.exp(-since / 2e-6), 0.0)
    table = offsets_after(time, value, 3, DWELL, [1e-6, 4e-6])
    assert table.shape == (2, 2)
    assert table[:, 0] == pytest.approx(10.0 * np.exp(-0.5), rel=1e-3)
    assert table[:, 1] == pytest.approx(10.0 * np.exp(-2.0), rel=1e-3)


def test_step_names():
    assert step_names([3, 2, 1]) == ["g3_g2", "g2_g1"]


# COMMAND LINE

def write_run(path, levels):
    time, value = settling(levels, points=400)
    write_wrdata(path, time, value, 0.5 * value)


def test_command_prints_the_worst_gap(tmp_path):
    write_run(tmp_path / "dark", [8.0, 9.0, 11.0, 9.0])
    write_run(tmp_path / "lit", [250.0, 247.0, 251.0, 247.0])
    result = run_module("pontia.servo_step", "--files", str(tmp_path / "dark"), str(tmp_path / "lit"),
                        "--names", "dark", "lit", "--settings", "3", "2", "1", "2", "--dwell", str(DWELL),
                        "--window", str(WINDOW), "--delays", "1e-6")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["servo_step_gap_ua"]) == pytest.approx(4.0, abs=1e-2)
    assert float(figures["gap_dark_g2_g1_ua"]) == pytest.approx(2.0, abs=1e-2)
    assert float(figures["gap_lit_g3_g2_ua"]) == pytest.approx(-3.0, abs=1e-2)
    assert "offset_lit_g1_g2_1000ns_mv" in figures


@pytest.mark.parametrize("case", ["garbled.txt", "empty.txt", "missing.txt"])
def test_bad_input_fails(case):
    result = run_module("pontia.servo_step", "--files", str(CASES / case), "--names", "dark",
                        "--settings", "3", "2", "--dwell", str(DWELL), "--window", str(WINDOW))
    assert result.returncode != 0
    assert "servo_step_gap_ua" not in result.stdout


def test_one_vector_fails(tmp_path):
    time, value = settling([1.0, 2.0], points=400)
    write_wrdata(tmp_path / "one", time, value)
    result = run_module("pontia.servo_step", "--files", str(tmp_path / "one"), "--names", "dark",
                        "--settings", "3", "2", "--dwell", str(DWELL), "--window", str(WINDOW))
    assert result.returncode != 0
