# SPDX-License-Identifier: Apache-2.0
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def record(duration, *tones, offset=0.0, points=2000):
    time = np.linspace(0.0, duration, points)
    value = np.full_like(time, offset)
    for size, frequency, phase in tones:
        value += size * np.sin(2 * np.pi * frequency * time + phase)
    return time, value


def write_wrdata(path, time, *vectors):
    with open(path, "w") as handle:
        for row in range(len(time)):
            handle.write("".join(f" {time[row]:.8e}  {vector[row]:.8e} " for vector in vectors) + "\n")


def run_module(module, *arguments):
    return subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT, capture_output=True, text=True)
