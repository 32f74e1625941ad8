import copy
import pathlib
import re
import tomllib

import klayout.db as db
import pytest

from orglimitsizer import netlist, params, tech
from orglimitsizer.layout import geometry, switch

ROOT = pathlib.Path(__file__).resolve().parents[1]
BASELINE = ROOT / "design" / "limiter.params.toml"


@pytest.fixture(scope="module")
def power():
    return params.load(BASELINE).power


def with_sense_fingers(count: int) -> params.Power:
    data = tomllib.loads(BASELINE.read_text())
    data["power"]["sense_fingers"] = count
    return params.Limiter.from_mapping(data, "limiter").power


def region(cell: db.Cell, name: str) -> db.Region:
    index = cell.layout().find_layer(*tech.LAYERS[name])
    return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()


@pytest.fixture(scope="module")
def layout(power):
    layout = geometry.new_layout()
    switch.draw(layout, power)
    return layout


@pytest.fixture(scope="module")
def drawn(layout):
    return layout.cell("ols_power_switch")


# Netlist

def devices(lines: list[str], name: str) -> list[str]:
    """Lines of the device `name`, or of every device whose name starts with `name` if it ends in _."""
    return [line for line in lines
            if (line.split()[0].startswith(name) if name.endswith("_") else line.split()[0] == name)]


def multiplier(line: str) -> int:
    return int(re.search(r"\bm=(\d+)", line).group(1))


def test_segments_are_spans_of_four_fingers_on_two_units(power):
    lines = netlist.power_lines(power)
    fingers, units = devices(lines, "XMP_"), devices(lines, "XRP_")
    assert len(fingers) == len(units) == 50
    assert {multiplier(line) for line in fingers} == {4} and {multiplier(line) for line in units} == {2}
    assert sum(multiplier(line) for line in fingers) == power.mp_fingers == 200
    assert " w=20 l=0.15 " in fingers[0]


def test_lone_ms_has_an_off_finger_on_its_stripe(power):
    lines = netlist.power_lines(power)
    (ms,), (off,), (dummies,) = devices(lines, "XMS"), devices(lines, "XMO"), devices(lines, "XMD")
    assert ms.split()[1:5] == ["VOUT", "GATE", "SNS", "VIN"] and multiplier(ms) == 1
    assert off.split()[1:5] == ["VOUT", "VIN", "SNS", "VIN"] and multiplier(off) == 1
    assert dummies.split()[1:5] == ["VOUT", "GATE", "VOUT", "VIN"] and multiplier(dummies) == 6


def test_two_sense_fingers_leave_out_the_off_finger():
    lines = netlist.power_lines(with_sense_fingers(2))
    assert multiplier(devices(lines, "XMS")[0]) == 2
    assert devices(lines, "XMO") == []
    assert multiplier(devices(lines, "XMD")[0]) == 6


# Drawing

def test_stripes_of_a_column():
    assert [switch.stripe_net(k, False) for k in range(8)] == ["D", "S"] * 4
    assert [switch.stripe_net(k, True) for k in range(8)] == ["D"] * 4 + ["SNS"] + ["D"] * 3


def test_rows_keep_their_units_apart(power):
    frame = switch.Frame(0.56, 20.0, 6.42, power.mp.rows, power.mp.columns)
    for row in range(frame.rows - 1):
        over, under = frame.side(row, 1), frame.side(row + 1, -1)
        # outer ends of the units over one row and under the next
        assert under.y(under.outer) - over.y(over.outer) == pytest.approx(switch.UNIT_GAP)
    assert frame.side(0, -1).y(frame.side(0, -1).outer) == pytest.approx(0)
    assert frame.side(frame.rows - 1, 1).y(frame.side(frame.rows - 1, 1).outer) == pytest.approx(frame.top)


def test_every_finger_is_drawn(drawn, power):
    diff, poly = region(drawn, "diff"), region(drawn, "poly")
    channels = diff & poly
    assert channels.count() == power.mp_fingers + 8
    widths = {round(polygon.bbox().height() * drawn.layout().dbu, 3) for polygon in channels.each()}
    assert widths == {20.0}


def test_off_finger_stays_clear_of_the_gate_bar(drawn, power):
    poly = region(drawn, "poly")
    # the gate bars join all but the off finger into one poly shape per row
    pieces = sorted(poly.each(), key=lambda polygon: polygon.area())
    off = [polygon for polygon in pieces if polygon.bbox().height() * drawn.layout().dbu > 19
           and polygon.bbox().width() * drawn.layout().dbu < 1]
    assert len(off) == power.off_fingers == 1
    others = poly - db.Region(off[0])
    space = int(round(tech.SPACE.get("poly", 0.21) / drawn.layout().dbu))
    assert db.Region(off[0]).separation_check(others, space).is_empty()


def test_two_sense_fingers_join_the_bar():
    layout = geometry.new_layout()
    switch.draw(layout, with_sense_fingers(2))
    cell = layout.cell("ols_power_switch")
    loose = [polygon for polygon in region(cell, "poly").each()
             if polygon.bbox().height() * layout.dbu > 19 and polygon.bbox().width() * layout.dbu < 1]
    assert loose == []


def test_each_column_is_tapped_on_one_side(power):
    sense = power.mp.sense_column
    for row in range(power.mp.rows):
        for column in range(power.mp.columns):
            sides = [switch.tapped(sense, row, column, sign) for sign in (-1, 1)]
            assert sides.count(True) == 1, (row, column)
    assert switch.tapped(sense, *sense, 1)


def test_odd_trim_run_count_fails(power, monkeypatch):
    monkeypatch.setattr(switch, "TRIM_RUNS", 13)
    with pytest.raises(ValueError, match="trim"):
        switch.draw(geometry.new_layout(), power)


def test_trim_just_inside_the_unit_draws(power, monkeypatch):
    monkeypatch.setattr(switch, "TRIM_RUNS", switch.max_trim_runs(power))
    switch.draw(geometry.new_layout(), power)
    monkeypatch.setattr(switch, "TRIM_RUNS", switch.max_trim_runs(power) + 2)
    with pytest.raises(ValueError, match="trim"):
        switch.draw(geometry.new_layout(), power)
