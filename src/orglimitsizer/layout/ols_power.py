"""ols_power: MP and MS with RP, RS, RREF, CREF, the clamp diode and the guard rings.

The cell is one column. From the bottom: the clamp diode, the VOUT bus, the
switch array in its rings, a routing channel, the RP/RS bank, the RREF bank
and CREF. Sources leave the array upwards into the RP bank, drains leave
downwards into the VOUT bus. GATE, SNS, REF, VIN and VSS are pinned on the
left edge, where ols_ctrl sits, and VOUT in the middle of its bus.
"""

from __future__ import annotations

import klayout.db as db

from .. import tech
from ..params import Power
from . import diode, mimcap, rp_rs, rref, switch, taps, via_stack
from .geometry import Drawn, label, rect, snap

NAME = "ols_power"
CHANNEL = 4.0             # between the outer ring and the RP bank
BANK_GAP = 4.0            # between the RP bank and the RREF bank, holds the Kelvin wire
VOUT_BUS = 10.0
BUS_GAP = 1.0
PIN = 1.0
WIRE = 1.0
MET4_SPACE = tech.SPACE["met4"]


def _span(boxes) -> db.DBox:
    total = db.DBox()
    for box in boxes:
        total += box
    return total


def draw(layout: db.Layout, power: Power) -> Drawn:
    cell = layout.create_cell(NAME)
    drawn = Drawn(cell)

    # parts
    array = switch.draw(layout, power)
    bank_drawn = rp_rs.draw(layout, power)
    rref_drawn = rref.draw(layout, power)
    cref = mimcap.draw(layout, power.cref)
    clamp = diode.draw(layout, power.clamp)

    # RP bank at the origin, switch centred on its sense lead
    bank = bank_drawn.place(cell, db.DTrans(0, 0))
    lead = bank.shapes("sns")[0]
    sense_line = array.terminals["SNS"][0][1]
    array_box = array.bbox()
    ring_width = power.rings.magnitude("tap_width", "um")
    clearance = power.rings.magnitude("clearance", "um")
    ring_span = clearance + 2 * ring_width + 2 * tech.IMPLANT_DIFF + tech.SPACE["nsdm"]
    shift_y = snap(-CHANNEL - ring_span - array_box.top)
    shift_x = snap(lead.center().x - sense_line.center().x)
    sw = array.place(cell, db.DTrans(shift_x, shift_y))
    array_box = sw.bbox

    # guard rings: n-tap to VIN in the nwell, p-tap to VSS outside it
    n_inner = array_box.enlarged(clearance, clearance)
    n_ring = taps.draw_ring(cell, n_inner, ring_width, "n")
    n_outer = n_ring["outer"]
    nwell = n_outer.enlarged(tech.NWELL_NTAP, tech.NWELL_NTAP)
    rect(cell, "nwell", nwell.left, nwell.bottom, nwell.right, nwell.top)
    # the implants of the two rings must not come closer than their spacing
    p_inner = n_outer.enlarged(2 * tech.IMPLANT_DIFF + tech.SPACE["nsdm"], 2 * tech.IMPLANT_DIFF + tech.SPACE["nsdm"])
    p_ring = taps.draw_ring(cell, p_inner, ring_width, "p")
    p_outer = p_ring["outer"]

    # n-tap strips inside the array join the n-ring
    for pad in sw.shapes("NTAP"):
        side = 2 if pad.center().x < array_box.center().x else 3
        x1 = n_inner.left - ring_width if side == 2 else pad.left
        x2 = pad.right if side == 2 else n_inner.right + ring_width
        rect(cell, "met2", x1, pad.bottom, x2, pad.top)
        ring_side = n_ring["met1"][side]
        via_stack.draw(cell, db.DBox(ring_side.left, pad.bottom, ring_side.right, pad.top), "met1", "met2")

    # sources up into the sp bar, drains down into the VOUT bus
    sp_bottom = bank.shapes("sp", "met3")[0]
    for strap in sw.shapes("S"):
        rect(cell, "met3", strap.left, strap.top, strap.right, sp_bottom.center().y)
    vout_top = p_outer.bottom - BUS_GAP
    vout = rect(cell, "met3", p_outer.left, vout_top - VOUT_BUS, p_outer.right, vout_top)
    for strap in sw.shapes("D"):
        rect(cell, "met3", strap.left, vout.center().y, strap.right, strap.bottom)

    # sense line: met3 up to the channel, met2 into the RS lead
    line = sw.shapes("SNS")[0]
    stack = db.DBox(line.left, p_outer.top + 0.5, line.right, p_outer.top + 0.5 + line.width())
    rect(cell, "met3", line.left, line.top, line.right, stack.top)
    via_stack.draw(cell, stack, "met1", "met3")
    rect(cell, "met2", lead.left + 0.4, stack.bottom, lead.right - 0.4, lead.top)

    # clamp diode under the VOUT bus
    clamp_box = clamp.bbox()
    clamp_at = clamp.place(cell, db.DTrans(snap(vout.center().x - clamp_box.center().x),
                                           snap(vout.bottom - BUS_GAP - clamp_box.top)))
    cathode = clamp_at.shapes("cathode")[0]
    landing = db.DBox(cathode.left, cathode.bottom, cathode.right, cathode.top)
    via_stack.draw(cell, landing, "met2", "met3", metals=False)
    rect(cell, "met3", landing.left, landing.bottom, landing.right, vout.top)

    # RREF bank above the RP bank, CREF above it
    bank_box = bank.bbox
    rref_box = rref_drawn.bbox()
    rref_at = rref_drawn.place(cell, db.DTrans(0, snap(bank_box.top + BANK_GAP - rref_box.bottom)))
    cref_box = cref.bbox()
    cref_at = cref.place(cell, db.DTrans(0, snap(rref_at.bbox.top + 2.0 - cref_box.bottom)))

    # Kelvin point: RS and RREF tops meet on the VIN bus at the RS lead
    vin_s = bank.shapes("vin_s")[0]
    vin_r = rref_at.shapes("vin_r", "met2")[0]
    kelvin = db.DBox(vin_s.left, vin_s.top - 1.0, vin_s.right, vin_s.top)
    via_stack.draw(cell, kelvin, "met2", "met3", metals=False)
    joint_y = bank_box.top + BANK_GAP / 2
    rect(cell, "met2", vin_s.left, vin_s.top, vin_s.right, joint_y + WIRE / 2)
    rect(cell, "met2", min(vin_r.left, vin_s.left), joint_y - WIRE / 2, max(vin_r.right, vin_s.right), joint_y + WIRE / 2)
    rect(cell, "met2", vin_r.left, joint_y - WIRE / 2, vin_r.right, vin_r.top)

    # REF: the far end of RREF up to CREF's top plate
    ref = rref_at.shapes("ref", "met2")[0]
    top_plate = cref_at.shapes("top")[-1]
    ref_stack = db.DBox(ref.left, ref.bottom, ref.right, ref.top + 0.4)
    via_stack.draw(cell, ref_stack, "met2", "met4")
    rect(cell, "met4", ref_stack.left, ref_stack.top, ref_stack.right, top_plate.top)

    # CREF's bottom plate to the VIN bus down the left edge
    plate = cref_at.shapes("bottom")[0]
    vin_left = bank.shapes("vin", "met3")[0]
    rect(cell, "met3", vin_left.left, vin_left.top - 1.0, vin_left.left + WIRE * 2, plate.top)
    rect(cell, "met3", vin_left.left, plate.bottom, plate.right, plate.top)

    # n-ring to the VIN bus: met2 from its top side to the left of the switch, met4 over the sp bar
    left_edge = min(bank_box.left, rref_at.bbox.left, p_outer.left, cref_at.bbox.left)
    top_side = n_ring["met1"][1]
    tie = db.DBox(top_side.left, top_side.bottom, top_side.left + 1.0, top_side.top)
    via_stack.draw(cell, tie, "met1", "met2")
    up = p_outer.top + 2.0
    rect(cell, "met2", tie.left, tie.bottom, tie.right, up + WIRE)
    rect(cell, "met2", vin_left.left + 0.3, up, tie.right, up + WIRE)
    low = db.DBox(vin_left.left + 0.3, up, vin_left.left + 0.3 + WIRE * 1.5, up + WIRE * 1.5)
    via_stack.draw(cell, low, "met2", "met4")
    high = db.DBox(low.left, vin_left.bottom + 1.0, low.right, vin_left.bottom + 1.0 + low.height())
    rect(cell, "met4", low.left, low.bottom, low.right, high.top)
    via_stack.draw(cell, high, "met3", "met4", metals=False)
    rect(cell, "met4", high.left, high.bottom, high.right, high.top)

    # pins
    gate_bus = sw.shapes("G")[0]
    gate_y = array_box.center().y
    gate = db.DBox(gate_bus.left, gate_y - WIRE / 2, gate_bus.right, gate_y + WIRE / 2)
    via_stack.draw(cell, gate, "met1", "met2")
    pin_gate = rect(cell, "met2", left_edge, gate.bottom, gate.right, gate.top)
    label(cell, "met2", "GATE", db.DBox(left_edge, pin_gate.bottom, left_edge + PIN, pin_gate.top))

    sense_y = stack.center().y
    rect(cell, "met1", left_edge, sense_y - WIRE / 2, stack.right, sense_y + WIRE / 2)
    label(cell, "met1", "SNS", db.DBox(left_edge, sense_y - WIRE / 2, left_edge + PIN, sense_y + WIRE / 2))

    ref_y = top_plate.center().y
    rect(cell, "met4", left_edge, ref_y - WIRE / 2, top_plate.left, ref_y + WIRE / 2)
    label(cell, "met4", "REF", db.DBox(left_edge, ref_y - WIRE / 2, left_edge + PIN, ref_y + WIRE / 2))

    vin_pin = db.DBox(vin_left.left, bank_box.center().y - PIN, vin_left.left + PIN, bank_box.center().y + PIN)
    label(cell, "met3", "VIN", vin_pin)

    # VOUT is pinned at the middle of its bus, under the array, where the drain current gathers
    middle = vout.center()
    label(cell, "met3", "VOUT", db.DBox(middle.x - PIN, middle.y - PIN, middle.x + PIN, middle.y + PIN))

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
    return drawn
