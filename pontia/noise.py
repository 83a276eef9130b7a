# SPDX-License-Identifier: Apache-2.0
import argparse
import math
import os
import re
import sys

from pontia import MeasurementError, report

# Whole-device entries of ngspice's noise summary, as opposed to the parts of a device
# (flicker, idid, body thermal noise and so on) that follow a further suffix. Kit devices sit in
# subcircuits and end in their model's instance name; bench elements are single words.
KIT_DEVICE = re.compile(r"^n\.(?P<path>[\w.]+)\.(?:nsg13_lv_nmos|nsg13_lv_pmos|nr1)$")
BENCH_ELEMENT = re.compile(r"^(?P<path>[a-z][a-z0-9]*)$")
LINE = re.compile(r"^inoise_total(?:_(?P<name>.+?))?\s*=\s*(?P<value>\S+)\s*$")


def read_shares(path):
    """Total input-referred noise and {device: integrated input-referred noise}, both in A rms."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    total = None
    shares = {}
    with open(path, encoding="ascii", errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip() or not line.startswith("inoise_total"):
                continue
            match = LINE.match(line.strip())
            if not match:
                raise MeasurementError(f"{path}:{number}: not a noise total: {line.strip()[:60]!r}")
            try:
                value = float(match.group("value"))
            except ValueError:
                raise MeasurementError(f"{path}:{number}: {match.group('value')!r} is not a number") from None
            if not math.isfinite(value) or value < 0:
                raise MeasurementError(f"{path}:{number}: {value} is not a noise total")
            name = match.group("name")
            if name is None:
                total = value
                continue
            device = KIT_DEVICE.match(name) or BENCH_ELEMENT.match(name)
            if device:
                shares[device.group("path")] = value

    if total is None:
        raise MeasurementError(f"{path}: no inoise_total line")
    if not shares:
        raise MeasurementError(f"{path}: no device's share")

    # The devices' shares must add up, in power, to the total.
    summed = math.sqrt(sum(value ** 2 for value in shares.values()))
    if not math.isclose(summed, total, rel_tol=0.05):
        raise MeasurementError(f"{path}: the shares add up to {summed:.4g} A, the total is {total:.4g} A")
    return total, shares


def figure_name(path):
    parts = [part for part in path.split(".") if part != "xrx"]
    return "share_" + "_".join(parts) + "_na"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m pontia.noise",
        description="Print the largest devices' shares of the input-referred noise from ngspice's noise summary.",
    )
    parser.add_argument("file", help="output of 'print all' in the noise2 plot")
    parser.add_argument("--top", type=int, default=12, help="number of devices to print")
    arguments = parser.parse_args(argv)

    def measure():
        total, shares = read_shares(arguments.file)
        largest = sorted(shares.items(), key=lambda item: item[1], reverse=True)[:arguments.top]
        return [("shares_total_na", total * 1e9)] + [(figure_name(path), value * 1e9) for path, value in largest]

    return report("pontia.noise", measure)

if __name__ == "__main__":
    sys.exit(main())
