# SPDX-License-Identifier: Apache-2.0
import argparse
import os
import sys

import numpy as np

from pontia import MeasurementError, read_wrdata, report


def window_mean(time, value, begin, end, points=2001):
    """Mean of value from begin to end, on a uniform grid laid over the record."""
    if not end > begin:
        raise MeasurementError(f"window from {begin:g} to {end:g} s is empty")
    if begin < time[0] or end > time[-1] * (1 + 1e-12):
        raise MeasurementError(f"window from {begin:g} to {end:g} s is outside the record "
                               f"({time[0]:g} to {time[-1]:g} s)")
    grid = np.linspace(begin, end, points)
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (end - begin))


def dwell_levels(time, value, count, dwell, window, drift):
    """Settled level at the end of each of count dwells.

    A level is the mean over the dwell's last window. It must lie within drift of the mean over the
    window before it, or the dwell was too short for the servo to settle.
    """
    if count < 2:
        raise MeasurementError(f"{count} dwells hold no step")
    if not 0 < 2 * window < dwell:
        raise MeasurementError(f"two windows of {window:g} s do not fit in a dwell of {dwell:g} s")
    levels = []
    for index in range(count):
        end = (index + 1) * dwell
        last = window_mean(time, value, end - window, end)
        before = window_mean(time, value, end - 2 * window, end - window)
        if abs(last - before) > drift:
            raise MeasurementError(f"dwell {index} still moves by {last - before:.4g} over {window:g} s "
                                   f"(at most {drift:g})")
        levels.append(last)
    return np.array(levels)


def offsets_after(time, value, count, dwell, delays):
    """Value at each delay after the start of every dwell but the first, one row a step."""
    rows = []
    for index in range(1, count):
        start = index * dwell
        moments = start + np.asarray(delays, dtype=float)
        if np.any(moments >= start + dwell) or moments[-1] > time[-1]:
            raise MeasurementError(f"a delay of {max(delays):g} s leaves the dwell of step {index}")
        rows.append(np.interp(moments, time, value))
    return np.array(rows)


def step_names(settings):
    return [f"g{first}_g{second}" for first, second in zip(settings, settings[1:])]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pontia.servo_step",
        description="Print the servo current's change at each gain step, after it settles, and the output "
                    "offset at given times after each step.",
    )
    parser.add_argument("--files", nargs="+", required=True,
                        help="wrdata file of one run, holding the servo current in uA and the offset in mV")
    parser.add_argument("--names", nargs="+", required=True, help="name of each run (dark, lit)")
    parser.add_argument("--settings", nargs="+", type=int, required=True, help="setting of each dwell, in order")
    parser.add_argument("--dwell", type=float, required=True, help="time spent at each setting, s")
    parser.add_argument("--window", type=float, required=True, help="stretch at a dwell's end that sets its level, s")
    parser.add_argument("--drift", type=float, default=0.2, help="largest change between the last two windows, uA")
    parser.add_argument("--delays", nargs="*", type=float, default=[],
                        help="times after each step at which the offset is printed, s")
    arguments = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")

    def measure():
        if len(arguments.files) != len(arguments.names):
            raise MeasurementError(f"{len(arguments.files)} files but {len(arguments.names)} names")
        count = len(arguments.settings)
        names = step_names(arguments.settings)
        figures = []
        gaps = []
        for path, run in zip(arguments.files, arguments.names):
            time, values = read_wrdata(os.path.join(folder, path))
            if values.shape[1] != 2:
                raise MeasurementError(f"{path}: {values.shape[1]} vectors, the servo current and the offset expected")
            if time[-1] < count * arguments.dwell * (1 - 1e-9):
                raise MeasurementError(f"{path} ends at {time[-1]:g} s, before the last of {count} dwells")
            levels = dwell_levels(time, values[:, 0], count, arguments.dwell, arguments.window, arguments.drift)
            for setting, level in zip(arguments.settings, levels):
                figures.append((f"servo_{run}_g{setting}_ua", level))
            for name, gap in zip(names, np.diff(levels)):
                figures.append((f"gap_{run}_{name}_ua", gap))
                gaps.append(abs(gap))
            if arguments.delays:
                table = offsets_after(time, values[:, 1], count, arguments.dwell, arguments.delays)
                for name, row in zip(names, table):
                    for delay, offset in zip(arguments.delays, row):
                        figures.append((f"offset_{run}_{name}_{delay * 1e9:.0f}ns_mv", offset))
        return figures + [("servo_step_gap_ua", max(gaps))]

    return report("pontia.servo_step", measure)


if __name__ == "__main__":
    sys.exit(main())
