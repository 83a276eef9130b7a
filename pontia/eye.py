# SPDX-License-Identifier: Apache-2.0
import argparse
import math
import sys

import numpy as np

from pontia import MeasurementError, checked_record, read_vector, report
from pontia.prbs import PERIOD, prbs7


def eye_height_pct(time, value, bit_period, skip_bits, bits=None, start=0.0, search_bits=8,
                   steps_per_bit=64, invert=False):
    """Inner eye height over the swing in percent at the best sampling phase.

    Samples are split by the transmitted bit, bit k having left the source at start + k * bit_period.
    A split by a threshold at the mean would put every sample on its own side and could never
    show a closed eye. The bits repeat when the record is longer than them, and default to one
    period of PRBS7. The phase runs from 0 to search_bits bits after each bit's start, which
    covers the receiver's latency. A post-cursor larger than the main cursor therefore reads as one
    bit more latency. Returns a negative figure for a closed eye.
    """
    time, value = checked_record(time, value)
    if not bit_period > 0:
        raise MeasurementError(f"bit period {bit_period:g} s is not positive")
    if skip_bits < 0 or search_bits <= 0 or steps_per_bit < 1:
        raise MeasurementError("skip_bits must be 0 or more, search_bits and steps_per_bit positive")
    if bits is None:
        bits = prbs7(PERIOD)
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 1 or len(bits) == 0 or np.any((bits != 0) & (bits != 1)):
        raise MeasurementError("bits must be a non-empty sequence of 0 and 1")
    if invert:
        value = -value

    first_time = start + skip_bits * bit_period
    if first_time + bit_period > time[-1]:
        raise MeasurementError(
            f"record ends at {time[-1]:g} s, before one bit after the {skip_bits} skipped bits ({first_time:g} s)"
        )

    best = -math.inf
    for step in range(int(search_bits * steps_per_bit)):
        phase = step * bit_period / steps_per_bit
        last_bit = math.floor((time[-1] - start - phase) / bit_period)
        index = np.arange(skip_bits, last_bit + 1)
        sample_time = start + index * bit_period + phase
        index = index[sample_time >= time[0]]
        sample_time = sample_time[sample_time >= time[0]]
        if len(index) == 0:
            continue

        samples = np.interp(sample_time, time, value)
        sent = bits[index % len(bits)]
        ones = samples[sent == 1]
        zeros = samples[sent == 0]
        if len(ones) == 0 or len(zeros) == 0:
            continue
        swing = ones.mean() - zeros.mean()
        if swing == 0:
            continue

        # A phase that sees the pattern inverted has a negative swing and a far more negative height.
        height = 100.0 * (ones.min() - zeros.max()) / abs(swing)
        best = max(best, height)

    if best == -math.inf:
        raise MeasurementError("record too short to hold both a 1 and a 0 after the skipped bits")
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pontia.eye",
        description="Print 'eye_height_pct = X' for one vector of an ngspice wrdata file, "
        "the transmitted bits being PRBS7 from pontia.prbs.",
    )
    parser.add_argument("file", help="wrdata file, time and differential value")
    parser.add_argument("--rate", type=float, required=True, help="bit rate in bit/s")
    parser.add_argument("--skip", type=int, default=10, help="bits left out at the start")
    parser.add_argument("--bits", type=int, default=PERIOD, help="bits in one pattern, as given to pontia.prbs")
    parser.add_argument("--start", type=float, default=0.0, help="time of the first bit boundary in s")
    parser.add_argument("--search", type=float, default=8, help="latency searched, in bits")
    parser.add_argument("--column", type=int, default=0, help="vector of the file, counted from 0")
    parser.add_argument("--invert", action="store_true", help="the receiver inverts")
    parser.add_argument("--name", default="eye_height_pct", help="figure name")
    arguments = parser.parse_args(argv)

    def measure():
        if not arguments.rate > 0:
            raise MeasurementError(f"rate {arguments.rate:g} is not positive")
        time, value = read_vector(arguments.file, arguments.column)
        height = eye_height_pct(
            time, value, 1.0 / arguments.rate, arguments.skip, bits=prbs7(arguments.bits),
            start=arguments.start, search_bits=arguments.search, invert=arguments.invert,
        )
        return [(arguments.name, height)]

    return report("pontia.eye", measure)

if __name__ == "__main__":
    sys.exit(main())
