"""Clamp diode (sky130_fd_pr__diode_pw2nd_05v5): n+ fingers between p-tap stripes, inside a p-tap ring."""

from __future__ import annotations

import klayout.db as db

from .. import tech
from ..params import Diode
from .geometry import Drawn, cuts, put, snap

# Ring and stripes hold one licon column with licon.7 on both sides
TAP_WIDTH = snap(tech.CUTS["licon"]["size"] + 2 * tech.TAP_LICON_END)
TAP_SPACE = tech.SPACE["diff"]

# Wide fingers need the wide met1 spacing to the stripes, so the finger met1 is
# pulled in from the diffusion edge.
FINGER_MET1_INSET = 0.05


def cell_name(clamp: Diode) -> str:
    width = f"{clamp.magnitude('width', 'um'):g}".replace(".", "p")
    length = f"{clamp.magnitude('length', 'um'):g}".replace(".", "p")
    return f"ols_clamp_{width}x{length}_{clamp.fingers}"


def tap_cuts(cell: db.Cell, cut: str, rows: list[db.DBox], columns: list[db.DBox]):
    """One line of cuts along each row and each column of a tap ladder.

    The columns lie between the rows, and their cuts stop a cut space short of
    the cuts that the rows carry.
    """
    size, space = tech.CUTS[cut]["size"], tech.CUTS[cut]["space"]
    for row in rows:
        inset = (row.height() - size) / 2
        cuts(cell, cut, row.enlarged(-inset, -inset))
    for column in columns:
        inset = (column.width() - size) / 2
        end = space - inset
        cuts(cell, cut, db.DBox(column.left + inset, column.bottom + end, column.right - inset, column.top - end))


def draw(layout: db.Layout, clamp: Diode) -> Drawn:
    """Fingers run along y. The cathode is joined on met2 over the fingers, the anode on the met1 ring."""
    width = snap(clamp.magnitude("width", "um"))
    length = snap(clamp.magnitude("length", "um"))
    fingers = clamp.fingers
    minimum = snap(tech.CUTS["via1"]["size"] + 2 * (FINGER_MET1_INSET + tech.CUTS["via1"]["below"][1]))
    if min(width, length) < minimum:
        raise ValueError(f"{clamp.where}: finger {width} x {length} um is too small for via1")
    cell = layout.create_cell(cell_name(clamp))
    drawn = Drawn(cell)

    pitch = width + 2 * TAP_SPACE + TAP_WIDTH
    outer_x = fingers * pitch + TAP_WIDTH
    outer_y = length + 2 * (TAP_SPACE + TAP_WIDTH)
    half_gap = TAP_SPACE / 2

    # Tap ladder: ring rows and columns, with a stripe between fingers
    rows = [db.DBox(0, 0, outer_x, TAP_WIDTH), db.DBox(0, outer_y - TAP_WIDTH, outer_x, outer_y)]
    columns = [db.DBox(index * pitch, TAP_WIDTH, index * pitch + TAP_WIDTH, outer_y - TAP_WIDTH)
               for index in range(fingers + 1)]
    for box in rows + columns:
        put(cell, "tap", box)
        put(cell, "li", box)
        put(cell, "met1", box)
    tap_cuts(cell, "licon", rows, columns)
    tap_cuts(cell, "mcon", rows, columns)

    # Implants meet halfway across the gap, which still leaves the 0.125 um
    # that each needs around its diffusion.
    for box in rows + columns:
        put(cell, "psdm", box.enlarged(half_gap, half_gap))

    # Fingers
    bottom = TAP_WIDTH + TAP_SPACE
    finger_met1 = []
    for index in range(fingers):
        left = index * pitch + TAP_WIDTH + TAP_SPACE
        finger = put(cell, "diff", db.DBox(left, bottom, left + width, bottom + length))
        put(cell, "diode", finger)
        put(cell, "nsdm", finger.enlarged(half_gap, half_gap))
        put(cell, "li", finger)
        edge = max(tech.LI_LICON_END, tech.DIFF_LICON_END)
        cuts(cell, "licon", finger.enlarged(-edge, -edge))
        met1 = put(cell, "met1", finger.enlarged(-FINGER_MET1_INSET, -FINGER_MET1_INSET))
        edge = tech.CUTS["mcon"]["above"][1]
        cuts(cell, "mcon", met1.enlarged(-edge, -edge))
        edge = tech.CUTS["via1"]["below"][1]
        cuts(cell, "via1", met1.enlarged(-edge, -edge))
        finger_met1.append(met1)

    # Terminals
    cathode = put(cell, "met2", db.DBox(finger_met1[0].left, finger_met1[0].bottom,
                                        finger_met1[-1].right, finger_met1[0].top))
    drawn.add("cathode", "met2", cathode)
    for box in rows + [columns[0], columns[-1]]:
        drawn.add("anode", "met1", box)
    return drawn
