# SPDX-License-Identifier: Apache-2.0
import argparse
import math
import os
import sys

import numpy as np

from pontia import MeasurementError, checked_record, read_vector, report
from pontia.tone import window_amplitude


def window_levels(time, value, frequency, begin, end, periods):
    """Start, tone amplitude and mean of each window of whole periods from begin to end."""
    time, value = checked_record(time, value)
    if not frequency > 0:
        raise MeasurementError(f"frequency {frequency:g} Hz is not positive")
    if not isinstance(periods, int) or periods < 1:
        raise MeasurementError(f"a window of {periods} periods is not a whole number of periods")
    width = periods / frequency
    count = math.floor((end - begin) / width * (1 + 1e-12))
    if count < 1:
        raise MeasurementError(f"{begin:g} to {end:g} s holds no window of {width:g} s")
    if begin < time[0] or begin + count * width > time[-1] * (1 + 1e-12):
        raise MeasurementError(f"windows from {begin:g} to {end:g} s are outside the record "
                               f"({time[0]:g} to {time[-1]:g} s)")

    starts = begin + width * np.arange(count)
    amplitudes = np.array([window_amplitude(time, value, frequency, start, start + width) for start in starts])

    # The mean over whole periods leaves the tone out.
    means = []
    for start in starts:
        grid = np.linspace(start, start + width, 64 * periods + 1)
        means.append(np.trapezoid(np.interp(grid, time, value), grid) / width)
    return starts, amplitudes, np.array(means)


def settling_time(starts, width, amplitudes, final, tolerance_db):
    """Time from the first window's start to the end of the last window outside tolerance_db of final.

    Zero when every window is inside.
    """
    if not final > 0:
        raise MeasurementError(f"final amplitude {final:g} is not positive")
    if not tolerance_db > 0:
        raise MeasurementError(f"tolerance {tolerance_db:g} dB is not positive")
    amplitudes = np.asarray(amplitudes, dtype=float)
    with np.errstate(divide="ignore"):
        error = np.abs(20 * np.log10(amplitudes / final))
    outside = np.flatnonzero(~(error <= tolerance_db))
    if len(outside) == 0:
        return 0.0
    return float(starts[outside[-1]] + width - starts[0])


def step_figures(time, value, frequency, step, span, periods, final_span, tolerance_db):
    """Settling time of the tone, largest offset and final amplitude over span after step."""
    if not 0 < final_span < span:
        raise MeasurementError(f"final stretch {final_span:g} s must lie inside the span {span:g} s")
    starts, amplitudes, means = window_levels(time, value, frequency, step, step + span, periods)
    width = periods / frequency
    last = starts + width > step + span - final_span * (1 + 1e-9)
    final = float(np.mean(amplitudes[last]))
    settle = settling_time(starts, width, amplitudes, final, tolerance_db)
    return settle, float(np.max(np.abs(means))), final


def worst(values):
    """Largest of the values, which must not be empty."""
    if len(values) == 0:
        raise MeasurementError("no step to judge")
    return max(values)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pontia.gain_step",
        description="Print the tone's settling time and the largest output offset after each gain step.",
    )
    parser.add_argument("--files", nargs="+", required=True, help="wrdata file of the differential output, one a step")
    parser.add_argument("--names", nargs="+", required=True, help="name of each step, as FROM_TO (g0_g1)")
    parser.add_argument("--frequency", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--step", type=float, required=True, help="time of the pin edge in each run, s")
    parser.add_argument("--span", type=float, required=True, help="time judged after the step, s")
    parser.add_argument("--periods", type=int, default=10, help="tone periods in each window")
    parser.add_argument("--final", type=float, required=True, help="last stretch of the span that sets the new amplitude, s")
    parser.add_argument("--tolerance", type=float, default=0.5, help="settling band around the new amplitude, dB")
    arguments = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")

    def measure():
        if len(arguments.files) != len(arguments.names):
            raise MeasurementError(f"{len(arguments.files)} files but {len(arguments.names)} names")
        figures = []
        settles = []
        offsets = []
        for path, name in zip(arguments.files, arguments.names):
            time, value = read_vector(os.path.join(folder, path))
            settle, offset, final = step_figures(time, value, arguments.frequency, arguments.step, arguments.span,
                                                 arguments.periods, arguments.final, arguments.tolerance)
            figures += [(f"settle_{name}_us", settle * 1e6), (f"offset_{name}_mv", offset * 1e3),
                        (f"tone_{name}_mv", final * 1e3)]
            settles.append(settle)
            offsets.append(offset)
        return figures + [("settle_us", worst(settles) * 1e6), ("offset_mv", worst(offsets) * 1e3)]

    return report("pontia.gain_step", measure)


if __name__ == "__main__":
    sys.exit(main())
