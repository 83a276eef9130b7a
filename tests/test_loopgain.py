# SPDX-License-Identifier: Apache-2.0
import math
from pathlib import Path

import numpy as np
import pytest

from pontia import MeasurementError
from pontia.loopgain import (INJECT, SENSE, SHUNT, NetlistError, break_loop, crossings, phase_margin,
                             return_ratio)

CASES = Path(__file__).resolve().parent / "cases" / "loopgain"


def case(name):
    return (CASES / name).read_text()


def statement(text, name):
    """The element statement of name, continuation lines joined, as lower-case tokens."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        tokens = line.split(";")[0].split(" $")[0].split()
        if tokens and tokens[0].lower() == name.lower():
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                tokens += lines[index][1:].split()
            return [token.lower() for token in tokens]
    raise AssertionError(f"no element {name}")


def subckt_body(text, name):
    lines = text.splitlines()
    begin = next(k for k, line in enumerate(lines) if line.lower().startswith(f".subckt {name.lower()} "))
    end = next(k for k in range(begin, len(lines)) if lines[k].lower().startswith(".ends"))
    return "\n".join(lines[begin:end + 1])


# NETLIST TRANSFORM

def test_gates_on_the_net_move_and_the_probe_joins_the_two_sides():
    loop_break = break_loop(case("receiver_part.spice"), "tia_part", "D2A")
    assert loop_break.moved == ("XMF", "XMN1A")
    assert loop_break.probe == "D2A_loopprobe"
    assert loop_break.gate == "D2A_loopgate"

    for text in (loop_break.voltage, loop_break.current):
        assert statement(text, "XMN1A")[:6] == ["xmn1a", "s2dp", "d2a_loopgate", "in", "vss", "sg13_lv_nmos"]
        assert statement(text, "XMF")[:6] == ["xmf", "vdd", "d2a_loopgate", "f", "vss", "sg13_lv_nmos"]
        assert statement(text, "XMP2A")[:5] == ["xmp2a", "d2a", "in", "t", "vdd"]
        assert statement(text, "XRA")[:3] == ["xra", "d2a", "rpa"]
        assert statement(text, "C_D2A")[:3] == ["c_d2a", "d2a", "vss"]
        assert statement(text, "XM1")[:3] == ["xm1", "a", "d2a"]

        body = subckt_body(text, "tia_part")
        assert statement(body, SENSE)[:3] == [SENSE.lower(), "d2a", "d2a_loopprobe"]
        assert statement(body, SHUNT)[:3] == [SHUNT.lower(), "0", "d2a_loopprobe"]
        assert statement(body, INJECT)[:3] == [INJECT.lower(), "d2a_loopprobe", "d2a_loopgate"]

    assert statement(loop_break.voltage, INJECT)[-2:] == ["ac", "1"]
    assert statement(loop_break.voltage, SHUNT)[-2:] == ["ac", "0"]
    assert statement(loop_break.current, INJECT)[-2:] == ["ac", "0"]
    assert statement(loop_break.current, SHUNT)[-2:] == ["ac", "1"]
    assert "; common-gate device" in loop_break.voltage


def test_other_lines_are_kept():
    text = case("receiver_part.spice")
    loop_break = break_loop(text, "tia_part", "D2A")
    changed = [line for line in text.splitlines() if line not in loop_break.voltage.splitlines()]
    assert [line.split()[0] for line in changed] == ["XMN1A", "XMF", "+"]


def test_gate_rule_keys_on_model_and_position_in_a_flat_netlist():
    loop_break = break_loop(case("extracted_part.spice"), "gain_flat", "PGATE")
    assert loop_break.moved == ("M0", "M1", "X3")
    assert statement(loop_break.voltage, "X2")[1] == "pgate"
    assert statement(loop_break.voltage, "C4")[1] == "pgate"


def test_missing_net_fails():
    with pytest.raises(NetlistError, match="no net D2X"):
        break_loop(case("receiver_part.spice"), "tia_part", "D2X")


def test_net_of_another_subckt_only_fails():
    with pytest.raises(NetlistError, match="no net"):
        break_loop(case("receiver_part.spice"), "other", "RPA")


def test_missing_subckt_fails():
    with pytest.raises(NetlistError, match="no subcircuit tia_input"):
        break_loop(case("receiver_part.spice"), "tia_input", "D2A")


def test_net_with_no_gate_on_it_fails():
    with pytest.raises(NetlistError, match="no MOS gate on T"):
        break_loop(case("receiver_part.spice"), "tia_part", "T")


def test_twice_defined_subckt_fails():
    text = case("receiver_part.spice")
    with pytest.raises(NetlistError, match="defined 2 times"):
        break_loop(text + text, "tia_part", "D2A")


def test_instance_pin_moves_in_a_nested_netlist():
    text = case("nested_part.spice")
    with pytest.raises(NetlistError, match="no MOS gate"):
        break_loop(text, "stage", "PGATE")

    loop_break = break_loop(text, "stage", "PGATE", pins=[("xcore", 4)])
    assert loop_break.moved == ("xcore",)
    assert statement(loop_break.voltage, "xcore") == ["xcore", "vdd", "outp", "outn", "pgate_loopgate", "core"]
    assert statement(loop_break.voltage, "xcmfb") == ["xcmfb", "vdd", "cms", "pgate", "cmfb"]
    assert statement(loop_break.voltage, "xmpa")[2] == "pgate"
    assert statement(subckt_body(loop_break.voltage, "stage"), INJECT)[2] == "pgate_loopgate"


@pytest.mark.parametrize("pins, message", [
    ([("xcore", 3)], "node 3 of xcore"),
    ([("xcore", 9)], "node 9 of xcore"),
    ([("xgain", 4)], "no element xgain"),
])
def test_wrong_instance_pin_fails(pins, message):
    with pytest.raises(NetlistError, match=message):
        break_loop(case("nested_part.spice"), "stage", "PGATE", pins=pins)


# RETURN RATIO

def two_port_runs(y11, y12, y21, y22):
    """What the probe reads on a linear network seen from the break, with unit injections.

    y are the admittances of the drive side (1) and the gates' side (2), with currents flowing from
    the probe into each side. The voltage source raises the drive side by 1 over the gates' side.
    """
    determinant = y11 + y12 + y21 + y22
    gate_voltage = -(y11 + y21) / determinant
    drive_voltage = gate_voltage + 1
    drive_current = (y11 + y12) / determinant
    gate_current = (y21 + y22) / determinant
    return drive_voltage, gate_voltage, drive_current, gate_current


FREQUENCY = np.logspace(2, 10, 161)
OMEGA = 2j * np.pi * FREQUENCY


def test_unilateral_loop_is_exact():
    y11 = 1 / 20e3 + OMEGA * 1e-12
    y12 = 2e-3 / (1 + OMEGA / (2 * np.pi * 1e6))
    y21 = np.zeros_like(y11)
    y22 = 1 / 5e3 + OMEGA * 50e-15
    ratio = return_ratio(*two_port_runs(y11, y12, y21, y22))
    assert np.allclose(ratio, y12 / (y11 + y22), rtol=1e-12)
    assert ratio[0].real > 0


def test_bilateral_loop_follows_tian():
    y11 = 1 / 20e3 + OMEGA * 1e-12
    y12 = 2e-3 / (1 + OMEGA / (2 * np.pi * 1e6))
    y21 = -OMEGA * 20e-15
    y22 = 1 / 5e3 + OMEGA * 50e-15
    ratio = return_ratio(*two_port_runs(y11, y12, y21, y22))
    assert np.allclose(ratio, (y12 - y21) / (y11 + y22 + 2 * y21), rtol=1e-12)


def test_shunt_load_on_either_side_gives_the_same_ratio():
    y11 = 1 / 20e3 + OMEGA * 1e-12
    y12 = 2e-3 / (1 + OMEGA / (2 * np.pi * 1e6))
    y21 = -OMEGA * 20e-15
    y22 = 1 / 5e3 + OMEGA * 50e-15
    shunt = OMEGA * 300e-15
    driven = return_ratio(*two_port_runs(y11 + shunt, y12, y21, y22))
    gated = return_ratio(*two_port_runs(y11, y12, y21, y22 + shunt))
    assert np.allclose(driven, gated, rtol=1e-12)


def test_return_ratio_rejects_bad_data():
    good = [np.ones(4, dtype=complex) * value for value in (2, -1, 1, 3)]
    with pytest.raises(MeasurementError, match="unequal lengths"):
        return_ratio(good[0], good[1], good[2], good[3][:3])
    with pytest.raises(MeasurementError, match="NaN"):
        return_ratio(good[0], [1, np.nan, 1, 1], good[2], good[3])
    with pytest.raises(MeasurementError, match="not a list of numbers"):
        return_ratio(good[0], good[1], ["1", "x", "2", "3"], good[3])
    with pytest.raises(MeasurementError, match="at least 2"):
        return_ratio([], [], [], [])
    with pytest.raises(MeasurementError, match="not finite"):
        return_ratio(good[0], [1, 0, 1, 1], good[2], good[3])


# PHASE MARGIN

def poles(frequency, gain, *corners):
    ratio = np.full(len(frequency), gain, dtype=complex)
    for corner in corners:
        ratio /= 1 + 1j * frequency / corner
    return ratio


def unity_crossing(gain, *corners):
    low, high = 1e-3, 1e15
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(poles(np.array([middle]), gain, *corners)[0]) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def test_integrator_has_90_degrees_at_its_crossing():
    frequency = np.logspace(3, 9, 301)
    margin, where = phase_margin(frequency, 1e6 / (1j * frequency))
    assert margin == pytest.approx(90, abs=1e-9)
    assert where == pytest.approx(1e6, rel=1e-9)


def test_two_pole_margin():
    frequency = np.logspace(0, 10, 501)
    crossing = unity_crossing(1000, 1e3, 1e6)
    expected = 180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 1e6))
    margin, where = phase_margin(frequency, poles(frequency, 1000, 1e3, 1e6))
    assert expected == pytest.approx(51.9, abs=0.05)
    assert margin == pytest.approx(expected, abs=0.1)
    assert where == pytest.approx(crossing, rel=0.01)


def test_three_pole_loop_past_180_degrees_reads_negative():
    frequency = np.logspace(0, 10, 501)
    corners = (1e3, 1e5, 2e5)
    crossing = unity_crossing(1000, *corners)
    expected = 180 - sum(math.degrees(math.atan(crossing / corner)) for corner in corners)
    margin, _ = phase_margin(frequency, poles(frequency, 1000, *corners))
    assert expected < -10
    assert margin == pytest.approx(expected, abs=0.2)


def test_positive_feedback_at_the_start_has_no_margin():
    frequency = np.logspace(0, 8, 401)
    margin, _ = phase_margin(frequency, poles(frequency, -1000, 1e3))
    assert margin <= 0


def two_crossings(first_margin, second_margin):
    """|T| above 1 between two crossings in a log-parabola, phase linear in log f through known margins."""
    frequency = np.logspace(1, 5, 4001)
    decades = np.log10(frequency)
    gain_db = 10 - 20 * (decades - 3) ** 2
    low, high = 3 - math.sqrt(0.5), 3 + math.sqrt(0.5)
    phase = (first_margin - 180) + (second_margin - first_margin) * (decades - low) / (high - low)
    ratio = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))
    return frequency, ratio, 10 ** low, 10 ** high


@pytest.mark.parametrize("first_margin, second_margin", [(60, 30), (30, 60)])
def test_smaller_of_two_crossings_is_returned(first_margin, second_margin):
    frequency, ratio, low, high = two_crossings(first_margin, second_margin)
    found = crossings(frequency, ratio)
    assert [where for where, _ in found] == pytest.approx([low, high], rel=1e-3)
    assert [margin for _, margin in found] == pytest.approx([first_margin, second_margin], abs=0.05)

    margin, where = phase_margin(frequency, ratio)
    assert margin == pytest.approx(30, abs=0.05)
    assert where == pytest.approx(low if first_margin < second_margin else high, rel=1e-3)


@pytest.mark.parametrize("gain", [0.5, 2000])
def test_no_crossing_fails(gain):
    frequency = np.logspace(0, 3, 61)
    with pytest.raises(MeasurementError, match="does not cross 1"):
        phase_margin(frequency, poles(frequency, gain, 1e6))


def test_margin_finder_rejects_bad_data():
    frequency = np.logspace(0, 10, 101)
    ratio = poles(frequency, 1000, 1e3, 1e6)
    with pytest.raises(MeasurementError, match="unequal lengths"):
        phase_margin(frequency[:-1], ratio)
    with pytest.raises(MeasurementError, match="NaN"):
        phase_margin(frequency, np.where(frequency > 1e5, np.nan, ratio))
    with pytest.raises(MeasurementError, match="finite"):
        phase_margin(np.where(frequency > 1e5, np.nan, frequency), ratio)
    with pytest.raises(MeasurementError, match="not a list of numbers"):
        phase_margin(frequency, ["1+2j"] * 100 + ["garbled"])
    with pytest.raises(MeasurementError, match="not a list of numbers"):
        phase_margin(["1", "2", "x"], [2, 1, 0.5])
    with pytest.raises(MeasurementError, match="increasing"):
        phase_margin(frequency[::-1], ratio)
    with pytest.raises(MeasurementError, match="at least 2"):
        phase_margin([], [])
    with pytest.raises(MeasurementError):
        phase_margin(None, None)
