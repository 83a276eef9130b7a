# SPDX-License-Identifier: Apache-2.0
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pontia import MeasurementError, format_figure, read_wrdata
from pontia.loopgain import INJECT, SENSE, NetlistError, break_loop, phase_margin, return_ratio

POINTS_PER_DECADE = 50
PARALLEL_RUNS = 4
GRAY_CODE = {0: (0, 0), 1: (0, 1), 2: (1, 1), 3: (1, 0)}
MEAN_PHOTOCURRENT = 0.25e-3
FIXTURE = ("benches/receiver.inc", "benches/pins_static.inc")


class SimulationError(RuntimeError):
    """An ngspice run that failed or left no usable result."""


@dataclass(frozen=True)
class Loop:
    figure: str
    cell: str
    instance: str
    net: str
    start: float
    stop: float
    unit: str
    holds_dc: bool


@dataclass(frozen=True)
class Condition:
    loop: str
    setting: int
    photocurrent: float
    tag: str


# LOOPS AND CONDITIONS

# The regulation loop is broken at the pair's gate on IN, where the booster senses the input. The pair's
# other gate sits on a filtered reference, so the stage has no second fast loop.
# The CMFB loop is broken at the gates of the PMOS sources that it drives.
LOOPS = {
    "regulation_in": Loop("regulation", "tia_input", "xrx.xtia", "IN", 1e4, 2e10, "mhz", False),
    "dc_loop": Loop("dc_loop", "dc_servo", "xrx.xservo", "SG", 1.0, 1e9, "khz", True),
    "cmfb": Loop("cmfb", "gain_stage", "xrx.xgain", "PGATE", 1e3, 2e10, "mhz", True),
}
UNITS = {"hz": (1.0, "Hz"), "khz": (1e3, "kHz"), "mhz": (1e6, "MHz")}

CONDITIONS = (
    [Condition("regulation_in", setting, current, f"g{setting}{suffix}")
     for setting in range(4) for suffix, current in (("", 0.0), ("_mean", MEAN_PHOTOCURRENT))]
    + [Condition("dc_loop", setting, current, f"g{setting}_{light}")
       for setting in range(4) for light, current in (("dark", 0.0), ("mean", MEAN_PHOTOCURRENT))]
    + [Condition("cmfb", 3, 0.0, "g3")]
)


# DECKS AND RUNS

def probe_vectors(instance, loop_break):
    """ngspice expressions of the probe's drive and gate voltages and of the currents through its sources."""
    prefix = f"{instance}." if instance else ""
    source = "v." if instance else ""
    quantities = [
        f"v({prefix}{loop_break.probe})",
        f"v({prefix}{loop_break.gate})",
        f"i({source}{prefix}{SENSE})",
        f"i({source}{prefix}{INJECT})",
    ]
    return [f"{part}({quantity.lower()})" for quantity in quantities for part in ("real", "imag")]


def deck_text(title, includes, lines, control, start, stop, vectors, output):
    text = [title]
    text += [f'.include "{path}"' for path in includes]
    text += lines
    text += [".control", "set num_threads=1"] + control
    text += [f"ac dec {POINTS_PER_DECADE} {start:g} {stop:g}", f"wrdata {output} " + " ".join(vectors)]
    text += [".endc", ".end"]
    return "\n".join(text) + "\n"


def simulate(directory, stem, text, start, stop):
    """Run one deck in directory and return its frequencies and complex vectors."""
    directory = Path(directory)
    deck = directory / f"{stem}.sp"
    log = directory / f"{stem}.log"
    output = directory / f"{stem}.txt"
    deck.write_text(text)
    output.unlink(missing_ok=True)

    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT)
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines()
              if re.match(r"\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise SimulationError(f"{deck}: ngspice failed ({detail}), see {log}")
    if not output.is_file():
        raise SimulationError(f"{deck}: ngspice wrote no {output.name}, see {log}")

    frequency, values = read_wrdata(output)
    points = int(np.floor(np.log10(stop / start) * POINTS_PER_DECADE + 1e-6)) + 1
    if len(frequency) < points or not np.isclose(frequency[0], start) or frequency[-1] < stop * (1 - 1e-6):
        raise SimulationError(f"{output}: sweep is {len(frequency)} points from {frequency[0]:g} to "
                              f"{frequency[-1]:g} Hz, {points} points from {start:g} to {stop:g} Hz expected")
    return frequency, values[:, 0::2] + 1j * values[:, 1::2]


def loop_ratio(voltage_run, current_run):
    """Return ratio from the results of the voltage and the current injection runs."""
    frequency, voltage = voltage_run
    current_frequency, current = current_run
    if len(frequency) != len(current_frequency) or not np.allclose(frequency, current_frequency, rtol=1e-9):
        raise MeasurementError("the voltage and current runs have different frequencies")

    # The sense source's current flows from the drive side into the probe, so its negative enters the drive side.
    return frequency, return_ratio(voltage[:, 0], voltage[:, 1], -current[:, 2], current[:, 3])


# BENCH

def environment():
    values = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(name)
        if not value:
            raise SimulationError(f"{name} is not set (the bench runs under signoff)")
        values[name] = Path(value)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not values[name].is_file():
            raise SimulationError(f"{name}: no such file {values[name]}")
    if not values["SIGNOFF_DIR"].is_dir():
        raise SimulationError(f"SIGNOFF_DIR: no such folder {values['SIGNOFF_DIR']}")
    return values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"], values["SIGNOFF_DIR"]


def broken_netlists(netlist, directory):
    """Break each loop, write its two netlists and return {loop: (break, voltage path, current path)}."""
    text = netlist.read_text()
    breaks = {}
    for name, loop in LOOPS.items():
        loop_break = break_loop(text, loop.cell, loop.net)
        paths = []
        for injection in ("voltage", "current"):
            path = directory / f"{name}.{injection}.spice"
            path.write_text(getattr(loop_break, injection))
            paths.append(path)
        breaks[name] = (loop_break, *paths)
    return breaks


def run_bench(header, netlist, directory, root):
    fixture = [root / name for name in FIXTURE]
    for path in fixture:
        if not path.is_file():
            raise SimulationError(f"fixture file {path} is missing")
    breaks = broken_netlists(netlist, directory)

    jobs = {}
    for condition in CONDITIONS:
        loop = LOOPS[condition.loop]
        loop_break, voltage_path, current_path = breaks[condition.loop]
        level1, level0 = GRAY_CODE[condition.setting]
        lines = [".param cpd=0.5p", f'.include "{fixture[0]}"', f'.include "{fixture[1]}"',
                 f"Ipd pd 0 dc {condition.photocurrent:g}"]
        control = [f"alterparam g1 = {level1}", f"alterparam g0 = {level0}", "reset"]
        vectors = probe_vectors(loop.instance, loop_break)
        for injection, path in (("voltage", voltage_path), ("current", current_path)):
            stem = f"{condition.loop}_{condition.tag}_{injection}"
            title = f"pontia {condition.loop} loop, {condition.tag}, {injection} injection"
            text = deck_text(title, [header, path], lines, control, loop.start, loop.stop, vectors, f"{stem}.txt")
            jobs[(condition, injection)] = (stem, text, loop.start, loop.stop)

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {key: pool.submit(simulate, directory, *job) for key, job in jobs.items()}
        results = {key: future.result() for key, future in futures.items()}

    figures = {}
    failures = {}
    for condition in CONDITIONS:
        try:
            figures[condition] = measure(LOOPS[condition.loop], results[(condition, "voltage")],
                                         results[(condition, "current")])
        except MeasurementError as error:
            failures[condition] = f"{condition.loop} {condition.tag}: {error}"
    return figures, failures


def measure(loop, voltage_run, current_run):
    """Smallest margin and its crossing frequency in the loop's unit."""
    frequency, ratio = loop_ratio(voltage_run, current_run)
    if abs(ratio[-1]) >= 1:
        raise MeasurementError(f"|T| is still {abs(ratio[-1]):.3g} at {loop.stop:g} Hz, the end of the sweep")
    if loop.holds_dc and abs(ratio[0]) <= 1:
        raise MeasurementError(f"|T| is only {abs(ratio[0]):.3g} at {loop.start:g} Hz, the start of the sweep")
    margin, where = phase_margin(frequency, ratio)
    return margin, where / UNITS[loop.unit][0]


def report(figures, failed):
    """Figure lines of every loop figure whose conditions all gave a margin."""
    lines = []
    for name in dict.fromkeys(loop.figure for loop in LOOPS.values()):
        conditions = [condition for condition in CONDITIONS if LOOPS[condition.loop].figure == name]
        if any(condition in failed for condition in conditions):
            continue
        lines.append(format_figure(f"{name}_pm_deg", min(figures[condition][0] for condition in conditions)))
    for condition, (value, where) in figures.items():
        unit = LOOPS[condition.loop].unit
        lines.append(format_figure(f"{condition.loop}_pm_{condition.tag}_deg", value))
        lines.append(format_figure(f"{condition.loop}_crossing_{condition.tag}_{unit}", where))
    return lines


def conclude(figures, failed):
    """Figure lines to print and the exit status of the bench.

    A loop with a condition that gave no margin prints no figure of its own, so its row fails as not
    measured, while the other loops are still judged.
    """
    return report(figures, failed), 0


def main():
    try:
        header, netlist, directory = environment()
        figures, failures = run_bench(header, netlist, directory, Path.cwd())
    except (NetlistError, MeasurementError, SimulationError, OSError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1

    lines, status = conclude(figures, failures)
    if lines:
        print("\n".join(lines))
    for failure in failures.values():
        print(f"stability: {failure}", file=sys.stderr)
    if failures:
        first = next(iter(failures.values()))
        print(f"stability: {len(failures)} of {len(CONDITIONS)} conditions gave no margin, the first is {first}",
              file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
