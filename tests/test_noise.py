# SPDX-License-Identifier: Apache-2.0
import pytest

from pontia import MeasurementError
from pontia.noise import figure_name, read_shares
from signals import CASES, run_module

NOISE = CASES / "noise"


def figures(result):
    return {name: float(number) for name, number in (line.split(" = ") for line in result.stdout.splitlines())}


# SHARES

def test_whole_devices_are_kept_and_their_parts_left_out():
    total, shares = read_shares(NOISE / "shares.txt")
    assert total == pytest.approx(5e-7)
    assert shares == pytest.approx({"xrx.xtia.xmp2a": 3e-7, "xrx.xtia.xrin": 4e-7, "rpd": 0.0})


def test_figure_names_drop_the_receiver_instance():
    assert figure_name("xrx.xtia.xmp2a") == "share_xtia_xmp2a_na"
    assert figure_name("rpd") == "share_rpd_na"


@pytest.mark.parametrize("case", ["shares.txt", "reversed.txt"])
def test_largest_share_comes_first_in_either_order(case):
    result = run_module("pontia.noise", str(NOISE / case), "--top", "1")
    assert result.returncode == 0, result.stderr
    assert figures(result) == pytest.approx({"shares_total_na": 500.0, "share_xtia_xrin_na": 400.0})


@pytest.mark.parametrize("case, message", [("no_total.txt", "no inoise_total"), ("short_sum.txt", "add up"),
                                           ("garbled_value.txt", "not a number"), ("missing.txt", "no such file")])
def test_bad_summaries_fail(case, message):
    with pytest.raises(MeasurementError, match=message):
        read_shares(NOISE / case)
    result = run_module("pontia.noise", str(NOISE / case))
    assert result.returncode != 0
    assert result.stdout == ""
