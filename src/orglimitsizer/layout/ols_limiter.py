"""ols_limiter: ols_ctrl on the left of ols_power, joined across the gap between them.

The two cells stand on one bottom edge. ols_ctrl's ports leave its right edge
on met3, and each one that ols_power takes turns in a column of its own in the
gap, on the layer of the pin it reaches.
"""

from __future__ import annotations

import klayout.db as db

from .. import tech
from ..params import Limiter
from . import ols_ctrl, ols_power
from .geometry import Drawn, label, rect, snap

NAME = "ols_limiter"
WIRE = 1.0
VIN_WIRE = 2.0               # met5
# Columns in the gap, from ols_ctrl's edge: net, layer, offset. GATE comes first
# so that its exit crosses no other column. REF and SNS run side by side, REF
# nearer, because it leaves ols_ctrl under SNS's pin and climbs past it.
COLUMNS = [("GATE", "met2", 1.0), ("VSS", "met2", 2.5), ("REF", "met4", 4.0), ("SNS", "met4", 5.5),
           ("VIN", "met5", 8.0)]
GAP = 11.0
EXIT = 0.4                   # met3 of ols_ctrl's tracks
VIA4 = tech.CUTS["via4"]["size"]
VIA4_PAD = 1.2               # met4 round via4


def pins(cell: db.Cell) -> dict[str, tuple[str, db.DBox]]:
    """Each labelled port of a cell: its metal and the pin shape under the label."""
    layout = cell.layout()
    found = {}
    for metal in tech.METALS:
        index = layout.find_layer(*tech.LAYERS.get(f"{metal}.pin", (0, 0)))
        if index is None or f"{metal}.pin" not in tech.LAYERS:
            continue
        boxes = [shape.dbbox() for shape in cell.shapes(index).each(db.Shapes.SBoxes)]
        for text in cell.shapes(index).each(db.Shapes.STexts):
            point = db.DPoint(text.dtext.x, text.dtext.y)
            under = [box for box in boxes if box.contains(point)]
            if under:
                found[text.text_string] = (metal, under[0])
    return found


def draw(layout: db.Layout, limiter: Limiter) -> Drawn:
    cell = layout.create_cell(NAME)
    drawn = Drawn(cell)
    power = ols_power.draw(layout, limiter.power)
    control = ols_ctrl.draw(layout, limiter.ctrl)
    power_pins = pins(power.cell)
    power.place(cell, db.DTrans(0, 0))

    # ols_ctrl on ols_power's bottom edge, its pins' ends a gap short of ols_power's left edge
    box = power.bbox()
    exits_box = control.terminals["GATE"][0][1]
    dx = snap(box.left - GAP - exits_box.right)
    dy = snap(box.bottom - control.bbox().bottom)
    if control.bbox().height() > box.height():
        dy = snap(box.bottom - (control.bbox().height() - box.height()) / 2 - control.bbox().bottom)
    placed = control.place(cell, db.DTrans(dx, dy))
    exits = {name: placed.shapes(name)[0] for name in placed.terminals}
    start = exits["GATE"].right

    # each net through its column, every one a single path from exit to pin
    shapes: dict[str, dict[str, db.Region]] = {}
    for net, metal, offset in COLUMNS:
        column = snap(start + offset)
        y_exit = exits[net].center().y
        target = power_pins[net][1]
        y_pin = target.center().y
        half = (VIN_WIRE if metal == "met5" else WIRE) / 2
        reach = target.right if metal != "met5" else target.left + VIN_WIRE
        own = [("met3", rect(cell, "met3", start, y_exit - EXIT / 2, column + 0.3, y_exit + EXIT / 2))]
        own += _drop(cell, column, y_exit, metal)
        own.append((metal, rect(cell, metal, column - half, min(y_exit, y_pin) - half, column + half,
                                max(y_exit, y_pin) + half)))
        own.append((metal, rect(cell, metal, column - half, y_pin - half, reach, y_pin + half)))
        for layer_name, shape in own:
            region = shapes.setdefault(net, {}).setdefault(layer_name, db.Region())
            region.insert(shape.to_itype(layout.dbu))
    _check_apart(shapes, layout.dbu)

    # ports, in the top cell
    for net in ("VIN", "VOUT", "VSS", "SNS", "REF"):
        metal, pin = power_pins[net]
        label(cell, metal, net, pin)
    for net in ("EN", "IBIAS"):
        label(cell, "met3", net, exits[net])
    return drawn


def _drop(cell: db.Cell, x: float, y: float, metal: str) -> list[tuple[str, db.DBox]]:
    """From the met3 exit at (x, y) to the column's metal."""
    if metal == "met2":
        size = tech.CUTS["via2"]["size"]
        rect(cell, "via2", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        return []
    size = tech.CUTS["via3"]["size"]
    rect(cell, "via3", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    if metal != "met5":
        return []
    pad = rect(cell, "met4", x - VIA4_PAD / 2, y - VIA4_PAD / 2, x + VIA4_PAD / 2, y + VIA4_PAD / 2)
    rect(cell, "via4", x - VIA4 / 2, y - VIA4 / 2, x + VIA4 / 2, y + VIA4 / 2)
    return [("met4", pad)]


def _check_apart(shapes: dict[str, dict[str, db.Region]], dbu: float):
    """Refuse a gap in which two nets' wires touch or come closer than their metal's spacing."""
    nets = sorted(shapes)
    for index, net in enumerate(nets):
        for other in nets[index + 1:]:
            for metal, region in shapes[net].items():
                if metal not in shapes[other]:
                    continue
                space = int(round(tech.SPACE[metal] / dbu))
                if not region.separation_check(shapes[other][metal], space).is_empty() or \
                        not (region & shapes[other][metal]).is_empty():
                    raise ValueError(f"{net} and {other} meet on {metal} in the gap beside ols_ctrl")
