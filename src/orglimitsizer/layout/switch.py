"""MP and MS in rows of fingers, with their RP and RS units under each row.

A span is eight fingers over two units stacked under them, and the two units
in parallel feed only that span's fingers, so no wire ties the sources of
the whole switch together. The centre span of the middle row is the sense
span: MS is the finger pair on its centre source stripe, the six fingers
beside it have source on drain, and its two units in series are RS.
"""

from __future__ import annotations

import dataclasses

import klayout.db as db

from .. import tech
from ..params import SPAN_FINGERS, Power
from . import pfet, taps, via_stack
from .geometry import Drawn, cut_blocks, cuts, rect, snap
from .resistor import draw_unit, unit_shape

UNIT_GAP = 0.60           # between the two units of a span
UNIT_CLEAR = tech.POLYRES_SPACE
TAP_WIDTH = 0.41
TAP_TO_BAR = 0.30         # n-tap strip to the gate bar's poly
TAP_START, TAP_END = -0.25, 0.95      # tap piece ends from its span's edges; the gap keeps the nsdm apart
TAP_STACK = 0.5           # via stack between two spans' links, from a tap piece up to its rail
BAR_TO_DIFF = pfet.ROW_GAP / 2        # gate bar centre to diffusion
LINK_BAND = (0.20, 3.00)  # met2 band of the unit links, from the diffusion's bottom
DRAIN_BAND = (3.60, 6.60)
VIA1_REACH = 0.075 + 0.055
STACK = 1.2               # via stack from a unit head up to its rail
RAIL_SPACE = tech.WIDE_SPACE["met4"]
PLATE_VIA = 4.0           # via4 block from a rail up to the met5 plate
LANE = 1.0                # met4 lane of the Kelvin wire
SIDE = 10.5               # from the array to the outer edge of a VOUT spine
SPINE = 8.0
GATE_SPINE = 1.0
WIRE = 1.0

# MS source trim. Each MP segment drops about 2.3 mV more between the Kelvin
# point and its fingers than MS does at a quarter of the current, mostly in
# the VIN rails and via stacks to the segments' heads, and the SNS tap sits a
# little past RS's own top. A met2 meander between the tap and the SNS stripe
# puts the same kind of drop into MS's path (about 17 ohm, 4 mV at 0.25 mA).
# The run count was set from the ideal-loop limit of the extraction.
RISER = 1.0               # met2 from RS's top head up to the tap landing
TRIM_WIDTH = 0.14
TRIM_SPACE = 0.14
TRIM_RUNS = 8             # even, so the last run ends beside the riser
TRIM_CLEAR = 0.17         # meander to the next span's tap stack


@dataclasses.dataclass(frozen=True)
class Frame:
    """Where rows, units and bands sit; y grows upwards from the first unit."""

    step: float           # stripe pitch
    width: float          # finger width
    unit_height: float
    rows: int
    spans: int

    @property
    def span_width(self) -> float:
        return snap(SPAN_FINGERS * self.step)

    @property
    def rise(self) -> float:
        """From the upper unit's top to the row's diffusion, over the tap strip and the gate bar."""
        return snap(UNIT_CLEAR + TAP_WIDTH + TAP_TO_BAR + BAR_TO_DIFF + pfet.BAR_HEIGHT / 2)

    @property
    def row_pitch(self) -> float:
        return snap(2 * self.unit_height + UNIT_GAP + self.rise + self.width + tech.GATE_EXTENSION + UNIT_CLEAR)

    def lower(self, row: int) -> float:
        return snap(row * self.row_pitch)

    def upper(self, row: int) -> float:
        return snap(self.lower(row) + self.unit_height + UNIT_GAP)

    def diff(self, row: int) -> float:
        return snap(self.upper(row) + self.unit_height + self.rise)

    def tap(self, row: int) -> float:
        return snap(self.upper(row) + self.unit_height + UNIT_CLEAR + TAP_WIDTH / 2)

    def band(self, row: int, which: tuple[float, float]) -> tuple[float, float]:
        return snap(self.diff(row) + which[0]), snap(self.diff(row) + which[1])

    def span_left(self, span: int) -> float:
        return snap(span * self.span_width)

    @property
    def right(self) -> float:
        return snap(self.spans * self.span_width)

    @property
    def top(self) -> float:
        return snap(self.diff(self.rows - 1) + self.width + tech.GATE_EXTENSION)


def sense_stripes(fingers: int) -> list[int]:
    """SNS stripes of the sense span, each with an MS finger on either side, about the span's centre."""
    count = fingers // 2
    return [SPAN_FINGERS // 2 + 4 * k - 2 * (count - 1) for k in range(count)]


def stripe_net(index: int, sense: bool, fingers: int = 2) -> str:
    """Net of stripe `index` (0 to 7) of a span; the span's stripe 8 is the next span's 0."""
    if sense:
        return "SNS" if index in sense_stripes(fingers) else "D"
    return "D" if index % 2 == 0 else "S"


def draw(layout: db.Layout, power: Power, name: str = "ols_power_switch") -> Drawn:
    cell = layout.create_cell(name)
    drawn = Drawn(cell)
    unit = draw_unit(layout, power.unit)
    shape = unit_shape(power.unit)
    length = power.mp.magnitude("length", "um")
    step = snap(shape.pitch / SPAN_FINGERS)
    frame = Frame(step, power.mp.magnitude("finger_width", "um"), shape.height, power.mp.rows, power.mp.spans_per_row)
    sense = power.mp.sense_span
    inset = snap((frame.span_width - shape.width) / 2)

    def pad(span: int, y: float, which: str) -> db.DBox:
        box = shape.bottom_pad if which == "bottom" else shape.top_pad
        return box.moved(db.DVector(frame.span_left(span) + inset, y))

    # units, two under each span
    for row in range(frame.rows):
        for span in range(frame.spans):
            for y in (frame.lower(row), frame.upper(row)):
                unit.place(cell, db.DTrans(frame.span_left(span) + inset, y))

    # finger rows, each in its own nwell
    rows = []
    for row in range(frame.rows):
        nets = []
        for span in range(frame.spans):
            nets += [stripe_net(k, (row, span) == sense, power.ms_fingers) for k in range(SPAN_FINGERS)]
        nets.append("D")
        y0 = frame.diff(row)
        found = pfet.draw_row(cell, 0.0, y0, frame.width, length, nets,
                              BAR_TO_DIFF + pfet.BAR_HEIGHT / 2, tech.GATE_EXTENSION, step)
        rect(cell, "psdm", found.diff.left - tech.IMPLANT_DIFF, y0 - tech.IMPLANT_DIFF,
             found.diff.right + tech.IMPLANT_DIFF, y0 + frame.width + tech.IMPLANT_DIFF)
        rect(cell, "nwell", min(found.diff.left - tech.NWELL_PDIFF, TAP_START - tech.NWELL_NTAP),
             frame.tap(row) - TAP_WIDTH / 2 - tech.NWELL_NTAP,
             found.diff.right + tech.NWELL_PDIFF, y0 + frame.width + tech.NWELL_PDIFF)
        rows.append(found)

    # gate bars: poly alone, contacted only at the GATE spine on the left
    gate_x = -SIDE + SPINE / 2
    ends = []
    for row in range(frame.rows):
        y = frame.diff(row) - BAR_TO_DIFF
        contact = gate_x - GATE_SPINE / 2 + 0.3
        left = contact - pfet.LICON / 2 - tech.POLY_LICON_END
        pfet.draw_gate_bar(cell, left, rows[row].gates[-1].right, y, [contact])
        via_stack.draw(cell, db.DBox(gate_x - GATE_SPINE / 2, y - 0.25, gate_x + GATE_SPINE / 2, y + 0.25), "met1", "met2")
        ends.append(y)
    gate_spine = rect(cell, "met2", gate_x - GATE_SPINE / 2, ends[0] - 0.25, gate_x + GATE_SPINE / 2, ends[-1] + 0.25)
    drawn.add("GATE", "met2", gate_spine)

    # n-tap pieces under each row, one per span
    for row in range(frame.rows):
        for span in range(frame.spans):
            x0 = frame.span_left(span)
            taps.draw_strip(cell, x0 + TAP_START, x0 + frame.span_width - TAP_END, frame.tap(row), TAP_WIDTH, "n")

    # met2 links from both units' top heads to the span's source stripes
    for row in range(frame.rows):
        low, high = frame.band(row, LINK_BAND)
        for span in range(frame.spans):
            if (row, span) == sense:
                continue
            stripes = rows[row].stripes[span * SPAN_FINGERS:(span + 1) * SPAN_FINGERS + 1]
            xs = [box.center().x for net, box in stripes if net == "S"]
            rect(cell, "met2", xs[0] - VIA1_REACH, low, xs[-1] + VIA1_REACH, high)
            for x in xs:
                cuts(cell, "via1", db.DBox(x - 0.075, low + 0.085, x + 0.075, high - 0.085))
            for group, y_unit in ((xs[:2], frame.lower(row)), (xs[2:], frame.upper(row))):
                head = pad(span, y_unit, "top")
                link = rect(cell, "met2", group[0] - VIA1_REACH, head.bottom, group[-1] + VIA1_REACH, low)
                cuts(cell, "via1", db.DBox(link.left + 0.055, head.bottom + 0.085, link.right - 0.055, head.top - 0.085))

    # drains: one met2 piece per span, up to a met3 VOUT band along the row
    vout_bands = []
    for row in range(frame.rows):
        low, high = frame.band(row, DRAIN_BAND)
        for span in range(frame.spans):
            last = span == frame.spans - 1
            stripes = rows[row].stripes[span * SPAN_FINGERS:(span + 1) * SPAN_FINGERS + (1 if last else 0)]
            xs = [box.center().x for net, box in stripes if net == "D"]
            piece = rect(cell, "met2", xs[0] - VIA1_REACH, low, xs[-1] + VIA1_REACH, high)
            for x in xs:
                cuts(cell, "via1", db.DBox(x - 0.075, low + 0.085, x + 0.075, high - 0.085))
            # one line of via2 blocks, so the band does not mesh with the pieces
            margin = via_stack.inset("via2")
            centre = piece.center().y
            cut_blocks(cell, "via2", db.DBox(piece.left + margin, centre - 0.45, piece.right - margin, centre + 0.45))
        vout_bands.append(rect(cell, "met3", -SIDE, low, frame.right + SIDE, high))

    # VOUT spines at both sides, down past the first unit row
    for x in (-SIDE, frame.right + SIDE - SPINE):
        spine = rect(cell, "met3", x, -SIDE, x + SPINE, vout_bands[-1].top)
        drawn.add("VOUT", "met3", db.DBox(spine.left, spine.bottom, spine.right, spine.bottom + SPINE))

    # VIN: one met4 rail per row over its units and tap pieces, split at the
    # Kelvin lane. Rails of different rows meet only on the met5 plate, at a
    # few via4 blocks, so the rows stay apart in the simulator's matrix.
    lane_x = frame.span_left(sense[1]) + frame.span_width - inset - LANE
    lane = (snap(lane_x - 0.4), snap(lane_x + LANE - 0.4))
    halves = [(RAIL_SPACE / 2, lane[0] - RAIL_SPACE),
              (frame.span_left(sense[1] + 1) + RAIL_SPACE / 2, frame.right - RAIL_SPACE / 2)]
    for row in range(frame.rows):
        low = frame.lower(row) + 0.02
        high = frame.tap(row) + TAP_WIDTH / 2 + 0.2
        for left, right in halves:
            rail = rect(cell, "met4", left, low, right, high)
            for x in (rail.left + 0.5, rail.right - 0.5 - PLATE_VIA):
                box = db.DBox(x, rail.center().y - PLATE_VIA / 2, x + PLATE_VIA, rail.center().y + PLATE_VIA / 2)
                via_stack.draw(cell, box, "met4", "met5", metals=False)
    plate_top = snap(frame.top + 2.0)
    plate = rect(cell, "met5", halves[0][0], frame.lower(0) + 0.02, halves[1][1], plate_top)
    drawn.add("VIN", "met5", db.DBox(plate.left, plate_top - 2.0, plate.right, plate_top))

    # the unit heads and the tap piece of a span join on met3 and reach the rail
    # at one point, so each rail has a single line of contacts. Stacks keep
    # clear of the links.
    for row in range(frame.rows):
        for span in range(frame.spans):
            x0 = frame.span_left(span)
            is_sense = (row, span) == sense
            x = x0 + (1.0 if is_sense else 2.4)
            lower_head = pad(span, frame.lower(row), "bottom")
            upper_head = pad(span, frame.upper(row), "bottom")
            y = frame.tap(row)
            tap_stack = db.DBox(x0 - TAP_STACK / 2, y - 0.25, x0 + TAP_STACK / 2, y + 0.25)
            via_stack.draw(cell, tap_stack, "met1", "met3")
            via_stack.draw(cell, db.DBox(x, lower_head.bottom, x + STACK, lower_head.top), "met1",
                           "met4" if is_sense else "met3")
            if not is_sense:
                via_stack.draw(cell, db.DBox(x, upper_head.bottom, x + STACK, upper_head.top), "met1", "met4")
            rect(cell, "met3", x, lower_head.bottom, x + STACK, tap_stack.top)
            rect(cell, "met3", tap_stack.left, tap_stack.bottom, x + STACK, tap_stack.top)

    # sense span: RS from the Kelvin point on its lower head, over the joined middle heads, to SNS
    row, span = sense
    kelvin_head = pad(span, frame.lower(row), "bottom")
    middle = pad(span, frame.lower(row), "top") + pad(span, frame.upper(row), "bottom")
    rect(cell, "met1", middle.left, middle.bottom, middle.right, middle.top)
    kelvin = db.DBox(lane[0], kelvin_head.bottom, lane[1], kelvin_head.top)
    via_stack.draw(cell, kelvin, "met1", "met4")
    kelvin_lane = rect(cell, "met4", lane[0], kelvin.bottom, lane[1], plate_top)
    drawn.add("KELVIN", "met4", db.DBox(kelvin_lane.left, plate_top - 1.0, kelvin_lane.right, plate_top))

    # MS source: RS's top head up a riser to the SNS tap, then through the trim to the SNS stripe
    low, high = frame.band(row, LINK_BAND)
    head = pad(span, frame.upper(row), "top")
    stripes = rows[row].stripes[span * SPAN_FINGERS:(span + 1) * SPAN_FINGERS + 1]
    sense_x = [box.center().x for net, box in stripes if net == "SNS"]
    landing = db.DBox(head.left + 0.1, snap((low + high) / 2 - 0.5), head.left + 0.1 + RISER, snap((low + high) / 2 + 0.5))
    riser = rect(cell, "met2", landing.left, head.bottom, landing.right, landing.top)
    cuts(cell, "via1", db.DBox(riser.left + 0.055, head.bottom + 0.085, riser.right - 0.055, head.top - 0.085))
    via_stack.draw(cell, landing, "met2", "met4")
    draw_trim(cell, riser, head.bottom, frame.span_left(span) + frame.span_width - TAP_STACK / 2 - TRIM_CLEAR,
              sense_x, low, high)

    # the line runs on met4 over the drain band, where the VOUT band shields it from the sources
    drain_low, drain_high = frame.band(row, DRAIN_BAND)
    line_low = snap((drain_low + drain_high) / 2 - WIRE / 2)
    rect(cell, "met4", landing.left, landing.bottom, landing.right, line_low + WIRE)
    sense_line = rect(cell, "met4", -SIDE, line_low, landing.right, line_low + WIRE)
    drawn.add("SNS", "met4", db.DBox(sense_line.left, sense_line.bottom, sense_line.left + WIRE, sense_line.top))
    return drawn


def draw_trim(cell: db.Cell, riser: db.DBox, bottom: float, right: float, sense_x: list[float],
              low: float, high: float):
    """Meander from the riser's side to a stub over the SNS stripes' via1 columns in the link band."""
    pitch = TRIM_WIDTH + TRIM_SPACE
    left = riser.right + TRIM_SPACE
    for run in range(TRIM_RUNS):
        y = snap(bottom + run * pitch)
        start = riser.right if run == 0 else left
        rect(cell, "met2", start, y, right, y + TRIM_WIDTH)
        if run + 1 < TRIM_RUNS:
            x = right - TRIM_WIDTH if run % 2 == 0 else left
            rect(cell, "met2", x, y, x + TRIM_WIDTH, y + pitch + TRIM_WIDTH)
    top = snap(bottom + (TRIM_RUNS - 1) * pitch)
    if top + TRIM_WIDTH + TRIM_SPACE > low:
        raise ValueError(f"{TRIM_RUNS} trim runs reach into the link band")
    rect(cell, "met2", left, top, max(sense_x) + VIA1_REACH, high)
    for x in sense_x:
        cuts(cell, "via1", db.DBox(x - 0.075, low + 0.085, x + 0.075, high - 0.085))
