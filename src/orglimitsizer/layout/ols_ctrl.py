"""ols_ctrl: every device of ctrl.devices() in a tall column, rows facing each other across met3 channels."""

from __future__ import annotations

import dataclasses

import klayout.db as db

from .. import ctrl, tech
from ..params import MimCap
from . import mimcap, nfet, pfet, rhigh, taps
from .geometry import Drawn, label, rect, snap

NAME = "ols_ctrl"

# Rows
ROW_WIDTH = 43.0             # the rows are filled to this, or to the MIM column if that is wider
ITEM_GAP = 0.3               # between the items of a row
TAP_WIDTH = 0.41
TAP_GAP = 0.3                # tap strip to the lowest poly
TAP_ZONE = 1.2               # left end of each row, where the tap's stub runs
TAP_X = (0.35, 0.85)         # the tap's stub in a row facing up, and in one facing down
KIND_GAP = 0.6               # n-tap to p-tap where a pfet row backs onto an nfet row
# A row's tap strip has a licon every 3 um or less and met1 only at its stub:
# contacted all along on tap, li and met1, the three nfet strips were 1,238 loops
# of VSS in Magic's network, which signoff reduced to cliques of up to 39 nodes
# (doc/design.rst, Simulation cost of the whole block). The body currents are
# leakage, and 1.5 um of tap at most to a licon is under 1 kohm.
STRIP_LICON_PITCH = 3.0
CHANNEL_GAP = 0.4            # row edge to the nearest track

# Wiring
STUB = 0.3                   # met2 from a terminal to its track
STUB_CLEAR = STUB + tech.SPACE["met2"]
TRACK = 0.4                  # met3, wide enough for via2 and via3 with their margins
TRACK_PITCH = 0.7
TRACK_END = 0.25             # track past its outermost via
TRACK_SHORTEST = 0.7         # met3 area (m3.6) of a track with one via
TRUNK = 0.4                  # met4 between the tracks of a net
TRUNK_PITCH = 0.7
PIN = 1.0

# MIM plates and chains
CAP_GAP = 1.5                # between bottom plates (capm.2b)
CAP_RISE = 0.8               # top channel to the plates and chains
CAP_ARM = 1.0                # top plate's arm above the plate's bottom edge
DROP_GAP = 1.0               # MIM column to its first met4 drop
CHAIN_GAP = 0.3              # between two res_high_po chains, for rpm.2
JOG = 0.45                   # a chain's far end steps off its strip before it runs down

# ols_power's pins above its bottom edge; ols_limiter lines the two bottoms up,
# so each port leaves in the channel nearest its pin
EXIT_HEIGHTS = {"VSS": 44.6, "GATE": 96.5, "SNS": 101.9, "VIN": 142.5, "REF": 270.6}

VIA1 = tech.CUTS["via1"]["size"]
VIA1_END = tech.CUTS["via1"]["below"][1]
VIA2 = tech.CUTS["via2"]["size"]
VIA2_END = tech.CUTS["via2"]["below"][1]
VIA3 = tech.CUTS["via3"]["size"]
VIA3_END = tech.CUTS["via3"]["above"][1]


@dataclasses.dataclass
class Item:
    """A run of fets on one diffusion, or one res_high_po chain."""

    kind: str
    length: float = 0.0
    width: float = 0.0
    nets: list[str] = dataclasses.field(default_factory=list)
    gates: list[tuple[str, int, int]] = dataclasses.field(default_factory=list)
    device: ctrl.Device | None = None

    @property
    def size(self) -> float:
        if self.kind == ctrl.RHIGH:
            return rhigh.size(self.length, self.device.fingers)[0]
        return pfet.segment_width(self.length, len(self.nets))

    def join(self, device: ctrl.Device) -> bool:
        """Take the device onto this diffusion if it continues the last stripe's net."""
        if self.kind != device.kind or (self.width, self.length) != (device.width, device.length):
            return False
        stripes = _stripes(device)
        if stripes[0] != self.nets[-1]:
            stripes.reverse()
        if stripes[0] != self.nets[-1]:
            return False
        first = len(self.nets) - 1
        self.nets += stripes[1:]
        self.gates.append((device.nets[1], first, first + device.fingers - 1))
        return True


@dataclasses.dataclass
class Point:
    net: str
    x: float
    y: float                 # bottom of via1, or the top of a MIM plate's met4 drop
    channel: int
    metal: str = "met2"      # met2 up from a row, "down" on met2 into the channel below, or a met4 drop
    via_x: float | None = None   # via1 off the stub's line, joined to it on met2
    part: int = 0            # second track of a net in one channel, when its two sides cannot share one


@dataclasses.dataclass
class Row:
    kind: str
    items: list[Item]
    base: float = 0.0
    top: float = 0.0
    flipped: bool = False
    shares_tap: bool = False


def _stripes(device: ctrl.Device) -> list[str]:
    drain, _, source, _ = device.nets
    return [source if k % 2 == 0 else drain for k in range(device.fingers + 1)]


def _item(device: ctrl.Device) -> Item:
    if device.kind == ctrl.RHIGH:
        if device.width != rhigh.WIDTH:
            raise ValueError(f"{device.name}: res_high_po strip of {device.width} um; only {rhigh.WIDTH} um is drawn")
        return Item(ctrl.RHIGH, device.length, device.width, list(device.nets), device=device)
    return Item(device.kind, device.length, device.width, _stripes(device),
                [(device.nets[1], 0, device.fingers - 1)])


def pack(devices: list[ctrl.Device], width: float) -> list[Row]:
    """Fets in rows of at most `width`, widest fingers first, each into the first row with room.

    Sorting by finger width keeps a row's height close to its devices'. A fet
    continues the diffusion of the last item of that row where the stripe
    nets allow, so series stacks share their inner stripes. The pfet rows
    come first, widest at the bottom, and the nfet rows over them turned
    round, so the input pair and the mirror end up next to the chains and
    plates at the top.
    """
    rows: list[Row] = []
    for kind in (ctrl.PFET, ctrl.NFET):
        body = "VSS" if kind == ctrl.NFET else "VIN"
        group: list[Row] = []
        used: list[float] = []
        own = sorted((device for device in devices if device.kind == kind), key=lambda device: -device.width)
        for device in own:
            if device.nets[3] != body:
                raise ValueError(f"{device.name}: body on {device.nets[3]}; the rows tie every body to {body}")
            for index, row in enumerate(group):
                last = row.items[-1]
                trial = dataclasses.replace(last, nets=list(last.nets), gates=list(last.gates))
                if trial.join(device) and used[index] + trial.size - last.size <= width:
                    used[index] += trial.size - last.size
                    row.items[-1] = trial
                    break
            else:
                item = _item(device)
                for index, row in enumerate(group):
                    if used[index] + ITEM_GAP + item.size <= width:
                        break
                else:
                    index = len(group)
                    group.append(Row(kind, []))
                    used.append(TAP_ZONE)
                group[index].items.append(item)
                used[index] += ITEM_GAP + item.size
        rows += group if kind == ctrl.PFET else group[::-1]
    return rows


def _mim(device: ctrl.Device) -> MimCap:
    cap = MimCap(width=f"{device.width} um", length=f"{device.length} um", count=device.fingers)
    cap._where = device.name
    return cap


def draw(layout: db.Layout, ctrl_params, width: float = ROW_WIDTH,
         exit_heights: dict[str, float] | None = None) -> Drawn:
    """From the bottom: fet rows in facing pairs, then the res_high_po chains with the MIM plates over them.

    Every terminal drops on met2 into the channel its row faces and lands on
    its net's met3 track there. A net on more than one track gets one met4
    trunk across them, so every net is a tree of one trunk, straight tracks
    and stubs. The MIM plates stand in one column and reach the top channel
    on met4 drops beside it. Ports leave on their tracks at the right edge.
    """
    exit_heights = EXIT_HEIGHTS if exit_heights is None else exit_heights
    devices = ctrl.devices(ctrl_params)
    known = {ctrl.NFET, ctrl.PFET, ctrl.RHIGH, ctrl.MIM}
    for device in devices:
        if device.kind not in known:
            raise ValueError(f"{device.name}: no layout for a {device.kind}")
    cell = layout.create_cell(NAME)
    drawn = Drawn(cell)

    # MIM plates in one column, a device's plates stacked
    caps = []
    drawn_caps: dict[str, Drawn] = {}
    for device in devices:
        if device.kind != ctrl.MIM:
            continue
        cap = _mim(device)
        name = mimcap.cell_name(cap, 1)
        if name not in drawn_caps:
            if layout.cell(name) is not None:
                raise ValueError(f"{name} is already drawn in this layout")
            drawn_caps[name] = mimcap.draw(layout, cap, 1)
        caps.append((device, drawn_caps[name]))
    column = max((drawn_cap.bbox().width() for _, drawn_cap in caps), default=0.0)
    drops = [snap(column + DROP_GAP + TRUNK / 2 + k * TRUNK_PITCH) for k in range(2 * len(caps))]

    chains = [device for device in devices if device.kind == ctrl.RHIGH]
    for device in chains:
        _item(device)
    widest = max((_item(device).size for device in devices if device.kind in (ctrl.NFET, ctrl.PFET)), default=0.0)
    widest_chain = max((rhigh.size(device.length, device.fingers)[1] for device in chains), default=0.0)
    right = snap(max(width, drops[-1] + TRUNK if drops else 0.0, widest + TAP_ZONE + ITEM_GAP, widest_chain))
    rows = pack(devices, right)
    top_channel = len(rows) // 2

    # rows face up and down in turn; a row backing onto one of its own kind shares its tap strip
    points: list[Point] = []
    row_cells = []
    for index, row in enumerate(rows):
        row.flipped = index % 2 == 1
        row.shares_tap = index % 2 == 0 and index > 0 and rows[index - 1].kind == row.kind
        row_cell = layout.create_cell(f"{NAME}_row{index}")
        row_cells.append(row_cell)
        for point in _draw_row(layout, row_cell, row, right):
            point.channel = index // 2
            point.metal = "down" if row.flipped else "met2"
            points.append(point)

    # res_high_po chains stood upright on shelves under the plates, both ends down into the top channel
    blocks = []
    x = y = shelf = 0.0
    for device in chains:
        along, across = rhigh.size(device.length, device.fingers)
        if x > 0 and x + across > right:
            x, y, shelf = 0.0, snap(y + shelf + CHAIN_GAP), 0.0
        block = rhigh.draw(layout, device.length, device.fingers)
        trans = db.DTrans(db.DTrans.R90, db.DVector(snap(x + across), y))
        blocks.append((block, trans))
        for terminal, net in zip(("p", "n"), device.nets):
            pad = block.terminals[terminal][0][1].transformed(trans)
            middle = pad.center()
            if middle.y - y < along / 2:
                points.append(Point(net, snap(middle.x), snap(middle.y - VIA1 / 2), top_channel, "chain"))
            else:
                # the far end steps outwards off its strip, so its stub clears the near end's via
                points.append(Point(net, snap(middle.x - JOG), snap(middle.y - VIA1 / 2), top_channel, "chain",
                                    via_x=snap(middle.x)))
        x = snap(x + across + CHAIN_GAP)
        shelf = max(shelf, along)

    # each plate's two drops beside the column, the lowest plate's nearest
    for owner, (device, _) in enumerate(caps):
        points.append(Point(device.nets[1], drops[2 * owner], 0.0, top_channel, "met4"))
        points.append(Point(device.nets[0], drops[2 * owner + 1], 0.0, top_channel, "met4"))

    # nets with something to join, ports always
    count: dict[str, int] = {}
    for point in points:
        count[point.net] = count.get(point.net, 0) + 1
    missing = [port for port in ctrl.PORTS if port not in count]
    if missing:
        raise ValueError(f"port {', '.join(missing)} is on no device")
    by_net: dict[str, list[Point]] = {}
    for point in points:
        if count[point.net] > 1 or point.net in ctrl.PORTS:
            by_net.setdefault(point.net, []).append(point)
    wired = [point for members in by_net.values() for point in members]

    # route with each port on its first channel, then again from the channel nearest its height
    exits = {port: min(point.channel for point in by_net[port]) for port in ctrl.PORTS}
    reserved = [(x, top_channel, top_channel) for x in drops]
    plan = _route(wired, top_channel + 1, exits, right, reserved)
    if exit_heights:
        _, channel_bottoms, _ = _stack(rows, plan.heights)
        for port, height in exit_heights.items():
            if port in by_net:
                choices = {point.channel for point in by_net[port]}
                exits[port] = min(choices, key=lambda c: abs(channel_bottoms[c] + plan.heights[c] / 2 - height))
        plan = _route(wired, top_channel + 1, exits, right, reserved)
    bases, channel_bottoms, block_base = _stack(rows, plan.heights)

    # rows and the points on them
    for index, (row, row_cell) in enumerate(zip(rows, row_cells)):
        row.base = bases[index]
        if row.flipped:
            cell.insert(db.DCellInstArray(row_cell.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(0, row.base + row.top))))
        else:
            cell.insert(db.DCellInstArray(row_cell.cell_index(), db.DTrans(0, row.base)))
    track_y = {key: snap(channel_bottoms[key[1]] + TRACK / 2 + level * TRACK_PITCH) for key, level in plan.levels.items()}
    row_of = {}
    for index in range(len(rows)):
        row_of.setdefault(index // 2, {})[rows[index].flipped] = rows[index]
    for point in wired:
        if point.metal == "met2":
            point.y = snap(point.y + row_of[point.channel][False].base)
        elif point.metal == "down":
            row = row_of[point.channel][True]
            point.y = snap(row.base + row.top - point.y - VIA1)
        elif point.metal == "chain":
            point.y = snap(point.y + block_base)

    # chains, then the plates over them with their arms out to the drops
    for block, trans in blocks:
        block.place(cell, db.DTrans(db.DVector(0, block_base)) * trans)
    y_cap = block_base
    top = block_base
    for owner, (device, drawn_cap) in enumerate(caps):
        box = drawn_cap.bbox()
        placed = drawn_cap.place(cell, db.DTrans(db.DVector(snap(-box.left), snap(y_cap - box.bottom))))
        strip = min(placed.shapes("top"), key=lambda shape: shape.bottom)
        landing = placed.shapes("bottom")[0]
        bottom_x, top_x = drops[2 * owner], drops[2 * owner + 1]
        arm = snap(strip.bottom + CAP_ARM)
        rect(cell, "met4", strip.right - 1.0, arm, top_x + TRUNK / 2, arm + TRUNK)
        rect(cell, "met3", landing.right - 1.0, landing.bottom, bottom_x + VIA3 / 2 + 0.1, landing.top)
        middle = snap(landing.center().y)
        rect(cell, "via3", bottom_x - VIA3 / 2, middle - VIA3 / 2, bottom_x + VIA3 / 2, middle + VIA3 / 2)
        for point in by_net.get(device.nets[1], []):
            if point.metal == "met4" and point.x == bottom_x:
                point.y = snap(middle + VIA3 / 2 + VIA3_END)
        for point in by_net.get(device.nets[0], []):
            if point.metal == "met4" and point.x == top_x:
                point.y = snap(arm + TRUNK)
        y_cap = snap(y_cap + box.height() + CAP_GAP)
        top = max(top, placed.bbox.top)

    # stubs
    for point in wired:
        y_track = track_y[(point.net, point.channel, point.part)]
        if point.metal == "met2":
            rect(cell, "via1", point.x - VIA1 / 2, point.y, point.x + VIA1 / 2, point.y + VIA1)
            rect(cell, "met2", point.x - STUB / 2, point.y - VIA1_END, point.x + STUB / 2,
                 y_track + VIA2 / 2 + VIA2_END)
            rect(cell, "via2", point.x - VIA2 / 2, y_track - VIA2 / 2, point.x + VIA2 / 2, y_track + VIA2 / 2)
        elif point.metal in ("down", "chain"):
            via_x = point.x if point.via_x is None else point.via_x
            rect(cell, "via1", via_x - VIA1 / 2, point.y, via_x + VIA1 / 2, point.y + VIA1)
            if via_x != point.x:
                rect(cell, "met2", min(via_x, point.x) - STUB / 2, point.y - VIA1_END,
                     max(via_x, point.x) + STUB / 2, point.y + VIA1 + VIA1_END)
            rect(cell, "met2", point.x - STUB / 2, y_track - VIA2 / 2 - VIA2_END, point.x + STUB / 2,
                 point.y + VIA1 + VIA1_END)
            rect(cell, "via2", point.x - VIA2 / 2, y_track - VIA2 / 2, point.x + VIA2 / 2, y_track + VIA2 / 2)
        else:
            rect(cell, "met4", point.x - TRUNK / 2, y_track - TRUNK / 2, point.x + TRUNK / 2, point.y)
            rect(cell, "via3", point.x - VIA3 / 2, y_track - VIA3 / 2, point.x + VIA3 / 2, y_track + VIA3 / 2)

    # tracks and trunks
    for key, (low, high) in plan.spans.items():
        y_track = track_y[key]
        rect(cell, "met3", low, y_track - TRACK / 2, high, y_track + TRACK / 2)
    for net, x in plan.trunks.items():
        ys = [track_y[key] for key in track_y if key[0] == net]
        rect(cell, "met4", x - TRUNK / 2, min(ys) - TRUNK / 2, x + TRUNK / 2, max(ys) + TRUNK / 2)
        for y_track in ys:
            rect(cell, "via3", x - VIA3 / 2, y_track - VIA3 / 2, x + VIA3 / 2, y_track + VIA3 / 2)

    # n-well over the pfet rows and the channels between them
    pfet_rows = [row for row in rows if row.kind == ctrl.PFET]
    if pfet_rows:
        margin = tech.NWELL_NTAP
        low = min(row.base for row in pfet_rows)
        high = max(row.base + row.top for row in pfet_rows)
        rect(cell, "nwell", -margin, low - margin, right + margin, high + margin)

    # ports at the right edge
    for port in ctrl.PORTS:
        y_track = track_y[plan.exit_keys[port]]
        pin = db.DBox(right + TRACK_END - PIN, y_track - TRACK / 2, right + TRACK_END, y_track + TRACK / 2)
        label(cell, "met3", port, pin)
        drawn.add(port, "met3", pin)
    return drawn


def _stack(rows: list[Row], heights: list[float]) -> tuple[list[float], list[float], float]:
    """Bases of the rows, bottoms of the channels and the base of the plates, from y = 0."""
    bases = []
    channel_bottoms = []
    y = 0.0
    for channel, height in enumerate(heights):
        lower = 2 * channel
        if lower < len(rows):
            bases.append(y)
            y = snap(y + rows[lower].top)
        channel_bottoms.append(snap(y + CHANNEL_GAP))
        y = snap(y + CHANNEL_GAP + height + CHANNEL_GAP)
        upper = lower + 1
        if upper < len(rows):
            bases.append(y)
            y = snap(y + rows[upper].top)
            if upper + 1 < len(rows):
                y = snap(y - TAP_WIDTH if rows[upper + 1].shares_tap else y + KIND_GAP)
    return bases, channel_bottoms, snap(y - CHANNEL_GAP + CAP_RISE)


@dataclasses.dataclass
class Plan:
    levels: dict[tuple[str, int, int], int]
    spans: dict[tuple[str, int, int], tuple[float, float]]
    heights: list[float]
    trunks: dict[str, float]
    exit_keys: dict[str, tuple[str, int, int]]


def _route(points: list[Point], channels: int, exits: dict[str, int], right: float,
           reserved: list[tuple[float, int, int]]) -> Plan:
    """Tracks for every net in every channel, and the trunks that join them.

    A stub rising from below and one dropping from above at nearly the same x
    need the lower one's track under the upper one's. A net that would have
    to sit both above and below another (or itself) gets a second track in
    that channel for its stubs from above, joined by its trunk.
    """
    for point in points:
        point.part = 0
    by_channel: dict[int, list[Point]] = {}
    for point in points:
        by_channel.setdefault(point.channel, []).append(point)

    # constraints, splitting nets until none is tied in a loop
    below: dict[tuple, set] = {}
    for channel, members in by_channel.items():
        ups = sorted((point for point in members if point.metal == "met2"), key=lambda point: point.x)
        downs = [point for point in members if point.metal in ("down", "chain")]
        while True:
            edges: dict[tuple, set] = {}
            clash = None
            for down in downs:
                for up in ups:
                    if up.x > down.x + STUB_CLEAR:
                        break
                    if abs(up.x - down.x) >= STUB_CLEAR - 1e-9:
                        continue
                    upper, lower = _key(down), _key(up)
                    if upper == lower:
                        clash = down.net
                        break
                    edges.setdefault(lower, set()).add(upper)
                if clash:
                    break
            clash = clash or _loop(edges)
            if clash is None:
                break
            for point in downs:
                if point.net == clash:
                    point.part = 1
        below.update(edges)

    keys: dict[tuple, list[Point]] = {}
    for point in points:
        keys.setdefault(_key(point), []).append(point)
    exit_keys = {}
    for port, channel in exits.items():
        exit_keys[port] = (port, channel, 0) if (port, channel, 0) in keys else (port, channel, 1)

    # trunks: one met4 column for each net on more than one track
    trunks: dict[str, float] = {}
    taken = list(reserved)
    nets: dict[str, list[tuple]] = {}
    for key in keys:
        nets.setdefault(key[0], []).append(key)
    for net, own in sorted(nets.items(), key=lambda pair: -len({key[1] for key in pair[1]})):
        if len(own) < 2:
            continue
        members = [point for key in own for point in keys[key]]
        want = sum(point.x for point in members) / len(members)
        span = (min(key[1] for key in own), max(key[1] for key in own))
        trunks[net] = _free(want, taken, span, 1.0, right - 2.0)
        taken.append((trunks[net], *span))

    # tracks: left edge first, level by level, each under everything that must be above it
    spans = {}
    for key, members in keys.items():
        xs = [point.x for point in members]
        if key[0] in trunks:
            xs.append(trunks[key[0]])
        if exit_keys.get(key[0]) == key:
            xs.append(right)
        low, high = min(xs) - TRACK_END, max(xs) + TRACK_END
        short = max(0.0, TRACK_SHORTEST - (high - low)) / 2
        spans[key] = (snap(low - short), snap(high + short))
    above: dict[tuple, set] = {}
    for lower, uppers in below.items():
        for upper in uppers:
            above.setdefault(upper, set()).add(lower)
    levels: dict[tuple, int] = {}
    heights = []
    for channel in range(channels):
        waiting = sorted((key for key in keys if key[1] == channel), key=lambda key: spans[key])
        level = 0
        while waiting:
            ready = [key for key in waiting if all(other in levels for other in above.get(key, ()))]
            end = None
            for key in ready:
                if end is None or spans[key][0] >= end + tech.SPACE["met3"]:
                    levels[key] = level
                    end = spans[key][1]
            waiting = [key for key in waiting if key not in levels]
            level += 1
        heights.append(snap(max(1, level) * TRACK_PITCH))
    return Plan(levels, spans, heights, trunks, exit_keys)


def _key(point: Point) -> tuple[str, int, int]:
    return (point.net, point.channel, point.part)


def _loop(edges: dict[tuple, set]) -> str | None:
    """A net on a loop of the constraints, or None."""
    state: dict[tuple, int] = {}
    for start in list(edges):
        if start in state:
            continue
        stack = [(start, iter(edges.get(start, ())))]
        state[start] = 1
        while stack:
            node, children = stack[-1]
            for child in children:
                if state.get(child) == 1:
                    return child[0]
                if child not in state:
                    state[child] = 1
                    stack.append((child, iter(edges.get(child, ()))))
                    break
            else:
                state[node] = 2
                stack.pop()
    return None


def _draw_row(layout: db.Layout, cell: db.Cell, row: Row, right: float) -> list[Point]:
    """Tap strip, items and implant from y = 0; returns the points with y in the row's own frame."""
    primitive = nfet if row.kind == ctrl.NFET else pfet
    body = "VSS" if row.kind == ctrl.NFET else "VIN"
    points = []

    # tap strip the full width, so rows back to back can share it; its stub at the left end
    tap_y = snap(TAP_WIDTH / 2)
    x_tap = TAP_X[1 if row.flipped else 0]
    taps.draw_strip(cell, 0.0, right, tap_y, TAP_WIDTH, "p" if row.kind == ctrl.NFET else "n",
                    licon_pitch=STRIP_LICON_PITCH, met1_at=[] if row.shares_tap else [x_tap])
    if not row.shares_tap:
        rect(cell, "met1", x_tap - 0.16, tap_y - 0.16, x_tap + 0.16, tap_y + 0.16)
        points.append(Point(body, x_tap, snap(tap_y - VIA1 / 2), -1))

    # items, diffusions aligned at the top under one line of gate bars
    bottom = snap(TAP_WIDTH + TAP_GAP)
    fets = [item for item in row.items if item.kind != ctrl.RHIGH]
    highest = max((item.width for item in fets), default=0.0)
    diff_top = snap(bottom + tech.GATE_EXTENSION + highest)
    top = diff_top + primitive.BAR_GAP + pfet.GATE_PAD[1] / 2 if fets else bottom
    x = TAP_ZONE
    diffs = []
    for item in row.items:
        x = snap(x + ITEM_GAP)
        segment = primitive.draw_segment(cell, x, diff_top, item.width, item.length, item.nets, item.gates)
        diffs.append(segment.diff)
        points += [Point(point.net, point.x, point.y, -1) for point in segment.stripes + segment.gates]
        x = snap(x + item.size)

    # implant over the diffusions, closed across the gaps between items
    implant = db.Region()
    for box in diffs:
        implant.insert(box.enlarged(tech.IMPLANT_DIFF, tech.IMPLANT_DIFF).to_itype(layout.dbu))
    close = int(round(tech.SPACE["nsdm"] / 2 / layout.dbu)) + 1
    cell.shapes(layout.layer(*tech.LAYERS[primitive.IMPLANT])).insert(implant.sized(close).sized(-close).merged())
    row.top = snap(top)
    return points


def _free(want: float, taken: list[tuple[float, int, int]], span: tuple[int, int], low: float, high: float) -> float:
    """The x nearest `want` on the grid a trunk pitch from every trunk taken over the same channels."""
    steps = int((high - low) / 0.05)
    candidates = sorted((snap(low + k * 0.05) for k in range(steps + 1)), key=lambda x: abs(x - want))
    near = [x for x, first, last in taken if first <= span[1] and span[0] <= last]
    for x in candidates:
        if all(abs(x - other) >= TRUNK_PITCH for other in near):
            return x
    raise ValueError("no room left for a met4 trunk")
