"""MIM capacitor (sky130_fd_pr__cap_mim_m3_1): plates in parallel on one met3 bottom plate."""

from __future__ import annotations

import math

import klayout.db as db

from .. import tech
from ..params import MimCap
from .geometry import Drawn, cuts, put, snap

# Plates that share one bottom plate need only the capm spacing (capm.2a), not
# the 1.2 um between separate bottom plates (capm.2b).
PLATE_SPACE = tech.SPACE["capm"]

# The bottom plate runs this far past the south edge of the plates. The landing
# offered for wiring keeps a met4 space from the top plate, which also clears
# capm.5 and capm.8 for any via dropped on it.
LANDING = 1.0
LANDING_CLEARANCE = tech.SPACE["met4"]


def _columns(cap: MimCap, columns: int | None) -> int:
    if columns is None:
        return math.ceil(math.sqrt(cap.count))
    if columns < 1:
        raise ValueError(f"{cap.where}: plates in {columns} columns")
    return min(columns, cap.count)


def cell_name(cap: MimCap, columns: int | None = None) -> str:
    width = f"{cap.magnitude('width', 'um'):g}".replace(".", "p")
    length = f"{cap.magnitude('length', 'um'):g}".replace(".", "p")
    name = f"ols_mim_{width}x{length}_{cap.count}"
    if columns is not None and _columns(cap, columns) != _columns(cap, None):
        name += f"_c{_columns(cap, columns)}"
    return name


def draw(layout: db.Layout, cap: MimCap, columns: int | None = None) -> Drawn:
    """Width runs along x and length along y, as Magic reports w and l.

    The plates fill a grid from the top left, near-square unless `columns`
    is given.
    """
    width = snap(cap.magnitude("width", "um"))
    length = snap(cap.magnitude("length", "um"))
    if min(width, length) < tech.WIDTH["capm"]:
        raise ValueError(f"{cap.where}: plate {width} x {length} um is under the capm width")
    cell = layout.create_cell(cell_name(cap, columns))
    drawn = Drawn(cell)

    columns = _columns(cap, columns)
    rows = math.ceil(cap.count / columns)
    pitch_x = width + PLATE_SPACE
    pitch_y = length + PLATE_SPACE

    # Plates and their via3
    plates = []
    for index in range(cap.count):
        row, column = divmod(index, columns)
        x = column * pitch_x
        y = (rows - 1 - row) * pitch_y
        plate = put(cell, "capm", db.DBox(x, y, x + width, y + length))
        inner = plate.enlarged(-tech.CAPM_VIA3, -tech.CAPM_VIA3)
        cuts(cell, "via3", inner)
        plates.append((row, plate))

    # Top plate on met4, one strip per row and a spine down the first column
    for row in range(rows):
        boxes = [plate for plate_row, plate in plates if plate_row == row]
        strip = put(cell, "met4", db.DBox(boxes[0].left, boxes[0].bottom, boxes[-1].right, boxes[0].top))
        drawn.add("top", "met4", strip)
    if rows > 1:
        first, last = plates[0][1], plates[(rows - 1) * columns][1]
        put(cell, "met4", db.DBox(first.left, last.bottom, first.right, first.top))

    # Bottom plate on met3
    extent = db.DBox()
    for _, plate in plates:
        extent += plate
    margin = tech.CAPM_MET3
    put(cell, "met3", db.DBox(extent.left - margin, extent.bottom - LANDING,
                              extent.right + margin, extent.top + margin))
    landing = db.DBox(extent.left - margin, extent.bottom - LANDING,
                      extent.right + margin, extent.bottom - LANDING_CLEARANCE)
    drawn.add("bottom", "met3", landing)
    return drawn
