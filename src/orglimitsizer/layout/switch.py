"""MP and MS in rows of 20 um fingers, with their RP and RS units under and over each row.

A column is eight fingers with a pair of units stacked under it and a pair
over it. The fingers form two spans of four: the units under the column feed
the left span from below, and those over it the right span from above, so no
wire ties the sources of two spans. The sense column holds RS under it, MS as
one finger beside the SNS stripe, an off finger on the stripe's other side,
and dummies with source on drain.
"""

from __future__ import annotations

import dataclasses

import klayout.db as db

from .. import tech
from ..params import COLUMN_FINGERS, Power
from . import pfet, taps, via_stack
from .geometry import Drawn, cut_blocks, cuts, rect, snap
from .resistor import draw_unit, unit_shape

UNIT_GAP = 0.60           # between the two units of a side, and between rows
UNIT_CLEAR = tech.POLYRES_SPACE
TAP_WIDTH = 0.41
TAP_TO_BAR = 0.30         # n-tap strip to the gate bar's poly
# The gate bar stays 0.21 um of poly space clear of the off finger's end, so it
# sits lower than the tightest bar would.
BAR_TO_DIFF = snap(tech.GATE_EXTENSION + 0.21 + pfet.BAR_HEIGHT / 2)
# Over the row the off finger's poly contact sits between the diffusion and the tap.
TOP_GAP = snap(tech.POLY_LICON_PDIFF + pfet.LICON + tech.POLY_LICON_DIFF)
TAP_START, TAP_END = -0.25, 4.03     # tap piece ends from its column's edges: a short piece at the left
OFF_TAP_END = 0.95        # the tap piece over the sense column reaches the off finger's gate
TAP_STACK = 0.5           # via stack between two columns' straps, from a tap piece up to its rail
# A span's met2 source band lies just off the diffusion, between it and the tap
# strip, and its source stripes' met1 runs out to it. Magic couples a band that
# lies over the diffusion to the other span's stripes nearby, which ties the
# two spans together in the simulator's matrix.
BAND = {-1: (0.15, 0.85), 1: (0.10, 0.50)}    # from the diffusion's edge, under and over the row
DRAIN = (1.60, 0.30)      # drain piece and VOUT band, in from the diffusion's bottom and top
LANDING = (0.20, 1.20)    # SNS tap landing, in from the sense column's bottom edge
VIA1_REACH = 0.075 + 0.055
STRIPE = 0.40             # met1 of a source or drain stripe, as wide as the stripe pitch allows
STACK = 1.2               # via stack from a unit head up to its rail
STACK_AT = {-1: 2.4, 1: 0.9}   # its left edge from the column's, clear of the strap on each side
RAIL_SPACE = tech.WIDE_SPACE["met4"]
PLATE_VIA = 4.0           # via4 block from a rail up to the met5 plate
LANE = 1.0                # met4 lane of the Kelvin wire
SIDE = 10.5               # from the array to the outer edge of a VOUT spine
SPINE = 8.0
GATE_SPINE = 1.0
WIRE = 1.0

# MS source trim. An MP segment drops more between the Kelvin point and its
# fingers than MS does at a quarter of the current: each of its stripes serves
# two fingers where MS's serves one, and its current passes the VIN rails and
# via stacks that the Kelvin point skips. A met2 meander between the SNS tap and
# the SNS stripe puts a matching drop into MS's path. The run count was set from
# the ideal-loop limit of the extraction.
RISER = 1.0               # met2 from RS's inner head up to the tap landing
TRIM_WIDTH = 0.14
TRIM_SPACE = 0.14
TRIM_RUNS = 12            # even, so the last run ends beside the riser
TRIM_CLEAR = 0.17         # meander to the next column's tap stack


@dataclasses.dataclass(frozen=True)
class Side:
    """One side of a row, with distances counted outwards from the diffusion's edge."""

    edge: float
    sign: int             # -1 under the row, +1 over it
    tap: float            # centre of the tap strip
    near: float           # inner end of the unit next to the row
    unit_height: float

    @property
    def far(self) -> float:
        return snap(self.near + self.unit_height + UNIT_GAP)

    @property
    def outer(self) -> float:
        return snap(self.far + self.unit_height)

    def y(self, out: float) -> float:
        return snap(self.edge + self.sign * out)

    def box(self, x1: float, x2: float, out1: float, out2: float) -> db.DBox:
        low, high = sorted((self.y(out1), self.y(out2)))
        return db.DBox(snap(x1), low, snap(x2), high)

    def unit_y(self, inner: float) -> float:
        """Bottom of a unit cell whose inner end is `inner` out; the unit is the same both ways up."""
        return min(self.y(inner), self.y(inner + self.unit_height))


@dataclasses.dataclass(frozen=True)
class Frame:
    """Where rows, units and bands sit; y grows upwards from the first row's outer unit."""

    step: float           # stripe pitch
    width: float          # finger width
    unit_height: float
    rows: int
    columns: int

    @property
    def column_width(self) -> float:
        return snap(COLUMN_FINGERS * self.step)

    @property
    def below(self) -> float:
        """From the outer end of the units under a row to its diffusion."""
        return snap(2 * self.unit_height + UNIT_GAP + UNIT_CLEAR + TAP_WIDTH + TAP_TO_BAR
                    + BAR_TO_DIFF + pfet.BAR_HEIGHT / 2)

    @property
    def above(self) -> float:
        return snap(TOP_GAP + TAP_WIDTH + UNIT_CLEAR + 2 * self.unit_height + UNIT_GAP)

    @property
    def row_pitch(self) -> float:
        return snap(self.below + self.width + self.above + UNIT_GAP)

    def diff(self, row: int) -> float:
        return snap(row * self.row_pitch + self.below)

    def side(self, row: int, sign: int) -> Side:
        if sign < 0:
            tap = snap(BAR_TO_DIFF + pfet.BAR_HEIGHT / 2 + TAP_TO_BAR + TAP_WIDTH / 2)
            return Side(self.diff(row), -1, tap, snap(tap + TAP_WIDTH / 2 + UNIT_CLEAR), self.unit_height)
        tap = snap(TOP_GAP + TAP_WIDTH / 2)
        return Side(snap(self.diff(row) + self.width), 1, tap, snap(tap + TAP_WIDTH / 2 + UNIT_CLEAR),
                    self.unit_height)

    def column_left(self, column: int) -> float:
        return snap(column * self.column_width)

    @property
    def right(self) -> float:
        return snap(self.columns * self.column_width)

    @property
    def top(self) -> float:
        return snap(self.rows * self.row_pitch - UNIT_GAP)


def sense_stripe() -> int:
    return COLUMN_FINGERS // 2


def stripe_net(index: int, sense: bool) -> str:
    """Net of stripe `index` (0 to 7) of a column; the column's stripe 8 is the next column's 0."""
    if sense:
        return "SNS" if index == sense_stripe() else "D"
    return "D" if index % 2 == 0 else "S"


def frame_of(power: Power) -> Frame:
    shape = unit_shape(power.unit)
    return Frame(snap(shape.pitch / COLUMN_FINGERS), power.mp.magnitude("finger_width", "um"), shape.height,
                 power.mp.rows, power.mp.columns)


def tapped(sense: tuple[int, int], row: int, column: int, sign: int) -> bool:
    """Tap pieces alternate from side to side along a row; the one over the sense column is kept."""
    return (row + column + (sign > 0)) % 2 == (sense[0] + sense[1] + 1) % 2


def max_trim_runs(power: Power) -> int:
    """Most meander runs, an even count, that stay over RS's inner unit."""
    side = frame_of(power).side(0, -1)
    room = side.near + side.unit_height - (BAND[-1][1] + TRIM_SPACE) - TRIM_WIDTH
    runs = int(room // (TRIM_WIDTH + TRIM_SPACE)) + 1
    return runs - runs % 2


def draw(layout: db.Layout, power: Power, name: str = "ols_power_switch") -> Drawn:
    cell = layout.create_cell(name)
    drawn = Drawn(cell)
    unit = draw_unit(layout, power.unit)
    shape = unit_shape(power.unit)
    length = power.mp.magnitude("length", "um")
    frame = frame_of(power)
    step = frame.step
    sense = power.mp.sense_column
    inset = snap((frame.column_width - shape.width) / 2)
    off = power.off_fingers > 0
    off_finger = sense_stripe()

    def pad(column: int, side: Side, inner: float, end: str) -> db.DBox:
        """Met1 pad of the head at a unit's "inner" end, nearer the row, or its "outer" end."""
        x = frame.column_left(column) + inset
        low = shape.bottom_pad.bottom
        top = shape.bottom_pad.top
        out1, out2 = (inner + low, inner + top) if end == "inner" else \
            (inner + frame.unit_height - top, inner + frame.unit_height - low)
        return side.box(x + shape.bottom_pad.left, x + shape.bottom_pad.right, out1, out2)

    def joint(column: int, side: Side) -> db.DBox:
        """Met1 across the far unit's inner head and the near unit's outer head."""
        return pad(column, side, side.far, "inner") + pad(column, side, side.near, "outer")

    def sides(row: int, column: int) -> list[Side]:
        """The sides of a column that carry units; the sense column has none over it."""
        if (row, column) == sense:
            return [frame.side(row, -1)]
        return [frame.side(row, -1), frame.side(row, 1)]

    # units, a pair under and a pair over each column
    for row in range(frame.rows):
        for column in range(frame.columns):
            for side in sides(row, column):
                for inner in (side.near, side.far):
                    unit.place(cell, db.DTrans(frame.column_left(column) + inset, side.unit_y(inner)))

    # finger rows, each in its own nwell with its tap strips
    rows = []
    for row in range(frame.rows):
        nets = []
        for column in range(frame.columns):
            nets += [stripe_net(k, (row, column) == sense) for k in range(COLUMN_FINGERS)]
        nets.append("D")
        y0 = frame.diff(row)
        own = [sense[1] * COLUMN_FINGERS + off_finger] if off and row == sense[0] else []
        found = pfet.draw_row(cell, 0.0, y0, frame.width, length, nets,
                              BAR_TO_DIFF + pfet.BAR_HEIGHT / 2, tech.GATE_EXTENSION, step, skip=own,
                              metal_width=STRIPE)
        rect(cell, "psdm", found.diff.left - tech.IMPLANT_DIFF, y0 - tech.IMPLANT_DIFF,
             found.diff.right + tech.IMPLANT_DIFF, y0 + frame.width + tech.IMPLANT_DIFF)
        below, above = frame.side(row, -1), frame.side(row, 1)
        rect(cell, "nwell", min(found.diff.left - tech.NWELL_PDIFF, TAP_START - tech.NWELL_NTAP),
             below.y(below.tap + TAP_WIDTH / 2 + tech.NWELL_NTAP),
             found.diff.right + tech.NWELL_PDIFF, above.y(above.tap + TAP_WIDTH / 2 + tech.NWELL_NTAP))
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

    # n-tap pieces: a short one at the left of each column, on alternate sides of
    # a row. Magic hangs every finger's body on the row's well and ties the tap
    # pieces together through it, so each piece that meets a rail closes another
    # loop of VIN, and a long piece a ladder of them.
    for row in range(frame.rows):
        for side in (frame.side(row, -1), frame.side(row, 1)):
            for column in range(frame.columns):
                if not tapped(sense, row, column, side.sign):
                    continue
                x0 = frame.column_left(column)
                end = OFF_TAP_END if (row, column) == sense and side.sign > 0 else TAP_END
                taps.draw_strip(cell, x0 + TAP_START, x0 + frame.column_width - end, side.y(side.tap),
                                TAP_WIDTH, "n")

    # spans: the units under a column feed its left span from below, those over it its right span
    # from above. The two units of a side stand end to end with their span heads
    # joined between them, and one met2 strap runs from that joint into the band.
    # The joint then holds nearly all of the segment's capacitance to the
    # substrate, and signoff hangs the segment's share of every coupling on it
    # alone, which keeps the simulator's matrix sparse.
    for row in range(frame.rows):
        for column in range(frame.columns):
            if (row, column) == sense:
                continue
            stripes = rows[row].stripes[column * COLUMN_FINGERS:(column + 1) * COLUMN_FINGERS + 1]
            xs = [box.center().x for net, box in stripes if net == "S"]
            for side, group in zip(sides(row, column), (xs[:2], xs[2:])):
                left, right = group[0] - VIA1_REACH, group[-1] + VIA1_REACH
                band = side.box(left, right, *BAND[side.sign])
                middle = joint(column, side)
                rect(cell, "met1", middle.left, middle.bottom, middle.right, middle.top)
                rect(cell, "met2", left, min(band.bottom, middle.bottom), right, max(band.top, middle.top))
                for x in group:
                    stripe_out(cell, side, x)
                    cuts(cell, "via1", db.DBox(x - 0.075, band.bottom + 0.085, x + 0.075, band.top - 0.085))
                cuts(cell, "via1", db.DBox(left + 0.055, middle.bottom + 0.085, right - 0.055, middle.top - 0.085))

    # drains: one met2 piece per column, up to a met3 VOUT band along the row
    vout_bands = []
    for row in range(frame.rows):
        low = snap(frame.diff(row) + DRAIN[0])
        high = snap(frame.diff(row) + frame.width - DRAIN[1])
        for column in range(frame.columns):
            last = column == frame.columns - 1
            stripes = rows[row].stripes[column * COLUMN_FINGERS:(column + 1) * COLUMN_FINGERS + (1 if last else 0)]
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

    # VIN: a met4 rail over the units of each side of each row. Rails meet only
    # on the met5 plate, at a few via4 blocks, so the rows stay apart in the
    # simulator's matrix. The Kelvin lane splits the rails that it crosses.
    lane_x = frame.column_left(sense[1]) + frame.column_width - inset - LANE
    lane = (snap(lane_x - 0.4), snap(lane_x + LANE - 0.4))
    whole = [(RAIL_SPACE / 2, frame.right - RAIL_SPACE / 2)]
    split = [(RAIL_SPACE / 2, lane[0] - RAIL_SPACE),
             (frame.column_left(sense[1] + 1) + RAIL_SPACE / 2, frame.right - RAIL_SPACE / 2)]
    for row in range(frame.rows):
        for side in (frame.side(row, -1), frame.side(row, 1)):
            crossed = row >= sense[0]
            band = side.box(0, 1, side.tap + TAP_WIDTH / 2 + 0.2, side.outer - 0.02)
            for left, right in (split if crossed else whole):
                rail = rect(cell, "met4", left, band.bottom, right, band.top)
                for x in (rail.left + 0.5, rail.right - 0.5 - PLATE_VIA):
                    box = db.DBox(x, rail.center().y - PLATE_VIA / 2, x + PLATE_VIA, rail.center().y + PLATE_VIA / 2)
                    via_stack.draw(cell, box, "met4", "met5", metals=False)
    plate_top = snap(frame.top + 2.5)
    plate = rect(cell, "met5", RAIL_SPACE / 2, 0.02, frame.right - RAIL_SPACE / 2, plate_top)
    drawn.add("VIN", "met5", db.DBox(plate.left, plate_top - 2.0, plate.right, plate_top))

    # the VIN heads and the tap piece of a side join on met3 and reach the
    # rail at one point, so each rail has a single line of contacts. Stacks
    # keep clear of the straps.
    for row in range(frame.rows):
        for column in range(frame.columns):
            x0 = frame.column_left(column)
            is_sense = (row, column) == sense
            for side in (frame.side(row, -1), frame.side(row, 1)):
                x = x0 + (1.0 if is_sense else STACK_AT[side.sign])
                y = side.y(side.tap)
                tap_stack = db.DBox(x0 - TAP_STACK / 2, y - 0.25, x0 + TAP_STACK / 2, y + 0.25)
                has_tap = tapped(sense, row, column, side.sign)
                start = side.tap - 0.25 if has_tap else side.near
                if has_tap:
                    via_stack.draw(cell, tap_stack, "met1", "met3")
                    rect(cell, "met3", tap_stack.left, tap_stack.bottom, x + STACK, tap_stack.top)
                if side not in sides(row, column):
                    # no units over the sense column: the tap piece takes its own way up to the rail
                    landing = side.box(x, x + STACK, side.near, side.near + STACK)
                    via_stack.draw(cell, landing, "met3", "met4")
                    strip = side.box(x, x + STACK, start, side.near + STACK)
                else:
                    far_head = pad(column, side, side.far, "outer")
                    near_head = pad(column, side, side.near, "inner")
                    via_stack.draw(cell, db.DBox(x, far_head.bottom, x + STACK, far_head.top), "met1",
                                   "met4" if is_sense else "met3")
                    if not is_sense:
                        via_stack.draw(cell, db.DBox(x, near_head.bottom, x + STACK, near_head.top), "met1", "met4")
                    strip = side.box(x, x + STACK, start, side.outer - 0.02)
                rect(cell, "met3", strip.left, strip.bottom, strip.right, strip.top)

    # sense column: RS from the Kelvin point on its outer head, over the joined middle heads, to SNS
    row, column = sense
    below = frame.side(row, -1)
    kelvin_head = pad(column, below, below.far, "outer")
    middle = joint(column, below)
    rect(cell, "met1", middle.left, middle.bottom, middle.right, middle.top)
    kelvin = db.DBox(lane[0], kelvin_head.bottom, lane[1], kelvin_head.top)
    via_stack.draw(cell, kelvin, "met1", "met4")
    kelvin_lane = rect(cell, "met4", lane[0], kelvin.bottom, lane[1], plate_top)
    drawn.add("KELVIN", "met4", db.DBox(kelvin_lane.left, plate_top - 1.0, kelvin_lane.right, plate_top))

    # MS source: RS's inner head up a riser to the SNS tap, then through the trim to the SNS stripe
    head = pad(column, below, below.near, "inner")
    landing = below.box(head.left + 0.1, head.left + 0.1 + RISER, -LANDING[1], -LANDING[0])
    stripes = rows[row].stripes[column * COLUMN_FINGERS:(column + 1) * COLUMN_FINGERS + 1]
    sense_x = [box.center().x for net, box in stripes if net == "SNS"]
    for x in sense_x:
        stripe_out(cell, below, x)
    draw_trim(cell, below, head, landing, frame.column_left(column) + frame.column_width - TAP_STACK / 2 - TRIM_CLEAR,
              sense_x)
    via_stack.draw(cell, landing, "met2", "met4")

    # the off finger: its own poly, contacted over the row and tied to the tap strip there
    if off:
        draw_off_gate(cell, rows[row], sense[1] * COLUMN_FINGERS + off_finger, frame.side(row, 1), length)

    # the line runs on met4 over the drain piece, where the VOUT band shields it from the sources
    centre = snap(frame.diff(row) + frame.width / 2)
    line_low = snap(centre - WIRE / 2)
    rect(cell, "met4", landing.left, landing.bottom, landing.right, line_low + WIRE)
    sense_line = rect(cell, "met4", -SIDE, line_low, landing.right, line_low + WIRE)
    drawn.add("SNS", "met4", db.DBox(sense_line.left, sense_line.bottom, sense_line.left + WIRE, sense_line.top))
    return drawn


def draw_off_gate(cell: db.Cell, row: pfet.Row, finger: int, above: Side, length: float):
    """Poly of the finger beside MS, from under the diffusion to a contact under the tap strip over it."""
    x = row.gates[finger].center().x
    half = pfet.LICON / 2
    contact = above.box(x - half, x + half, tech.POLY_LICON_PDIFF, tech.POLY_LICON_PDIFF + pfet.LICON)
    rect(cell, "poly", x - length / 2, row.diff.bottom - tech.GATE_EXTENSION, x + length / 2, contact.center().y)
    rect(cell, "poly", x - half - tech.POLY_LICON, contact.bottom - tech.POLY_LICON_END,
         x + half + tech.POLY_LICON, contact.top + tech.POLY_LICON_END)
    rect(cell, "licon", contact.left, contact.bottom, contact.right, contact.top)
    rect(cell, "npc", contact.left - tech.NPC_LICON, contact.bottom - tech.NPC_LICON,
         contact.right + tech.NPC_LICON, contact.top + tech.NPC_LICON)
    tap = above.y(above.tap)
    rect(cell, "li", contact.left, contact.bottom - tech.LI_LICON_END, contact.right, tap + pfet.LICON / 2)


def stripe_out(cell: db.Cell, side: Side, x: float):
    """Met1 of a source stripe, out from the diffusion's edge to its band."""
    rect(cell, "met1", x - pfet.STRIPE_MET1 / 2, side.y(-1.0), x + pfet.STRIPE_MET1 / 2, side.y(BAND[side.sign][1]))


def draw_trim(cell: db.Cell, side: Side, head: db.DBox, landing: db.DBox, right: float, sense_x: list[float]):
    """Riser from RS's inner head to the SNS tap, and a meander from its outer end to the SNS stripe's band.

    The runs are stacked outwards from the band, over RS's inner unit, and
    the riser reaches out past its head to the first of them.
    """
    pitch = TRIM_WIDTH + TRIM_SPACE
    left = landing.right + TRIM_SPACE
    band = BAND[side.sign]
    first = snap(band[1] + TRIM_SPACE)
    runs = [snap(first + (TRIM_RUNS - 1 - run) * pitch) for run in range(TRIM_RUNS)]
    if TRIM_RUNS % 2 or runs[0] + TRIM_WIDTH > side.near + side.unit_height + 1e-9:
        raise ValueError(f"{TRIM_RUNS} trim runs do not fit over RS's inner unit in an even count")
    outer = max(runs[0] + TRIM_WIDTH, abs(head.top - side.edge), abs(head.bottom - side.edge))
    riser = side.box(landing.left, landing.right, -LANDING[1], outer)
    rect(cell, "met2", riser.left, riser.bottom, riser.right, riser.top)
    cuts(cell, "via1", db.DBox(riser.left + 0.055, head.bottom + 0.085, riser.right - 0.055, head.top - 0.085))
    for run, out in enumerate(runs):
        start = landing.right if run == 0 else left
        wire = side.box(start, right, out, out + TRIM_WIDTH)
        rect(cell, "met2", wire.left, wire.bottom, wire.right, wire.top)
        if run + 1 < TRIM_RUNS:
            x = right - TRIM_WIDTH if run % 2 == 0 else left
            turn = side.box(x, x + TRIM_WIDTH, out - pitch, out + TRIM_WIDTH)
            rect(cell, "met2", turn.left, turn.bottom, turn.right, turn.top)

    # stub from the last run over the SNS stripe's via1 column in the band
    stub = side.box(left, max(sense_x) + VIA1_REACH, band[0], runs[-1] + TRIM_WIDTH)
    rect(cell, "met2", stub.left, stub.bottom, stub.right, stub.top)
    for x in sense_x:
        cut = side.box(x - 0.075, x + 0.075, band[0] + 0.085, band[1] - 0.085)
        cuts(cell, "via1", cut)
