"""Where the wire resistors of Magic's resistance extraction come from, by layout region and by net."""

from __future__ import annotations

import argparse
import dataclasses
import fnmatch
import os
import re
import sys

import klayout.db as db
import numpy as np

from . import gdsfile, tech

# Region names for the top-level cells of ols_power. Any other cell keeps its own name.
REGION_NAMES = {
    "ols_power_switch": "array",
    "ols_rp_rs": "bank",
    "ols_rref": "rref",
    "ols_mim_*": "cref",
    "ols_clamp_*": "clamp",
}
RINGS, WIRING, OTHER, TOTAL = "rings", "wiring", "other nets", "total"

# Distances in um
RING_DISTANCE = 0.5
LAYOUT_MARGIN = 1.0

# ext(5) gives lscale in centimicrons per unit, but the ngspice style of
# sky130A sets "lambda 1E6" so that SPICE lengths come out in microns for the
# models' ".option scale 1E6". The lscale it writes is therefore a million
# times too large, and 500000 stands for 0.005 um.
UM_PER_LSCALE = 0.01 / 1e6

# A wrong unit either pushes rnodes out of the cell, which is caught line by
# line, or huddles them all near the origin. To catch the second case we
# require the rnodes to span at least this share of the cell in x or in y.
MIN_SPREAD = 0.25

# Reduced nets with fewer wire resistors than this share one row
MIN_NET_RESISTORS = 10

RES_EXT_KINDS = ("scale", "killnode", "rnode", "resist", "device")
DEVICE_CLASSES = {"fet", "mosfet", "asymmetric", "bjt", "devres", "devcap", "devcaprev", "vsource",
                  "diode", "pdiode", "ndiode", "subckt", "rsubckt", "msubckt", "csubckt"}
DEVICE_MIN_TOKENS = 11

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
INTEGER = re.compile(r"[-+]?\d+")
QUOTED = re.compile(r'"([^"\s]+)"')
PARAMETER = re.compile(r"[A-Za-z_]\w*=\S+")



class InputError(Exception):
    pass


# Magic's rc network

@dataclasses.dataclass
class RcNetwork:
    path: str
    unit: float                 # um per coordinate unit
    scale_line: int
    names: list[str]
    lines: list[int]            # line of each rnode
    points: np.ndarray          # (nodes, 2) in um
    ends: np.ndarray            # (resistors, 2) rnode indices

    @property
    def midpoints(self) -> np.ndarray:
        return (self.points[self.ends[:, 0]] + self.points[self.ends[:, 1]]) / 2

    def resistors_per_node(self) -> np.ndarray:
        return np.bincount(self.ends.ravel(), minlength=len(self.names))


def read_text(path) -> list[str]:
    path = str(path)
    if not os.path.exists(path):
        raise InputError(f"no such file {path}")
    if not os.path.isfile(path):
        raise InputError(f"{path} is not a file")
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except OSError as error:
        raise InputError(f"cannot open {path}: {error.strerror}") from None
    try:
        text = data.decode("ascii")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise InputError(f"{path}:{line}: not a text file (byte {error.start} is not ASCII)") from None
    if not text.strip():
        raise InputError(f"{path} is empty")
    lines = text.split("\n")
    if lines[-1] == "":
        lines.pop()
    return [line.rstrip("\r") for line in lines]


def is_number(token: str) -> bool:
    return NUMBER.fullmatch(token) is not None


def is_integer(token: str) -> bool:
    return INTEGER.fullmatch(token) is not None


def unquote(token: str) -> str | None:
    match = QUOTED.fullmatch(token)
    return match.group(1) if match else None


def read_res_ext(path) -> RcNetwork:
    path = str(path)
    lines = read_text(path)
    names, node_lines, coordinates = [], [], []
    index: dict[str, int] = {}
    resists: list[tuple[str, str, int]] = []
    unit = None
    scale_line = 0

    for number, line in enumerate(lines, 1):
        tokens = line.split()
        where = f"{path}:{number}"
        if not tokens:
            raise InputError(f"{where}: blank line (Magic writes none)")
        kind = tokens[0]
        if kind not in RES_EXT_KINDS:
            raise InputError(f"{where}: unknown line '{shorten(line)}'")
        if unit is None and kind != "scale":
            raise InputError(f"{where}: {kind} line before the scale line, which Magic writes first")

        if kind == "scale":
            if unit is not None:
                raise InputError(f"{where}: second scale line (the first is on line {scale_line})")
            if len(tokens) != 4 or not all(map(is_integer, tokens[1:3])) or not is_number(tokens[3]):
                raise InputError(f"{where}: scale line is not 'scale rscale cscale lscale': '{shorten(line)}'")
            lscale = float(tokens[3])
            if lscale <= 0:
                raise InputError(f"{where}: scale line gives lscale {tokens[3]}, which must be positive")
            unit = lscale * UM_PER_LSCALE
            scale_line = number

        elif kind == "killnode":
            if len(tokens) != 2 or unquote(tokens[1]) is None:
                raise InputError(f"{where}: killnode line is not 'killnode \"NODE\"': '{shorten(line)}'")

        elif kind == "rnode":
            name = unquote(tokens[1]) if len(tokens) == 7 else None
            if (name is None or not all(map(is_number, tokens[2:4]))
                    or not all(map(is_integer, tokens[4:6]))):
                raise InputError(f"{where}: rnode line is not 'rnode \"NODE\" R C X Y TYPE': '{shorten(line)}'")
            if name in index:
                first = node_lines[index[name]]
                raise InputError(f"{where}: rnode \"{name}\" is declared again (first on line {first})")
            index[name] = len(names)
            names.append(name)
            node_lines.append(number)
            coordinates.append((int(tokens[4]), int(tokens[5])))

        elif kind == "resist":
            ends = [unquote(token) for token in tokens[1:3]] if len(tokens) == 4 else [None]
            if None in ends or not is_number(tokens[3]):
                raise InputError(f"{where}: resist line is not 'resist \"NODE_A\" \"NODE_B\" OHMS': "
                                 f"'{shorten(line)}'")
            resists.append((ends[0], ends[1], number))

        elif kind == "device":
            if (len(tokens) < DEVICE_MIN_TOKENS or tokens[1] not in DEVICE_CLASSES
                    or not all(map(is_integer, tokens[3:7]))):
                raise InputError(f"{where}: device line is not 'device CLASS TYPE XL YL XH YH TERMINALS...': "
                                 f"'{shorten(line)}'")

    if not resists:
        raise InputError(f"{path}: no resist line in {len(lines)} lines, so there is no rc network to count")

    # Resistor ends
    ends = np.empty((len(resists), 2), dtype=np.int64)
    for row, (first, second, number) in enumerate(resists):
        for column, name in enumerate((first, second)):
            if name not in index:
                raise InputError(f"{path}:{number}: resist names rnode \"{name}\", which is never declared")
            ends[row, column] = index[name]

    points = np.array(coordinates, dtype=float).reshape(-1, 2) * unit
    return RcNetwork(path, unit, scale_line, names, node_lines, points, ends)


def shorten(line: str, length: int = 60) -> str:
    line = line.strip()
    return line if len(line) <= length else line[:length - 3] + "..."


# Layout regions

@dataclasses.dataclass
class Floorplan:
    path: str
    cell: str
    depth: int
    box: tuple[float, float, float, float]     # top cell, um
    boxes: np.ndarray                          # (boxes, 4) left, bottom, right, top in um
    box_regions: list[int]                     # region of each box
    regions: list[str]
    tap_edges: np.ndarray                      # (edges, 4) x1, y1, x2, y2 in um

    def locate(self, x: float, y: float) -> str:
        return self.regions[self.classify(np.array([[x, y]]))[0]]

    def classify(self, points: np.ndarray) -> np.ndarray:
        """Region index of each point: the smallest instance box holding it, else rings or wiring."""
        found = np.full(len(points), -1, dtype=np.int64)
        x, y = points[:, 0], points[:, 1]
        for box, region in zip(self.boxes, self.box_regions):
            inside = (found < 0) & (x >= box[0]) & (x <= box[2]) & (y >= box[1]) & (y <= box[3])
            found[inside] = region

        outside = np.flatnonzero(found < 0)
        near = tap_distance(points[outside], self.tap_edges) <= RING_DISTANCE + 1e-9
        found[outside] = np.where(near, self.regions.index(RINGS), self.regions.index(WIRING))
        return found


def region_name(cell_name: str, names: dict[str, str] = REGION_NAMES) -> str:
    for pattern, name in names.items():
        if fnmatch.fnmatchcase(cell_name, pattern):
            return name
    return cell_name


def load_layout(path, cell_name: str) -> tuple[db.Layout, db.Cell]:
    try:
        return gdsfile.load(path, cell_name)
    except gdsfile.GdsError as error:
        raise InputError(str(error)) from None


def member_boxes(instance: db.Instance, parent: db.DCplxTrans) -> list[tuple[db.DBox, db.Cell, db.DCplxTrans]]:
    """Box, cell and transformation of each member of an instance (array members one by one)."""
    cell = instance.cell
    found = []
    for trans in instance.dcell_inst.each_cplx_trans():
        placed = parent * trans
        found.append((cell.dbbox().transformed(placed), cell, placed))
    return found


def read_floorplan(path, cell_name: str, depth: int = 1, names: dict[str, str] = REGION_NAMES) -> Floorplan:
    if depth not in (1, 2):
        raise ValueError(f"depth must be 1 or 2, not {depth}")
    layout, top = load_layout(path, cell_name)
    cell_box = top.dbbox()
    if cell_box.empty():
        raise InputError(f"cell {cell_name} in {path} is empty")

    # Instance boxes
    regions: list[str] = []
    placed = []
    for instance in top.each_inst():
        for box, cell, trans in member_boxes(instance, db.DCplxTrans()):
            parent = region_name(cell.name, names)
            placed.append((box, parent))
            if depth == 2:
                for child in cell.each_inst():
                    for child_box, child_cell, _ in member_boxes(child, trans):
                        placed.append((child_box, f"{parent}/{region_name(child_cell.name, names)}"))
    for _, region in placed:
        if region not in regions:
            regions.append(region)
    regions += [RINGS, WIRING]

    # Nested or overlapping boxes go to the smallest, so a unit wins over its bank
    placed.sort(key=lambda item: item[0].area())
    corners = [(box.left, box.bottom, box.right, box.top) for box, _ in placed]
    boxes = np.array(corners, dtype=float).reshape(-1, 4)
    box_regions = [regions.index(region) for _, region in placed]

    # Tap edges of the top cell itself
    number, datatype = tech.LAYERS["tap"]
    edges = []
    index = layout.find_layer(number, datatype)
    if index is not None:
        for edge in db.Region(top.shapes(index)).merged().edges().each():
            edges.append((edge.x1, edge.y1, edge.x2, edge.y2))
    tap_edges = np.array(edges, dtype=float).reshape(-1, 4) * layout.dbu

    box = (cell_box.left, cell_box.bottom, cell_box.right, cell_box.top)
    return Floorplan(str(path), cell_name, depth, box, boxes, box_regions, regions, tap_edges)


def tap_distance(points: np.ndarray, edges: np.ndarray, chunk: int = 4096) -> np.ndarray:
    """Distance from each point to the tap, zero inside it."""
    distance = np.full(len(points), np.inf)
    if len(edges) == 0:
        return distance
    x1, y1, x2, y2 = (edges[:, column] for column in range(4))
    dx, dy = x2 - x1, y2 - y1
    length = np.maximum(dx * dx + dy * dy, 1e-30)
    for start in range(0, len(points), chunk):
        x = points[start:start + chunk, 0:1]
        y = points[start:start + chunk, 1:2]
        along = np.clip(((x - x1) * dx + (y - y1) * dy) / length, 0.0, 1.0)
        nearest = np.hypot(x1 + along * dx - x, y1 + along * dy - y).min(axis=1)

        # Even-odd rule on a ray towards +x
        spans = (y1 > y) != (y2 > y)
        with np.errstate(divide="ignore", invalid="ignore"):
            cross = x < x1 + (y - y1) * dx / np.where(dy == 0, 1.0, dy)
        inside = (spans & cross).sum(axis=1) % 2 == 1
        distance[start:start + chunk] = np.where(inside, 0.0, nearest)
    return distance


# Region table

@dataclasses.dataclass
class RegionRow:
    region: str
    resistors: int
    nodes: int
    busiest_node: str | None
    busiest_resistors: int


@dataclasses.dataclass
class RegionTable:
    rows: list[RegionRow]
    total: RegionRow
    depth: int
    unit: float

    def row(self, region: str) -> RegionRow:
        for row in self.rows:
            if row.region == region:
                return row
        raise KeyError(region)

    def counts(self) -> dict[str, tuple[int, int]]:
        return {row.region: (row.resistors, row.nodes) for row in self.rows}


def check_placement(network: RcNetwork, floorplan: Floorplan):
    """Every rnode must lie on the layout, and together they must fill a fair part of it."""
    left, bottom, right, top = floorplan.box
    x, y = network.points[:, 0], network.points[:, 1]
    off = ((x < left - LAYOUT_MARGIN) | (x > right + LAYOUT_MARGIN)
           | (y < bottom - LAYOUT_MARGIN) | (y > top + LAYOUT_MARGIN))
    if off.any():
        first = int(np.flatnonzero(off)[0])
        raise InputError(
            f"{network.path}:{network.lines[first]}: rnode \"{network.names[first]}\" at "
            f"({x[first]:.3f}, {y[first]:.3f}) um lies outside cell {floorplan.cell} of {floorplan.path} "
            f"({left:.3f}, {bottom:.3f}; {right:.3f}, {top:.3f}), so the extraction is not of this layout "
            f"({off.sum()} rnodes outside)")

    width, height = right - left, top - bottom
    spread_x, spread_y = np.ptp(x), np.ptp(y)
    if spread_x < MIN_SPREAD * width and spread_y < MIN_SPREAD * height:
        raise InputError(
            f"{network.path}:{network.scale_line}: at {network.unit:g} um per unit the rnodes span only "
            f"{spread_x:.3f} x {spread_y:.3f} um of the {width:.3f} x {height:.3f} um cell {floorplan.cell}, "
            f"so the scale line does not give the layout's unit")


def busiest(indices: np.ndarray, degree: np.ndarray, names: list[str]) -> tuple[str | None, int]:
    if len(indices) == 0:
        return None, 0
    pick = indices[int(np.argmax(degree[indices]))]
    return names[pick], int(degree[pick])


def region_table(network: RcNetwork, floorplan: Floorplan) -> RegionTable:
    check_placement(network, floorplan)
    node_regions = floorplan.classify(network.points)
    resistor_regions = floorplan.classify(network.midpoints)
    degree = network.resistors_per_node()
    count = len(floorplan.regions)
    resistors = np.bincount(resistor_regions, minlength=count)
    nodes = np.bincount(node_regions, minlength=count)

    rows = []
    for region, name in enumerate(floorplan.regions):
        node, most = busiest(np.flatnonzero(node_regions == region), degree, network.names)
        rows.append(RegionRow(name, int(resistors[region]), int(nodes[region]), node, most))
    rows.sort(key=lambda row: (-row.resistors, -row.nodes, row.region))

    node, most = busiest(np.arange(len(network.names)), degree, network.names)
    total = RegionRow(TOTAL, len(network.ends), len(network.names), node, most)
    return RegionTable(rows, total, floorplan.depth, network.unit)


def count_regions(gds, cell: str, res_ext, depth: int = 1) -> RegionTable:
    floorplan = read_floorplan(gds, cell, depth)
    return region_table(read_res_ext(res_ext), floorplan)


# Reduced netlist

@dataclasses.dataclass
class NetRow:
    net: str
    resistors: int
    nodes: int
    terminal_nodes: int
    nets: int = 1


@dataclasses.dataclass
class NetTable:
    rows: list[NetRow]
    total: NetRow

    def row(self, net: str) -> NetRow:
        for row in self.rows:
            if row.net == net:
                return row
        raise KeyError(net)


def net_of(node: str) -> str:
    return node.split("__", 1)[0]


def spice_cards(path: str, lines: list[str]) -> list[tuple[int, list[str]]]:
    """Cards with their first line number, continuation lines joined."""
    cards: list[tuple[int, list[str]]] = []
    for number, line in enumerate(lines, 1):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].startswith("+"):
            if not cards:
                raise InputError(f"{path}:{number}: continuation line with nothing to continue")
            rest = [tokens[0][1:]] if len(tokens[0]) > 1 else []
            cards[-1][1].extend(rest + tokens[1:])
            continue
        cards.append((number, tokens))
    return cards


def net_table(path, min_resistors: int = MIN_NET_RESISTORS) -> NetTable:
    path = str(path)
    lines = read_text(path)
    resistors: dict[str, int] = {}
    nodes: dict[str, set[str]] = {}
    terminals: dict[str, set[str]] = {}
    wires = 0

    def add(node: str, terminal: bool = False):
        net = net_of(node)
        nodes.setdefault(net, set()).add(node)
        terminals.setdefault(net, set())
        if terminal:
            terminals[net].add(node)

    for number, tokens in spice_cards(path, lines):
        where = f"{path}:{number}"
        card = tokens[0]
        letter = card[0].upper()
        if card.lower() in (".subckt", ".ends", ".end"):
            continue

        if letter in "RC":
            if len(tokens) < 4 or not all(PARAMETER.fullmatch(token) for token in tokens[4:]):
                kind = "resistor" if letter == "R" else "capacitor"
                raise InputError(f"{where}: {kind} is not '{letter}NAME NODE NODE VALUE': "
                                 f"'{shorten(' '.join(tokens))}'")
            add(tokens[1])
            add(tokens[2])
            if letter == "R":
                wires += 1
                # A wire resistor between two nets counts on both, and once in the total
                for net in {net_of(tokens[1]), net_of(tokens[2])}:
                    resistors[net] = resistors.get(net, 0) + 1

        elif letter == "X":
            model = next((at for at, token in enumerate(tokens) if token.startswith("sky130_")), None)
            if model is None or model < 2:
                raise InputError(f"{where}: device is not 'XNAME NODE... sky130_MODEL ...': "
                                 f"'{shorten(' '.join(tokens))}'")
            for node in tokens[1:model]:
                add(node, terminal=True)

        else:
            raise InputError(f"{where}: unknown line '{shorten(' '.join(tokens))}'")

    if wires == 0:
        raise InputError(f"{path}: no wire resistor (R line) in {len(lines)} lines, "
                         "so the netlist does not come from an rc extraction")

    rows = [NetRow(net, resistors.get(net, 0), len(nodes[net]), len(terminals[net])) for net in nodes]
    rows.sort(key=lambda row: (-row.resistors, -row.nodes, row.net))
    large = [row for row in rows if row.resistors >= min_resistors]
    small = [row for row in rows if row.resistors < min_resistors]
    if small:
        large.append(NetRow(OTHER, sum(row.resistors for row in small), sum(row.nodes for row in small),
                            sum(row.terminal_nodes for row in small), len(small)))
    total = NetRow(TOTAL, wires, sum(row.nodes for row in rows), sum(row.terminal_nodes for row in rows), len(rows))
    return NetTable(large, total)


# Markdown

def markdown(header: list[str], rows: list[list[str]], numeric: list[bool]) -> str:
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]

    def line(cells):
        padded = [cell.rjust(width) if right else cell.ljust(width)
                  for cell, width, right in zip(cells, widths, numeric)]
        return "| " + " | ".join(padded) + " |"

    rule = ["-" * (width + 1) + ":" if right else ":" + "-" * (width + 1) for width, right in zip(widths, numeric)]
    return "\n".join([line(header), "|" + "|".join(rule) + "|"] + [line(row) for row in rows])


def region_markdown(table: RegionTable) -> str:
    def cells(row: RegionRow) -> list[str]:
        most = f"{row.busiest_resistors:,} ({row.busiest_node})" if row.busiest_node else "-"
        return [row.region, f"{row.resistors:,}", f"{row.nodes:,}", most]

    rows = [cells(row) for row in table.rows] + [cells(table.total)]
    return markdown(["region", "resistors", "nodes", "most resistors on one node"], rows,
                    [False, True, True, False])


def net_markdown(table: NetTable) -> str:
    def cells(row: NetRow) -> list[str]:
        name = row.net
        if row.net in (OTHER, TOTAL):
            name += f" ({row.nets} net)" if row.nets == 1 else f" ({row.nets} nets)"
        return [name, f"{row.resistors:,}", f"{row.nodes:,}", f"{row.terminal_nodes:,}"]

    rows = [cells(row) for row in table.rows] + [cells(table.total)]
    return markdown(["net", "wire resistors", "nodes", "device terminal nodes"], rows,
                    [False, True, True, True])


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m orglimitsizer.rcgroups",
                                     description="Count the resistors and nodes of Magic's resistance "
                                                 "extraction by layout region, and of the reduced netlist by net.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", default="ols_power")
    parser.add_argument("--res-ext", required=True, help="Magic's .res.ext of the flattened cell")
    parser.add_argument("--netlist", help="reduced netlist written by signoff")
    parser.add_argument("--depth", type=int, choices=(1, 2), default=1)
    arguments = parser.parse_args(argv)

    try:
        regions = count_regions(arguments.gds, arguments.cell, arguments.res_ext, arguments.depth)
        nets = net_table(arguments.netlist) if arguments.netlist else None
    except InputError as error:
        print(f"rcgroups: FAIL: {error}", file=sys.stderr)
        return 2

    print(region_markdown(regions))
    if nets is not None:
        print()
        print(net_markdown(nets))
    return 0


if __name__ == "__main__":
    sys.exit(main())
