"""The RP bank with the RS chain in its centre column."""

from __future__ import annotations

import dataclasses
import math

import klayout.db as db

from .. import tech
from ..params import Power
from . import resistor
from .geometry import Drawn, rect, snap
from .resistor import BAND, BAR, LEAD, STRAP4, STRAP4_SPACE, WIDE, UnitShape, draw_unit, unit_shape

CELL = "ols_rp_rs"


@dataclasses.dataclass(frozen=True)
class _Grid:
    rows: int
    columns: int
    fillers: int


def _rp_gap(shape: UnitShape) -> float:
    return snap(BAND + 2 * WIDE - 2 * shape.pad_inset)


def _rp_outline(rows: int, columns: int, shape: UnitShape) -> tuple[float, float]:
    width = (columns + 2) * shape.pitch - tech.POLYRES_SPACE + 2 * (BAR + WIDE)
    outer = BAND + WIDE - shape.pad_inset
    height = rows * shape.height + (rows - 1) * _rp_gap(shape) + 2 * outer + 2 * (BAR + WIDE)
    return width, height


def _rp_grid(parallel: int, series: int, shape: UnitShape) -> _Grid:
    """Rows and active columns for the RP bank, with RS in the centre column.

    Slots left over once RP and RS are placed become dummies in the centre
    column, split evenly above and below RS.
    """
    total = parallel + series
    best = None
    for rows in range(series, total + series + 1, 2):
        columns = math.ceil(total / rows)
        columns += 1 - columns % 2
        fillers = rows * columns - total
        if fillers % 2 or fillers > rows - series:
            continue
        score = resistor.squareness(*_rp_outline(rows, columns, shape))
        if best is None or score < best[0]:
            best = (score, _Grid(rows, columns, fillers))
    if best is None:
        raise ValueError(f"no RP bank grid holds {parallel} units with {series} RS units in its centre column")
    return best[1]


def draw(layout: db.Layout, params: Power) -> Drawn:
    """RP (units in parallel) with the RS chain in its centre column.

    Rows are mirrored in pairs, so the heads of neighbouring rows face each
    other across horizontal bus stripes that alternate between sp and vin.
    The stripes cover half of each body on either side and are drawn on
    met1 to met3. The vin stripes run into the vin bar on the left and top,
    the sp stripes into the sp bar on the right and bottom, so every unit
    sees about the same length of bus. The RS ends leave on met2 leads,
    vin_s through the top bar and sns through the bottom bar.
    """
    unit = draw_unit(layout, params.unit)
    shape = unit_shape(params.unit)
    grid = _rp_grid(params.rp_parallel, params.rs_series, shape)
    rows, columns, series = grid.rows, grid.columns, params.rs_series
    cell = layout.create_cell(CELL)

    pitch, height, gap = shape.pitch, shape.height, _rp_gap(shape)
    width_total, height_total = _rp_outline(rows, columns, shape)
    x_units = BAR + WIDE
    x_end = x_units + (columns + 2) * pitch - tech.POLYRES_SPACE
    y_rows = [BAR + WIDE + BAND + WIDE - shape.pad_inset + row * (height + gap) for row in range(rows)]

    # RS and the dummies
    centre = (columns + 1) // 2
    first_rs = (rows - series) // 2
    rs_rows = range(first_rs, first_rs + series)
    fillers = list(range(first_rs - grid.fillers // 2, first_rs)) + \
        list(range(first_rs + series, first_rs + series + grid.fillers // 2))
    dummies = [(row, column) for row in range(rows) for column in (0, columns + 1)]
    dummies += [(row, centre) for row in fillers]

    # Units, rows mirrored in pairs
    placed = {}
    for row, y in enumerate(y_rows):
        for column in range(columns + 2):
            x = x_units + column * pitch
            trans = db.DTrans(x, y) if row % 2 == 0 else db.DTrans(db.DTrans.M0, x, y + height)
            placed[row, column] = unit.place(cell, trans)

    def lower_pad(row: int, column: int) -> db.DBox:
        terminal = "bottom" if row % 2 == 0 else "top"
        return placed[row, column].shapes(terminal)[0]

    def upper_pad(row: int, column: int) -> db.DBox:
        terminal = "top" if row % 2 == 0 else "bottom"
        return placed[row, column].shapes(terminal)[0]

    # Stripes and bands; stripe j lies between rows j - 1 and j
    stripe_net = ["sp" if stripe % 2 == 0 else "vin" for stripe in range(rows + 1)]
    stripes = {"vin": [], "sp": []}
    bands = {"vin": [], "sp": []}
    for stripe, net in enumerate(stripe_net):
        if stripe == 0:
            band_bottom = BAR + WIDE
            band_top = band_bottom + BAND
            bottom = BAR
        else:
            band_bottom = upper_pad(stripe - 1, 0).top + WIDE
            band_top = band_bottom + BAND
            bottom = y_rows[stripe - 1] + height / 2 + WIDE / 2
        if stripe == rows:
            top = height_total - BAR if net == "vin" else band_top
        else:
            top = y_rows[stripe] + height / 2 - WIDE / 2
        left, right = (0, x_end) if net == "vin" else (x_units, width_total)
        stripes[net].append(db.DBox(left, snap(bottom), right, snap(top)))
        bands[net].append(db.DBox(left, band_bottom, right, band_top))

    bars = {
        "vin": [db.DBox(0, BAR + WIDE, BAR, height_total), db.DBox(0, height_total - BAR, width_total, height_total)],
        "sp": [db.DBox(0, 0, width_total, BAR), db.DBox(width_total - BAR, 0, width_total, height_total - BAR - WIDE)],
    }

    # Dummies: bottom pad strapped over the body to the top pad, which sits in a vin stripe
    straps = [placed[spot].shapes("bottom")[0] + placed[spot].shapes("top")[0] for spot in dummies]

    # RS chain: links between its rows, ends as islands in the stripes above and below
    links = [upper_pad(row, centre) + lower_pad(row + 1, centre) for row in rs_rows[:-1]]
    sns_pad = lower_pad(rs_rows[0], centre)
    vin_s_pad = upper_pad(rs_rows[-1], centre)
    islands = links + [sns_pad, vin_s_pad]

    centre_x = sns_pad.center().x
    vin_s_lead = db.DBox(centre_x - LEAD / 2, vin_s_pad.bottom, centre_x + LEAD / 2, height_total)
    sns_lead = db.DBox(centre_x - LEAD / 2, 0, centre_x + LEAD / 2, sns_pad.top)
    leads = [vin_s_lead, sns_lead]

    # met1
    def keepout(boxes) -> db.Region:
        return resistor.merged_region(layout, [box.enlarged(WIDE, WIDE) for box in boxes])

    metal1 = {
        "vin": (resistor.merged_region(layout, stripes["vin"] + bars["vin"]) - keepout(islands)) + resistor.merged_region(layout, straps),
        "sp": resistor.merged_region(layout, stripes["sp"] + bars["sp"]) - keepout(islands + straps),
    }
    # met2
    metal2 = {net: resistor.merged_region(layout, stripes[net] + bars[net]) - keepout(leads) for net in ("vin", "sp")}
    # met3, pulled back at the stripe gaps for its wider spacing
    pullback = snap((tech.WIDE_SPACE["met3"] - WIDE) / 2)
    metal3 = {net: resistor.merged_region(layout, stripes[net] + bars[net]).sized(-int(round(pullback / layout.dbu)))
              for net in ("vin", "sp")}

    for net in ("vin", "sp"):
        resistor.insert(cell, "met1", metal1[net])
        resistor.insert(cell, "met2", metal2[net])
        resistor.insert(cell, "met3", metal3[net])
        joints = resistor.merged_region(layout, bands[net] + bars[net])
        resistor.vias(cell, "via1", joints & metal1[net] & metal2[net])
        resistor.vias(cell, "via2", joints & metal2[net] & metal3[net])
    resistor.insert(cell, "met1", resistor.merged_region(layout, islands))
    resistor.insert(cell, "met2", resistor.merged_region(layout, leads))
    for pad, lead in ((vin_s_pad, vin_s_lead), (sns_pad, sns_lead)):
        resistor.vias(cell, "via1", resistor.merged_region(layout, [pad & lead]))

    # met4 straps across the stripes, sp and vin in turn, so no unit is fed
    # only along the length of its stripe
    count = int((x_end - x_units + STRAP4_SPACE) // (STRAP4 + STRAP4_SPACE))
    count -= count % 2
    spare = (x_end - x_units) - count * STRAP4 - (count - 1) * STRAP4_SPACE
    for index in range(count):
        net = "sp" if index % 2 == 0 else "vin"
        x1 = snap(x_units + spare / 2 + index * (STRAP4 + STRAP4_SPACE))
        reach = metal3[net].bbox().to_dtype(layout.dbu)
        strap = rect(cell, "met4", x1, reach.bottom, x1 + STRAP4, reach.top)
        resistor.vias(cell, "via3", metal3[net] & resistor.merged_region(layout, [strap]))

    # Terminals
    drawn = Drawn(cell)
    for net in ("vin", "sp"):
        for box in bars[net]:
            drawn.add(net, "met1", box)
        for box in resistor.region_boxes(layout, metal2[net] & resistor.merged_region(layout, bars[net])):
            drawn.add(net, "met2", box)
        for box in bars[net]:
            drawn.add(net, "met3", box.enlarged(-pullback, -pullback))
    drawn.add("vin_s", "met2", db.DBox(vin_s_lead.left, height_total - BAR, vin_s_lead.right, height_total))
    drawn.add("sns", "met2", db.DBox(sns_lead.left, 0, sns_lead.right, BAR))
    return drawn
