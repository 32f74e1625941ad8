"""RREF: the resistor units in series as a serpentine."""

from __future__ import annotations

import math

import klayout.db as db

from .. import tech
from ..params import Power
from . import resistor
from .geometry import Drawn, put
from .resistor import ROW_GAP, STRAP, UnitShape, draw_unit, unit_shape

CELL = "ols_rref"


def _rref_grid(series: int, shape: UnitShape) -> tuple[int, int]:
    """Rows and columns for the RREF serpentine.

    Columns are odd and so is the unit count of the last row, so every row
    leaves from a top head and the next row starts straight above it.
    """
    best = None
    for columns in range(1, series + 1, 2):
        rows = math.ceil(series / columns)
        last = series - (rows - 1) * columns
        if last % 2 == 0:
            continue
        width = (columns + 2) * shape.pitch - tech.POLYRES_SPACE
        height = rows * shape.height + (rows - 1) * ROW_GAP
        score = resistor.squareness(width, height)
        if best is None or score < best[0]:
            best = (score, (rows, columns))
    if best is None:
        raise ValueError(f"no serpentine of odd rows holds {series} units")
    return best[1]


def draw(layout: db.Layout, params: Power) -> Drawn:
    """RREF as a serpentine of rref_series units, "vin_r" at its start and "ref" at its end.

    Each row runs the other way from the one below it. Dummies close every
    row, and the last row is filled up with dummies; each is tied across its
    own body and to the bottom pad of its inner neighbour, so it hangs on one
    node of the chain. The straps across the dummies are kept under 3 um wide
    because Magic's met1.3a check flags a link between two wide straps.
    """
    unit = draw_unit(layout, params.unit)
    shape = unit_shape(params.unit)
    rows, columns = _rref_grid(params.rref_series, shape)
    cell = layout.create_cell(CELL)
    pitch, row_pitch = shape.pitch, shape.height + ROW_GAP

    placed = {}
    for row in range(rows):
        for column in range(columns + 2):
            placed[row, column] = unit.place(cell, db.DTrans(column * pitch, row * row_pitch))

    def pad(row: int, column: int, terminal: str) -> db.DBox:
        return placed[row, column].shapes(terminal)[0]

    links = []
    chain = []
    remaining = params.rref_series
    for row in range(rows):
        count = min(columns, remaining)
        remaining -= count
        order = list(range(1, columns + 1))
        if row % 2:
            order.reverse()
        active, spare = order[:count], order[count:]
        chain += [(row, column) for column in active]

        # Chain within the row, links alternating top and bottom
        for index in range(count - 1):
            terminal = "top" if index % 2 == 0 else "bottom"
            links.append(pad(row, active[index], terminal) + pad(row, active[index + 1], terminal))

        # Up into the next row
        if row + 1 < rows:
            links.append(pad(row, active[-1], "top") + pad(row + 1, active[-1], "bottom"))

        # Dummies, each tied to the bottom pad next to it on the inside
        ends = [0, columns + 1] if row % 2 == 0 else [columns + 1, 0]
        dummies = [(ends[0], active[0])]
        previous = active[-1]
        for column in spare + [ends[1]]:
            dummies.append((column, previous))
            previous = column
        for column, inner in dummies:
            middle = pad(row, column, "bottom").center().x
            links.append(db.DBox(middle - STRAP / 2, pad(row, column, "bottom").bottom,
                                 middle + STRAP / 2, pad(row, column, "top").top))
            links.append(pad(row, column, "bottom") + pad(row, inner, "bottom"))

    resistor.insert(cell, "met1", resistor.merged_region(layout, links))

    # Terminal pads on met2
    drawn = Drawn(cell)
    for name, box in (("vin_r", pad(*chain[0], "bottom")), ("ref", pad(*chain[-1], "top"))):
        put(cell, "met2", box)
        resistor.vias(cell, "via1", resistor.merged_region(layout, [box]))
        drawn.add(name, "met1", box)
        drawn.add(name, "met2", box)
    return drawn
