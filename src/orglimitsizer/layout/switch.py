"""MP and MS in one finger array, with their source, drain and gate wiring.

MS is a pair of fingers that share one source stripe at the centre of a row,
so each MS finger has exactly the contacts and neighbours of an inner MP
finger. A lone finger at a row end would own a whole source stripe, halve its
contact resistance and shift its source by a few mV against MP's.
"""

from __future__ import annotations

import klayout.db as db

from .. import tech
from ..params import Power
from . import pfet, taps, via_stack
from .geometry import Drawn, cut_blocks, cuts, rect, snap

STRAP_SPLIT = 0.30        # between the drain and source met2 straps of a row
STRAP_MARGIN = 0.20       # strap edge inside the row's diffusion
VIA1_REACH = 0.075 + 0.055
MET2_WIDE_SPACE = tech.WIDE_SPACE["met2"]
MET3_STRAP = 2.6
MET3_SPACE = 0.40
TAP_WIDTH = 0.41
TAP_CLEAR = 0.34          # p+ diffusion to an n-tap strip
TAP_GAP = snap(2 * TAP_CLEAR + TAP_WIDTH)
STRIP_PAD = 0.40
SENSE_STUB = 0.50
SENSE_LINE = 1.20
GATE_BUS = 0.40


def sense_rows(rows: int, pairs: int) -> list[int]:
    """Rows that hold an MS pair, from the centre outwards."""
    order = sorted(range(rows), key=lambda row: (abs(row - (rows - 1) / 2), row))
    return sorted(order[:pairs])


def gap_kinds(rows: int) -> list[str]:
    """Gate bar or n-tap strip for each gap, the outer gaps included.

    Every second inner gap holds a strip, and each row still meets one bar.
    """
    return ["tap" if 0 < g < rows and g % 2 == 0 else "bar" for g in range(rows + 1)]


def row_nets(fingers: int, sense: bool) -> tuple[list[str], int]:
    """Stripe nets of one row and the stripe index of its left end.

    A row with an MS pair gets one more finger at each end, so its centre
    stripe stays a source stripe and the row stays centred on the others.
    """
    if not sense:
        return ["S" if k % 2 == 0 else "D" for k in range(fingers + 1)], 0
    nets = ["S" if k % 2 == 0 else "D" for k in range(-1, fingers + 2)]
    nets[fingers // 2 + 1] = "SNS"
    return nets, -1


def draw(layout: db.Layout, power: Power, name: str = "ols_power_switch") -> Drawn:
    cell = layout.create_cell(name)
    drawn = Drawn(cell)
    width = power.mp.magnitude("finger_width", "um")
    length = power.mp.magnitude("length", "um")
    fingers = power.mp.fingers_per_row
    step = pfet.pitch(length)
    with_sense = sense_rows(power.mp.rows, power.ms_fingers // 2)
    centre = fingers // 2 * step

    # rows, with a gate bar or an n-tap strip in each gap
    kinds = gap_kinds(power.mp.rows)
    gaps = [pfet.ROW_GAP if kind == "bar" else TAP_GAP for kind in kinds]
    reach = {"bar": pfet.ROW_GAP / 2, "tap": tech.GATE_EXTENSION}
    rows, bottoms = [], []
    y0 = 0.0
    for r in range(power.mp.rows):
        if r:
            y0 = snap(y0 + width + gaps[r])
        bottoms.append(y0)
        nets, start = row_nets(fingers, r in with_sense)
        rows.append(pfet.draw_row(cell, start * step, y0, width, length, nets,
                                  reach[kinds[r]], reach[kinds[r + 1]]))
    diff_left = min(row.diff.left for row in rows)
    diff_right = max(row.diff.right for row in rows)

    # gate bars
    left = min(row.gates[0].left for row in rows)
    right = max(row.gates[-1].right for row in rows)
    bars = []
    for g, kind in enumerate(kinds):
        if kind == "bar":
            y = rows[g].diff.bottom - pfet.ROW_GAP / 2 if g < len(rows) else rows[-1].diff.top + pfet.ROW_GAP / 2
            bars.append(pfet.draw_gate_bar(cell, left, right, y))
    top = bars[-1].top
    bottom = bars[0].bottom

    # n-tap strips, so no p+ diffusion is far from a well tie
    for g, kind in enumerate(kinds):
        if kind == "tap":
            y = rows[g - 1].diff.top + TAP_CLEAR + TAP_WIDTH / 2
            strip = taps.draw_strip(cell, diff_left, diff_right, y, TAP_WIDTH, "n", TAP_CLEAR / 2)
            for x1, x2 in ((strip.left, strip.left + STRIP_PAD), (strip.right - STRIP_PAD, strip.right)):
                pad = db.DBox(x1, y - TAP_WIDTH / 2, x2, y + TAP_WIDTH / 2)
                via_stack.draw(cell, pad, "met1", "met2")
                drawn.add("NTAP", "met2", pad)

    # p+ implant per group of rows between strips, meeting the strips' nsdm half way
    group = [rows[0]]
    for r in range(1, len(rows) + 1):
        if r == len(rows) or kinds[r] == "tap":
            low = group[0].diff.bottom - (tech.IMPLANT_DIFF if group[0] is rows[0] else TAP_CLEAR / 2)
            high = group[-1].diff.top + (tech.IMPLANT_DIFF if r == len(rows) else TAP_CLEAR / 2)
            rect(cell, "psdm", diff_left - tech.IMPLANT_DIFF, low, diff_right + tech.IMPLANT_DIFF, high)
            group = []
        if r < len(rows):
            group.append(rows[r])

    # met2 straps per row, drain low and source high
    straps = {"S": [], "D": []}
    stubs = []
    for r, row in enumerate(rows):
        y0 = bottoms[r]
        middle = y0 + width / 2
        spans = {"D": (y0 + STRAP_MARGIN, middle - STRAP_SPLIT / 2),
                 "S": (middle + STRAP_SPLIT / 2, y0 + width - STRAP_MARGIN)}
        for net, (low, high) in spans.items():
            xs = [box.center().x for stripe, box in row.stripes if stripe == net]
            groups = [xs]
            if r in with_sense and net == "S":
                groups = [[x for x in xs if x < centre], [x for x in xs if x > centre]]
            for group in groups:
                straps[net].append(rect(cell, "met2", group[0] - VIA1_REACH, low, group[-1] + VIA1_REACH, high))
                for x in group:
                    cuts(cell, "via1", db.DBox(x - 0.075, low + 0.085, x + 0.075, high - 0.085))
        if r in with_sense:
            low, high = spans["S"]
            cuts(cell, "via1", db.DBox(centre - 0.075, low + 0.085, centre + 0.075, high - 0.085))
            stubs.append(rect(cell, "met2", centre - SENSE_STUB / 2, low, centre + SENSE_STUB / 2, high))
    strap_left = min(strap.left for strap in straps["S"] + straps["D"])
    strap_right = max(strap.right for strap in straps["S"] + straps["D"])

    # sense line up the middle on met3 to the top edge
    line = rect(cell, "met3", centre - SENSE_LINE / 2, min(stub.bottom for stub in stubs),
                centre + SENSE_LINE / 2, top)
    for stub in stubs:
        margin = via_stack.inset("via2")
        cuts(cell, "via2", db.DBox(stub.left + margin, stub.bottom + margin, stub.right - margin, stub.top - margin))
    drawn.add("SNS", "met3", db.DBox(line.left, top - SENSE_LINE, line.right, top))

    # gate buses at both ends, joining every bar
    metal_left = diff_left - 0.3
    metal_right = diff_right + 0.3
    for x1, x2 in ((metal_left - GATE_BUS, metal_left), (metal_right, metal_right + GATE_BUS)):
        drawn.add("G", "met1", rect(cell, "met1", x1, bars[0].bottom, x2, bars[-1].top))
    for bar in bars:
        rect(cell, "met1", metal_left - GATE_BUS, bar.bottom, metal_right + GATE_BUS, bar.top)

    # met3 straps mirrored about the sense line; sources leave at the top, drains at the bottom
    halves = [(strap_left, line.left - MET3_SPACE), (line.right + MET3_SPACE, strap_right)]
    for side, (half_left, half_right) in enumerate(halves):
        count = int((half_right - half_left + MET3_SPACE) // (MET3_STRAP + MET3_SPACE))
        if count < 2:
            raise ValueError(f"array too narrow for a source and a drain strap on each side ({half_right - half_left:.2f} um)")
        strap_width = snap((half_right - half_left - (count - 1) * MET3_SPACE) / count - 0.0025)
        for k in range(count):
            net = "S" if (k if side == 0 else count - 1 - k) % 2 == 0 else "D"
            x1 = snap(half_left + k * (strap_width + MET3_SPACE))
            strap3 = rect(cell, "met3", x1, bottom, x1 + strap_width, top)
            for strap in straps[net]:
                crossing = strap3 & strap
                margin = via_stack.inset("via2")
                if min(crossing.width(), crossing.height()) >= via_stack.minimum_side("via2"):
                    cut_blocks(cell, "via2", db.DBox(crossing.left + margin, crossing.bottom + margin,
                                                    crossing.right - margin, crossing.top - margin))
            drawn.add(net, "met3", strap3)

    return drawn
