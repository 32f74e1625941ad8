"""res_high_po strips of 0.35 um (sky130_fd_pr__res_high_po_0p35) in series, as one block."""

from __future__ import annotations

import dataclasses

import klayout.db as db

from .. import tech
from .geometry import Drawn, cuts, rect, snap

WIDTH = 0.35
# Magic takes l from the body between the inner edges of the two head contacts,
# which is where the POLYRES marker ends, so the marker is drawn exactly l long.
CONTACT_LENGTH = 2.0         # licon.1c
CONTACT_WIDTH = 0.19         # licon.1b
CONTACT_END = 0.08           # poly and li past the contact (licon.8a, li.5)
HEAD = snap(CONTACT_END + CONTACT_LENGTH)
PITCH = snap(WIDTH + 0.48)   # poly.9 between the strips
MARGIN = 0.6                 # poly to the block edge: rpm.3 and rpm.6 with room for n+ diffusion outside
IMPLANT = 0.2                # rpm, psdm and npc around the poly
TAP_OFFSET = 0.5             # the two ends' vias sit this far either side of the head's centre


@dataclasses.dataclass(frozen=True)
class Strips:
    length: float
    count: int

    @property
    def poly_length(self) -> float:
        return snap(self.length + 2 * HEAD)

    @property
    def size(self) -> tuple[float, float]:
        return (snap(self.poly_length + 2 * MARGIN),
                snap((self.count - 1) * PITCH + WIDTH + 2 * MARGIN))


def size(length: float, count: int) -> tuple[float, float]:
    """Width and height of the block, margins included; the cell's own bbox stops at the markers."""
    return Strips(snap(length), count).size


def cell_name(length: float, count: int) -> str:
    return f"ols_rhigh_{length:g}x{count}".replace(".", "p")


def draw(layout: db.Layout, length: float, count: int) -> Drawn:
    """Horizontal strips stacked upwards, joined head to head into one chain.

    Terminal "p" is the left head of the bottom strip and "n" the free head of
    the top strip, both as met1 pads with room for a via. The block is drawn
    once per size and layout.
    """
    if count < 1:
        raise ValueError(f"res_high_po chain of {count} strips")
    strips = Strips(snap(length), count)
    name = cell_name(length, count)
    cell = layout.cell(name)
    if cell is None:
        cell = layout.create_cell(name)
        _draw(cell, strips)
    drawn = Drawn(cell)
    pads = _pads(strips)
    drawn.add("p", "met1", pads[0][0])
    drawn.add("n", "met1", pads[-1][1 if count % 2 else 0])
    return drawn


def via_x(drawn: Drawn, terminal: str) -> float:
    """Where the terminal's via sits on its pad, apart from the other terminal's."""
    pad = drawn.terminals[terminal][0][1]
    return snap(pad.center().x + (TAP_OFFSET if terminal == "p" else -TAP_OFFSET))


def _pads(strips: Strips) -> list[tuple[db.DBox, db.DBox]]:
    pads = []
    left = MARGIN
    right = MARGIN + strips.poly_length
    margin, _ = tech.CUTS["mcon"]["above"]
    for k in range(strips.count):
        y = MARGIN + k * PITCH
        centre = y + WIDTH / 2
        half = tech.CUTS["mcon"]["size"] / 2 + 0.06
        pads.append((db.DBox(left, centre - half, left + HEAD + CONTACT_END, centre + half),
                     db.DBox(right - HEAD - CONTACT_END, centre - half, right, centre + half)))
    return pads


def _draw(cell: db.Cell, strips: Strips):
    left = MARGIN
    right = MARGIN + strips.poly_length
    top = MARGIN + (strips.count - 1) * PITCH + WIDTH
    pads = _pads(strips)
    for k in range(strips.count):
        y = MARGIN + k * PITCH
        rect(cell, "poly", left, y, right, y + WIDTH)
        rect(cell, "polyres", left + HEAD, y, right - HEAD, y + WIDTH)

        # heads: one long contact each, li and met1 over it
        for x in (left + CONTACT_END, right - HEAD):
            rect(cell, "licon", x, y + CONTACT_END, x + CONTACT_LENGTH, y + CONTACT_END + CONTACT_WIDTH)
            li = rect(cell, "li", x - CONTACT_END, y, x + CONTACT_LENGTH + CONTACT_END, y + WIDTH)
            centre = y + WIDTH / 2
            half = tech.CUTS["mcon"]["size"] / 2
            cuts(cell, "mcon", db.DBox(li.left + 0.06, centre - half, li.right - 0.06, centre + half))
        for pad in pads[k]:
            rect(cell, "met1", pad.left, pad.bottom, pad.right, pad.top)

    # chain: right heads join strips 0-1, 2-3 ..., left heads 1-2, 3-4 ...
    for k in range(strips.count - 1):
        side = 1 if k % 2 == 0 else 0
        low, high = pads[k][side], pads[k + 1][side]
        rect(cell, "met1", low.left, low.bottom, low.right, high.top)

    # markers over the whole block
    for marker in ("rpm", "psdm", "npc"):
        rect(cell, marker, left - IMPLANT, MARGIN - IMPLANT, right + IMPLANT, top + IMPLANT)
