"""Guard ring check around the PMOS switch MP of the power cell."""

from __future__ import annotations

import argparse
import dataclasses
import math
import sys

import klayout.db as db

from .. import tech
from ..gdsfile import GdsError as InputError
from ..gdsfile import load

# Longest run of ring centre line between two licon edges, in um. The rings of
# ols_power leave 0.48 um between licons (0.65 um pitch) and at most 0.75 um at
# a corner, so a single licon missing (1.13 um) already fails.
MAX_UNCONTACTED = 1.0

# Space limits tried in turn to bridge a ring that is not a loop, in um. We widen
# them step by step because a wide limit also bridges across the ring's hole. A
# gap wider than the last is reported as a missing ring.
GAP_SEARCH = (0.2, 0.4, 0.8, 1.6, 3.2, 6.4)

PASSED, FAILED, UNREADABLE = 0, 1, 2


@dataclasses.dataclass
class Result:
    passed: bool
    lines: list[str]
    status: int = PASSED


@dataclasses.dataclass
class Loop:
    polygon: db.Polygon
    hole: db.Region

    def region(self) -> db.Region:
        return db.Region(self.polygon)

    def hull(self) -> db.Region:
        return db.Region(db.Polygon(list(self.polygon.each_point_hull())))


@dataclasses.dataclass
class Gap:
    length: int
    centre: db.Point


@dataclasses.dataclass
class Stretch:
    length: float
    start: db.DPoint
    end: db.DPoint


# Input

def flat(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    number, datatype = tech.LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# Geometry helpers

def enclosing_loop(region: db.Region, target: db.Region) -> Loop | None:
    """The polygon of `region` with the smallest hole that holds all of `target`."""
    best = None
    for polygon in region.each_merged():
        for index in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
            if (target - hole).is_empty() and (best is None or hole.area() < best.hole.area()):
                best = Loop(polygon, hole)
    return best


def find_gaps(region: db.Region, target: db.Region, dbu: float) -> tuple[Loop | None, list[Gap]]:
    """Bridge ever wider spaces in the region until a loop holds the target, and return its gaps."""
    for distance in GAP_SEARCH:
        pairs = region.space_check(round(distance / dbu))
        bridges = [(pair.polygon(0), pair.distance()) for pair in pairs.each()]
        if not bridges:
            continue
        loop = enclosing_loop((region + db.Region([polygon for polygon, _ in bridges])).merged(), target)
        if loop is None:
            continue

        # A bridge is a gap only if the loop opens again without it, so spaces
        # that were bridged on the way but lie off the ring are not reported.
        gaps = []
        for piece in (loop.region() - region).each_merged():
            if enclosing_loop(loop.region() - db.Region(piece), target) is not None:
                continue
            touching = [width for polygon, width in bridges
                        if not (db.Region(polygon) & db.Region(piece)).is_empty()]
            gaps.append(Gap(min(touching, default=0), piece.bbox().center()))
        gaps.sort(key=lambda gap: -gap.length)
        return loop, gaps
    return None, []


def ring_width(loop: Loop) -> int:
    """Narrowest distance from the hole to the outside, found by growing the hole."""
    hull = loop.hull()
    box = loop.polygon.bbox()
    low, high = 0, max(box.width(), box.height())
    while high - low > 1:
        middle = (low + high) // 2
        if (loop.hole.sized(middle) - hull).is_empty():
            low = middle
        else:
            high = middle
    return low


def centre_line(loop: Loop, width: int) -> list[db.Point]:
    grown = loop.hole.sized(width // 2).merged()
    polygon = max(grown.each(), key=lambda item: item.area())
    return list(polygon.each_point_hull())


def point_to_edge(point: db.Point, start: db.Point, end: db.Point) -> float:
    dx, dy = end.x - start.x, end.y - start.y
    length = math.hypot(dx, dy)
    along = ((point.x - start.x) * dx + (point.y - start.y) * dy) / length
    along = min(max(along, 0.0), length)
    return math.hypot(start.x + dx * along / length - point.x, start.y + dy * along / length - point.y)


def distance_box_segment(box: db.Box, start: db.Point, end: db.Point) -> float:
    if db.Edge(start, end).clipped(box) is not None:
        return 0.0
    corners = [box.p1, db.Point(box.left, box.top), box.p2, db.Point(box.right, box.bottom)]
    sides = [(corners[i], corners[(i + 1) % 4]) for i in range(4)]
    candidates = [point_to_edge(corner, start, end) for corner in corners]
    candidates += [point_to_edge(point, side_start, side_end) for side_start, side_end in sides for point in (start, end)]
    return min(candidates)


def to_point(segments, position: float) -> db.DPoint:
    total = segments[-1][2] + segments[-1][3]
    position %= total
    for start, end, offset, length in segments:
        if position <= offset + length:
            fraction = (position - offset) / length
            return db.DPoint(start.x + (end.x - start.x) * fraction, start.y + (end.y - start.y) * fraction)
    start = segments[0][0]
    return db.DPoint(start.x, start.y)


def uncontacted_stretches(points: list[db.Point], licons: db.Region) -> tuple[float, list[Stretch]]:
    """Length of the closed centre line and the runs of it that no licon covers, longest first, in dbu."""
    segments = []
    total = 0.0
    for index, start in enumerate(points):
        end = points[(index + 1) % len(points)]
        length = start.distance(end)
        if length > 0:
            segments.append((start, end, total, length))
            total += length

    # Each licon covers its projection on the nearest segments, so a licon in a
    # corner covers both legs.
    covered = []
    for polygon in licons.each():
        box = polygon.bbox()
        corners = [box.p1, db.Point(box.left, box.top), box.p2, db.Point(box.right, box.bottom)]
        distances = [distance_box_segment(box, start, end) for start, end, _, _ in segments]
        nearest = min(distances)
        for (start, end, offset, length), distance in zip(segments, distances):
            if distance > nearest + 1:
                continue
            ux, uy = (end.x - start.x) / length, (end.y - start.y) / length
            along = [(corner.x - start.x) * ux + (corner.y - start.y) * uy for corner in corners]
            low = min(max(min(along), 0.0), length)
            high = min(max(max(along), 0.0), length)
            covered.append((offset + low, offset + high))

    if not covered:
        return total, [Stretch(total, to_point(segments, 0.0), to_point(segments, 0.0))]

    covered.sort()
    merged = [list(covered[0])]
    for low, high in covered[1:]:
        if low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])

    stretches = []
    for index, (_, high) in enumerate(merged):
        following = merged[(index + 1) % len(merged)][0]
        if index == len(merged) - 1:
            following += total
        if following > high:
            stretches.append(Stretch(following - high, to_point(segments, high), to_point(segments, following)))
    stretches.sort(key=lambda stretch: -stretch.length)
    return total, stretches


# Report formatting

def um(value: float, dbu: float) -> str:
    return f"{value * dbu:.3f}"


def place(point, dbu: float) -> str:
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


def shapes(count: int) -> str:
    return f"{count} shape" if count == 1 else f"{count} shapes"


# Ring analysis

@dataclasses.dataclass
class RingReport:
    line: str
    fault: str | None
    extent: db.Region
    found: bool = True


def transistor_diffusion(diff: db.Region, poly: db.Region) -> db.Region:
    found = db.Region()
    for polygon in diff.each_merged():
        if (db.Region(polygon) - poly).merged().count() >= 2:
            found.insert(polygon)
    return found


def check_contacts(loop: Loop, licon: db.Region, li: db.Region, dbu: float) -> tuple[list[str], list[str]]:
    """Findings and faults for the licons and li on a closed ring."""
    findings, faults = [], []
    ring = loop.region()
    on_ring = licon.inside(ring)
    contacted = on_ring.inside(li)
    bare = on_ring.count() - contacted.count()

    width = ring_width(loop)
    points = centre_line(loop, width)
    total, stretches = uncontacted_stretches(points, contacted)
    findings.append(f"{um(width, dbu)} um wide")
    findings.append(f"{um(total, dbu)} um centre line")
    findings.append(f"{contacted.count()} licons under li" + (f" ({bare} without li)" if bare else ""))

    limit = MAX_UNCONTACTED / dbu + 1e-6
    if contacted.is_empty():
        faults.append("not contacted, no licon under li on the ring")
    elif stretches:
        longest = stretches[0]
        findings.append(f"longest run without licon {um(longest.length, dbu)} um")
        over = sum(1 for stretch in stretches if stretch.length > limit)
        if over:
            text = (f"not contacted all round, {um(longest.length, dbu)} um without licon "
                    f"between {place(longest.start, dbu)} and {place(longest.end, dbu)}")
            if over > 1:
                text += f" ({over} runs over {MAX_UNCONTACTED:.3f} um)"
            faults.append(text)

    # The li is judged only where it lies on the tap, so li that leaves the ring
    # to reach other wiring neither helps nor hurts.
    li_on_ring = (li & ring).merged()
    li_loop = enclosing_loop(li_on_ring, loop.hole)
    if li_loop is None:
        _, gaps = find_gaps(li_on_ring, loop.hole, dbu)
        if gaps:
            widest = gaps[0]
            faults.append(f"li loop open, {um(widest.length, dbu)} um gap at {place(widest.centre, dbu)}")
        else:
            faults.append("li over the licons forms no loop")
    else:
        loose = contacted.not_inside(li_loop.region())
        if loose.is_empty():
            findings.append("li loop closed")
        else:
            faults.append(f"{loose.count()} licons not joined to the li loop, one at {place(next(loose.each()).bbox().center(), dbu)}")
    return findings, faults


def check_ring(name: str, kind: str, around: str, tap: db.Region, target: db.Region,
               licon: db.Region, li: db.Region, dbu: float) -> RingReport:
    title = f"{name} ring ({kind})"
    loop = enclosing_loop(tap, target)
    if loop is None:
        if tap.is_empty():
            return RingReport(f"{title}: missing, no {kind} in the cell", f"{title} missing", target, False)
        closed, gaps = find_gaps(tap, target, dbu)
        if closed is None or not gaps:
            return RingReport(f"{title}: missing, the {kind} ({shapes(tap.count())}) forms no loop around {around}",
                              f"{title} missing", target, False)
        widest = gaps[0]
        text = f"open, {um(widest.length, dbu)} um gap at {place(widest.centre, dbu)}"
        if len(gaps) > 1:
            text += f" ({len(gaps)} gaps)"
        return RingReport(f"{title}: {text}", f"{title} {text}", closed.hull())

    findings, faults = check_contacts(loop, licon, li, dbu)
    if faults:
        return RingReport(f"{title}: closed loop, " + ", ".join(faults),
                          "; ".join(f"{title} {fault}" for fault in faults), loop.hull())
    return RingReport(f"{title}: closed loop around {around}, " + ", ".join(findings), None, loop.hull())


def check(path: str, cell: str = "ols_power") -> Result:
    try:
        layout, top = load(str(path), cell)
    except InputError as error:
        return Result(False, [f"guard ring: FAIL: {error}"], UNREADABLE)
    dbu = layout.dbu
    layers = {name: flat(layout, top, name)
              for name in ("nwell", "diff", "tap", "poly", "psdm", "nsdm", "licon", "li")}

    # MP
    pplus = layers["diff"] & layers["psdm"] & layers["nwell"]
    mp = transistor_diffusion(pplus.merged(), layers["poly"])
    if mp.is_empty():
        reason = f"no p+ transistor diffusion in cell {cell}"
        return Result(False, [f"MP: {reason}", f"guard ring: FAIL: {reason}"], FAILED)
    box = mp.bbox()
    lines = [f"MP: p+ transistor diffusion in {shapes(mp.count())} from {place(box.p1, dbu)} to {place(box.p2, dbu)}"]

    # Rings
    ntap = (layers["tap"] & layers["nsdm"]).merged()
    ptap = ((layers["tap"] & layers["psdm"]) - layers["nwell"]).merged()
    inner = check_ring("inner", "n-tap", "MP", ntap, mp, layers["licon"], layers["li"], dbu)
    around = "the inner ring" if inner.found else "MP"
    outer = check_ring("outer", "p-tap", around, ptap, inner.extent + mp, layers["licon"], layers["li"], dbu)
    lines += [inner.line, outer.line]

    faults = [report.fault for report in (inner, outer) if report.fault]
    if faults:
        lines.append("guard ring: FAIL: " + "; ".join(faults))
        return Result(False, lines, FAILED)
    lines.append("guard ring: PASS")
    return Result(True, lines, PASSED)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m orglimitsizer.checks.guard_ring",
                                     description="Check the n-tap and p-tap guard rings around MP.")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="ols_power")
    arguments = parser.parse_args(argv)
    result = check(arguments.gds, arguments.cell)
    for line in result.lines:
        print(line)
    return result.status


if __name__ == "__main__":
    sys.exit(main())
