"""The poly resistor unit (res_generic_po) that RP, RS and RREF share, and helpers for its banks."""

from __future__ import annotations

import dataclasses
import math

import klayout.db as db

from .. import tech
from ..params import ResistorUnit
from .geometry import Drawn, cut_blocks, cuts, fit, layer, put, rect, snap

UNIT_CELL = "ols_res_unit"

POLYRES_WIDTH = 0.33         # narrowest res_generic_po body (Magic checks it as poly.3)

# Bank wiring
WIDE = tech.WIDE_SPACE["met1"]
BAND = 1.0
BAR = 4.0
LEAD = 2.0
ROW_GAP = 0.30
STRAP = 1.0
STRAP4 = 4.0
STRAP4_SPACE = tech.WIDE_SPACE["met4"]


@dataclasses.dataclass(frozen=True)
class UnitShape:
    width: float
    length: float
    head: float
    bottom_pad: db.DBox
    top_pad: db.DBox

    @property
    def height(self) -> float:
        return snap(self.length + 2 * self.head)

    @property
    def pitch(self) -> float:
        return snap(self.width + tech.POLYRES_SPACE)

    @property
    def pad_inset(self) -> float:
        return self.bottom_pad.bottom


def unit_shape(unit: ResistorUnit) -> UnitShape:
    width = snap(unit.magnitude("width", "um"))
    length = snap(unit.magnitude("length", "um"))
    if width < POLYRES_WIDTH:
        raise ValueError(f"unit width {width} um is under the {POLYRES_WIDTH} um of a poly resistor")
    licon = tech.CUTS["licon"]
    rows = unit.contact_rows

    # The licon field sits NPC_LICON inside the head on every side, so the npc
    # can cover exactly the head and stop at the resistor marker.
    head = snap(2 * tech.NPC_LICON + rows * licon["size"] + (rows - 1) * licon["space"])
    columns, offset = fit(width - 2 * tech.NPC_LICON, licon["size"], licon["space"])
    if columns == 0:
        raise ValueError(f"unit width {width} um leaves no room for a poly contact")
    used = columns * licon["size"] + (columns - 1) * licon["space"]
    left = snap(tech.NPC_LICON + offset - tech.LI_LICON_END)
    right = snap(left + used + 2 * tech.LI_LICON_END)
    inset = snap(tech.NPC_LICON - tech.LI_LICON_END)
    height = snap(length + 2 * head)
    return UnitShape(width, length, head,
                     db.DBox(left, inset, right, head - inset),
                     db.DBox(left, height - head + inset, right, height - inset))


def draw_unit(layout: db.Layout, unit: ResistorUnit) -> Drawn:
    """One unit, body vertical, met1 pads "bottom" and "top" on its heads.

    The cell is drawn once per layout, so every bank that asks for it shares
    the same unit.
    """
    shape = unit_shape(unit)
    cell = layout.cell(UNIT_CELL)
    if cell is None:
        cell = layout.create_cell(UNIT_CELL)
        _draw_unit(cell, shape)
    elif cell.dbbox() != db.DBox(0, 0, shape.width, shape.height):
        raise ValueError(f"{UNIT_CELL} is already drawn in this layout with another size")
    drawn = Drawn(cell)
    drawn.add("bottom", "met1", shape.bottom_pad)
    drawn.add("top", "met1", shape.top_pad)
    return drawn


def _draw_unit(cell: db.Cell, shape: UnitShape):
    width, head, height = shape.width, shape.head, shape.height
    rect(cell, "poly", 0, 0, width, height)
    rect(cell, "polyres", 0, head, width, height - head)

    # Heads
    margin, end = tech.CUTS["mcon"]["above"]
    for bottom, pad in ((0, shape.bottom_pad), (height - head, shape.top_pad)):
        rect(cell, "npc", 0, bottom, width, bottom + head)
        cuts(cell, "licon", db.DBox(tech.NPC_LICON, bottom + tech.NPC_LICON,
                                    width - tech.NPC_LICON, bottom + head - tech.NPC_LICON))
        put(cell, "li", pad)
        put(cell, "met1", pad)
        cuts(cell, "mcon", db.DBox(pad.left + end, pad.bottom + margin, pad.right - end, pad.top - margin))


# Region helpers

def merged_region(layout: db.Layout, boxes) -> db.Region:
    region = db.Region()
    for box in boxes:
        region.insert(box.to_itype(layout.dbu))
    return region.merged()


def region_boxes(layout: db.Layout, region: db.Region) -> list[db.DBox]:
    pieces = region.decompose_trapezoids_to_region()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in pieces.each()]


def vias(cell: db.Cell, cut: str, region: db.Region):
    layout = cell.layout()
    rule = tech.CUTS[cut]
    margin = max(*rule["below"], *rule["above"])
    for box in region_boxes(layout, region):
        inner = box.enlarged(-margin, -margin)
        if inner.width() >= rule["size"] and inner.height() >= rule["size"]:
            cut_blocks(cell, cut, inner)


def insert(cell: db.Cell, name: str, region: db.Region):
    cell.shapes(layer(cell.layout(), name)).insert(region)


def squareness(width: float, height: float) -> tuple[float, float]:
    return abs(math.log(width / height)), width * height
