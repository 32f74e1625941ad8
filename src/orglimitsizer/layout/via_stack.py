"""Via stacks between two metals of the back end, drawn into the calling cell."""

from __future__ import annotations

import klayout.db as db

from .. import tech
from .geometry import cut_blocks, put


def inset(cut: str) -> float:
    """Margin from a stack's edge to its cuts, on every side."""
    rule = tech.CUTS[cut]
    return max(rule["below"][1], rule["above"][1])


def minimum_side(cut: str) -> float:
    return tech.CUTS[cut]["size"] + 2 * inset(cut)


def draw(cell: db.Cell, box: db.DBox, bottom: str, top: str, *, metals: bool = True) -> dict[str, int]:
    """Stack from `bottom` to `top` over `box`; returns the cut count of each level.

    The box is covered on every metal in between, so a caller need only draw
    the wires that arrive on the bottom and top metals.
    """
    low, high = tech.METALS.index(bottom), tech.METALS.index(top)
    if high <= low:
        raise ValueError(f"via stack from {bottom} to {top}")
    counts = {}
    for level in range(low, high + 1):
        metal = tech.METALS[level]
        if metals or metal not in (bottom, top):
            put(cell, metal, box)
        if level > low:
            cut = tech.CUT_BELOW[metal]
            margin = inset(cut)
            inner = db.DBox(box.left + margin, box.bottom + margin, box.right - margin, box.top - margin)
            counts[cut] = cut_blocks(cell, cut, inner) if inner.width() > 0 and inner.height() > 0 else 0
            if counts[cut] == 0:
                raise ValueError(f"{cut} does not fit in {box}")
    return counts
