"""ols_power: the switch array with its RP and RS units, RREF, CREF, the clamp diode and the guard rings.

The cell is one column. From the bottom: the clamp diode, the VOUT bus, the
switch array in its two guard rings, the VIN bus, the RREF bank and CREF.
VIN reaches the array from its bus over the array's met5 plate, and VOUT
leaves it down two spines into its bus. GATE, SNS, REF and VSS are pinned on
the left edge, where ols_ctrl sits, and VIN and VOUT at the middle of their
buses.
"""

from __future__ import annotations

import klayout.db as db

from .. import tech
from ..params import Power
from . import diode, mimcap, rref, switch, taps, via_stack
from .ols_ctrl import EXIT_HEIGHTS
from .geometry import Drawn, label, rect, snap

NAME = "ols_power"
VOUT_BUS = 10.0
VIN_BUS = 6.0
BUS_GAP = 1.0
KELVIN_GAP = 3.0          # between the outer ring and the VIN bus, where the Kelvin wire drops to met2
BANK_GAP = 4.0
PIN = 1.0
WIRE = 1.0


def draw(layout: db.Layout, power: Power) -> Drawn:
    cell = layout.create_cell(NAME)
    drawn = Drawn(cell)

    # parts
    array = switch.draw(layout, power)
    rref_drawn = rref.draw(layout, power)
    cref = mimcap.draw(layout, power.cref)
    clamp = diode.draw(layout, power.clamp)
    sw = array.place(cell, db.DTrans(0, 0))
    array_box = sw.bbox

    # guard rings: n-tap to VIN, p-tap to VSS outside it
    ring_width = power.rings.magnitude("tap_width", "um")
    clearance = power.rings.magnitude("clearance", "um")
    n_inner = array_box.enlarged(clearance, clearance)
    n_ring = taps.draw_ring(cell, n_inner, ring_width, "n")
    n_outer = n_ring["outer"]
    # The n-ring sits in an nwell frame of its own, apart from the rows' wells.
    # Magic ties every finger's body to the n-tap straight above it through the
    # well, so a ring sharing the rows' well would mesh the bodies of every row together.
    well = max(tech.WIDTH["nwell"], ring_width + 2 * tech.NWELL_NTAP)
    margin = (well - ring_width) / 2
    outer = n_outer.enlarged(margin, margin)
    for box in taps.frame(outer, well):
        rect(cell, "nwell", box.left, box.bottom, box.right, box.top)
    # the implants of the two rings must not come closer than their spacing
    spread = max(2 * tech.IMPLANT_DIFF + tech.SPACE["nsdm"], margin + tech.NWELL_PTAP)
    p_ring = taps.draw_ring(cell, n_outer.enlarged(spread, spread), ring_width, "p")
    p_outer = p_ring["outer"]
    left_edge = p_outer.left - 2.0

    # VOUT bus under the rings, the spines down into it
    vout_top = p_outer.bottom - BUS_GAP
    vout = rect(cell, "met3", p_outer.left, vout_top - VOUT_BUS, p_outer.right, vout_top)
    for spine in sw.shapes("VOUT"):
        rect(cell, "met3", spine.left, vout.center().y, spine.right, spine.top)

    # VIN: the array's met5 plate runs on over the rings into the VIN bus
    plate = sw.shapes("VIN")[0]
    vin = db.DBox(plate.left, p_outer.top + KELVIN_GAP, plate.right, p_outer.top + KELVIN_GAP + VIN_BUS)
    rect(cell, "met5", plate.left, plate.bottom, plate.right, vin.top)

    # n-ring to VIN: up to met4 on its top side, then into the array's margin under the plate
    top_side = n_ring["met1"][1]
    tie_x = plate.left + 2.0
    ring_stack = db.DBox(tie_x, top_side.bottom - 0.45, tie_x + 2.0, top_side.top + 0.45)
    via_stack.draw(cell, ring_stack, "met1", "met4")
    landing = db.DBox(tie_x, plate.top - 1.8, tie_x + 2.0, plate.top - 0.2)
    rect(cell, "met4", tie_x, landing.bottom, tie_x + 2.0, ring_stack.top)
    via_stack.draw(cell, landing, "met4", "met5", metals=False)

    # RREF bank over the VIN bus, CREF over it
    rref_box = rref_drawn.bbox()
    rref_x = snap(vin.center().x - rref_box.center().x)
    rref_at = rref_drawn.place(cell, db.DTrans(rref_x, snap(vin.top + BANK_GAP - rref_box.bottom)))
    cref_box = cref.bbox()
    cref_at = cref.place(cell, db.DTrans(snap(rref_at.bbox.left - cref_box.left),
                                         snap(rref_at.bbox.top + 2.0 - cref_box.bottom)))

    # Kelvin wire: from RS's top up the met4 lane, under the VIN bus on met2, into RREF's top
    lane = sw.shapes("KELVIN")[0]
    drop = db.DBox(lane.left, p_outer.top + 0.5, lane.right, p_outer.top + 0.5 + lane.width())
    rect(cell, "met4", lane.left, lane.top, lane.right, drop.top)
    via_stack.draw(cell, drop, "met2", "met4")
    vin_r = rref_at.shapes("vin_r", "met2")[0]
    joint_y = snap(vin.top + BANK_GAP / 2)
    rect(cell, "met2", lane.left, drop.bottom, lane.right, joint_y + WIRE / 2)
    rect(cell, "met2", min(lane.left, vin_r.left), joint_y - WIRE / 2, max(lane.right, vin_r.right), joint_y + WIRE / 2)
    rect(cell, "met2", vin_r.left, min(vin_r.bottom, joint_y - WIRE / 2), vin_r.right, max(vin_r.top, joint_y + WIRE / 2))

    # REF: the far end of RREF up to CREF's top plate, and on to the left edge
    ref = rref_at.shapes("ref", "met2")[0]
    top_plate = cref_at.shapes("top")[-1]
    ref_stack = db.DBox(ref.left, ref.bottom, ref.right, ref.top + 0.4)
    via_stack.draw(cell, ref_stack, "met2", "met4")
    rect(cell, "met4", ref_stack.left, ref_stack.top, ref_stack.right, top_plate.top)
    ref_y = top_plate.center().y
    rect(cell, "met4", left_edge, ref_y - WIRE / 2, top_plate.left, ref_y + WIRE / 2)
    label(cell, "met4", "REF", db.DBox(left_edge, ref_y - WIRE / 2, left_edge + PIN, ref_y + WIRE / 2))

    # CREF's bottom plate down to the VIN bus
    bottom_plate = cref_at.shapes("bottom")[0]
    column = db.DBox(vin.left + 6.0, vin.bottom + 1.0, vin.left + 8.5, bottom_plate.top)
    rect(cell, "met3", column.left, column.bottom, column.right, column.top)
    rect(cell, "met3", column.left, bottom_plate.bottom, bottom_plate.right, bottom_plate.top)
    via_stack.draw(cell, db.DBox(column.left, vin.bottom + 1.0, column.right, vin.top - 1.0), "met3", "met5")

    # VIN and VOUT pins at the middle of their buses
    middle = vin.center()
    label(cell, "met5", "VIN", db.DBox(middle.x - PIN, middle.y - PIN, middle.x + PIN, middle.y + PIN))
    middle = vout.center()
    label(cell, "met3", "VOUT", db.DBox(middle.x - PIN, middle.y - PIN, middle.x + PIN, middle.y + PIN))

    # clamp diode under the VOUT bus
    clamp_box = clamp.bbox()
    clamp_at = clamp.place(cell, db.DTrans(snap(vout.center().x - clamp_box.center().x),
                                           snap(vout.bottom - BUS_GAP - clamp_box.top)))
    cathode = clamp_at.shapes("cathode")[0]
    via_stack.draw(cell, cathode, "met2", "met3", metals=False)
    rect(cell, "met3", cathode.left, cathode.bottom, cathode.right, vout.top)

    # VSS: the clamp's anode ring joins the p-ring across the VOUT bus on met2
    anode_top = clamp_at.shapes("anode")[1]
    ring_bottom = p_ring["met1"][0]
    for x in (max(anode_top.left, ring_bottom.left) + 0.5, min(anode_top.right, ring_bottom.right) - 0.5 - WIRE):
        low = db.DBox(x, anode_top.bottom, x + WIRE, anode_top.top)
        high = db.DBox(x, ring_bottom.bottom, x + WIRE, ring_bottom.top)
        via_stack.draw(cell, low, "met1", "met2", metals=False)
        via_stack.draw(cell, high, "met1", "met2", metals=False)
        rect(cell, "met2", x, low.bottom, x + WIRE, high.top)
    left_side = p_ring["met1"][2]
    vss = db.DBox(left_side.left, p_outer.bottom + 0.5, left_side.right, p_outer.bottom + 0.5 + WIRE)
    via_stack.draw(cell, vss, "met1", "met2", metals=False)
    rect(cell, "met2", left_edge, vss.bottom, vss.right, vss.top)
    label(cell, "met2", "VSS", db.DBox(left_edge, vss.bottom, left_edge + PIN, vss.top))
    # GATE and SNS out to the left edge, at the heights where ols_ctrl's exits face them
    bottom = cell.dbbox().bottom
    spine = sw.shapes("GATE")[0]
    gate_y = snap(min(max(bottom + EXIT_HEIGHTS["GATE"], spine.bottom + WIRE / 2), spine.top - WIRE / 2))
    rect(cell, "met2", left_edge, gate_y - WIRE / 2, spine.right, gate_y + WIRE / 2)
    label(cell, "met2", "GATE", db.DBox(left_edge, gate_y - WIRE / 2, left_edge + PIN, gate_y + WIRE / 2))
    sense = sw.shapes("SNS")[0]
    sense_y = snap(bottom + EXIT_HEIGHTS["SNS"])
    rect(cell, "met4", left_edge, sense.bottom, sense.right, sense.top)
    rect(cell, "met4", left_edge, min(sense.bottom, sense_y - WIRE / 2), left_edge + WIRE,
         max(sense.top, sense_y + WIRE / 2))
    label(cell, "met4", "SNS", db.DBox(left_edge, sense_y - WIRE / 2, left_edge + PIN, sense_y + WIRE / 2))
    return drawn
