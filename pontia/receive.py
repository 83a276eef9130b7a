# SPDX-License-Identifier: Apache-2.0
import argparse
import math
import os
import sys

from pontia import MeasurementError, read_vector, report
from pontia.tone import window_amplitude


def setting_steps(settings, amplitudes):
    """dB steps between consecutive holds that differ by one setting, and the largest repeat error.

    A setting held twice must give the same amplitude both times; the difference is the repeat error.
    """
    if len(settings) != len(amplitudes):
        raise MeasurementError(f"{len(settings)} settings but {len(amplitudes)} amplitudes")
    if len(settings) < 2:
        raise MeasurementError("at least two holds are needed")
    for amplitude in amplitudes:
        if not amplitude > 0:
            raise MeasurementError(f"amplitude {amplitude:g} is not positive")

    levels = [20 * math.log10(amplitude) for amplitude in amplitudes]
    steps = []
    for index in range(1, len(settings)):
        if abs(settings[index] - settings[index - 1]) == 1:
            steps.append(abs(levels[index] - levels[index - 1]))
    if not steps:
        raise MeasurementError("no two consecutive holds are adjacent settings")

    repeat = 0.0
    for first in range(len(settings)):
        for second in range(first + 1, len(settings)):
            if settings[first] == settings[second]:
                repeat = max(repeat, abs(levels[first] - levels[second]))
    return steps, repeat


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pontia.receive",
        description="Print the smallest and largest step between adjacent gain settings from the receive bench.",
    )
    parser.add_argument("file", nargs="?", default="receive.txt", help="wrdata file of the differential output")
    parser.add_argument("--frequency", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--hold", type=float, required=True, help="time each setting is held, s")
    parser.add_argument("--settle", type=float, required=True, help="time skipped after each change, s")
    parser.add_argument("--settings", type=int, nargs="+", required=True, help="setting of each hold, in order")
    arguments = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")

    def measure():
        if not 0 < arguments.settle < arguments.hold:
            raise MeasurementError(f"settle {arguments.settle:g} s must lie inside the hold {arguments.hold:g} s")
        time, value = read_vector(os.path.join(folder, arguments.file))
        amplitudes = []
        for index in range(len(arguments.settings)):
            begin = index * arguments.hold + arguments.settle
            amplitudes.append(window_amplitude(time, value, arguments.frequency, begin, (index + 1) * arguments.hold))
        steps, repeat = setting_steps(arguments.settings, amplitudes)
        figures = [(f"hold{index}_g{setting}_mv", amplitude * 1e3)
                   for index, (setting, amplitude) in enumerate(zip(arguments.settings, amplitudes))]
        return figures + [("step_min_db", min(steps)), ("step_max_db", max(steps)), ("repeat_error_db", repeat)]

    return report("pontia.receive", measure)

if __name__ == "__main__":
    sys.exit(main())
