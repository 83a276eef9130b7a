# SPDX-License-Identifier: Apache-2.0
# Draws the datasheet's plots from a named signoff run. From the project root, after the run:
#   python3 doc/plot_datasheet.py --run build/signoff/pontia --commit HASH
import argparse
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

# The script runs as a file from the project root, so pontia is not on the path by itself.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from pontia import MeasurementError, read_vector  # noqa: E402

CORNER = "tt"
SETTINGS = 4
RATE = 1.25e9                  # as the prbs bench's post line
START = 2e-9
SKIP = 10
SIZE = (6, 4)                  # inches at 100 dpi
DPI = 100
LIMIT_KB = 100
PLOTS = ("transimpedance", "noise", "noise_light", "eye")
LIGHT_CORNERS = ("tt", "ss_hot")


def run_file(run, bench, name, corner=CORNER):
    return Path(run) / "spec" / bench / corner / name


def note(axes, commit):
    axes.text(0.99, 0.01, f"signoff run of {commit}, {CORNER}", transform=axes.transAxes,
              ha="right", va="bottom", fontsize=7, color="0.4")


# TRANSIMPEDANCE

def plot_transimpedance(run, commit, output):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for setting in range(SETTINGS):
        frequency, decibels = read_vector(run_file(run, "ac", f"ac_g{setting}.txt"))
        axes.semilogx(frequency, decibels, label=f"setting {setting}")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential transimpedance (dBOhm)")
    axes.set_title("Transimpedance, 0.5 pF photodiode")
    axes.set_ylim(bottom=20)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower center", fontsize=8)
    note(axes, commit)
    return save(figure, output / "datasheet_transimpedance.png")


# NOISE

def plot_noise(run, commit, output):
    frequency, density = read_vector(run_file(run, "noise", "inoise_spectrum.txt"))
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.semilogx(frequency, density * 1e12)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (pA/sqrt(Hz))")
    axes.set_title("Input-referred noise density, setting 3")
    axes.set_ylim(bottom=0)
    axes.grid(True, which="both", linewidth=0.3)
    note(axes, commit)
    return save(figure, output / "datasheet_noise.png")


# NOISE IN LIGHT

def plot_noise_light(run, commit, output):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in LIGHT_CORNERS:
        mean, noise = read_vector(run_file(run, "noise_lit", "noise_vs_mean.txt", corner))
        axes.plot(mean, noise, marker="o", label=corner)
    axes.axhline(250, color="0.5", linestyle="--", linewidth=0.8, label="limit")
    axes.set_xlabel("Mean photocurrent (uA)")
    axes.set_ylabel("Input-referred noise, 1 to 700 MHz (nA rms)")
    axes.set_title("Receiver noise against the mean photocurrent, setting 3")
    axes.set_ylim(bottom=0)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    axes.text(0.99, 0.12, f"signoff run of {commit}", transform=axes.transAxes,
              ha="right", va="bottom", fontsize=7, color="0.4")
    return save(figure, output / "datasheet_noise_light.png")


# EYE

def crossing_phase(time, value, period):
    """Mean time of the zero crossings after the skipped bits, modulo one bit."""
    after = time >= START + SKIP * period
    time, value = time[after], value[after]
    index = np.nonzero(np.signbit(value[:-1]) != np.signbit(value[1:]))[0]
    if len(index) == 0:
        raise MeasurementError("the differential output never crosses zero after the skipped bits")
    share = value[index] / (value[index] - value[index + 1])
    crossings = time[index] + share * (time[index + 1] - time[index])
    angle = 2 * np.pi * crossings / period
    mean = np.arctan2(np.sin(angle).mean(), np.cos(angle).mean())
    return (mean % (2 * np.pi)) * period / (2 * np.pi)


def fold(time, value, period):
    """Traces one bit long from crossing to crossing, in ps and mV."""
    phase = crossing_phase(time, value, period)
    first = phase + np.ceil((START + SKIP * period - phase) / period) * period
    traces = []
    while first + period <= time[-1]:
        inside = (time >= first) & (time <= first + period)
        traces.append(((time[inside] - first) * 1e12, value[inside] * 1e3))
        first += period
    if not traces:
        raise MeasurementError("the record holds no whole bit after the skipped ones")
    return traces


def plot_eye(run, commit, output):
    period = 1.0 / RATE
    records = [
        ("Transistors", run_file(run, "prbs", "prbs.txt")),
        ("Model", Path(run) / "spec" / "model" / CORNER / "model_eye.txt"),
    ]
    folded = [(title, fold(*read_vector(path), period)) for title, path in records]

    figure, axes = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, sharey=True)
    for panel, (title, traces) in zip(axes, folded):
        for trace_time, trace_value in traces:
            panel.plot(trace_time, trace_value, color="tab:blue", linewidth=0.4, alpha=0.3)
        panel.set_title(f"{title}, setting 3", fontsize=10)
        panel.set_xlabel("Time (ps)")
        panel.set_xlim(0, period * 1e12)
        panel.grid(True, linewidth=0.3)
    axes[0].set_ylabel("Differential output (mV)")
    figure.suptitle(f"1.25 Gb/s PRBS7 eye, folded at 800 ps, signoff run of {commit}, {CORNER}", fontsize=9)
    return save(figure, output / "datasheet_eye.png")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size / 1024
    if size > LIMIT_KB:
        raise MeasurementError(f"{path} is {size:.0f} kB, over {LIMIT_KB} kB")
    return f"{path}: {size:.0f} kB"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a signoff run folder.")
    parser.add_argument("--run", required=True, help="run folder, such as build/signoff/pontia")
    parser.add_argument("--commit", required=True, help="commit of the run")
    parser.add_argument("--output", default="doc", help="folder for the PNG files")
    parser.add_argument("--plots", nargs="+", choices=PLOTS, default=list(PLOTS), help="plots to draw")
    arguments = parser.parse_args(argv)

    drawers = {"transimpedance": plot_transimpedance, "noise": plot_noise, "noise_light": plot_noise_light,
               "eye": plot_eye}
    try:
        if not re.fullmatch(r"[0-9a-f]{7,40}", arguments.commit):
            raise MeasurementError(f"commit {arguments.commit!r} is not a hexadecimal hash")
        if not (Path(arguments.run) / "spec" / "values.csv").is_file():
            raise MeasurementError(f"{arguments.run} holds no spec/values.csv, so it is no signoff run")
        for plot in arguments.plots:
            print(drawers[plot](arguments.run, arguments.commit, Path(arguments.output)))
    except MeasurementError as error:
        print(f"plot_datasheet.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
