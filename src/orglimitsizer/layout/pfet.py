"""pfet_01v8 rows of gate fingers with contacted source and drain stripes."""

from __future__ import annotations

import dataclasses

import klayout.db as db

from .. import tech
from .geometry import cuts, fit, rect, snap

LICON = tech.CUTS["licon"]["size"]
MCON = tech.CUTS["mcon"]["size"]
MCON_PITCH = MCON + tech.CUTS["mcon"]["space"]
STRIPE_MET1 = 0.26  # wide enough for via1 with its 0.055 side enclosure
BAR_HEIGHT = LICON + 2 * tech.POLY_LICON_END
# Gap between two rows that share a gate bar: poly licon to p+ diff on both sides
ROW_GAP = snap(2 * tech.POLY_LICON_PDIFF + LICON)


def pitch(length: float) -> float:
    return snap(length + 2 * tech.LICON_GATE + LICON)


@dataclasses.dataclass
class Row:
    diff: db.DBox
    stripes: list[tuple[str, db.DBox]]      # net and met1 box of each stripe, left to right
    gates: list[db.DBox]                    # poly of each finger over the row


def draw_row(cell: db.Cell, x0: float, y0: float, width: float, length: float, nets: list[str],
             poly_below: float, poly_above: float, step: float | None = None, skip=(),
             metal_width: float = STRIPE_MET1) -> Row:
    """One diffusion row; stripe k is centred at x0 + k * step and carries nets[k].

    The gates reach `poly_below` under and `poly_above` over the diffusion, so
    they run into the gate bars that the caller draws. The step defaults to
    the tightest pitch for the gate length. Fingers listed in `skip` are left
    for the caller to draw; their boxes are returned all the same. The met1
    of each stripe is `metal_width` wide.
    """
    tightest = pitch(length)
    step = tightest if step is None else step
    if step < tightest - 1e-9:
        raise ValueError(f"stripe step {step} um is under the {tightest} um that L = {length} um needs")
    end = tech.LICON_GATE + LICON / 2 + tech.DIFF_LICON + 0.025
    diff = rect(cell, "diff", x0 - end, y0, x0 + (len(nets) - 1) * step + end, y0 + width)

    # contacts down each stripe
    span = width - 2 * tech.DIFF_LICON_END
    count, offset = fit(span, LICON, tech.CUTS["licon"]["space"])
    if count < 1:
        raise ValueError(f"finger width {width} um holds no contact")
    first = y0 + tech.DIFF_LICON_END + offset
    last = first + (count - 1) * (LICON + tech.CUTS["licon"]["space"]) + LICON
    stripes = []
    for k, net in enumerate(nets):
        x = x0 + k * step
        cuts(cell, "licon", db.DBox(x - LICON / 2, first, x + LICON / 2, last))
        li = rect(cell, "li", x - LICON / 2, first - tech.LI_LICON_END, x + LICON / 2, last + tech.LI_LICON_END)
        mcons, mcon_offset = fit(li.height(), MCON, tech.CUTS["mcon"]["space"])
        low = li.bottom + mcon_offset
        high = low + (mcons - 1) * MCON_PITCH + MCON
        cuts(cell, "mcon", db.DBox(x - MCON / 2, low, x + MCON / 2, high))
        metal = rect(cell, "met1", x - metal_width / 2, low - 0.06, x + metal_width / 2, high + 0.06)
        stripes.append((net, metal))

    # gate fingers
    gates = []
    for k in range(len(nets) - 1):
        x = x0 + (k + 0.5) * step
        box = db.DBox(snap(x - length / 2), snap(y0 - poly_below), snap(x + length / 2), snap(y0 + width + poly_above))
        gates.append(box if k in skip else rect(cell, "poly", box.left, box.bottom, box.right, box.top))
    return Row(diff, stripes, gates)


def draw_gate_bar(cell: db.Cell, x1: float, x2: float, y: float, sites: list[float] | None = None) -> db.DBox:
    """Poly bar centred on `y` from x1 to x2.

    Without `sites` the bar is contacted along its whole length under a met1
    strap. With them it gets one poly contact centred on each x of the list,
    under a met1 pad each, and the poly alone carries the gate along the bar.
    """
    half = BAR_HEIGHT / 2
    rect(cell, "poly", x1, y - half, x2, y + half)
    if sites is not None:
        return _gate_bar_sites(cell, x1, x2, y, sites)
    count = cuts(cell, "licon", db.DBox(x1 + tech.POLY_LICON_END, y - LICON / 2, x2 - tech.POLY_LICON_END, y + LICON / 2))
    if count < 1:
        raise ValueError("gate bar too short for a contact")
    inner = db.DBox(x1 + tech.POLY_LICON_END, y - LICON / 2, x2 - tech.POLY_LICON_END, y + LICON / 2)
    used = fit(inner.width(), LICON, tech.CUTS["licon"]["space"])
    left = inner.left + used[1]
    right = left + (used[0] - 1) * (LICON + tech.CUTS["licon"]["space"]) + LICON
    rect(cell, "npc", left - tech.NPC_LICON, y - LICON / 2 - tech.NPC_LICON,
         right + tech.NPC_LICON, y + LICON / 2 + tech.NPC_LICON)
    li = rect(cell, "li", left - tech.LI_LICON_END, y - LICON / 2, right + tech.LI_LICON_END, y + LICON / 2)
    mcons, offset = fit(li.width(), MCON, tech.CUTS["mcon"]["space"])
    low = li.left + offset
    high = low + (mcons - 1) * MCON_PITCH + MCON
    cuts(cell, "mcon", db.DBox(low, y - MCON / 2, high, y + MCON / 2))
    return rect(cell, "met1", low - 0.06, y - MCON / 2 - 0.03, high + 0.06, y + MCON / 2 + 0.03)


def _gate_bar_sites(cell: db.Cell, x1: float, x2: float, y: float, sites: list[float]) -> db.DBox:
    """Single poly contacts at `sites` along a bar, each under its own met1 pad; returns the first pad."""
    half = LICON / 2
    margin, end = tech.CUTS["mcon"]["above"]
    for x in sites:
        if x - half - tech.POLY_LICON_END < x1 - 1e-9 or x + half + tech.POLY_LICON_END > x2 + 1e-9:
            raise ValueError(f"gate contact at x = {x} um is off the bar from {x1} to {x2} um")
        rect(cell, "licon", x - half, y - half, x + half, y + half)
        rect(cell, "npc", x - half - tech.NPC_LICON, y - half - tech.NPC_LICON,
             x + half + tech.NPC_LICON, y + half + tech.NPC_LICON)
        rect(cell, "li", x - half - tech.LI_LICON_END, y - half, x + half + tech.LI_LICON_END, y + half)
        rect(cell, "mcon", x - MCON / 2, y - MCON / 2, x + MCON / 2, y + MCON / 2)
    pads = [rect(cell, "met1", x - MCON / 2 - end, y - MCON / 2 - margin, x + MCON / 2 + end, y + MCON / 2 + margin)
            for x in sites]
    return pads[0]


# Segments: fingers of one or more devices on one diffusion, for cells wired from above

IMPLANT = "psdm"
# Diffusion top to the centre of the gate bar: poly licon to p+ diff
BAR_GAP = snap(tech.POLY_LICON_PDIFF + LICON / 2)
# A gate's via sits on its bar between two stripes' vias, so the stripes of a
# short gate are spread to leave a met2 space either side of it.
GATE_STEP = 0.9
VIA1 = tech.CUTS["via1"]["size"]
VIA1_END = tech.CUTS["via1"]["below"][1]
GATE_PAD = (0.32, 0.29)      # met1 over the gate's mcon, room for via1 on it


@dataclasses.dataclass
class Point:
    net: str
    x: float
    y: float                 # where its via1 sits (bottom edge)


@dataclasses.dataclass
class Segment:
    diff: db.DBox
    stripes: list[Point]
    gates: list[Point]


def segment_step(length: float) -> float:
    return snap(max(pitch(length), GATE_STEP))


def segment_width(length: float, stripes: int) -> float:
    """Diffusion width of a segment with this many stripes."""
    end = tech.LICON_GATE + LICON / 2 + tech.DIFF_LICON + 0.025
    return snap((stripes - 1) * segment_step(length) + 2 * end)


def draw_segment(cell: db.Cell, left: float, diff_top: float, width: float, length: float,
                 nets: list[str], gates: list[tuple[str, int, int]], bar_gap: float = BAR_GAP) -> Segment:
    """Stripes carrying `nets`, left to right, with a gate between each pair.

    `gates` groups the fingers into devices as (net, first finger, last
    finger); each group gets a poly bar over the diffusion, bar_gap above its
    top, contacted once over its first finger. The points are where the
    caller drops via1 to take each stripe and gate up.
    """
    step = segment_step(length)
    end = tech.LICON_GATE + LICON / 2 + tech.DIFF_LICON + 0.025
    bar_y = snap(diff_top + bar_gap)
    row = draw_row(cell, snap(left + end), snap(diff_top - width), width, length, nets,
                   tech.GATE_EXTENSION, bar_y - diff_top, step)

    # stripes: met1 grown past the top mcon so via1 fits
    stripes = []
    for net, metal in row.stripes:
        x = metal.center().x
        top = metal.top
        rect(cell, "met1", x - STRIPE_MET1 / 2, top - VIA1 - VIA1_END, x + STRIPE_MET1 / 2, top + VIA1_END)
        stripes.append(Point(net, x, snap(top - VIA1)))

    # gate bars, one contact each
    points = []
    half = BAR_HEIGHT / 2
    reach = LICON / 2 + tech.POLY_LICON
    margin, end_margin = tech.CUTS["mcon"]["above"]
    for net, first, last in gates:
        xc = row.gates[first].center().x
        rect(cell, "poly", min(row.gates[first].left, xc - reach), bar_y - half,
             max(row.gates[last].right, xc + reach), bar_y + half)
        rect(cell, "licon", xc - LICON / 2, bar_y - LICON / 2, xc + LICON / 2, bar_y + LICON / 2)
        rect(cell, "npc", xc - LICON / 2 - tech.NPC_LICON, bar_y - LICON / 2 - tech.NPC_LICON,
             xc + LICON / 2 + tech.NPC_LICON, bar_y + LICON / 2 + tech.NPC_LICON)
        rect(cell, "li", xc - LICON / 2 - tech.LI_LICON_END, bar_y - LICON / 2,
             xc + LICON / 2 + tech.LI_LICON_END, bar_y + LICON / 2)
        rect(cell, "mcon", xc - MCON / 2, bar_y - MCON / 2, xc + MCON / 2, bar_y + MCON / 2)
        rect(cell, "met1", xc - GATE_PAD[0] / 2, bar_y - GATE_PAD[1] / 2, xc + GATE_PAD[0] / 2, bar_y + GATE_PAD[1] / 2)
        points.append(Point(net, snap(xc), snap(bar_y - VIA1 / 2)))
    return Segment(row.diff, stripes, points)
