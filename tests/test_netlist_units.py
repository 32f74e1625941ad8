import re

import pytest

from orglimitsizer import netlist, params
from test_params import BASELINE

KIT = re.compile(r"sky130_fd_pr__\w+")


def kit_lines():
    limiter = params.load(BASELINE)
    lines = netlist.power_lines(limiter.power) + netlist.ctrl_lines(limiter)
    return [line for line in lines if line.startswith("X") and KIT.search(line)]


def test_every_multiplied_kit_device_carries_mult():
    counted = 0
    for line in kit_lines():
        found = dict(re.findall(r"\b(m|mult)=(\d+)", line))
        if "m" in found:
            assert found.get("mult") == found["m"], line
            counted += 1
    assert counted > 50


@pytest.mark.parametrize("count", [1, 7])
def test_units_writes_both(count):
    assert netlist.units(count) == f"m={count} mult={count}"
