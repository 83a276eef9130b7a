# SPDX-License-Identifier: Apache-2.0
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"


def run_script(*arguments):
    return subprocess.run([sys.executable, "tools/crossings.py", *arguments], cwd=ROOT, capture_output=True, text=True)


def write_document(tmp_path, crossings, runs=CASES / "runs"):
    output = tmp_path / "crossings.rst"
    result = run_script("--config", str(CASES / "crossings.toml"), "--runs", str(runs), "--crossings", *crossings,
                        "--benches", "startup", "op", "decoder", "--command", "make crossings", str(output))
    return result, output.read_text() if output.is_file() else None


def table_line(text, first):
    """Cells of the table line that begins with first."""
    line = next(line for line in text.splitlines() if line.startswith(first + " "))
    return re.split(r"\s{2,}", line.strip())


def copied_runs(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASES / "runs", runs)
    return runs, runs / "cold_low" / "spec" / "table.md"


def test_run_is_copied_with_its_misses_and_failures(tmp_path):
    result, text = write_document(tmp_path, ["cold_low"])
    assert result.returncode == 0, result.stderr
    assert "commit ``abc1234``" in text
    assert table_line(text, "cold_low") == ["cold_low", "ss", "1.14", "-40", "bcs"]
    assert table_line(text, "``settle``") == ["``settle``", "at most 10 us", "2.5"]
    assert table_line(text, "``margin``") == ["``margin``", "at least 50 mV", "**-12.5** (missed)"]
    assert "- ``margin`` at cold_low: -12.5 mV against at least 50 mV (missed on the schematic)" in text
    assert "- ``decoder`` at cold_low: ngspice: exit code 1, see run.log" in text
    assert table_line(text, "``idd_ua``") == ["``idd_ua``", "275.98"]
    assert "``settle`` at" not in text


def test_missing_crossing_is_written_down_and_fails(tmp_path):
    result, text = write_document(tmp_path, ["cold_low", "hot_high"])
    assert result.returncode == 1
    assert "hot_high" in result.stderr and "no such file" in result.stderr
    assert "- hot_high: " in text
    assert table_line(text, "``settle``") == ["``settle``", "at most 10 us", "2.5", "not run"]


def test_garbled_table_fails(tmp_path):
    runs, table = copied_runs(tmp_path)
    table.write_text(table.read_text().replace("| cold_low | 2.5 | 2.5 |", "| cold_low |"))
    result, _ = write_document(tmp_path, ["cold_low"], runs)
    assert result.returncode == 1
    assert "cells where the header has 8" in result.stderr


def test_row_outside_the_configuration_fails(tmp_path):
    runs, table = copied_runs(tmp_path)
    table.write_text(table.read_text().replace("settling time of the bias", "settling time of the buffer"))
    result, _ = write_document(tmp_path, ["cold_low"], runs)
    assert result.returncode == 1
    assert "is not in the configuration" in result.stderr


def test_unknown_crossing_writes_nothing(tmp_path):
    result, text = write_document(tmp_path, ["warm_mid"])
    assert result.returncode == 1
    assert "no corner warm_mid" in result.stderr
    assert text is None


def test_commit_is_recorded_before_the_runs(tmp_path):
    runs, _ = copied_runs(tmp_path)
    (runs / "commit").unlink()
    result, text = write_document(tmp_path, ["cold_low"], runs)
    assert result.returncode == 1
    assert "not started by --start" in result.stderr
    assert text is None

    assert run_script("--runs", str(runs), "--start").returncode == 0
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    assert (runs / "commit").read_text().startswith(head.stdout.strip())
    result, text = write_document(tmp_path, ["cold_low"], runs)
    assert result.returncode == 0
    assert f"commit ``{head.stdout.strip()}" in text


def test_summary_cut_short_keeps_its_figures(tmp_path):
    runs, _ = copied_runs(tmp_path)
    log = runs / "cold_low.log"
    log.write_text(log.read_text().replace("op cold_low: pair_margin_mv=-12.5, in_v=0.34",
                                           "op cold_low: pair_margin_mv=-12.5, in_v=0.34 and 9 more"))
    result, text = write_document(tmp_path, ["cold_low"], runs)
    assert result.returncode == 0, result.stderr
    assert table_line(text, "``in_v``") == ["``in_v``", "0.34"]
    assert "- ``op`` at cold_low" not in text

    log.write_text(log.read_text().replace("in_v=0.34 and 9 more", "in_v=0.34 and more"))
    result, text = write_document(tmp_path, ["cold_low"], runs)
    assert "- ``op`` at cold_low: pair_margin_mv=-12.5, in_v=0.34 and more" in text
