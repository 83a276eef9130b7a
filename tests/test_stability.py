# SPDX-License-Identifier: Apache-2.0
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pontia import MeasurementError
from pontia.loopgain import break_loop, phase_margin
from pontia import stability
from pontia.stability import (CONDITIONS, LOOPS, SimulationError, conclude, deck_text, loop_ratio, measure,
                              probe_vectors, report, simulate)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "loopgain"


def two_pole_ratio(frequency):
    return 1000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e6))


def expected_two_pole():
    crossing = 1e3 * math.sqrt((-(1 + 1e-6) + math.sqrt((1 + 1e-6) ** 2 - 4e-6 * (1 - 1000 ** 2))) / 2e-6)
    return 180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 1e6)), crossing


# END TO END

def test_two_pole_amplifier_in_ngspice(tmp_path):
    loop_break = break_loop((CASES / "two_pole.spice").read_text(), "amp", "OUT", pins=[("RF", 1)])
    runs = []
    for injection in ("voltage", "current"):
        netlist = tmp_path / f"{injection}.spice"
        netlist.write_text(getattr(loop_break, injection))
        text = deck_text(f"two-pole loop, {injection} injection", [netlist], [], [], 10.0, 1e9,
                         probe_vectors("xamp", loop_break), f"{injection}.txt")
        runs.append(simulate(tmp_path, injection, text, 10.0, 1e9))

    frequency, ratio = loop_ratio(*runs)
    assert np.allclose(ratio, two_pole_ratio(frequency), rtol=1e-3)

    margin, where = phase_margin(frequency, ratio)
    expected, crossing = expected_two_pole()
    assert expected == pytest.approx(51.9, abs=0.05)
    assert margin == pytest.approx(expected, abs=0.5)
    assert where == pytest.approx(crossing, rel=0.01)


def test_sound_loops_pass_the_bench(monkeypatch, capsys, tmp_path):
    rising = {condition: (60.0 + index, 1.0) for index, condition in enumerate(CONDITIONS)}
    falling = {condition: (90.0 - index, 1.0) for index, condition in enumerate(CONDITIONS)}
    lines, status = conclude(rising, {})
    assert status == 0
    assert {"regulation_pm_deg = 60", "dc_loop_pm_deg = 68", "cmfb_pm_deg = 76"} <= set(lines)
    lines, status = conclude(falling, {})
    assert status == 0
    assert {"regulation_pm_deg = 83", "dc_loop_pm_deg = 75", "cmfb_pm_deg = 74"} <= set(lines)

    header = tmp_path / "header.spice"
    monkeypatch.setattr(stability, "environment", lambda: (header, header, tmp_path))
    monkeypatch.setattr(stability, "run_bench", lambda *arguments: (rising, {}))
    assert stability.main() == 0
    assert "dc_loop_pm_deg = 68" in capsys.readouterr().out.splitlines()


def test_failed_ngspice_run_raises(tmp_path):
    text = deck_text("broken deck", [tmp_path / "missing.spice"], [], [], 10.0, 1e9, ["real(v(out))"], "out.txt")
    with pytest.raises(SimulationError, match="ngspice"):
        simulate(tmp_path, "broken", text, 10.0, 1e9)


# CONDITIONS

def test_conditions_cover_the_rows():
    tags = {name: sorted(condition.tag for condition in CONDITIONS if condition.loop == name) for name in LOOPS}
    assert tags["regulation_in"] == ["g0", "g0_mean", "g1", "g1_mean", "g2", "g2_mean", "g3", "g3_mean"]
    assert {loop.figure for loop in LOOPS.values()} == {"regulation", "dc_loop", "cmfb"}
    assert tags["dc_loop"] == [f"g{setting}_{light}" for setting in range(4) for light in ("dark", "mean")]
    assert tags["cmfb"] == ["g3"]
    assert (LOOPS["regulation_in"].start, LOOPS["regulation_in"].stop) == (1e4, 2e10)
    assert (LOOPS["dc_loop"].start, LOOPS["dc_loop"].stop) == (1.0, 1e9)
    assert (LOOPS["cmfb"].start, LOOPS["cmfb"].stop) == (1e3, 2e10)


def synthetic_runs(ratio):
    """Voltage and current runs of a unilateral break whose return ratio is ratio."""
    y11, y22 = 1.0, 1e-3
    y12 = ratio * (y11 + y22)
    determinant = y11 + y12 + y22
    gate_voltage = -y11 / determinant
    zeros = np.zeros_like(y12)
    voltage = np.stack([gate_voltage + 1, gate_voltage, zeros, zeros], axis=1)
    current = np.stack([zeros, zeros, -(y11 + y12) / determinant, y22 / determinant], axis=1)
    return voltage, current


def test_measure_reads_a_known_loop():
    frequency = np.logspace(0, 9, 451)
    voltage, current = synthetic_runs(two_pole_ratio(frequency))
    margin, where = measure(LOOPS["dc_loop"], (frequency, voltage), (frequency, current))
    expected, crossing = expected_two_pole()
    assert margin == pytest.approx(expected, abs=0.2)
    assert where == pytest.approx(crossing / 1e3, rel=0.01)


def test_sweep_that_misses_the_servo_crossing_fails():
    frequency = np.logspace(0, 9, 451)
    voltage, current = synthetic_runs(1e8 / (1 + 1j * frequency / 1e3))
    with pytest.raises(MeasurementError, match="end of the sweep"):
        measure(LOOPS["dc_loop"], (frequency, voltage), (frequency, current))

    voltage, current = synthetic_runs(0.5 / (1 + 1j * frequency / 1e3))
    with pytest.raises(MeasurementError, match="start of the sweep"):
        measure(LOOPS["dc_loop"], (frequency, voltage), (frequency, current))


def test_failed_condition_drops_only_its_own_figure():
    figures = {condition: (60.0 + index, 1.0) for index, condition in enumerate(CONDITIONS)
               if condition.loop != "dc_loop" or condition.tag != "g0_dark"}
    failed = {condition: "no margin" for condition in CONDITIONS
              if condition.loop == "dc_loop" and condition.tag == "g0_dark"}
    lines = report(figures, failed)
    names = [line.split(" = ")[0] for line in lines]
    assert "dc_loop_pm_deg" not in names
    assert "regulation_pm_deg" in names and "cmfb_pm_deg" in names
    assert lines[names.index("regulation_pm_deg")] == "regulation_pm_deg = 60"


def test_runs_on_different_frequencies_fail():
    frequency = np.logspace(0, 9, 451)
    voltage, current = synthetic_runs(two_pole_ratio(frequency))
    with pytest.raises(MeasurementError, match="different frequencies"):
        loop_ratio((frequency, voltage), (frequency * 1.01, current))


# BENCH

def run_bench(tmp_path, netlist_text):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, "-m", "pontia.stability"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_renamed_net_fails_with_no_figure(tmp_path):
    text = "".join((ROOT / "cells" / f"{name}.spice").read_text() for name in ("tia_input", "dc_servo", "gain_stage"))
    result = run_bench(tmp_path, text.replace(" SG ", " SX "))
    assert result.returncode != 0
    assert "no net SG" in result.stderr
    assert "=" not in result.stdout
    assert not list(tmp_path.glob("*.sp"))


def test_missing_cell_fails_with_no_figure(tmp_path):
    result = run_bench(tmp_path, (ROOT / "cells" / "tia_input.spice").read_text())
    assert result.returncode != 0
    assert "no subcircuit dc_servo" in result.stderr
    assert "=" not in result.stdout


def test_bench_outside_signoff_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "pontia.stability"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr
    assert result.stdout == ""
