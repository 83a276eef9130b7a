# SPDX-License-Identifier: Apache-2.0
import numpy as np
import pytest

from pontia import MeasurementError
from pontia.gain_step import settling_time, step_figures, window_levels, worst
from signals import CASES, run_module, write_wrdata

FREQUENCY = 100e6
STEP = 100e-9
SPAN = 4e-6


def stepped(before, after, tau=0.0, offset=0.0, offset_tau=1e-6, points_per_period=100, length=STEP + SPAN + 50e-9):
    """A tone whose amplitude moves from before to after at STEP, settling with tau, on a decaying offset."""
    time = np.arange(0.0, length, 1 / (FREQUENCY * points_per_period))
    since = np.clip(time - STEP, 0.0, None)
    size = np.where(time < STEP, before, after)
    if tau > 0:
        size = np.where(time < STEP, before, after + (before - after) * np.exp(-since / tau))
    drift = np.where(time < STEP, 0.0, offset * np.exp(-since / offset_tau))
    return time, size * np.sin(2 * np.pi * FREQUENCY * time + 0.4) + drift


# WINDOWS

def test_window_levels_read_tone_and_mean():
    time, value = stepped(2e-3, 2e-3)
    value = value + 1.5e-3
    starts, amplitudes, means = window_levels(time, value, FREQUENCY, STEP, STEP + 1e-6, 10)
    assert len(starts) == 10
    assert amplitudes == pytest.approx(2e-3, rel=1e-3)
    assert means == pytest.approx(1.5e-3, abs=2e-6)


def test_windows_outside_the_record_fail():
    time, value = stepped(2e-3, 2e-3)
    with pytest.raises(MeasurementError):
        window_levels(time, value, FREQUENCY, STEP, STEP + 2 * SPAN, 10)


# SETTLING

def test_known_settling_time():
    # Doubling from 1 to 2, the tone is within 0.5 dB once exp(-t/tau) = 2 (1 - 10^-0.025)
    tau = 0.4e-6
    time, value = stepped(1e-3, 2e-3, tau=tau)
    settle, _, final = step_figures(time, value, FREQUENCY, STEP, SPAN, 10, 1e-6, 0.5)
    expected = tau * np.log(1 / (2 * (1 - 10 ** (-0.5 / 20))))
    assert final == pytest.approx(2e-3, rel=1e-3)
    assert settle == pytest.approx(expected, abs=0.11e-6)


def test_settling_from_above_and_below_alike():
    tau = 0.3e-6
    up = step_figures(*stepped(1e-3, 2e-3, tau=tau), FREQUENCY, STEP, SPAN, 10, 1e-6, 0.5)[0]
    down = step_figures(*stepped(4e-3, 2e-3, tau=tau), FREQUENCY, STEP, SPAN, 10, 1e-6, 0.5)[0]
    assert up > 0.5e-6
    assert down == pytest.approx(tau * np.log(1 / (10 ** (0.5 / 20) - 1)), abs=0.11e-6)


def test_clean_step_settles_at_once():
    settle, _, _ = step_figures(*stepped(1e-3, 2e-3), FREQUENCY, STEP, SPAN, 10, 1e-6, 0.5)
    assert settle == 0.0


def test_vanished_tone_counts_as_unsettled():
    starts = np.array([0.0, 1.0, 2.0])
    assert settling_time(starts, 1.0, [0.0, 1.0, 1.0], 1.0, 0.5) == 1.0


# OFFSET

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_largest_offset_either_sign(sign):
    _, offset, _ = step_figures(*stepped(1e-3, 2e-3, offset=sign * 3e-3, offset_tau=2e-6), FREQUENCY, STEP, SPAN,
                                10, 1e-6, 0.5)
    # The first 100 ns window averages exp(-t / 2 us) to 0.975
    assert offset == pytest.approx(3e-3 * 0.975, rel=0.01)


@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]])
def test_worst_of_unequal_steps_in_both_orders(values):
    assert worst(values) == 3.0


def test_no_steps_fail():
    with pytest.raises(MeasurementError):
        worst([])


# COMMAND LINE

def run_gain_step(folder, files, names):
    return run_module("pontia.gain_step", "--files", *[str(folder / name) for name in files], "--names", *names,
                      "--frequency", "100e6", "--step", "100e-9", "--span", "4e-6", "--final", "1e-6")


def figures_of(result):
    return {name: float(number) for name, number in (line.split(" = ") for line in result.stdout.splitlines())}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_cli_picks_the_worst_step(tmp_path, order):
    records = [stepped(1e-3, 2e-3, tau=0.2e-6, offset=1e-3), stepped(2e-3, 1e-3, tau=0.6e-6, offset=-4e-3)]
    names = ["g0_g1", "g1_g0"]
    for index in order:
        write_wrdata(tmp_path / f"step{index}.txt", *records[index])
    result = run_gain_step(tmp_path, [f"step{index}.txt" for index in order], [names[index] for index in order])
    assert result.returncode == 0, result.stderr
    figures = figures_of(result)
    assert figures["offset_mv"] == pytest.approx(4.0 * 0.95, rel=0.02)
    assert figures["settle_us"] == figures["settle_g1_g0_us"]
    assert figures["settle_g1_g0_us"] > 2 * figures["settle_g0_g1_us"]
    assert figures["tone_g1_g0_mv"] == pytest.approx(1.0, rel=0.01)


def test_cli_missing_file_fails(tmp_path):
    result = run_gain_step(tmp_path, ["absent.txt"], ["g0_g1"])
    assert result.returncode != 0
    assert result.stdout == ""


def test_cli_garbled_file_fails():
    result = run_gain_step(CASES, ["garbled.txt"], ["g0_g1"])
    assert result.returncode != 0


def test_cli_record_shorter_than_the_span_fails():
    result = run_gain_step(CASES, ["gain_step/short_span.txt"], ["g0_g1"])
    assert result.returncode != 0


def test_cli_names_must_match_files(tmp_path):
    write_wrdata(tmp_path / "step.txt", *stepped(1e-3, 2e-3))
    result = run_gain_step(tmp_path, ["step.txt"], ["g0_g1", "g1_g0"])
    assert result.returncode != 0
