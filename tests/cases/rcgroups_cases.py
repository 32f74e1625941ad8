"""A small layout, rc network and reduced netlist for the rc group counts, written on demand."""

from __future__ import annotations

import klayout.db as db

from orglimitsizer import tech

CELL = "ols_power"
SCALE = "scale 1000 1 500000"
UNIT = 0.005

# Instance boxes, tap ring and bus of the top cell (um)
BANK = (0.0, 0.0, 20.0, 10.0)
UNITS = ((2.0, 2.0), (12.0, 2.0))
UNIT_SIZE = (4.0, 2.0)
SENSE = (30.0, 0.0, 40.0, 10.0)
TAP_OUTSIDE = (27.0, -3.0, 43.0, 13.0)
TAP_HOLE = (28.0, -2.0, 42.0, 12.0)
BUS = (0.0, -6.0, 43.0, -5.0)

# rnodes (um), by region
NODES = {
    "u1a": (3.0, 3.0), "u1b": (5.0, 3.0), "u2a": (13.0, 3.0), "u2b": (15.0, 3.0),
    "b1": (9.0, 6.0), "b2": (9.0, 8.0),
    "s1": (32.0, 2.0), "s2": (35.0, 5.0), "s3": (38.0, 8.0), "s4": (31.0, 9.0),
    "r1": (27.5, 5.0), "r1b": (27.5, 8.0), "r2": (43.3, 5.0),
    "w1": (10.0, -5.5), "w2": (25.0, -5.5), "w3": (42.0, -5.5),
}

# Resistors, each placed by the midpoint of its rnodes
RESISTORS = [
    ("u1a", "u1b"), ("u2a", "u2b"),
    ("u1b", "b1"), ("b1", "u2a"), ("b1", "b2"),
    ("s1", "s2"), ("s2", "s3"), ("s1", "s3"), ("s1", "s4"),
    ("r1", "r1b"),
    ("w1", "w2"), ("w2", "w3"),
]

# Resistors and rnodes per region of the network above
DEPTH_1 = {"bank": (5, 6), "ols_sense": (4, 4), "rings": (1, 3), "wiring": (2, 3)}
DEPTH_2 = {"bank/ols_res_unit": (2, 4), "bank": (3, 2), "ols_sense": (4, 4), "rings": (1, 3), "wiring": (2, 3)}


def box(cell: db.Cell, name: str, left: float, bottom: float, right: float, top: float):
    cell.shapes(cell.layout().layer(*tech.LAYERS[name])).insert(db.DBox(left, bottom, right, top))


def layout(path) -> str:
    """Top cell with a resistor bank of two units, a sense cell inside a tap ring, and a bus."""
    drawn = db.Layout()
    drawn.dbu = tech.DBU
    top = drawn.create_cell(CELL)

    unit = drawn.create_cell("ols_res_unit")
    box(unit, "poly", 0.0, 0.0, *UNIT_SIZE)
    bank = drawn.create_cell("ols_rp_rs")
    box(bank, "met1", 0.0, 0.0, BANK[2] - BANK[0], BANK[3] - BANK[1])
    for x, y in UNITS:
        bank.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, y)))
    top.insert(db.DCellInstArray(bank.cell_index(), db.DTrans(BANK[0], BANK[1])))

    sense = drawn.create_cell("ols_sense")
    box(sense, "met1", 0.0, 0.0, SENSE[2] - SENSE[0], SENSE[3] - SENSE[1])
    top.insert(db.DCellInstArray(sense.cell_index(), db.DTrans(SENSE[0], SENSE[1])))

    ring = db.Region(db.DBox(*TAP_OUTSIDE).to_itype(tech.DBU)) - db.Region(db.DBox(*TAP_HOLE).to_itype(tech.DBU))
    top.shapes(drawn.layer(*tech.LAYERS["tap"])).insert(ring)
    box(top, "met1", *BUS)

    drawn.write(str(path))
    return str(path)


def network_lines(nodes=None, resistors=None, scale: str = SCALE) -> list[str]:
    nodes = NODES if nodes is None else nodes
    resistors = RESISTORS if resistors is None else resistors
    lines = [scale, 'killnode "net#"']
    for name, (x, y) in nodes.items():
        lines.append(f'rnode "{name}" 0 1.25 {round(x / UNIT)} {round(y / UNIT)} 0')
    for first, second in resistors:
        lines.append(f'resist "{first}" "{second}" 12.5')
    lines.append('device rsubckt sky130_fd_pr__res_generic_po 600 600 601 601  "None" "a_600_600#" 1600 0 '
                 '"u1a" 1000 113600,1884 "u1b" 1000 0')
    return lines


def write(path, lines: list[str]) -> str:
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    return str(path)


def res_ext(path, nodes=None, resistors=None, scale: str = SCALE) -> str:
    return write(path, network_lines(nodes, resistors, scale))


def netlist_lines(nets: dict[str, int]) -> list[str]:
    """Reduced netlist in which each net is a chain of wire resistors with a poly resistor across it."""
    lines = ["* ols_power, extracted by Magic", f".subckt {CELL} " + " ".join(nets)]
    for net, count in nets.items():
        chain = [net] + [f"{net}__n{index}" for index in range(1, count + 1)]
        for index in range(count):
            lines.append(f"Rw_{net}_{index} {chain[index]} {chain[index + 1]} 0.25")
        lines.append(f"X{net} {chain[0]} {chain[-1]} sky130_fd_pr__res_generic_po w=4 l=5")
        lines.append(f"Cw_{net} {chain[0]} {chain[-1]} 1e-15")
    lines.append(f".ends {CELL}")
    return lines


def netlist(path, nets: dict[str, int]) -> str:
    return write(path, netlist_lines(nets))
