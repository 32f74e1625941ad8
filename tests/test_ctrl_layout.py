import pathlib
import sys

import klayout.db as db
import pytest

from orglimitsizer import ctrl, netlist, params, tech
from orglimitsizer.layout import geometry, mimcap, ols_ctrl, ols_limiter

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
    assert [row.kind for row in rows] == [ctrl.PFET, ctrl.NFET]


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


# Channels

def _points(case):
    return [ols_ctrl.Point(net, x, 0.0, 0, side) for net, x, side in case]


def test_one_net_facing_itself_takes_two_tracks_and_a_trunk():
    points = _points(ctrl_cases.FACING_SAME_NET)
    plan = ols_ctrl._route(points, 1, {}, 20.0, [])
    assert set(plan.levels) == {("A", 0, 0), ("A", 0, 1)}
    assert plan.levels[("A", 0, 0)] < plan.levels[("A", 0, 1)]
    assert "A" in plan.trunks


def test_a_loop_of_constraints_is_broken_by_a_second_track():
    plan = ols_ctrl._route(_points(ctrl_cases.FACING_LOOP), 1, {}, 20.0, [])
    assert len(plan.levels) == 3
    split = [key for key in plan.levels if key[2] == 1]
    assert len(split) == 1 and split[0][0] in plan.trunks


@pytest.mark.parametrize("case, ordered", [(ctrl_cases.STUB_CLEAR_APART, False), (ctrl_cases.STUB_CLEAR_UNDER, True)])
def test_stubs_closer_than_a_clearance_order_their_tracks(case, ordered):
    plan = ols_ctrl._route(_points(case), 1, {}, 20.0, [])
    assert (plan.levels[("A", 0, 0)] < plan.levels[("B", 0, 0)]) == ordered


def test_lone_track_meets_the_met3_area():
    plan = ols_ctrl._route(_points([("A", 1.0, "met2")]), 1, {"A": 0}, 1.0, [])
    low, high = plan.spans[("A", 0, 0)]
    assert (high - low) * ols_ctrl.TRACK >= 0.24


def test_one_strip_chain_ends_apart(monkeypatch, limiter):
    monkeypatch.setattr(ctrl, "devices", lambda _: [*ctrl_cases.INVERTER_PORTS, ctrl_cases.ONE_STRIP])
    layout = geometry.new_layout()
    drawn = ols_ctrl.draw(layout, limiter.ctrl, exit_heights={})
    stubs = db.Region(drawn.cell.begin_shapes_rec(layout.layer(*tech.LAYERS["met2"]))).merged()
    assert stubs.space_check(int(round(tech.SPACE["met2"] / layout.dbu))).is_empty()


def test_plates_in_no_columns_fail():
    cap = params.MimCap(width="10 um", length="10 um", count=2)
    with pytest.raises(ValueError, match="0 columns"):
        mimcap.draw(geometry.new_layout(), cap, 0)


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


def test_ctrl_stands_within_the_height_of_power(limiter):
    layout = geometry.new_layout()
    drawn = ols_limiter.draw(layout, limiter)
    box = drawn.bbox()
    assert box.height() == pytest.approx(layout.cell("ols_power").dbbox().height())
    assert box.width() * box.height() < 48000


def test_gate_leaves_near_its_pin(limiter):
    layout = geometry.new_layout()
    ols_limiter.draw(layout, limiter)
    top = layout.cell("ols_limiter")
    gate = ols_limiter.pins(layout.cell("ols_power"))["GATE"][1]
    for instance in top.each_inst():
        if instance.cell.name == "ols_ctrl":
            exit_y = instance.dcplx_trans * ols_limiter.pins(instance.cell)["GATE"][1].center()
    assert abs(exit_y.y - gate.center().y) < 10


@pytest.mark.parametrize("offset, meets", [(1.0 + 0.14, False), (1.0 + 0.13, True)])
def test_gap_refuses_wires_too_close(offset, meets):
    layout = geometry.new_layout()
    first = {"met2": db.Region(db.DBox(0, 0, 1, 10).to_itype(layout.dbu))}
    second = {"met2": db.Region(db.DBox(offset, 0, offset + 1, 10).to_itype(layout.dbu))}
    if meets:
        with pytest.raises(ValueError, match="meet on met2"):
            ols_limiter._check_apart({"A": first, "B": second}, layout.dbu)
    else:
        ols_limiter._check_apart({"A": first, "B": second}, layout.dbu)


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
