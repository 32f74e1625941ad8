"""N-tap and p-tap guard rings, contacted all the way round."""

from __future__ import annotations

import math

import klayout.db as db

from .. import tech
from . import via_stack
from .geometry import fit, rect, snap

LICON = tech.CUTS["licon"]["size"]
LICON_PITCH = LICON + tech.CUTS["licon"]["space"]
MCON = tech.CUTS["mcon"]["size"]
MCON_PITCH = MCON + tech.CUTS["mcon"]["space"]

# Ring cuts are spaced out because every cut becomes nodes of Magic's resistance
# network. Licons stay close enough for the guard ring check (at most 1 um of
# centre line between them); the met1 over the li only needs an mcon now and then.
RING_LICON_PITCH = 0.65
RING_MCON_PITCH = 2.5


def frame(outer: db.DBox, width: float) -> list[db.DBox]:
    """Bottom, top, left and right sides of a frame of `width` inside `outer`."""
    return [
        db.DBox(outer.left, outer.bottom, outer.right, outer.bottom + width),
        db.DBox(outer.left, outer.top - width, outer.right, outer.top),
        db.DBox(outer.left, outer.bottom, outer.left + width, outer.top),
        db.DBox(outer.right - width, outer.bottom, outer.right, outer.top),
    ]


def _frame(cell: db.Cell, name: str, outer: db.DBox, width: float) -> list[db.DBox]:
    return [rect(cell, name, box.left, box.bottom, box.right, box.top) for box in frame(outer, width)]


def _squares_round(cell: db.Cell, name: str, centre: db.DBox, size: float, pitch: float):
    """Cuts of `size` centred on the rectangle path `centre`, corners included."""
    half = size / 2
    space = pitch - size
    for y in (centre.bottom, centre.top):
        count, offset = fit(centre.width() + size, size, space)
        for i in range(count):
            x = centre.left - half + offset + i * pitch
            rect(cell, name, x, y - half, x + size, y + half)
    span_low = centre.bottom + half + space
    span_high = centre.top - half - space
    count, offset = fit(span_high - span_low, size, space)
    for x in (centre.left, centre.right):
        for i in range(count):
            y = span_low + offset + i * pitch
            rect(cell, name, x - half, y, x + half, y + size)


def draw_ring(cell: db.Cell, inner: db.DBox, width: float, kind: str) -> dict:
    """A closed tap ring around `inner`; kind "n" (n-tap, nsdm) or "p" (p-tap, psdm).

    Returns the outer box of the tap and the four met1 sides.
    """
    if width < LICON + 2 * tech.DIFF_LICON:
        raise ValueError(f"tap ring of {width} um cannot hold a contact")
    implant = {"n": "nsdm", "p": "psdm"}[kind]
    outer = db.DBox(snap(inner.left - width), snap(inner.bottom - width),
                    snap(inner.right + width), snap(inner.top + width))
    _frame(cell, "tap", outer, width)
    grown = outer.enlarged(tech.IMPLANT_DIFF, tech.IMPLANT_DIFF)
    _frame(cell, implant, grown, width + 2 * tech.IMPLANT_DIFF)

    # contacts and li on the centre line
    half = width / 2
    centre = db.DBox(outer.left + half, outer.bottom + half, outer.right - half, outer.top - half)
    _squares_round(cell, "licon", centre, LICON, RING_LICON_PITCH)
    # li and met1 cover their cuts with the one-axis margin on every side, so the corner cuts pass too
    li_width = LICON + 2 * tech.LI_LICON_END
    _frame(cell, "li", centre.enlarged(li_width / 2, li_width / 2), li_width)

    # met1 over the li
    _squares_round(cell, "mcon", centre, MCON, RING_MCON_PITCH)
    met1_width = max(MCON + 2 * tech.CUTS["mcon"]["above"][1], via_stack.minimum_side("via1"))
    metal = _frame(cell, "met1", centre.enlarged(met1_width / 2, met1_width / 2), met1_width)
    return {"outer": outer, "met1": metal}


def draw_strip(cell: db.Cell, x1: float, x2: float, y: float, width: float, kind: str,
               implant_margin: float | None = None, licon_pitch: float | None = None,
               met1_at: list[float] | None = None) -> db.DBox | None:
    """A straight tap strip centred on `y`, contacted along its length.

    By default the licons, the mcons and the met1 run the strip's whole length,
    and its met1 is returned. With `licon_pitch`, the licons stand at most that
    far apart; with `met1_at`, the met1 is only a pad over one mcon at each of
    those x, and None is returned. Every licon and mcon becomes nodes of
    Magic's resistance network, and tap, li and met1 joined all along the strip
    form a ladder of loops that signoff cannot reduce to a sparse network.
    """
    implant = {"n": "nsdm", "p": "psdm"}[kind]
    margin = tech.IMPLANT_DIFF if implant_margin is None else implant_margin
    half = width / 2
    tap = rect(cell, "tap", x1, y - half, x2, y + half)
    rect(cell, implant, x1 - margin, y - half - margin, x2 + margin, y + half + margin)

    # contacts with the tap's end margin along the strip
    span = tap.width() - 2 * tech.TAP_LICON_END
    count, offset = fit(span, LICON, LICON_PITCH - LICON)
    if count < 1:
        raise ValueError("tap strip too short for a contact")
    left = x1 + tech.TAP_LICON_END + offset
    right = left + (count - 1) * LICON_PITCH + LICON
    if licon_pitch is None:
        xs = [left + i * LICON_PITCH for i in range(count)]
    else:
        if licon_pitch < LICON_PITCH:
            raise ValueError(f"licon pitch {licon_pitch} um is under the rule's {LICON_PITCH} um")
        gaps = max(1, math.ceil((right - LICON - left) / licon_pitch - 1e-9)) if count > 1 else 0
        xs = [snap(left + k * (right - LICON - left) / gaps) for k in range(gaps + 1)] if gaps else [left]
    for x in xs:
        rect(cell, "licon", x, y - LICON / 2, x + LICON, y + LICON / 2)
    li = rect(cell, "li", left - tech.LI_LICON_END, y - LICON / 2, right + tech.LI_LICON_END, y + LICON / 2)

    if met1_at is not None:
        above = tech.CUTS["mcon"]["above"]
        for x in met1_at:
            if not (li.left <= x - MCON / 2 and x + MCON / 2 <= li.right):
                raise ValueError(f"met1 pad at x = {x} um is off the strip's li")
            rect(cell, "mcon", x - MCON / 2, y - MCON / 2, x + MCON / 2, y + MCON / 2)
            rect(cell, "met1", x - MCON / 2 - above[1], y - MCON / 2 - above[0],
                 x + MCON / 2 + above[1], y + MCON / 2 + above[0])
        return None
    count, offset = fit(li.width(), MCON, MCON_PITCH - MCON)
    low = li.left + offset
    for i in range(count):
        x = low + i * MCON_PITCH
        rect(cell, "mcon", x, y - MCON / 2, x + MCON, y + MCON / 2)
    high = low + (count - 1) * MCON_PITCH + MCON
    return rect(cell, "met1", low - tech.CUTS["mcon"]["above"][1], y - MCON / 2 - tech.CUTS["mcon"]["above"][0],
                high + tech.CUTS["mcon"]["above"][1], y + MCON / 2 + tech.CUTS["mcon"]["above"][0])
