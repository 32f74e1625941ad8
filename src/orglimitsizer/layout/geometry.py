"""Drawing helpers shared by the primitives and cells."""

from __future__ import annotations

import dataclasses
import math

import klayout.db as db

from .. import tech


def snap(value: float) -> float:
    return round(round(value / tech.GRID) * tech.GRID, 6)


def snap_down(value: float) -> float:
    return round(math.floor(value / tech.GRID + 1e-9) * tech.GRID, 6)


def snap_up(value: float) -> float:
    return round(math.ceil(value / tech.GRID - 1e-9) * tech.GRID, 6)


def new_layout() -> db.Layout:
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def layer(layout: db.Layout, name: str) -> int:
    number, datatype = tech.LAYERS[name]
    return layout.layer(number, datatype)


def rect(cell: db.Cell, name: str, x1: float, y1: float, x2: float, y2: float) -> db.DBox:
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    if box.width() <= 0 or box.height() <= 0:
        raise ValueError(f"empty {name} box {box}")
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def put(cell: db.Cell, name: str, box: db.DBox) -> db.DBox:
    return rect(cell, name, box.left, box.bottom, box.right, box.top)


def label(cell: db.Cell, metal: str, text: str, box: db.DBox):
    """Pin shape and its text on a metal's pin purpose, in the top cell."""
    put(cell, f"{metal}.pin", box)
    cell.shapes(layer(cell.layout(), f"{metal}.pin")).insert(db.DText(text, db.DTrans(box.center().x, box.center().y)))


def fit(span: float, size: float, space: float) -> tuple[int, float]:
    """How many cuts of `size` at `space` fit in `span`, and the offset that centres them."""
    if span < size - 1e-9:
        return 0, 0.0
    number = int(math.floor((span - size) / (size + space) + 1e-9)) + 1
    used = number * size + (number - 1) * space
    return number, snap_down((span - used) / 2)


def cuts(cell: db.Cell, name: str, box: db.DBox, *, space: float | None = None) -> int:
    """Fill `box` with a centred array of square cuts; returns the count."""
    size = tech.CUTS[name]["size"]
    space = tech.CUTS[name]["space"] if space is None else space
    columns, dx = fit(box.width(), size, space)
    rows, dy = fit(box.height(), size, space)
    for i in range(columns):
        for j in range(rows):
            x = box.left + dx + i * (size + space)
            y = box.bottom + dy + j * (size + space)
            rect(cell, name, x, y, x + size, y + size)
    return columns * rows


@dataclasses.dataclass
class Drawn:
    """A drawn cell with the metal shapes that its terminals offer for wiring."""

    cell: db.Cell
    terminals: dict[str, list[tuple[str, db.DBox]]] = dataclasses.field(default_factory=dict)

    def add(self, terminal: str, metal: str, box: db.DBox):
        self.terminals.setdefault(terminal, []).append((metal, box))

    def bbox(self) -> db.DBox:
        return self.cell.dbbox()

    def place(self, parent: db.Cell, trans: db.DTrans) -> "Placed":
        parent.insert(db.DCellInstArray(self.cell.cell_index(), trans))
        moved = {name: [(metal, box.transformed(trans)) for metal, box in shapes]
                 for name, shapes in self.terminals.items()}
        return Placed(self.cell.dbbox().transformed(trans), moved)


@dataclasses.dataclass
class Placed:
    bbox: db.DBox
    terminals: dict[str, list[tuple[str, db.DBox]]]

    def shapes(self, terminal: str, metal: str | None = None) -> list[db.DBox]:
        return [box for layer_name, box in self.terminals[terminal] if metal in (None, layer_name)]


def cut_blocks(cell: db.Cell, name: str, box: db.DBox, *, per_side: int = 3) -> int:
    """Fill `box` with square blocks of up to per_side x per_side cuts; returns the count.

    Magic's resistance extraction lumps a merged cut array into one node and
    treats the metals above and below it as a single sheet, so a long overlap
    filled with one array extracts as one metal. Blocks a gap apart that Magic
    does not merge keep stacked metal sharing the current.
    """
    size = tech.CUTS[name]["size"]
    space = tech.CUTS[name]["space"]
    gap = snap_up(2 * space + 0.02)
    total = 0
    spans = []
    for span in (box.width(), box.height()):
        count, _ = fit(span, size, space)
        side = min(per_side, count)
        if side == 0:
            return 0
        block = side * size + (side - 1) * space
        blocks = max(1, int((span + gap) // (block + gap)))
        used = blocks * block + (blocks - 1) * gap
        spans.append((side, block, blocks, snap_down((span - used) / 2)))
    (_, bx, mx, ox), (_, by, my, oy) = spans
    for i in range(mx):
        for j in range(my):
            x = box.left + ox + i * (bx + gap)
            y = box.bottom + oy + j * (by + gap)
            total += cuts(cell, name, db.DBox(x, y, x + bx, y + by))
    return total
