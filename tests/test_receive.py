# SPDX-License-Identifier: Apache-2.0
import numpy as np
import pytest

from pontia import MeasurementError
from pontia.receive import setting_steps
from signals import CASES, run_module, write_wrdata

FREQUENCY = 100e6
HOLD = 60e-9


# STEPS

def test_steps_of_a_known_ladder():
    amplitudes = [8.0, 4.0, 2.0, 1.0]
    steps, repeat = setting_steps([3, 2, 1, 0], amplitudes)
    assert steps == pytest.approx([20 * np.log10(2)] * 3)
    assert repeat == 0.0


@pytest.mark.parametrize("order", [(1.0, 2.0, 5.0), (5.0, 2.0, 1.0)])
def test_smallest_and_largest_steps_in_both_orders(order):
    settings = [0, 1, 2]
    steps, _ = setting_steps(settings, list(order))
    assert min(steps) == pytest.approx(20 * np.log10(2.0))
    assert max(steps) == pytest.approx(20 * np.log10(2.5))


def test_jump_is_no_step_but_its_repeat_counts():
    steps, repeat = setting_steps([3, 2, 3, 1, 2], [8.0, 4.0, 8.0, 2.2, 4.0])
    assert len(steps) == 3
    assert repeat == 0.0
    steps, repeat = setting_steps([2, 1, 3, 1], [4.0, 2.0, 8.0, 2.2])
    assert repeat == pytest.approx(20 * np.log10(1.1))
    assert len(steps) == 1


@pytest.mark.parametrize("settings, amplitudes", [([3, 2], [1.0]), ([3], [1.0]), ([3, 2], [1.0, 0.0]),
                                                 ([3, 1], [1.0, 2.0])])
def test_bad_holds_fail(settings, amplitudes):
    with pytest.raises(MeasurementError):
        setting_steps(settings, amplitudes)


# COMMAND LINE

def ladder(sizes, settle_tone=0.0):
    time = np.linspace(0.0, HOLD * len(sizes), 4001 * len(sizes))
    size = np.asarray(sizes)[np.minimum((time // HOLD).astype(int), len(sizes) - 1)]
    return time, 0.2 + size * np.sin(2 * np.pi * FREQUENCY * time)


def run_receive(path, settings):
    return run_module("pontia.receive", str(path), "--frequency", "100e6", "--hold", "60e-9", "--settle", "20e-9",
                      "--settings", *[str(setting) for setting in settings])


def test_cli_on_a_known_ladder(tmp_path):
    time, value = ladder([16e-3, 8e-3, 3.2e-3, 8e-3])
    write_wrdata(tmp_path / "receive.txt", time, value)
    result = run_receive(tmp_path / "receive.txt", [3, 2, 1, 2])
    assert result.returncode == 0, result.stderr
    figures = {name: float(number) for name, number in (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures["step_min_db"] == pytest.approx(20 * np.log10(2.0), abs=1e-3)
    assert figures["step_max_db"] == pytest.approx(20 * np.log10(2.5), abs=1e-3)
    assert figures["hold1_g2_mv"] == pytest.approx(8.0, rel=1e-3)


def test_cli_record_shorter_than_the_holds_fails(tmp_path):
    time, value = ladder([16e-3, 8e-3])
    write_wrdata(tmp_path / "receive.txt", time, value)
    result = run_receive(tmp_path / "receive.txt", [3, 2, 1])
    assert result.returncode != 0
    assert result.stdout == ""


def test_cli_garbled_file_fails():
    result = run_receive(CASES / "garbled.txt", [3, 2])
    assert result.returncode != 0
