"""Small guard ring layouts for the guard ring check, written on demand."""

from __future__ import annotations

import dataclasses

import klayout.db as db

from orglimitsizer import tech
from orglimitsizer.layout.geometry import cuts, layer, new_layout, rect

CELL = "ols_power"

LICON = tech.CUTS["licon"]["size"]
PITCH = LICON + tech.CUTS["licon"]["space"]
RING_WIDTH = LICON + 2 * tech.DIFF_LICON_END

# MP with four fingers
FINGERS = 4
GATE_LENGTH = 0.15
GATE_WIDTH = 1.0
CONTACT_LENGTH = 0.5

# Ring centre lines as (left, bottom, right, top), with every side a whole
# number of licon pitches so the licons run evenly round the corners
INNER = (-0.68, -0.68, 3.74, 1.70)
OUTER = (-2.04, -2.04, 5.10, 3.06)


@dataclasses.dataclass
class Ring:
    centre: tuple[float, float, float, float]
    tap_gaps: list[tuple[float, float]] = dataclasses.field(default_factory=list)
    li_gaps: list[tuple[float, float]] = dataclasses.field(default_factory=list)
    # Runs without licons as (position of the licon edge where the run starts, length)
    bare_runs: list[tuple[float, float]] = dataclasses.field(default_factory=list)


def perimeter(centre) -> float:
    left, bottom, right, top = centre
    return 2 * (right - left + top - bottom)


def walk(centre, position: float) -> tuple[float, float, bool]:
    """Point on a centre line walked anticlockwise from the lower left corner, and
    whether the ring runs horizontally there."""
    left, bottom, right, top = centre
    width, height = right - left, top - bottom
    position %= perimeter(centre)
    if position <= width:
        return left + position, bottom, True
    position -= width
    if position <= height:
        return right, bottom + position, False
    position -= height
    if position <= width:
        return right - position, top, True
    return left, top - (position - width), False


def ring_point(centre, position: float) -> tuple[float, float]:
    x, y, _ = walk(centre, position)
    return x, y


def across(centre, position: float, length: float, width: float) -> db.Box:
    """Box of `length` along the ring and `width` across it, centred on the centre line."""
    x, y, horizontal = walk(centre, position)
    half_along, half_across = length / 2, width / 2
    if horizontal:
        box = db.DBox(x - half_along, y - half_across, x + half_along, y + half_across)
    else:
        box = db.DBox(x - half_across, y - half_along, x + half_across, y + half_along)
    return box.to_itype(tech.DBU)


def band(centre, width: float) -> db.Region:
    left, bottom, right, top = centre
    half = width / 2
    outside = db.DBox(left - half, bottom - half, right + half, top + half).to_itype(tech.DBU)
    inside = db.DBox(left + half, bottom + half, right - half, top - half).to_itype(tech.DBU)
    return db.Region(outside) - db.Region(inside)


def licon_positions(ring: Ring) -> list[float]:
    total = perimeter(ring.centre)
    positions = [index * PITCH for index in range(round(total / PITCH))]

    def ahead(position: float, start: float) -> float:
        return (position - start) % total

    # Clear each run, put a licon exactly at its far end and drop the regular
    # licon that would crowd it
    for start, length in ring.bare_runs:
        positions = [p for p in positions
                     if length - 1e-9 <= ahead(p - LICON / 2, start) <= total - LICON + 1e-9]
        resumed = (start + length + LICON / 2) % total
        positions = [p for p in positions if min(ahead(p, resumed), ahead(resumed, p)) >= PITCH - 1e-9]
        positions.append(resumed)
    return sorted(positions)


def draw_ring(cell: db.Cell, ring: Ring, tap_implant: str):
    tap = band(ring.centre, RING_WIDTH)
    for position, length in ring.tap_gaps:
        tap -= db.Region(across(ring.centre, position, length, 2 * RING_WIDTH))
    cell.shapes(layer(cell.layout(), "tap")).insert(tap)
    cell.shapes(layer(cell.layout(), tap_implant)).insert(band(ring.centre, RING_WIDTH + 2 * tech.IMPLANT_DIFF))

    li = band(ring.centre, RING_WIDTH)
    for position, length in ring.li_gaps:
        li -= db.Region(across(ring.centre, position, length, 2 * RING_WIDTH))
    cell.shapes(layer(cell.layout(), "li")).insert(li)

    for position in licon_positions(ring):
        cell.shapes(layer(cell.layout(), "licon")).insert(across(ring.centre, position, LICON, LICON))


def draw_mp(layout: db.Layout, gate: bool = True) -> db.Cell:
    cell = layout.create_cell("mp")
    length = (FINGERS + 1) * CONTACT_LENGTH + FINGERS * GATE_LENGTH
    rect(cell, "diff", 0, 0, length, GATE_WIDTH)
    margin = tech.IMPLANT_DIFF
    rect(cell, "psdm", -margin, -margin, length + margin, GATE_WIDTH + margin)
    for finger in range(FINGERS + 1):
        x = finger * (CONTACT_LENGTH + GATE_LENGTH)
        if gate and finger < FINGERS:
            gate_x = x + CONTACT_LENGTH
            rect(cell, "poly", gate_x, -tech.GATE_EXTENSION, gate_x + GATE_LENGTH, GATE_WIDTH + tech.GATE_EXTENSION)
        contact = db.DBox(x + 0.165, 0.06, x + 0.335, GATE_WIDTH - 0.06)
        cuts(cell, "licon", contact)
        rect(cell, "li", contact.left, contact.bottom - 0.02, contact.right, contact.top + 0.02)
    return cell


def write(path, *, inner: Ring | None, outer: Ring | None, mp: str = "pmos",
          strays: tuple[tuple[float, float], ...] = ()) -> str:
    """Write the cell with MP ("pmos", "diffusion" without gates, or "none") and the given
    rings. Each stray is one more copy of MP in its own nwell at that offset."""
    layout = new_layout()
    top = layout.create_cell(CELL)
    if mp != "none":
        child = draw_mp(layout, gate=(mp == "pmos"))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans()))
        for x, y in strays:
            top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))
            rect(top, "nwell", x - 0.5, y - 0.5, x + 3.6, y + 1.5)

    left, bottom, right, top_edge = INNER
    margin = RING_WIDTH / 2 + tech.NWELL_NTAP
    rect(top, "nwell", left - margin, bottom - margin, right + margin, top_edge + margin)
    if inner is not None:
        draw_ring(top, inner, "nsdm")
    if outer is not None:
        draw_ring(top, outer, "psdm")
    layout.write(str(path))
    return str(path)


# Cases

def clean(path) -> str:
    return write(path, inner=Ring(INNER), outer=Ring(OUTER))


def inner_gap(path, gaps=((2 * PITCH, PITCH),)) -> str:
    return write(path, inner=Ring(INNER, tap_gaps=list(gaps)), outer=Ring(OUTER))


def outer_gap(path, gaps=((2 * PITCH, PITCH),)) -> str:
    return write(path, inner=Ring(INNER), outer=Ring(OUTER, tap_gaps=list(gaps)))


def inner_only(path) -> str:
    return write(path, inner=Ring(INNER), outer=None)


def outer_only(path) -> str:
    return write(path, inner=None, outer=Ring(OUTER))


def bare_run(path, runs: list[tuple[float, float]], ring: str = "inner") -> str:
    sparse = Ring(INNER if ring == "inner" else OUTER, bare_runs=runs)
    dense = Ring(OUTER if ring == "inner" else INNER)
    if ring == "inner":
        return write(path, inner=sparse, outer=dense)
    return write(path, inner=dense, outer=sparse)


def li_gap(path, position: float) -> str:
    return write(path, inner=Ring(INNER, li_gaps=[(position, LICON)]), outer=Ring(OUTER))


def no_mp(path) -> str:
    return write(path, inner=Ring(INNER), outer=Ring(OUTER), mp="none")


def no_gate(path) -> str:
    return write(path, inner=Ring(INNER), outer=Ring(OUTER), mp="diffusion")


def stray_pmos(path) -> str:
    return write(path, inner=Ring(INNER), outer=Ring(OUTER), strays=((8.0, 0.0),))
