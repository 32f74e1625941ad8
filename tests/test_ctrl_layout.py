import pathlib
import sys

import klayout.db as db
import pytest

from orglimitsizer import ctrl, netlist, params, tech
from orglimitsizer.layout import geometry, mimcap, ols_ctrl, ols_limiter
from orglimitsizer.layout.geometry import snap

sys.path.insert(0, str(pathlib.Path(__file__).parent / "cases"))
import ctrl_cases  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def limiter():
    return params.load(ROOT / "design" / "limiter.params.toml")


# Floor plan

def test_stack_shares_its_inner_stripes():
    rows = ols_ctrl.floor_rows(ctrl_cases.STACK, ["MS0 MS1 MS2"])
    assert len(rows) == 1 and len(rows[0].items) == 1
    assert rows[0].items[0].nets == ["s0", "s1", "s2", "s3"]


def test_stack_listed_backwards_is_turned_to_share():
    rows = ols_ctrl.floor_rows(ctrl_cases.STACK, ["MS2 MS1 MS0"])
    assert len(rows[0].items) == 1
    assert rows[0].items[0].nets == ["s3", "s2", "s1", "s0"]


def test_stack_gates_share_one_contact():
    item = ols_ctrl.floor_rows(ctrl_cases.STACK, ["MS0 MS1 MS2"])[0].items[0]
    assert item.gates == [("G", 0, 2)]


def test_rows_follow_the_floor_plan():
    rows = ols_ctrl.floor_rows(ctrl_cases.INVERTER, ["MP", "MN"])
    assert [row.kind for row in rows] == [ctrl.PFET, ctrl.NFET]


@pytest.mark.parametrize("floor, message", [
    (["MN MP"], "pfet in a row of nfets"),
    (["MP MN"], "nfet in a row of pfets"),
    (["MN", "MP", "MX"], "MX, which is not in the circuit"),
    (["MN MN", "MP"], "MN is placed twice"),
    (["MN"], "no place in the floor plan for MP"),
    (["MN", "", "MP"], "empty row"),
])
def test_floor_plan_faults_fail(floor, message):
    with pytest.raises(ValueError, match=message):
        ols_ctrl.floor_rows(ctrl_cases.INVERTER, floor)


def test_body_off_its_rail_fails():
    with pytest.raises(ValueError, match="body on VIN"):
        ols_ctrl.floor_rows([ctrl_cases.NFET_IN_WELL], ["MX"])


def _row_length(floor):
    row = ols_ctrl.floor_rows(ctrl_cases.INVERTER_PORTS, floor)[0]
    return ols_ctrl.TAP_ZONE + sum(ols_ctrl.ITEM_GAP + item.size for item in row.items)


@pytest.mark.parametrize("spare, fits", [(0.0, True), (-0.01, False)])
def test_row_longer_than_the_cell_fails(monkeypatch, limiter, spare, fits):
    monkeypatch.setattr(ctrl, "devices", lambda _: ctrl_cases.INVERTER_PORTS)
    floor = ["MN MS", "MP"]
    width = snap(_row_length(floor) + spare)
    layout = geometry.new_layout()
    if fits:
        ols_ctrl.draw(layout, limiter.ctrl, width=width, exit_heights={}, floor=floor)
    else:
        with pytest.raises(ValueError, match="over the"):
            ols_ctrl.draw(layout, limiter.ctrl, width=width, exit_heights={}, floor=floor)


def test_other_strip_width_fails(monkeypatch, limiter):
    monkeypatch.setattr(ctrl, "devices", lambda _: ctrl_cases.INVERTER + [ctrl_cases.WIDE_STRIP])
    with pytest.raises(ValueError, match="0.69 um"):
        ols_ctrl.draw(geometry.new_layout(), limiter.ctrl, floor=["MN", "MP"])


def test_unknown_kind_fails(monkeypatch, limiter):
    monkeypatch.setattr(ctrl, "devices", lambda _: ctrl_cases.INVERTER + [ctrl_cases.UNKNOWN_KIND])
    with pytest.raises(ValueError, match="no layout for a diode"):
        ols_ctrl.draw(geometry.new_layout(), limiter.ctrl, floor=["MN", "MP"])


def test_port_on_no_device_fails(monkeypatch, limiter):
    monkeypatch.setattr(ctrl, "devices", lambda _: ctrl_cases.INVERTER)
    with pytest.raises(ValueError, match="is on no device"):
        ols_ctrl.draw(geometry.new_layout(), limiter.ctrl, floor=["MN", "MP"])


def test_items_are_ordered_to_shorten_the_channel():
    rows = ols_ctrl.floor_rows(ctrl_cases.STACK_FACING, ["MN0 MN1", "MB MA"])
    rows[1].flipped = True
    before = ols_ctrl._channel_length(rows, [], 20.0)
    ols_ctrl.order_items(rows, [], 20.0)
    after = ols_ctrl._channel_length(rows, [], 20.0)
    assert after < before
    ends = {}
    for row in rows:
        x = ols_ctrl.TAP_ZONE
        for item in row.items:
            for spot, net in ols_ctrl._terminals(item, x + ols_ctrl.ITEM_GAP):
                ends.setdefault(net, []).append(spot)
            x += ols_ctrl.ITEM_GAP + item.size
    assert max(ends["n0"]) - min(ends["n0"]) < max(ends["n0"] + ends["n2"]) - min(ends["n0"] + ends["n2"])


# Channels

def _points(case, channel=0):
    return [ols_ctrl.Point(net, x, 0.0, channel, side) for net, x, side in case]


def test_one_net_facing_itself_shares_one_track_with_a_bridge():
    plan = ols_ctrl._route(_points(ctrl_cases.FACING_SAME_NET), 1, {}, 20.0, [])
    assert set(plan.levels) == {("A", 0, 0)}
    assert plan.bridges == [(("A", 0, 0), 1.0, 1.2)]
    assert not plan.trunks


def test_stubs_facing_on_one_line_need_no_bridge():
    plan = ols_ctrl._route(_points(ctrl_cases.FACING_SAME_X), 1, {}, 20.0, [])
    assert set(plan.levels) == {("A", 0, 0)} and not plan.bridges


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


def _beside_case(lower, upper, x):
    return [(lower, 1.0, "met2"), (lower, 2.0, "met2"), (upper, x, "down"), (upper, x + 3.0, "down")]


@pytest.mark.parametrize("lower, upper", [("GATE", "A"), ("A", "GATE")])
@pytest.mark.parametrize("x, gap", [(2.0, 1), (1.99, 2)])
def test_nothing_runs_beside_a_sensitive_track(lower, upper, x, gap):
    # the tracks overlap by exactly the crossing rule's length, then by just past it
    plan = ols_ctrl._route(_points(_beside_case(lower, upper, x)), 1, {}, 20.0, [])
    assert plan.levels[(upper, 0, 0)] - plan.levels[(lower, 0, 0)] == gap


def test_a_supply_may_run_beside_a_sensitive_track():
    plan = ols_ctrl._route(_points(_beside_case("GATE", "VSS", 1.99)), 1, {}, 20.0, [])
    assert plan.levels[("VSS", 0, 0)] - plan.levels[("GATE", 0, 0)] == 1


def _trunk_case(low, high):
    points = [ols_ctrl.Point("A", 5.0, 0.0, 0), ols_ctrl.Point("A", 5.0, 0.0, 2),
              ols_ctrl.Point("B", low, 0.0, 1), ols_ctrl.Point("B", high, 0.0, 1)]
    return ols_ctrl._route(points, 3, {}, 12.0, [])


@pytest.mark.parametrize("low, high, side", [(1.0, 6.0, 1), (4.0, 9.0, -1)])
def test_trunk_clears_a_track_it_would_cross(low, high, side):
    plan = _trunk_case(low, high)
    x = plan.trunks["A"]
    reach = ols_ctrl.TRUNK / 2 + ols_ctrl.TRACK_END
    assert (x > high + reach) if side > 0 else (x < low - reach)
    assert abs(x - 5.0) < 2.0


def test_trunk_keeps_two_pitches_from_a_sensitive_trunk():
    points = [ols_ctrl.Point(net, 5.0, 0.0, channel) for net in ("GATE", "A") for channel in (0, 1)]
    plan = ols_ctrl._route(points, 2, {}, 12.0, [])
    assert abs(plan.trunks["GATE"] - plan.trunks["A"]) >= 2 * ols_ctrl.TRUNK_PITCH - 1e-9


def test_one_strip_chain_ends_apart(monkeypatch, limiter):
    monkeypatch.setattr(ctrl, "devices", lambda _: [*ctrl_cases.INVERTER_PORTS, ctrl_cases.ONE_STRIP])
    layout = geometry.new_layout()
    drawn = ols_ctrl.draw(layout, limiter.ctrl, exit_heights={}, floor=["MN MS", "MP"])
    stubs = db.Region(drawn.cell.begin_shapes_rec(layout.layer(*tech.LAYERS["met2"]))).merged()
    assert stubs.space_check(int(round(tech.SPACE["met2"] / layout.dbu))).is_empty()


def test_plates_in_no_columns_fail():
    cap = params.MimCap(width="10 um", length="10 um", count=2)
    with pytest.raises(ValueError, match="0 columns"):
        mimcap.draw(geometry.new_layout(), cap, 0)


# Crossing rule

def _wire(net, metal, x1, y1, x2, y2):
    return (net, metal, db.DBox(x1, y1, x2, y2))


@pytest.mark.parametrize("length, found", [(0.5, False), (0.51, True)])
def test_overlap_just_past_a_crossing_is_found(length, found):
    wires = [_wire("A", "met3", 0, 0, 10, 0.4), _wire("B", "met2", 2, 0.1, 2 + length, 0.3)]
    assert bool(ols_ctrl.overlaps(wires)) == found


def test_a_crossing_passes_and_one_net_may_overlap_itself():
    wires = [_wire("A", "met3", 0, 0, 10, 0.4), _wire("B", "met4", 2, -5, 2.4, 5),
             _wire("A", "met2", 0, 0, 10, 0.4)]
    assert ols_ctrl.overlaps(wires) == []


@pytest.mark.parametrize("order", [1, -1])
def test_longest_overlap_comes_first(order):
    wires = [_wire("A", "met3", 0, 0, 20, 0.4), _wire("B", "met4", 1, 0, 3, 0.4), _wire("C", "met4", 5, 0, 12, 0.4)]
    found = ols_ctrl.overlaps([wires[0]] + wires[1:][::order])
    assert [entry[1] for entry in found] == ["C", "B"]
    with pytest.raises(ValueError, match="the longest A along C on met3/met4 for 7.0 um"):
        ols_ctrl.check_overlaps(wires)


@pytest.mark.parametrize("wire, message", [(_wire("A", "met5", 0, 0, 1, 1), "met5"),
                                           (_wire("A", "met3", 0, 0, 0, 1), "empty wire")])
def test_garbled_wire_fails(wire, message):
    with pytest.raises(ValueError, match=message):
        ols_ctrl.overlaps([wire])


def test_cell_wiring_meets_the_crossing_rule_and_a_planted_overlap_fails(monkeypatch, limiter):
    seen = []
    check = ols_ctrl.check_overlaps
    monkeypatch.setattr(ols_ctrl, "check_overlaps", lambda wires: seen.append(list(wires)) or check(wires))
    ols_ctrl.draw(geometry.new_layout(), limiter.ctrl)
    wires = seen[0]
    assert ols_ctrl.overlaps(wires) == []
    net, _, track = next(wire for wire in wires if wire[1] == "met3" and wire[2].width() > 5)
    other = next(wire[0] for wire in wires if wire[0] != net)
    planted = (other, "met4", db.DBox(track.left, track.bottom, track.left + 2.0, track.top))
    monkeypatch.setattr(ols_ctrl, "check_overlaps", lambda wires: check(wires + [planted]))
    with pytest.raises(ValueError, match="overlaps past"):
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


def test_ctrl_stands_within_the_height_of_power(limiter):
    layout = geometry.new_layout()
    drawn = ols_limiter.draw(layout, limiter)
    box = drawn.bbox()
    assert box.height() == pytest.approx(layout.cell("ols_power").dbbox().height())
    assert box.width() * box.height() < 48000
    assert layout.cell("ols_ctrl").dbbox().height() <= 275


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


def test_no_stub_runs_under_a_bottom_plate(limiter):
    # the plates are not wiring, so the crossing rule of the plan does not see them
    layout = geometry.new_layout()
    drawn = ols_ctrl.draw(layout, limiter.ctrl)

    def region(name):
        return db.Region(drawn.cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()

    plates = region("met3").interacting(region("capm"))
    under = (region("met2") & plates).merged()
    assert all(max(box.bbox().width(), box.bbox().height()) * layout.dbu <= ols_ctrl.CROSSING for box in under.each())
