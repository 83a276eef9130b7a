# SPDX-License-Identifier: Apache-2.0
import math

import numpy as np
import pytest

from pontia import MeasurementError
from pontia.model_fit import (bandwidth, fit_rational, low_corner, model_card, noise_fit, read_complex,
                              split_cubic, transimpedance_parameters)

FREQUENCY = np.logspace(3, np.log10(2e10), 300)
S = 2j*math.pi*FREQUENCY


def two_poles(first, second, gain=1000.0):
    return gain/((1 + S/(2*math.pi*first))*(1 + S/(2*math.pi*second)))


def write_complex(path, frequency, vectors):
    columns = []
    for vector in vectors:
        columns += [frequency, vector.real, vector.imag]
    np.savetxt(path, np.stack(columns, axis=1))


# FITS

@pytest.mark.parametrize("first, second", [(300e6, 2e9), (2e9, 300e6)])
def test_two_poles_fit_back(first, second):
    fitted = fit_rational(FREQUENCY, two_poles(first, second), 0, 2)
    found = sorted(-fitted.poles().real/(2*math.pi))
    assert found[0] == pytest.approx(300e6, rel=0.02)
    assert found[1] == pytest.approx(2e9, rel=0.02)
    assert fitted.numerator[0] == pytest.approx(1000, rel=0.01)


def test_fit_refuses_a_right_half_plane_pole():
    unstable = 1000/(1 - S/(2*math.pi*500e6))
    with pytest.raises(MeasurementError, match="right half-plane"):
        fit_rational(FREQUENCY, unstable, 0, 1)


def test_fit_needs_points_in_the_band():
    with pytest.raises(MeasurementError, match="too few"):
        fit_rational(FREQUENCY[:20], two_poles(300e6, 2e9)[:20], 0, 2)


@pytest.mark.parametrize("order", [(1e8, 3e9), (3e9, 1e8)])
def test_cubic_splits_at_its_real_pole(order):
    real = 2*math.pi*5e8
    omega, quality = 2*math.pi*1.5e9, 0.8
    cubic = np.polymul([1, 1/real], [1, 1/(omega*quality), 1/omega**2])
    tau, a1, a2 = split_cubic(tuple(cubic))
    assert tau == pytest.approx(1/real, rel=1e-6)
    assert a2 == pytest.approx(1/omega**2, rel=1e-6)
    assert a1 == pytest.approx(1/(omega*quality), rel=1e-6)

    # With three real poles the fastest is split off, whichever order they come in.
    first, second = order
    cubic = np.polymul(np.polymul([1, 1/(2*math.pi*first)], [1, 1/(2*math.pi*second)]), [1, 1/(2*math.pi*1e9)])
    tau, _, _ = split_cubic(tuple(cubic))
    assert tau == pytest.approx(1/(2*math.pi*3e9), rel=1e-6)


def test_transimpedance_needs_a_positive_gain():
    fitted = fit_rational(FREQUENCY, -two_poles(300e6, 2e9)*(1 + S/1e10)/(1 + S/3e10), 2, 3)
    with pytest.raises(MeasurementError, match="no positive gain"):
        transimpedance_parameters(3, fitted)


# BANDWIDTH AND CORNER

@pytest.mark.parametrize("pole", [800e6, 1.6e9])
def test_bandwidth_of_one_pole(pole):
    response = 1/(1 + S/(2*math.pi*pole))
    expected = pole*math.sqrt(2*(1 + (100e6/pole)**2) - 1)
    assert bandwidth(FREQUENCY, response) == pytest.approx(expected, rel=0.005)


def test_bandwidth_fails_when_the_response_never_falls():
    with pytest.raises(MeasurementError, match="never falls"):
        bandwidth(FREQUENCY, np.ones_like(S))


def test_low_corner_of_a_high_pass():
    corner = 50e3
    response = (S/(2*math.pi*corner))/(1 + S/(2*math.pi*corner))
    assert low_corner(FREQUENCY, response) == pytest.approx(corner, rel=0.01)


def test_low_corner_fails_above_the_sweep():
    with pytest.raises(MeasurementError, match="never falls"):
        low_corner(FREQUENCY, np.ones_like(S))


# NOISE

def test_noise_terms_fit_back():
    frequency = np.logspace(6, np.log10(700e6), 60)
    omega = 2*math.pi*frequency
    capacitance, resistance = 0.5e-12, 50.0
    white, flicker, series = 1e-23, 1e-17, 4e-18
    power = (white + flicker/frequency)*(1 + (omega*resistance*capacitance)**2) + series*(omega*capacitance)**2
    found = noise_fit(frequency, np.sqrt(power), capacitance, resistance)
    assert found == pytest.approx((white, flicker, series), rel=1e-6)


def test_noise_fit_keeps_every_term_positive():
    frequency = np.logspace(6, np.log10(700e6), 60)
    falling = np.sqrt(1e-23*(1 - 0.5*frequency/700e6))
    assert min(noise_fit(frequency, falling, 0.5e-12, 50.0)) >= 0


def test_noise_fit_refuses_a_zero_density():
    frequency = np.logspace(6, 8, 10)
    with pytest.raises(MeasurementError):
        noise_fit(frequency, np.zeros(10), 0.5e-12, 50.0)


# READING

def test_complex_file_reads_back(tmp_path):
    path = tmp_path / "blocks_3"
    response = two_poles(300e6, 2e9)
    write_complex(path, FREQUENCY, [response, 2*response])
    frequency, (first, second) = read_complex(path, 2)
    assert np.allclose(frequency, FREQUENCY)
    assert np.allclose(second, 2*response)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_complex(tmp_path / "blocks_0", 5)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "blocks_1"
    write_complex(path, FREQUENCY, [two_poles(300e6, 2e9)])
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not a row of numbers"):
        read_complex(path, 1)


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "blocks_2"
    write_complex(path, FREQUENCY, [two_poles(300e6, 2e9)])
    with pytest.raises(MeasurementError, match="columns"):
        read_complex(path, 5)


def test_model_card_refuses_a_nan():
    with pytest.raises(MeasurementError, match="rin3"):
        model_card("pontia_fit", {"rin3": float("nan")})
    assert model_card("pontia_fit", {"zt3": 2150.0}).startswith(".model pontia_fit pontia_rx\n+ zt3=2150")


# SWING LIMIT

def test_swing_limit_of_a_tanh(tmp_path):
    from pontia.model import swing_limit
    sweep = np.arange(-0.6, 0.601, 0.01)
    np.savetxt(tmp_path / "swing", np.stack([sweep, 0.7*np.tanh(4*sweep)], axis=1))
    assert swing_limit(tmp_path) == pytest.approx(0.7*math.tanh(2.4), rel=1e-6)


def test_swing_limit_needs_both_signs(tmp_path):
    from pontia.model import swing_limit
    sweep = np.arange(-0.6, 0.601, 0.01)
    np.savetxt(tmp_path / "swing", np.stack([sweep, 0.3 + 0.1*sweep], axis=1))
    with pytest.raises(MeasurementError, match="sign"):
        swing_limit(tmp_path)


def test_fit_is_not_spent_on_the_stop_band():
    # A feed-through 60 dB down, which two poles cannot follow, lies outside the judged 20 dB.
    response = two_poles(300e6, 2e9) + 1e-3*1000
    fitted = fit_rational(FREQUENCY, response, 0, 2)
    assert sorted(-fitted.poles().real/(2*math.pi))[0] == pytest.approx(300e6, rel=0.05)
