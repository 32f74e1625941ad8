"""ols_limiter: ols_ctrl on the left of ols_power, joined across the gap between them.

ols_ctrl's ports leave its right edge on met3. GATE runs straight across into
ols_power's pin, because ols_ctrl is placed at that height. VSS, VIN, REF and
SNS each turn in a column of their own in the gap, on the layer of the pin
they reach, so no two of them cross on one metal.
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
# Columns in the gap, from ols_ctrl's edge: net, layer, offset
COLUMNS = [("VSS", "met2", 1.0), ("REF", "met4", 3.0), ("SNS", "met4", 5.0), ("VIN", "met5", 8.0)]
GAP = 11.0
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

    # ols_ctrl at the height of GATE, its pins' ends a gap short of ols_power's edge
    edge = power.bbox().left
    gate_pin = power_pins["GATE"][1]
    ctrl_gate = control.terminals["GATE"][0][1]
    dx = snap(edge - GAP - ctrl_gate.right)
    dy = snap(gate_pin.center().y - ctrl_gate.center().y)
    placed = control.place(cell, db.DTrans(dx, dy))
    exits = {name: placed.shapes(name)[0] for name in placed.terminals}
    start = exits["GATE"].right

    # GATE straight across, down to met2 on the pin
    via = tech.CUTS["via2"]["size"]
    y = exits["GATE"].center().y
    x = gate_pin.left + WIRE / 2
    rect(cell, "met3", start, y - 0.2, x + via / 2 + 0.1, y + 0.2)
    rect(cell, "via2", x - via / 2, y - via / 2, x + via / 2, y + via / 2)

    # the others through their columns
    for net, metal, offset in COLUMNS:
        column = snap(start + offset)
        y_exit = exits[net].center().y
        target = power_pins[net][1]
        y_pin = target.center().y
        half = (VIN_WIRE if metal == "met5" else WIRE) / 2
        rect(cell, "met3", start, y_exit - 0.2, column + 0.3, y_exit + 0.2)
        _drop(cell, column, y_exit, metal)
        rect(cell, metal, column - half, min(y_exit, y_pin) - half, column + half, max(y_exit, y_pin) + half)
        reach = target.right if metal != "met5" else target.left + VIN_WIRE
        rect(cell, metal, column - half, y_pin - half, reach, y_pin + half)

    # ports, in the top cell
    for net in ("VIN", "VOUT", "VSS", "SNS", "REF"):
        metal, box = power_pins[net]
        label(cell, metal, net, box)
    for net in ("EN", "IBIAS"):
        label(cell, "met3", net, exits[net])
    return drawn


def _drop(cell: db.Cell, x: float, y: float, metal: str):
    """From the met3 exit at (x, y) to the column's metal."""
    if metal == "met2":
        size = tech.CUTS["via2"]["size"]
        rect(cell, "via2", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        return
    size = tech.CUTS["via3"]["size"]
    rect(cell, "via3", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    if metal == "met5":
        rect(cell, "met4", x - VIA4_PAD / 2, y - VIA4_PAD / 2, x + VIA4_PAD / 2, y + VIA4_PAD / 2)
        rect(cell, "via4", x - VIA4 / 2, y - VIA4 / 2, x + VIA4 / 2, y + VIA4 / 2)
