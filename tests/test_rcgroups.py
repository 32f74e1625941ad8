import subprocess
import sys
from pathlib import Path

import pytest

from orglimitsizer import rcgroups

# tests/cases is a plain folder, not a package
sys.path.insert(0, str(Path(__file__).parent / "cases"))
import rcgroups_cases as cases  # noqa: E402



@pytest.fixture
def gds(tmp_path):
    return cases.layout(tmp_path / "small.gds")


def regions(gds, res_ext, depth: int = 1) -> rcgroups.RegionTable:
    return rcgroups.count_regions(gds, cases.CELL, res_ext, depth)


def probe(tmp_path, gds, x: float, y: float, depth: int = 1) -> str:
    """Region of one extra rnode at (x, y) added to the small network."""
    path = cases.res_ext(tmp_path / "probe.res.ext", dict(cases.NODES, probe=(x, y)))
    expected = cases.DEPTH_1 if depth == 1 else cases.DEPTH_2
    table = regions(gds, path, depth)
    grown = [row.region for row in table.rows if row.nodes != expected.get(row.region, (0, 0))[1]]
    assert len(grown) == 1, table.rows
    return grown[0]


def fails(call, *fragments: str):
    with pytest.raises(rcgroups.InputError) as caught:
        call()
    for fragment in fragments:
        assert fragment in str(caught.value), str(caught.value)
    return str(caught.value)


# Counts by region

@pytest.mark.parametrize("depth, expected", [(1, cases.DEPTH_1), (2, cases.DEPTH_2)])
def test_counts_per_region(tmp_path, gds, depth, expected):
    table = regions(gds, cases.res_ext(tmp_path / "flat.res.ext"), depth)
    assert {region: counts for region, counts in table.counts().items() if counts != (0, 0)} == expected
    assert (table.total.resistors, table.total.nodes) == (len(cases.RESISTORS), len(cases.NODES))
    assert sum(row.resistors for row in table.rows) == table.total.resistors
    assert sum(row.nodes for row in table.rows) == table.total.nodes
    assert table.unit == pytest.approx(cases.UNIT)


def test_busiest_node_per_region(tmp_path, gds):
    table = regions(gds, cases.res_ext(tmp_path / "flat.res.ext"), 2)
    picks = {row.region: (row.busiest_node, row.busiest_resistors) for row in table.rows}
    assert picks["bank"] == ("b1", 3)
    assert picks["ols_sense"] == ("s1", 3)
    assert picks["wiring"] == ("w2", 2)
    assert picks["bank/ols_res_unit"] == ("u1b", 2)


@pytest.mark.parametrize("order", ["busy node first", "busy node second"])
def test_most_resistors_on_one_node(tmp_path, gds, order):
    nodes = {"p": (32.0, 2.0), "a": (31.0, 1.0), "b": (33.0, 1.0), "c": (37.0, 9.0),
             "q": (38.0, 8.0), "d": (39.0, 9.0)}
    resistors = [("p", "a"), ("p", "b"), ("p", "c"), ("q", "c"), ("q", "d")]
    if order == "busy node second":
        nodes = dict(reversed(nodes.items()))
        resistors.reverse()
    table = regions(gds, cases.res_ext(tmp_path / "busy.res.ext", nodes, resistors))
    sense = table.row("ols_sense")
    assert (sense.resistors, sense.nodes) == (5, 6)
    assert (sense.busiest_node, sense.busiest_resistors) == ("p", 3)
    assert (table.total.busiest_node, table.total.busiest_resistors) == ("p", 3)


# Region borders

@pytest.mark.parametrize("x, y, region", [
    (30.0, 5.0, "ols_sense"), (29.995, 5.0, "wiring"),
    (10.0, 10.0, "bank"), (10.0, 10.005, "wiring"),
])
def test_instance_box_edge(tmp_path, gds, x, y, region):
    assert probe(tmp_path, gds, x, y) == region


@pytest.mark.parametrize("x, y, region", [(6.0, 3.0, "bank/ols_res_unit"), (6.005, 3.0, "bank")])
def test_unit_box_edge_at_depth_2(tmp_path, gds, x, y, region):
    assert probe(tmp_path, gds, x, y, depth=2) == region


@pytest.mark.parametrize("x, y, region", [
    (43.495, 5.0, "rings"), (43.505, 5.0, "wiring"),
    (28.495, 5.0, "rings"), (28.505, 5.0, "wiring"),
    (43.35, 13.35, "rings"), (43.36, 13.36, "wiring"),
], ids=["outside within", "outside past", "hole within", "hole past", "corner within", "corner past"])
def test_tap_distance(tmp_path, gds, x, y, region):
    assert probe(tmp_path, gds, x, y) == region


def test_rnode_off_the_layout(tmp_path, gds):
    assert probe(tmp_path, gds, 43.995, 5.0) == "wiring"
    path = cases.res_ext(tmp_path / "off.res.ext", dict(cases.NODES, probe=(44.005, 5.0)))
    line = 2 + len(cases.NODES) + 1
    fails(lambda: regions(gds, path), f"{path}:{line}: rnode \"probe\" at (44.005, 5.000) um lies outside cell")


def test_scale_that_does_not_fit_the_layout(tmp_path, gds):
    path = cases.res_ext(tmp_path / "si.res.ext", scale="scale 1000 1 0.5")
    fails(lambda: regions(gds, path), f"{path}:1: ", "scale line does not give the layout's unit")


# Reduced netlist

@pytest.mark.parametrize("order", ["large net first", "large net second"])
def test_nets_largest_first(tmp_path, order):
    nets = {"VOUT": 15, "VIN": 12, "SNS": 3, "REF": 2}
    if order == "large net second":
        nets = dict(reversed(nets.items()))
    table = rcgroups.net_table(cases.netlist(tmp_path / "reduced.spice", nets))
    rows = [(row.net, row.resistors, row.nodes, row.terminal_nodes, row.nets) for row in table.rows]
    assert rows == [("VOUT", 15, 16, 2, 1), ("VIN", 12, 13, 2, 1), ("other nets", 5, 7, 4, 2)]
    total = table.total
    assert (total.resistors, total.nodes, total.terminal_nodes, total.nets) == (32, 36, 8, 4)


def test_markdown_tables(tmp_path, gds):
    table = regions(gds, cases.res_ext(tmp_path / "flat.res.ext"))
    lines = rcgroups.region_markdown(table).splitlines()
    assert lines[0].split("|")[1:-1] == [" region    ", " resistors ", " nodes ", " most resistors on one node "]
    assert lines[1].startswith("|:---") and lines[1].count(":|") == 2
    assert lines[2].split("|")[1:-1] == [" bank      ", "         5 ", "     6 ", " 3 (b1)                     "]
    assert lines[-1].startswith("| total ")

    nets = rcgroups.net_table(cases.netlist(tmp_path / "reduced.spice", {"VIN": 12, "SNS": 3}))
    lines = rcgroups.net_markdown(nets).splitlines()
    assert [line.split("|")[1].strip() for line in lines[2:]] == ["VIN", "other nets (1 net)", "total (2 nets)"]


def test_command_line(tmp_path, gds):
    res_ext = cases.res_ext(tmp_path / "flat.res.ext")
    spice = cases.netlist(tmp_path / "reduced.spice", {"VIN": 12, "VOUT": 15})
    command = [sys.executable, "-m", "orglimitsizer.rcgroups", "--gds", gds, "--cell", cases.CELL,
               "--res-ext", res_ext, "--netlist", spice, "--depth", "2"]
    done = subprocess.run(command, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    tables = done.stdout.split("\n\n")
    assert len(tables) == 2
    assert "| bank/ols_res_unit |" in tables[0]
    assert tables[1].splitlines()[2].startswith("| VOUT ")

    broken = cases.write(tmp_path / "broken.res.ext", cases.network_lines()[1:])
    assert rcgroups.main(["--gds", gds, "--cell", cases.CELL, "--res-ext", broken]) != 0


# Inputs that cannot be counted

def replace(index: int, text: str):
    return lambda lines: lines[:index] + [text] + lines[index + 1:]


def insert(index: int, text: str):
    return lambda lines: lines[:index] + [text] + lines[index:]


FIRST_RNODE = 2
FIRST_RESIST = 2 + len(cases.NODES)
LAST = len(cases.network_lines()) - 1

GARBLED = {
    "unknown line": (insert(3, 'node "x" 0 0 0 0 0'), 4, "unknown line"),
    "blank line": (insert(3, ""), 4, "blank line"),
    "rnode without type": (replace(FIRST_RNODE, 'rnode "u1a" 0 1.25 600 600'), 3, "rnode line is not"),
    "rnode off the grid": (replace(FIRST_RNODE, 'rnode "u1a" 0 1.25 600.5 600 0'), 3, "rnode line is not"),
    "rnode declared twice": (insert(FIRST_RESIST, 'rnode "u1a" 0 1.25 600 600 0'), FIRST_RESIST + 1,
                             "declared again (first on line 3)"),
    "resist with a word": (replace(FIRST_RESIST, 'resist "u1a" "u1b" ohms'), FIRST_RESIST + 1, "resist line is not"),
    "resist without quotes": (replace(FIRST_RESIST, "resist u1a u1b 12.5"), FIRST_RESIST + 1, "resist line is not"),
    "resist to nowhere": (replace(FIRST_RESIST, 'resist "u1a" "ghost" 12.5'), FIRST_RESIST + 1,
                          'names rnode "ghost", which is never declared'),
    "killnode with two names": (replace(1, 'killnode "a#" "b#"'), 2, "killnode line is not"),
    "device of no class": (replace(LAST, "device widget x 1 1 2 2 a b c d"), LAST + 1, "device line is not"),
    "second scale line": (insert(3, cases.SCALE), 4, "second scale line"),
    "no scale line": (lambda lines: lines[1:], 1, "killnode line before the scale line"),
    "scale of letters": (replace(0, "scale 1000 1 abc"), 1, "scale line is not"),
    "scale of zero": (replace(0, "scale 1000 1 0"), 1, "must be positive"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_res_ext(tmp_path, gds, name):
    edit, line, fragment = GARBLED[name]
    path = cases.write(tmp_path / "garbled.res.ext", edit(cases.network_lines()))
    fails(lambda: regions(gds, path), f"{path}:{line}: ", fragment)


def test_res_ext_without_resistors(tmp_path, gds):
    lines = [line for line in cases.network_lines() if not line.startswith("resist")]
    path = cases.write(tmp_path / "bare.res.ext", lines)
    fails(lambda: regions(gds, path), f"{path}: no resist line")


def test_missing_and_empty_inputs(tmp_path, gds):
    res_ext = cases.res_ext(tmp_path / "flat.res.ext")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    binary = tmp_path / "binary.res.ext"
    binary.write_bytes(b"scale 1000 1 500000\n\xff\xfe\n")

    fails(lambda: regions(gds, tmp_path / "absent.res.ext"), f"no such file {tmp_path / 'absent.res.ext'}")
    fails(lambda: regions(gds, empty), f"{empty} is empty")
    fails(lambda: regions(gds, binary), f"{binary}:2: not a text file")
    fails(lambda: regions(tmp_path / "absent.gds", res_ext), "no such file")
    fails(lambda: regions(empty, res_ext), f"{empty} is empty")
    fails(lambda: regions(res_ext, res_ext), f"{res_ext} is not a GDS stream")
    fails(lambda: rcgroups.count_regions(gds, "nocell", res_ext), f"no cell nocell in {gds}")
    fails(lambda: rcgroups.net_table(tmp_path / "absent.spice"), "no such file")
    fails(lambda: rcgroups.net_table(empty), f"{empty} is empty")


@pytest.mark.parametrize("line, fragment", [
    ("Rw9 VIN__n1", "resistor is not"),
    ("Cw9 VIN__n1 VIN 1e-15 junk", "capacitor is not"),
    ("X9 VIN__n1 VIN res_generic w=4 l=5", "device is not"),
    ("Q9 VIN__n1 VIN VSS npn", "unknown line"),
    (".include models.spice", "unknown line"),
])
def test_garbled_netlist(tmp_path, line, fragment):
    lines = cases.netlist_lines({"VIN": 12})
    path = cases.write(tmp_path / "garbled.spice", lines[:3] + [line] + lines[3:])
    fails(lambda: rcgroups.net_table(path), f"{path}:4: ", fragment)


def test_netlist_without_wire_resistors(tmp_path):
    lines = [line for line in cases.netlist_lines({"VIN": 12}) if not line.startswith("R")]
    path = cases.write(tmp_path / "lumped.spice", lines)
    fails(lambda: rcgroups.net_table(path), f"{path}: no wire resistor")
