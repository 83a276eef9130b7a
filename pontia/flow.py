# SPDX-License-Identifier: Apache-2.0
import argparse
import json
import math
import os
import subprocess
import sys
import time
from pathlib import Path

from pontia import MeasurementError, format_figure
from pontia import decoder_netlist

SCRIPT = "flow/gain_decoder.sh"
LOGS = "build/flow/logs/ihp-sg13g2/gain_decoder/base"

# Metric files of the stock flow and the keys read from them
FIGURES = (
    ("setup_slack_ns", "6_report.json", "finish__timing__setup__ws"),
    ("hold_slack_ns", "6_report.json", "finish__timing__hold__ws"),
    ("route_violations", "5_2_route.json", "detailedroute__route__drc_errors"),
    ("slew_violations", "6_report.json", "finish__timing__drv__max_slew"),
    ("capacitance_violations", "6_report.json", "finish__timing__drv__max_cap"),
)


def read_metric(path, key):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise MeasurementError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{path}: {key} is {value!r}, not a number")
    return float(value)


def flow_figures(logs):
    return [(name, read_metric(Path(logs) / file, key)) for name, file, key in FIGURES]


def check_committed_netlist(results, committed, kit):
    """Fail unless the committed decoder netlist is the one written from this run of the flow."""
    texts = []
    for path in (Path(results) / "6_final.v", Path(results) / "6_final.spef", Path(kit)):
        if not path.is_file():
            raise MeasurementError(f"{path}: no such file")
        texts.append(path.read_text())
    if not Path(committed).is_file():
        raise MeasurementError(f"{committed}: no such file")
    if decoder_netlist.spice_text(*texts) != Path(committed).read_text():
        raise MeasurementError(f"{committed} differs from the flow's netlist: run make flow and commit it")


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the decoder's OpenROAD flow and print its figures")
    parser.add_argument("--logs", default=LOGS)
    parser.add_argument("--results", default=decoder_netlist.RESULTS)
    parser.add_argument("--netlist", default=decoder_netlist.TARGET)
    args = parser.parse_args(argv)

    # The flow's own output stays out of the bench's, where a line such as "period_min = 6.99" would read as a figure
    start = time.monotonic()
    log = Path(os.environ.get("SIGNOFF_DIR", "build")) / "flow.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        if subprocess.run(["sh", SCRIPT], stdout=handle, stderr=subprocess.STDOUT).returncode != 0:
            print(f"flow: error: {SCRIPT} failed (log in {log})", file=sys.stderr)
            return 1
    seconds = time.monotonic() - start

    try:
        figures = flow_figures(args.logs)
        kit = Path(os.environ.get("PDK_ROOT", "")) / decoder_netlist.KIT_SPICE
        check_committed_netlist(args.results, args.netlist, kit)
        lines = [format_figure(name, number) for name, number in figures]
    except MeasurementError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(format_figure("flow_seconds", seconds))
    return 0


if __name__ == "__main__":
    sys.exit(main())
