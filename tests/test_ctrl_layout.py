import pathlib
import sys

import pytest

from orglimitsizer import ctrl, netlist, params
from orglimitsizer.layout import geometry, ols_ctrl, ols_limiter

sys.path.insert(0, str(pathlib.Path(__file__).parent / "cases"))
import ctrl_cases  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def limiter():
    return params.load(ROOT / "design" / "limiter.params.toml")


# Packing

def test_stack_shares_its_inner_stripes():
    rows = ols_ctrl.pack(ctrl_cases.STACK, 200.0)
    assert len(rows) == 1 and len(rows[0].items) == 1
    assert rows[0].items[0].nets == ["s0", "s1", "s2", "s3"]


def test_narrow_rows_split_the_stack():
    rows = ols_ctrl.pack(ctrl_cases.STACK, 20.0)
    assert len(rows) == 3


def test_nfets_and_pfets_keep_to_their_rows():
    rows = ols_ctrl.pack(ctrl_cases.INVERTER, 50.0)
    assert [row.kind for row in rows] == [ctrl.NFET, ctrl.PFET]


def test_body_off_its_rail_fails():
    with pytest.raises(ValueError, match="body on VIN"):
        ols_ctrl.pack([ctrl_cases.NFET_IN_WELL], 50.0)


def test_other_strip_width_fails(monkeypatch, limiter):
    monkeypatch.setattr(ctrl, "devices", lambda _: ctrl_cases.INVERTER + [ctrl_cases.WIDE_STRIP])
    with pytest.raises(ValueError, match="0.69 um"):
        ols_ctrl.draw(geometry.new_layout(), limiter.ctrl)


def test_unknown_kind_fails(monkeypatch, limiter):
    monkeypatch.setattr(ctrl, "devices", lambda _: ctrl_cases.INVERTER + [ctrl_cases.UNKNOWN_KIND])
    with pytest.raises(ValueError, match="no layout for a diode"):
        ols_ctrl.draw(geometry.new_layout(), limiter.ctrl)


def test_port_on_no_device_fails(monkeypatch, limiter):
    monkeypatch.setattr(ctrl, "devices", lambda _: ctrl_cases.INVERTER)
    with pytest.raises(ValueError, match="is on no device"):
        ols_ctrl.draw(geometry.new_layout(), limiter.ctrl)


# The cell as built

def test_every_port_leaves_the_right_edge(limiter):
    layout = geometry.new_layout()
    drawn = ols_ctrl.draw(layout, limiter.ctrl)
    assert sorted(drawn.terminals) == sorted(ctrl.PORTS)
    right = drawn.bbox().right
    for port in ctrl.PORTS:
        assert drawn.terminals[port][0][1].right == pytest.approx(right)


def test_limiter_labels_its_ports(limiter):
    layout = geometry.new_layout()
    drawn = ols_limiter.draw(layout, limiter)
    assert sorted(ols_limiter.pins(drawn.cell)) == sorted(netlist.PORTS["ols_limiter"])


# SPICE names

def test_inner_net_spelt_like_a_port_is_renamed():
    names = netlist.spice_names(["EN", "en", "enb", "en_1"], ["EN"])
    assert names["EN"] == "EN" and names["enb"] == "enb"
    assert len({name.lower() for name in names.values()}) == 4


def test_netlist_has_no_nets_equal_but_for_case(limiter):
    nets = set()
    for line in netlist.ctrl_lines(limiter)[1:-1]:
        words = line.split()
        nets.update(word for word in words[1:] if "=" not in word and not word.startswith("sky130"))
    assert len({net.lower() for net in nets}) == len(nets)
