# SPDX-License-Identifier: Apache-2.0
import argparse
import math
import os
import sys

import numpy as np

from pontia import MeasurementError, read_wrdata, report
from pontia.tone import window_amplitude


def one_db_point(sizes, amplitudes, limit_db=1.0):
    """Input size at which the gain is limit_db off the first window's, and whether it was reached.

    sizes are the peak-to-peak inputs of the windows and amplitudes the output amplitudes, the first
    window being the small-signal reference. Compression and expansion count alike. The first window
    past limit_db is interpolated against the one before it on a log scale of size. Where no window
    reaches limit_db the largest size is returned, with reached False.
    """
    if len(sizes) != len(amplitudes):
        raise MeasurementError(f"{len(sizes)} sizes but {len(amplitudes)} amplitudes")
    if len(sizes) < 2:
        raise MeasurementError("a reference window and at least one more are needed")
    for number in list(sizes) + list(amplitudes):
        if not number > 0:
            raise MeasurementError(f"size or amplitude {number:g} is not positive")
    if any(later <= earlier for earlier, later in zip(sizes[1:], sizes[2:])):
        raise MeasurementError("the sizes after the reference do not rise")

    reference = amplitudes[0] / sizes[0]
    errors = [abs(20 * math.log10(amplitude / size / reference)) for size, amplitude in zip(sizes, amplitudes)]
    for index in range(1, len(sizes)):
        if errors[index] >= limit_db:
            if index == 1:
                lower_size, lower_error = sizes[0], 0.0
            else:
                lower_size, lower_error = sizes[index - 1], errors[index - 1]
            fraction = (limit_db - lower_error) / (errors[index] - lower_error)
            log_size = math.log(lower_size) + fraction * (math.log(sizes[index]) - math.log(lower_size))
            return math.exp(log_size), True
    return sizes[-1], False


def window_sizes(time, drive, windows, length, settle):
    """Drive level in the middle of each window, the windows being length long from time 0."""
    middles = [(index + 0.5) * length + settle / 2 for index in range(windows)]
    if middles[-1] > time[-1]:
        raise MeasurementError(f"{windows} windows of {length:g} s do not fit a record of {time[-1]:g} s")
    return [float(np.interp(middle, time, drive)) for middle in middles]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pontia.input_range",
        description="Print each setting's 1 dB input point in uA peak to peak from the in_1db bench's records.",
    )
    parser.add_argument("--files", nargs="+", required=True, help="wrdata files: differential output, drive size")
    parser.add_argument("--names", nargs="+", required=True, help="figure name for each file")
    parser.add_argument("--frequency", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--length", type=float, required=True, help="length of each window, s")
    parser.add_argument("--settle", type=float, required=True, help="time skipped at the start of each window, s")
    parser.add_argument("--windows", type=int, required=True, help="windows in each record, the reference first")
    arguments = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")

    def measure():
        if len(arguments.files) != len(arguments.names):
            raise MeasurementError(f"{len(arguments.files)} files but {len(arguments.names)} names")
        if not 0 <= arguments.settle < arguments.length:
            raise MeasurementError(f"settle {arguments.settle:g} s must lie inside the window {arguments.length:g} s")
        figures = []
        for path, name in zip(arguments.files, arguments.names):
            time, values = read_wrdata(os.path.join(folder, path))
            if values.shape[1] != 2:
                raise MeasurementError(f"{path}: {values.shape[1]} vectors, the output and the drive are needed")
            output, drive = values[:, 0], values[:, 1]
            sizes = window_sizes(time, drive, arguments.windows, arguments.length, arguments.settle)
            amplitudes = [window_amplitude(time, output, arguments.frequency, index * arguments.length + arguments.settle,
                                           (index + 1) * arguments.length)
                          for index in range(arguments.windows)]
            point, reached = one_db_point(sizes, amplitudes)
            if not reached:
                print(f"pontia.input_range: {name}: no window is 1 dB off, the figure is the largest size",
                      file=sys.stderr)
            figures.append((name, point * 1e6))
            figures.append((name.replace("_uapp", "_gain_dbohm"), 20 * math.log10(2 * amplitudes[0] / sizes[0])))
        return figures

    return report("pontia.input_range", measure)

if __name__ == "__main__":
    sys.exit(main())
