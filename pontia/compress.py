# SPDX-License-Identifier: Apache-2.0
import argparse
import math
import os
import sys

from pontia import MeasurementError, read_vector, report
from pontia.tone import window_amplitude


def gain_change_db(small_amplitude, small_drive, large_amplitude, large_drive):
    """Size in dB of the gain change from the small tone to the large one."""
    for name, number in (("small amplitude", small_amplitude), ("small drive", small_drive),
                         ("large amplitude", large_amplitude), ("large drive", large_drive)):
        if not number > 0:
            raise MeasurementError(f"{name} {number:g} is not positive")
    return abs(20 * math.log10((large_amplitude / large_drive) / (small_amplitude / small_drive)))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pontia.compress",
        description="Print gain_change_db from the small-tone and large-tone records of the compression bench.",
    )
    parser.add_argument("--small", default="small.txt", help="wrdata file of the small tone")
    parser.add_argument("--large", default="large.txt", help="wrdata file of the large tone")
    parser.add_argument("--small-pp", type=float, required=True, help="small photocurrent, A peak to peak")
    parser.add_argument("--large-pp", type=float, required=True, help="large photocurrent, A peak to peak")
    parser.add_argument("--frequency", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--window", type=float, nargs=2, required=True, metavar=("BEGIN", "END"))
    arguments = parser.parse_args(argv)

    # Relative names are the bench's own files, in the run folder.
    folder = os.environ.get("SIGNOFF_DIR", ".")

    def measure():
        amplitudes = []
        for path in (arguments.small, arguments.large):
            time, value = read_vector(os.path.join(folder, path))
            amplitudes.append(window_amplitude(time, value, arguments.frequency, *arguments.window))
        small, large = amplitudes
        return [
            ("small_gain_dbohm", 20 * math.log10(2 * small / arguments.small_pp)),
            ("large_gain_dbohm", 20 * math.log10(2 * large / arguments.large_pp)),
            ("gain_change_db", gain_change_db(small, arguments.small_pp, large, arguments.large_pp)),
        ]

    return report("pontia.compress", measure)

if __name__ == "__main__":
    sys.exit(main())
