# SPDX-License-Identifier: Apache-2.0
from pathlib import Path

import pytest

from pontia import MeasurementError
from pontia import op
from pontia.loopgain import NetlistError
from pontia.op import (MARKER, PROBES, Device, Finger, deck_figure_names, deck_text, device_figures, find_fingers,
                       read_deck_figures, read_fingers, schematic_device, smallest_margin, total_current)
from pontia.stability import SimulationError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "op"

# Figures of the op deck as it probed tia_input by its schematic names
OP_FIGURES = {
    "in_v", "s2d_cm_v", "s2d_offset_mv", "out_cm_v", "out_offset_mv", "servo_ua", "servo_fine_ua",
    "servo_coarse_ua", "servo_overflow_ua", "servo_sink_ua", "servo_reserve_ua", "servo_control_ua", "servo_filter_v", "mn1a_ua",
    "mn1b_ua", "margin_mn1a_mv", "margin_mn1b_mv", "margin_mf_mv", "margin_mp2a_mv", "margin_mp2b_mv",
    "margin_tail_mv", "margin_mla_mv", "margin_mlb_mv", "margin_shift_mv", "margin_shift_source_mv",
    "margin_servo_pair_mv", "margin_servo_tail_mv", "margin_servo_mirror_mv", "margin_servo_cascode_mv",
    "margin_servo_control_mv", "margin_servo_transconductor_tail_mv", "margin_servo_pull_mv", "margin_servo_mv",
    "servo_margin_mv", "margin_follower_mv", "margin_sink_mv", "pair_margin_mv", "booster_gain",
    "mn1b_gate_over_in", "mn1b_source_over_in",
}


def case(name):
    return (CASES / name).read_text()


def names(fingers):
    return sorted(finger.name for finger in fingers)


# FINGERS

def test_schematic_device_gives_its_terminals():
    device = schematic_device(case("schematic.spice"), "stage", "xmp2a")
    assert device == Device("XMP2A", "sg13_lv_pmos", "d2a", "in", "t")


def test_fingers_are_found_by_terminals_in_either_case():
    text = case("extracted.spice")
    schematic = case("schematic.spice")
    found = {name: names(find_fingers(text, "stage", schematic_device(schematic, "stage", name)))
             for name in ("XMP2A", "XMP2B", "XMT", "XMLA", "XMLB")}
    assert found == {
        "XMP2A": ["X14", "X2", "X3"],
        "XMP2B": ["X10", "X4", "X5"],
        "XMT": ["X0", "X1", "X11", "X12", "X13"],
        "XMLA": ["X6", "X7"],
        "XMLB": ["X8", "X9"],
    }


def test_drain_and_source_swapped_find_the_same_fingers():
    text = case("extracted.spice")
    written = find_fingers(text, "stage", Device("XMP2A", "sg13_lv_pmos", "D2A", "IN", "T"))
    swapped = find_fingers(text, "stage", Device("XMP2A", "sg13_lv_pmos", "T", "IN", "D2A"))
    assert names(written) == names(swapped) == ["X14", "X2", "X3"]
    assert Finger("X2", "sg13_lv_pmos") in written


def test_schematic_device_finds_itself():
    text = case("schematic.spice")
    device = schematic_device(text, "stage", "XMLA")
    assert find_fingers(text, "stage", device) == [Finger("XMLA", "sg13_lv_nmos")]


def test_device_that_matches_nothing_fails():
    device = schematic_device(case("schematic.spice"), "stage", "XMP2A")
    with pytest.raises(NetlistError, match="no MOS instance in stage has the terminals of XMP2A"):
        find_fingers(case("other_fingers.spice"), "stage", device)


def test_finger_of_another_type_is_no_finger():
    device = Device("XMN", "sg13_lv_nmos", "D2A", "VREF", "T")
    with pytest.raises(NetlistError, match="no MOS instance"):
        find_fingers(case("extracted.spice"), "stage", device)


@pytest.mark.parametrize("text, name, message", [
    ("schematic.spice", "XMNONE", "no MOS device XMNONE"),
    ("schematic.spice", "XRB", "no MOS device XRB"),
])
def test_missing_schematic_device_fails(text, name, message):
    with pytest.raises(NetlistError, match=message):
        schematic_device(case(text), "stage", name)


def test_devices_with_the_same_terminals_fail():
    with pytest.raises(NetlistError, match="XMA and XMB of twins have the same terminals"):
        schematic_device(case("schematic.spice"), "twins", "XMA")


def test_finger_written_as_a_model_element_fails():
    device = Device("XMP2A", "sg13_lv_pmos", "D2A", "IN", "T")
    with pytest.raises(NetlistError, match="M3 in stage is a finger of XMP2A but no subcircuit instance"):
        find_fingers(case("model_element.spice"), "stage", device)


def test_missing_subckt_fails():
    with pytest.raises(NetlistError, match="no subcircuit tia_input"):
        find_fingers(case("extracted.spice"), "tia_input", Device("XMT", "sg13_lv_pmos", "T", "TG", "VDD"))


# MARGINS AND CURRENTS

@pytest.mark.parametrize("margins", [[142.7, 150.5, -12.25], [-12.25, 150.5, 142.7]])
def test_smallest_margin_over_fingers_in_either_order(margins):
    assert smallest_margin(margins) == -12.25


def test_currents_of_fingers_add():
    assert total_current([1.0, 2.0, 4.0]) == pytest.approx(7.0)
    with pytest.raises(MeasurementError):
        total_current([])


def fingers_of_every_device(count):
    return {name: [Finger(f"X{name}{k}", "sg13_lv_pmos") for k in range(count)]
            for name in dict.fromkeys(name for name, _ in PROBES.values())}


@pytest.mark.parametrize("low_first", [True, False])
def test_device_figures_take_the_worst_finger_and_the_worst_device(low_first):
    fingers = fingers_of_every_device(2)
    values = {}
    number = 1
    for index, name in enumerate(fingers):
        margins = [300.0 + index, 200.0 + index]
        if name == "XMPT":
            margins = [40.0, 90.0] if low_first else [90.0, 40.0]
        for margin in margins:
            values[number] = (margin, 10.0 * (index + 1))
            number += 1

    figures = device_figures(fingers, values)
    assert figures["margin_tail_mv"] == 40.0
    assert figures["margin_mp2a_mv"] == 203.0
    assert figures["pair_margin_mv"] == 40.0
    assert figures["mn1a_ua"] == pytest.approx(20.0)
    assert figures["mn1b_ua"] == pytest.approx(40.0)
    assert set(figures) == set(PROBES) | {"pair_margin_mv"}


# LOG

def test_fingers_are_read_from_the_log():
    assert read_fingers(case("fingers.log"), 3) == {1: (142.719, 9.23644), 2: (150.5, 9.3), 3: (-12.25, 0.5)}


@pytest.mark.parametrize("log, count, message", [
    ("garbled.log", 3, "finger 2: no margin and current"),
    ("nan.log", 3, "finger 2: no margin and current"),
    ("short.log", 3, "1 of 3 fingers printed no margin, the first is 2"),
    ("twice.log", 3, "finger 2 is printed twice"),
    ("fingers.log", 4, "the first is 4"),
    ("fingers.log", 2, "finger 3 was printed but never probed"),
])
def test_bad_finger_lines_fail(log, count, message):
    with pytest.raises(MeasurementError, match=message):
        read_fingers(case(log), count)


def test_deck_figures_are_read_and_a_missing_one_fails():
    assert read_deck_figures(case("fingers.log"), ["in_v"]) == {"in_v": 0.295041}
    with pytest.raises(MeasurementError, match="the deck printed no booster_gain"):
        read_deck_figures(case("fingers.log"), ["in_v", "booster_gain"])


# DECK

def test_bench_prints_the_figures_of_the_schematic_deck():
    body = (ROOT / op.BODY).read_text()
    printed = deck_figure_names(body) + list(PROBES) + ["pair_margin_mv"]
    assert len(printed) == len(set(printed))
    assert set(printed) == OP_FIGURES
    assert "@n.xrx.xtia." not in body.lower()


def test_probes_follow_the_input_stage_comment():
    body = f"title\n.param cpd=0.5p\n.control\nop\n{MARKER}\n* how\necho \"a = $&a\"\n.endc\n.end\n"
    text = deck_text(body, ["/h.spice", "/n.spice"], ["let finger_1_margin = 1"]).splitlines()
    assert text[:3] == ["title", '.include "/h.spice"', '.include "/n.spice"']
    assert text[text.index("* how") + 1] == "let finger_1_margin = 1"
    with pytest.raises(SimulationError, match="once"):
        deck_text("title\n.control\nop\n.endc\n", [], [])


def test_probe_lines_name_the_kit_device_inside_each_finger():
    lines = op.probe_lines("xrx.xtia", [Finger("X7", "sg13_lv_pmos")])
    assert lines[0] == ("let finger_1_margin = (abs(@n.xrx.xtia.x7.nsg13_lv_pmos[vds]) - "
                        "abs(@n.xrx.xtia.x7.nsg13_lv_pmos[vdss]))*1e3")
    assert lines[1] == "let finger_1_current = @n.xrx.xtia.x7.nsg13_lv_pmos[ids]*1e6"


# BENCH

def test_stage_without_a_device_fails_the_bench_with_no_figure(monkeypatch, capsys, tmp_path):
    schematic = (ROOT / op.SCHEMATIC).read_text().splitlines()
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(line for line in schematic if not line.startswith("XMN1A ")) + "\n")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(op, "environment", lambda: (header, netlist, tmp_path))

    assert op.main() == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "terminals of XMN1A" in output.err
    assert not (tmp_path / "op.sp").exists()
