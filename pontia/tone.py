# SPDX-License-Identifier: Apache-2.0
import argparse
import math
import sys

import numpy as np

from pontia import MeasurementError, checked_record, read_vector, report

POINTS_PER_PERIOD = 64


def amplitude(time, value, frequency):
    """Peak amplitude of the component at frequency.

    Taken over the largest whole number of periods from the record's start, on a uniform
    resample, so that DC and tones at other multiples of 1 / window do not leak in.
    """
    time, value = checked_record(time, value)
    if not frequency > 0:
        raise MeasurementError(f"frequency {frequency:g} Hz is not positive")

    # Allow for rounding when the record holds an exact number of periods.
    periods = math.floor((time[-1] - time[0]) * frequency * (1 + 1e-12))
    if periods < 1:
        raise MeasurementError(
            f"record of {time[-1] - time[0]:g} s is shorter than one period ({1 / frequency:g} s)"
        )
    window = periods / frequency

    inside = np.count_nonzero(time <= time[0] + window)
    count = max(POINTS_PER_PERIOD * periods, inside)
    uniform = time[0] + window * np.arange(count) / count
    resampled = np.interp(uniform, time, value)

    phasor = np.exp(-2j * np.pi * frequency * (uniform - time[0]))
    return float(2.0 * abs(np.dot(resampled, phasor)) / count)


def window_amplitude(time, value, frequency, begin, end):
    """amplitude() of the part of the record between begin and end."""
    time, value = checked_record(time, value)
    if not begin < end:
        raise MeasurementError(f"window {begin:g} to {end:g} s is empty")
    if begin < time[0] or end > time[-1]:
        raise MeasurementError(f"window {begin:g} to {end:g} s is outside the record ({time[0]:g} to {time[-1]:g} s)")

    inner = (time > begin) & (time < end)
    window_time = np.concatenate(([begin], time[inner], [end]))
    window_value = np.interp(window_time, time, value)
    return amplitude(window_time, window_value, frequency)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pontia.tone",
        description="Print 'NAME = X' for each window of one vector of an ngspice wrdata file, "
        "X being the peak amplitude at the frequency times the scale.",
    )
    parser.add_argument("file", help="wrdata file")
    parser.add_argument("--frequency", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--window", type=float, nargs=2, action="append", required=True, metavar=("BEGIN", "END"),
                        help="window in s, once for each figure")
    parser.add_argument("--name", action="append", required=True, help="figure name, once for each window")
    parser.add_argument("--scale", type=float, action="append",
                        help="factor on the amplitude, once for all windows or once for each")
    parser.add_argument("--column", type=int, default=0, help="vector of the file, counted from 0")
    arguments = parser.parse_args(argv)

    def measure():
        scales = arguments.scale or [1.0]
        if len(arguments.name) != len(arguments.window):
            raise MeasurementError(f"{len(arguments.window)} windows but {len(arguments.name)} names")
        if len(scales) == 1:
            scales = scales * len(arguments.window)
        if len(scales) != len(arguments.window):
            raise MeasurementError(f"{len(arguments.window)} windows but {len(scales)} scales")

        time, value = read_vector(arguments.file, arguments.column)
        return [(name, window_amplitude(time, value, arguments.frequency, begin, end) * scale)
                for (begin, end), name, scale in zip(arguments.window, arguments.name, scales)]

    return report("pontia.tone", measure)

if __name__ == "__main__":
    sys.exit(main())
