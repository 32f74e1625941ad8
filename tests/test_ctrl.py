import copy
import pathlib
import tomllib

import pytest

from orglimitsizer import ctrl, params
from orglimitsizer.units import ParameterError

ROOT = pathlib.Path(__file__).resolve().parents[1]
BASELINE = ROOT / "design" / "limiter.params.toml"


@pytest.fixture
def data():
    return tomllib.loads(BASELINE.read_text())


def terminals(devices: list[ctrl.Device]) -> dict[str, int]:
    count: dict[str, int] = {}
    for device in devices:
        for net in device.nets:
            count[net] = count.get(net, 0) + 1
    return count


def test_every_inner_net_joins_two_terminals(data):
    devices = ctrl.devices(params.Limiter.from_mapping(data, "limiter").ctrl)
    lonely = [net for net, number in terminals(devices).items() if number < 2 and net not in ctrl.PORTS]
    assert lonely == []


def test_every_port_reaches_a_device(data):
    devices = ctrl.devices(params.Limiter.from_mapping(data, "limiter").ctrl)
    assert set(ctrl.PORTS) <= set(terminals(devices))


def test_device_names_are_unique(data):
    devices = ctrl.devices(params.Limiter.from_mapping(data, "limiter").ctrl)
    names = [device.name.lower() for device in devices]
    assert len(names) == len(set(names))


def test_split_sets_the_mirror(data):
    data["ctrl"]["split_ratio"] = 5
    devices = {device.name: device for device in ctrl.devices(params.Limiter.from_mapping(data, "limiter").ctrl)}
    assert (devices["M1"].fingers, devices["M2"].fingers, devices["M3"].fingers) == (1, 5, 6)


def test_iref_off_the_diode_ratio_fails(data):
    for fingers in (data["ctrl"]["bias_fingers"] - 1, data["ctrl"]["bias_fingers"] + 1):
        changed = copy.deepcopy(data)
        changed["ctrl"]["iref_fingers"] = fingers
        with pytest.raises(ParameterError, match="ctrl.iref_fingers"):
            params.Limiter.from_mapping(changed, "limiter")


def test_missing_size_fails(data):
    del data["ctrl"]["mirror"]
    with pytest.raises(ParameterError, match="ctrl.mirror: missing"):
        params.Limiter.from_mapping(data, "limiter")
