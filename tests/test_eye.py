# SPDX-License-Identifier: Apache-2.0

import numpy as np
import pytest

from pontia import MeasurementError
from pontia.eye import eye_height_pct
from pontia.prbs import prbs7
from signals import CASES, ROOT, run_module, write_wrdata

PERIOD = 0.8e-9
BITS = np.array(prbs7())


def waveform(levels, delay=0.0, points_per_bit=32, first=None, second=None):
    """Piecewise-constant record of two PRBS7 periods, level k held through bit k.

    With first and second given, the first half of each bit holds first[k] and the second half second[k].
    The record stops one point short of the last boundary, so that with skip_bits = 127 and no delay
    every phase within a bit samples exactly the second period.
    """
    count = 2 * len(BITS)
    time = np.arange(count * points_per_bit) * PERIOD / points_per_bit
    position = (time - delay) / PERIOD
    index = np.floor(position).astype(int) % len(BITS)
    if first is None:
        return time, np.asarray(levels, dtype=float)[index]
    early = (position - np.floor(position)) < 0.5
    return time, np.where(early, np.asarray(first)[index], np.asarray(second)[index])


def previous(bits):
    return np.roll(bits, 1)






# KNOWN EYES

def test_clean_eye_is_100():
    time, value = waveform(BITS.astype(float))
    assert eye_height_pct(time, value, PERIOD, 127) == pytest.approx(100.0, abs=1e-9)


@pytest.mark.parametrize("delay_bits", [0.0, 0.3, 2.3, 6.9])
def test_latency_is_found(delay_bits):
    time, value = waveform(BITS.astype(float), delay=delay_bits * PERIOD)
    assert eye_height_pct(time, value, PERIOD, 10) == pytest.approx(100.0, abs=1e-9)


def test_scale_and_offset_do_not_matter():
    time, value = waveform(0.3 - 0.02 * BITS)
    assert eye_height_pct(time, value, PERIOD, 10, invert=True) == pytest.approx(100.0, abs=1e-9)


def test_inverted_eye_is_minus_100():
    time, value = waveform(1.0 - BITS)
    assert eye_height_pct(time, value, PERIOD, 10) == pytest.approx(-100.0, abs=1e-9)


def test_one_low_one():
    levels = BITS.astype(float)
    levels[np.flatnonzero(BITS == 1)[5]] = 0.7
    time, value = waveform(levels)
    expected = 100 * 0.7 / (1 - 0.3 / 64)
    assert eye_height_pct(time, value, PERIOD, 127) == pytest.approx(expected, abs=1e-6)


def test_one_high_zero():
    levels = BITS.astype(float)
    levels[np.flatnonzero(BITS == 0)[9]] = 0.2
    time, value = waveform(levels)
    expected = 100 * 0.8 / (1 - 0.2 / 63)
    assert eye_height_pct(time, value, PERIOD, 127) == pytest.approx(expected, abs=1e-6)


def test_isi_gives_known_height():
    # Over one PRBS7 period the pairs 11, 01 and 10 each occur 32 times and 00 occurs 31 times.
    tail = 0.25
    time, value = waveform(BITS + tail * previous(BITS))
    swing = (1 + tail * 32 / 64) - tail * 32 / 63
    assert eye_height_pct(time, value, PERIOD, 127) == pytest.approx(100 * (1 - tail) / swing, abs=1e-6)


def test_closed_eye_is_negative():
    # Equal pre- and post-cursors keep the main cursor the largest, so the latency search stays aligned.
    tail = 0.6
    time, value = waveform(BITS + tail * previous(BITS) + tail * np.roll(BITS, -1))
    swing = 1 + 2 * tail * (32 / 64 - 32 / 63)
    height = eye_height_pct(time, value, PERIOD, 127)
    assert height < 0
    assert height == pytest.approx(100 * (1 - 2 * tail) / swing, abs=1e-6)


def test_strong_post_cursor_reads_as_latency():
    # One bit late the record holds bits 127 to 252, each seen through the next bit's sample.
    tail = 1.5
    time, value = waveform(BITS + tail * previous(BITS))
    sent = BITS[np.arange(127, 253) % 127]
    seen = (BITS + tail * previous(BITS))[np.arange(128, 254) % 127]
    ones, zeros = seen[sent == 1], seen[sent == 0]
    expected = 100 * (ones.min() - zeros.max()) / (ones.mean() - zeros.mean())
    assert expected == pytest.approx(100 * (tail - 1) / tail, abs=1.0)
    assert eye_height_pct(time, value, PERIOD, 127) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("clean_first", [True, False])
def test_best_phase_in_either_half(clean_first):
    clean = BITS.astype(float)
    smeared = BITS + 0.5 * previous(BITS)
    first, second = (clean, smeared) if clean_first else (smeared, clean)
    time, value = waveform(None, first=first, second=second)
    assert eye_height_pct(time, value, PERIOD, 127) == pytest.approx(100.0, abs=1e-9)


@pytest.mark.parametrize("lower_first", [True, False])
def test_best_phase_between_two_open_eyes(lower_first):
    low = BITS + 0.4 * previous(BITS)
    high = BITS + 0.1 * previous(BITS)
    first, second = (low, high) if lower_first else (high, low)
    time, value = waveform(None, first=first, second=second)
    swing = (1 + 0.1 * 32 / 64) - 0.1 * 32 / 63
    assert eye_height_pct(time, value, PERIOD, 127) == pytest.approx(100 * 0.9 / swing, abs=1e-6)


def test_given_bits():
    bits = np.random.default_rng(7).integers(0, 2, 300)
    time = np.arange(300 * 16 + 1) * PERIOD / 16
    value = bits[np.minimum(np.floor(time / PERIOD).astype(int), 299)].astype(float)
    assert eye_height_pct(time, value, PERIOD, 5, bits=bits) == pytest.approx(100.0, abs=1e-9)
    assert eye_height_pct(time, value, PERIOD, 5) < 0


# BAD INPUTS

def test_record_too_short_for_skip():
    time, value = waveform(BITS.astype(float))
    with pytest.raises(MeasurementError, match="skipped"):
        eye_height_pct(time, value, PERIOD, 254)


def test_non_increasing_time():
    time, value = waveform(BITS.astype(float))
    time[100] = time[99]
    with pytest.raises(MeasurementError, match="does not increase"):
        eye_height_pct(time, value, PERIOD, 10)


def test_nan_value():
    time, value = waveform(BITS.astype(float))
    value[500] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        eye_height_pct(time, value, PERIOD, 10)


@pytest.mark.parametrize("time, value", [([], []), ([0.0], [1.0]), ([0.0, 1e-9], [1.0])])
def test_empty_or_mismatched_arrays(time, value):
    with pytest.raises(MeasurementError):
        eye_height_pct(time, value, PERIOD, 0)


@pytest.mark.parametrize("period", [0.0, -PERIOD])
def test_bad_bit_period(period):
    time, value = waveform(BITS.astype(float))
    with pytest.raises(MeasurementError):
        eye_height_pct(time, value, period, 10)


# COMMAND LINE

def test_cli_prints_the_figure(tmp_path):
    time, value = waveform(BITS + 0.25 * previous(BITS))
    write_wrdata(tmp_path / "eye.txt", time, value)
    result = run_module("pontia.eye", str(tmp_path / "eye.txt"), "--rate", "1.25e9", "--skip", "127")
    assert result.returncode == 0, result.stderr
    name, number = result.stdout.strip().split(" = ")
    assert name == "eye_height_pct"
    swing = (1 + 0.25 * 32 / 64) - 0.25 * 32 / 63
    assert float(number) == pytest.approx(75 / swing, abs=1e-3)


def test_cli_finds_the_latency(tmp_path):
    time, value = waveform(BITS.astype(float), delay=1.4 * PERIOD)
    write_wrdata(tmp_path / "eye.txt", time, value)
    result = run_module("pontia.eye", str(tmp_path / "eye.txt"), "--rate", "1.25e9", "--skip", "10")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "eye_height_pct = 100\n"


def test_cli_inverts(tmp_path):
    time, value = waveform(-BITS.astype(float))
    write_wrdata(tmp_path / "eye.txt", time, value)
    plain = run_module("pontia.eye", str(tmp_path / "eye.txt"), "--rate", "1.25e9")
    inverted = run_module("pontia.eye", str(tmp_path / "eye.txt"), "--rate", "1.25e9", "--invert")
    assert plain.stdout.strip() == "eye_height_pct = -100"
    assert inverted.stdout.strip() == "eye_height_pct = 100"


@pytest.mark.parametrize("case, message", [
    ("missing.txt", "no such file"), ("empty.txt", "empty"), ("garbled.txt", "not a row of numbers"),
    ("truncated.txt", "columns"), ("odd_columns.txt", "columns"), ("time_mismatch.txt", "differs"),
    ("backwards.txt", "does not increase"), ("nan.txt", "NaN"), ("short.txt", "skipped"),
])
def test_cli_fails_on_bad_files(case, message):
    result = run_module("pontia.eye", str(CASES / case), "--rate", "1.25e9", "--skip", "10")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "pontia.eye: error:" in result.stderr and message in result.stderr
