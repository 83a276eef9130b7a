from pathlib import Path

import pytest

from pontia import MeasurementError
from pontia.decoder_netlist import read_spef, spice_text
from pontia.flow import FIGURES, check_committed_netlist, flow_figures, read_metric

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def netlist(verilog="netlist.v", spef="netlist.spef"):
    return spice_text(case(verilog), case(spef), case("kit.spice"))


# DECODER NETLIST

def test_cells_take_the_kit_pin_order():
    lines = netlist().splitlines()
    assert lines[0] == ".subckt gain_decoder VDD VSS GAIN1 GAIN0 SW1 SW1B SW2 SW2B SW3 SW3B"
    assert "x_1_ SW1 GAIN0 GAIN1 VDD VSS sg13g2_nand2_1" in lines
    assert "xoutput1 SW2 net1 VDD VSS sg13g2_buf_1" in lines
    assert lines[-1] == ".ends"


def test_pull_downs_stay_devices():
    text = netlist()
    assert "xpd1 GAIN1 VDD VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1" in text
    assert "xpd0 GAIN0 VDD VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1" in text


def test_wire_loads_in_femtofarads_through_the_name_map():
    lines = netlist().splitlines()
    # net1 is *1 with 0.001 pF, SW3B is *9 with 0.009 pF
    assert "cw_net1 net1 VSS 1.00f" in lines
    assert "cw_SW3B SW3B VSS 9.00f" in lines


def test_spef_total_capacitance():
    loads = read_spef(case("netlist.spef"))
    assert loads["GAIN0"] == pytest.approx(2e-15)
    assert loads["GAIN1"] == pytest.approx(3e-15)


@pytest.mark.parametrize("verilog, spef, message", [
    ("assign.v", "netlist.spef", "assign"),
    ("unknown_cell.v", "netlist.spef", "sg13g2_nand2_7"),
    ("open_pin.v", "netlist.spef", "not connected"),
    ("netlist.v", "missing_net.spef", "net1"),
    ("netlist.v", "femto.spef", "pF"),
])
def test_broken_inputs_fail(verilog, spef, message):
    with pytest.raises(MeasurementError, match=message):
        netlist(verilog, spef)


def test_empty_netlist_fails():
    with pytest.raises(MeasurementError):
        spice_text("", case("netlist.spef"), case("kit.spice"))


def test_committed_netlist_must_match(tmp_path):
    results = tmp_path / "results"
    results.mkdir()
    (results / "6_final.v").write_text(case("netlist.v"))
    (results / "6_final.spef").write_text(case("netlist.spef"))
    committed = tmp_path / "gain_decoder.spice"
    committed.write_text(netlist())
    check_committed_netlist(results, committed, CASES / "kit.spice")

    committed.write_text(netlist().replace("1.00f", "2.00f"))
    with pytest.raises(MeasurementError, match="differs"):
        check_committed_netlist(results, committed, CASES / "kit.spice")


# FLOW METRICS

def test_metrics_known_values(tmp_path):
    for name in ("report.json", "route.json"):
        (tmp_path / name.replace("report", "6_report").replace("route", "5_2_route")).write_text(case(name))
    figures = dict(flow_figures(tmp_path))
    assert set(figures) == {name for name, _, _ in FIGURES}
    assert figures["setup_slack_ns"] == pytest.approx(1.36042)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0213)
    # the last iteration's count, not the first
    assert figures["route_violations"] == 3
    assert figures["slew_violations"] == 2


@pytest.mark.parametrize("name, message", [
    ("text_slack.json", "not a number"),
    ("garbled.json", "not JSON"),
    ("missing.json", "no such file"),
])
def test_bad_metric_files_fail(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_metric(CASES / name, "finish__timing__setup__ws")


def test_missing_key_fails():
    with pytest.raises(MeasurementError, match="no finish__timing__hold__ws"):
        read_metric(CASES / "route.json", "finish__timing__hold__ws")


def test_missing_committed_netlist_fails(tmp_path):
    results = tmp_path / "results"
    results.mkdir()
    (results / "6_final.v").write_text(case("netlist.v"))
    (results / "6_final.spef").write_text(case("netlist.spef"))
    with pytest.raises(MeasurementError, match="no such file"):
        check_committed_netlist(results, tmp_path / "gain_decoder.spice", CASES / "kit.spice")
