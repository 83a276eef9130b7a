import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"


def write_document(tmp_path, crossings, runs=CASES / "runs"):
    output = tmp_path / "crossings.rst"
    result = subprocess.run([sys.executable, "tools/crossings.py", "--config", str(CASES / "crossings.toml"),
                             "--runs", str(runs), "--crossings", *crossings, "--benches", "startup", "op", "decoder",
                             "--command", "make crossings", "--commit", "abc1234", str(output)],
                            cwd=ROOT, capture_output=True, text=True)
    return result, output.read_text() if output.is_file() else None


def test_run_is_copied_with_its_misses_and_failures(tmp_path):
    result, text = write_document(tmp_path, ["cold_low"])
    assert result.returncode == 0, result.stderr
    assert "commit ``abc1234``" in text
    assert "   * - cold_low\n     - ss\n     - 1.14\n     - -40\n     - bcs" in text
    assert "   * - ``settle``\n     - at most 10 us\n     - 2.5\n" in text
    assert "   * - ``margin``\n     - at least 50 mV\n     - **-12.5** (missed on the schematic)" in text
    assert "- ``margin`` at cold_low: -12.5 mV against at least 50 mV (missed on the schematic)" in text
    assert "- ``decoder`` at cold_low: ngspice: exit code 1, see run.log" in text
    assert "   * - ``idd_ua``\n     - 275.98" in text
    assert "``settle`` at" not in text


def test_missing_crossing_is_written_down_and_fails(tmp_path):
    result, text = write_document(tmp_path, ["cold_low", "hot_high"])
    assert result.returncode == 1
    assert "hot_high" in result.stderr and "no such file" in result.stderr
    assert "- hot_high: " in text
    assert "   * - ``settle``\n     - at most 10 us\n     - 2.5\n     - not run" in text


def test_garbled_table_fails(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "runs", runs)
    table = runs / "cold_low" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| cold_low | 2.5 | 2.5 |", "| cold_low |"))
    result, text = write_document(tmp_path, ["cold_low"], runs)
    assert result.returncode == 1
    assert "cells where the header has 8" in result.stderr


def test_row_outside_the_configuration_fails(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "runs", runs)
    table = runs / "cold_low" / "spec" / "table.md"
    table.write_text(table.read_text().replace("settling time of the bias", "settling time of the buffer"))
    result, _ = write_document(tmp_path, ["cold_low"], runs)
    assert result.returncode == 1
    assert "is not in the configuration" in result.stderr


def test_unknown_crossing_writes_nothing(tmp_path):
    result, text = write_document(tmp_path, ["warm_mid"])
    assert result.returncode == 1
    assert "no corner warm_mid" in result.stderr
    assert text is None
