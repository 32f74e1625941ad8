"""Poly resistor unit (res_generic_po) and the RP/RS and RREF banks drawn from it."""

from __future__ import annotations

import dataclasses
import math

import klayout.db as db

from .. import tech
from ..params import Power, ResistorUnit
from .geometry import Drawn, cut_blocks, cuts, fit, layer, put, rect, snap

UNIT_CELL = "ols_res_unit"
RP_RS_CELL = "ols_rp_rs"
RREF_CELL = "ols_rref"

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

def _region(layout: db.Layout, boxes) -> db.Region:
    region = db.Region()
    for box in boxes:
        region.insert(box.to_itype(layout.dbu))
    return region.merged()


def _boxes(layout: db.Layout, region: db.Region) -> list[db.DBox]:
    pieces = region.decompose_trapezoids_to_region()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in pieces.each()]


def _vias(cell: db.Cell, cut: str, region: db.Region):
    layout = cell.layout()
    rule = tech.CUTS[cut]
    margin = max(*rule["below"], *rule["above"])
    for box in _boxes(layout, region):
        inner = box.enlarged(-margin, -margin)
        if inner.width() >= rule["size"] and inner.height() >= rule["size"]:
            cut_blocks(cell, cut, inner)


def _insert(cell: db.Cell, name: str, region: db.Region):
    cell.shapes(layer(cell.layout(), name)).insert(region)


def _squareness(width: float, height: float) -> tuple[float, float]:
    return abs(math.log(width / height)), width * height


# RP with RS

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
        score = _squareness(*_rp_outline(rows, columns, shape))
        if best is None or score < best[0]:
            best = (score, _Grid(rows, columns, fillers))
    if best is None:
        raise ValueError(f"no RP bank grid holds {parallel} units with {series} RS units in its centre column")
    return best[1]


def draw_rp_rs(layout: db.Layout, params: Power) -> Drawn:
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
    cell = layout.create_cell(RP_RS_CELL)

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
        return _region(layout, [box.enlarged(WIDE, WIDE) for box in boxes])

    metal1 = {
        "vin": (_region(layout, stripes["vin"] + bars["vin"]) - keepout(islands)) + _region(layout, straps),
        "sp": _region(layout, stripes["sp"] + bars["sp"]) - keepout(islands + straps),
    }
    # met2
    metal2 = {net: _region(layout, stripes[net] + bars[net]) - keepout(leads) for net in ("vin", "sp")}
    # met3, pulled back at the stripe gaps for its wider spacing
    pullback = snap((tech.WIDE_SPACE["met3"] - WIDE) / 2)
    metal3 = {net: _region(layout, stripes[net] + bars[net]).sized(-int(round(pullback / layout.dbu)))
              for net in ("vin", "sp")}

    for net in ("vin", "sp"):
        _insert(cell, "met1", metal1[net])
        _insert(cell, "met2", metal2[net])
        _insert(cell, "met3", metal3[net])
        joints = _region(layout, bands[net] + bars[net])
        _vias(cell, "via1", joints & metal1[net] & metal2[net])
        _vias(cell, "via2", joints & metal2[net] & metal3[net])
    _insert(cell, "met1", _region(layout, islands))
    _insert(cell, "met2", _region(layout, leads))
    for pad, lead in ((vin_s_pad, vin_s_lead), (sns_pad, sns_lead)):
        _vias(cell, "via1", _region(layout, [pad & lead]))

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
        _vias(cell, "via3", metal3[net] & _region(layout, [strap]))

    # Terminals
    drawn = Drawn(cell)
    for net in ("vin", "sp"):
        for box in bars[net]:
            drawn.add(net, "met1", box)
        for box in _boxes(layout, metal2[net] & _region(layout, bars[net])):
            drawn.add(net, "met2", box)
        for box in bars[net]:
            drawn.add(net, "met3", box.enlarged(-pullback, -pullback))
    drawn.add("vin_s", "met2", db.DBox(vin_s_lead.left, height_total - BAR, vin_s_lead.right, height_total))
    drawn.add("sns", "met2", db.DBox(sns_lead.left, 0, sns_lead.right, BAR))
    return drawn


# RREF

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
        score = _squareness(width, height)
        if best is None or score < best[0]:
            best = (score, (rows, columns))
    if best is None:
        raise ValueError(f"no serpentine of odd rows holds {series} units")
    return best[1]


def draw_rref(layout: db.Layout, params: Power) -> Drawn:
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
    cell = layout.create_cell(RREF_CELL)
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

    _insert(cell, "met1", _region(layout, links))

    # Terminal pads on met2
    drawn = Drawn(cell)
    for name, box in (("vin_r", pad(*chain[0], "bottom")), ("ref", pad(*chain[-1], "top"))):
        put(cell, "met2", box)
        _vias(cell, "via1", _region(layout, [box]))
        drawn.add(name, "met1", box)
        drawn.add(name, "met2", box)
    return drawn
