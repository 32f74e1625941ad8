"""ols_ctrl: every device of ctrl.devices() in rows, each row wired up into a channel of met3 tracks.

From the bottom: nfet rows with the res_high_po chains, then pfet rows in one
n-well, then the MIM plates. Every terminal rises on met2 into the channel
over its own row and drops onto its net's met3 track there. A net used in
several channels gets one met4 trunk joining its tracks, so every net stays a
tree of one trunk, straight tracks and stubs. The MIM plates come down into
the top channel on met4. Ports leave on their tracks at the right edge, where
ols_power sits in ols_limiter.
"""

from __future__ import annotations

import dataclasses

import klayout.db as db

from .. import ctrl, tech
from ..params import MimCap
from . import mimcap, nfet, pfet, rhigh, taps
from .geometry import Drawn, label, rect, snap

NAME = "ols_ctrl"

# Rows
ITEM_GAP = 0.3               # between the items of a row
TAP_WIDTH = 0.41
TAP_GAP = 0.3                # tap strip to the lowest poly
TAP_ZONE = 1.2               # left end of each row, where the tap's stub rises
CHANNEL_GAP = 0.4            # row top to its first track, last track to the next row

# Wiring
STUB = 0.3                   # met2 from a terminal up to its track
TRACK = 0.4                  # met3, wide enough for via2 and via3 with their margins
TRACK_PITCH = 0.7
TRACK_END = 0.25             # track past its outermost via
TRUNK = 0.4                  # met4 between the tracks of a net
TRUNK_PITCH = 0.7
PIN = 1.0

# MIM plates
CAP_GAP = 1.5                # between bottom plates (capm.2b)
CAP_RISE = 0.8               # top channel to the bottom plates' met3
CAP_STUB_INSET = 1.0         # a plate's stubs from its sides
CHAIN_GAP = 0.3              # between two res_high_po chains, for rpm.2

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
    y: float                 # bottom of via1, or the met4 stub's top for a MIM terminal
    channel: int
    metal: str = "met2"      # met2 up from a row, down from a chain, or met4 down from a MIM plate
    owner: int = -1          # the MIM plate of a met4 point


@dataclasses.dataclass
class Row:
    kind: str
    items: list[Item]
    base: float = 0.0
    top: float = 0.0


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
    """Fets in rows of at most `width`, nfets first, each into the first row with room.

    A fet continues the diffusion of the last item of that row where the
    stripe nets allow, so series stacks share their inner stripes.
    """
    rows: list[Row] = []
    for kind in (ctrl.NFET, ctrl.PFET):
        body = "VSS" if kind == ctrl.NFET else "VIN"
        group: list[Row] = []
        used: list[float] = []
        for device in devices:
            if device.kind != kind:
                continue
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
        rows += group
    return rows


def _mim(device: ctrl.Device) -> MimCap:
    cap = MimCap(width=f"{device.width} um", length=f"{device.length} um", count=device.fingers)
    cap._where = device.name
    return cap


def draw(layout: db.Layout, ctrl_params) -> Drawn:
    devices = ctrl.devices(ctrl_params)
    known = {ctrl.NFET, ctrl.PFET, ctrl.RHIGH, ctrl.MIM}
    for device in devices:
        if device.kind not in known:
            raise ValueError(f"{device.name}: no layout for a {device.kind}")
    cell = layout.create_cell(NAME)
    drawn = Drawn(cell)

    # MIM plates side by side; their band sets the width the rows may fill
    caps = []
    drawn_caps: dict[str, Drawn] = {}
    x = 0.0
    for device in devices:
        if device.kind != ctrl.MIM:
            continue
        cap = _mim(device)
        name = mimcap.cell_name(cap)
        if name not in drawn_caps:
            if layout.cell(name) is not None:
                raise ValueError(f"{name} is already drawn in this layout")
            drawn_caps[name] = mimcap.draw(layout, cap)
        drawn_cap = drawn_caps[name]
        box = drawn_cap.bbox()
        caps.append((device, drawn_cap, snap(x - box.left)))
        x += box.width() + CAP_GAP
    band = x - CAP_GAP if caps else 0.0
    chains = [device for device in devices if device.kind == ctrl.RHIGH]
    for device in chains:
        _item(device)
    widest = max((_item(device).size for device in devices if device.kind in (ctrl.NFET, ctrl.PFET)), default=0.0)
    widest_chain = max((rhigh.size(device.length, device.fingers)[0] for device in chains), default=0.0)
    right = snap(max(band, widest_chain, widest + TAP_ZONE + ITEM_GAP))
    rows = pack(devices, right)

    # rows, each drawn in a cell of its own from y = 0
    points: list[Point] = []
    row_cells = []
    for index, row in enumerate(rows):
        row_cell = layout.create_cell(f"{NAME}_row{index}")
        row_cells.append(row_cell)
        points += _draw_row(layout, row_cell, row, index)

    # MIM terminals come down into the top channel on met4
    top_channel = len(rows) - 1
    reserved = []
    for owner, (device, drawn_cap, shift) in enumerate(caps):
        plate = drawn_cap.terminals["top"][0][1]
        landing = drawn_cap.terminals["bottom"][0][1]
        top_x = snap(plate.left + shift + CAP_STUB_INSET)
        bottom_x = snap(landing.right + shift - CAP_STUB_INSET)
        points.append(Point(device.nets[0], top_x, 0.0, top_channel, "met4", owner))
        points.append(Point(device.nets[1], bottom_x, 0.0, top_channel, "met4", owner))
        reserved += [top_x, bottom_x]

    # res_high_po chains under the MIM plates, their ends down into the top channel on met2;
    # the chains move right until their stubs clear the top row's own
    below = [point.x for point in points if point.channel == top_channel and point.metal == "met2"]
    blocks = []
    y_chain = 0.0
    for device in chains:
        block = rhigh.draw(layout, device.length, device.fingers)
        ends = [rhigh.via_x(block, terminal) for terminal in ("p", "n")]
        shift = 0.0
        while any(abs(end + shift - other) < STUB + tech.SPACE["met2"] + 0.01 for end in ends for other in below):
            shift = snap(shift + 0.05)
        blocks.append((device, block, shift, y_chain))
        below += [end + shift for end in ends]
        for terminal, net, end in zip(("p", "n"), device.nets, ends):
            pad = block.terminals[terminal][0][1]
            points.append(Point(net, snap(end + shift), snap(y_chain + pad.center().y - VIA1 / 2),
                                top_channel, "down"))
        y_chain += rhigh.size(device.length, device.fingers)[1] + CHAIN_GAP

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
    exits = {port: by_net[port][0].channel for port in ctrl.PORTS}

    # trunks: one met4 column for each net on more than one channel
    trunks: dict[str, float] = {}
    taken = list(reserved)
    spread = sorted(by_net.items(), key=lambda pair: -len({point.channel for point in pair[1]}))
    for net, members in spread:
        if len({point.channel for point in members}) < 2:
            continue
        want = sum(point.x for point in members) / len(members)
        trunks[net] = _free(want, taken, 1.0, right - 2.0)
        taken.append(trunks[net])

    # tracks: left-edge packing in each channel
    tracks: dict[tuple[str, int], tuple[int, float, float]] = {}
    heights = []
    for channel in range(len(rows)):
        wanted = []
        for net, members in by_net.items():
            xs = [point.x for point in members if point.channel == channel]
            if not xs:
                continue
            if net in trunks:
                xs.append(trunks[net])
            if exits.get(net) == channel:
                xs.append(right)
            wanted.append((snap(min(xs) - TRACK_END), snap(max(xs) + TRACK_END), net))
        ends: list[float] = []
        for low, high, net in sorted(wanted):
            for slot, end in enumerate(ends):
                if low >= end + tech.SPACE["met3"]:
                    ends[slot] = high
                    break
            else:
                slot = len(ends)
                ends.append(high)
            tracks[(net, channel)] = (slot, low, high)
        heights.append(snap(max(1, len(ends)) * TRACK_PITCH))

    # rows one above the other, each channel over its row
    y = 0.0
    track_y: dict[tuple[str, int], float] = {}
    for index, (row, row_cell) in enumerate(zip(rows, row_cells)):
        cell.insert(db.DCellInstArray(row_cell.cell_index(), db.DTrans(0, y)))
        row.base = y
        row.top = snap(y + row.top)
        for point in points:
            if point.metal == "met2" and point.channel == index:
                point.y = snap(point.y + y)
        bottom = snap(row.top + CHANNEL_GAP)
        for (net, channel), (slot, _, _) in tracks.items():
            if channel == index:
                track_y[(net, channel)] = snap(bottom + TRACK / 2 + slot * TRACK_PITCH)
        y = snap(bottom + heights[index] + CHANNEL_GAP)

    # the MIM band over the top channel, the chains under it
    band_y = snap(y - CHANNEL_GAP + CAP_RISE)
    for device, block, shift, y_chain in blocks:
        block.place(cell, db.DTrans(shift, snap(band_y + y_chain)))
    for point in points:
        if point.metal == "down":
            point.y = snap(point.y + band_y)
    for owner, (device, drawn_cap, shift) in enumerate(caps):
        box = drawn_cap.bbox()
        placed = drawn_cap.place(cell, db.DTrans(shift, snap(band_y - box.bottom)))
        plate = placed.shapes("top")[0]
        landing = placed.shapes("bottom")[0]
        for point in points:
            if point.owner != owner:
                continue
            if point.x < landing.right - 2 * CAP_STUB_INSET:
                point.y = snap(plate.bottom + CAP_STUB_INSET)
            else:
                middle = landing.center().y
                rect(cell, "via3", point.x - VIA3 / 2, middle - VIA3 / 2, point.x + VIA3 / 2, middle + VIA3 / 2)
                point.y = snap(middle + VIA3 / 2 + VIA3_END)

    # stubs
    for net, members in by_net.items():
        for point in members:
            y_track = track_y[(net, point.channel)]
            if point.metal == "met2":
                rect(cell, "via1", point.x - VIA1 / 2, point.y, point.x + VIA1 / 2, point.y + VIA1)
                rect(cell, "met2", point.x - STUB / 2, point.y - VIA1_END, point.x + STUB / 2,
                     y_track + VIA2 / 2 + VIA2_END)
                rect(cell, "via2", point.x - VIA2 / 2, y_track - VIA2 / 2, point.x + VIA2 / 2, y_track + VIA2 / 2)
            elif point.metal == "down":
                rect(cell, "via1", point.x - VIA1 / 2, point.y, point.x + VIA1 / 2, point.y + VIA1)
                rect(cell, "met2", point.x - STUB / 2, y_track - VIA2 / 2 - VIA2_END, point.x + STUB / 2,
                     point.y + VIA1 + VIA1_END)
                rect(cell, "via2", point.x - VIA2 / 2, y_track - VIA2 / 2, point.x + VIA2 / 2, y_track + VIA2 / 2)
            else:
                rect(cell, "met4", point.x - TRUNK / 2, y_track - TRUNK / 2, point.x + TRUNK / 2, point.y)
                rect(cell, "via3", point.x - VIA3 / 2, y_track - VIA3 / 2, point.x + VIA3 / 2, y_track + VIA3 / 2)

    # tracks and trunks
    for (net, channel), (_, low, high) in tracks.items():
        y_track = track_y[(net, channel)]
        rect(cell, "met3", low, y_track - TRACK / 2, high, y_track + TRACK / 2)
    for net, x in trunks.items():
        ys = [track_y[key] for key in track_y if key[0] == net]
        rect(cell, "met4", x - TRUNK / 2, min(ys) - TRUNK / 2, x + TRUNK / 2, max(ys) + TRUNK / 2)
        for y_track in ys:
            rect(cell, "via3", x - VIA3 / 2, y_track - VIA3 / 2, x + VIA3 / 2, y_track + VIA3 / 2)

    # n-well over the pfet rows and their channels
    pfet_rows = [row for row in rows if row.kind == ctrl.PFET]
    if pfet_rows:
        margin = tech.NWELL_NTAP
        rect(cell, "nwell", -margin, pfet_rows[0].base - margin, right, pfet_rows[-1].top + margin)

    # ports at the right edge
    for port in ctrl.PORTS:
        y_track = track_y[(port, exits[port])]
        pin = db.DBox(right + TRACK_END - PIN, y_track - TRACK / 2, right + TRACK_END, y_track + TRACK / 2)
        label(cell, "met3", port, pin)
        drawn.add(port, "met3", pin)
    return drawn


def _draw_row(layout: db.Layout, cell: db.Cell, row: Row, index: int) -> list[Point]:
    """Tap strip, items and implant from y = 0; returns the points with y in the row's own frame."""
    primitive = nfet if row.kind == ctrl.NFET else pfet
    body = "VSS" if row.kind == ctrl.NFET else "VIN"
    points = []

    # tap strip along the row, its stub at the left end
    length = TAP_ZONE + sum(ITEM_GAP + item.size for item in row.items)
    tap_y = snap(TAP_WIDTH / 2)
    taps.draw_strip(cell, 0.0, length, tap_y, TAP_WIDTH, "p" if row.kind == ctrl.NFET else "n")
    x_tap = snap(TAP_ZONE / 2)
    rect(cell, "met1", x_tap - 0.16, tap_y - 0.16, x_tap + 0.16, tap_y + 0.16)
    points.append(Point(body, x_tap, snap(tap_y - VIA1 / 2), index))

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
        if item.kind == ctrl.RHIGH:
            block = rhigh.draw(layout, item.length, item.device.fingers)
            placed = block.place(cell, db.DTrans(x, bottom))
            for terminal, net in zip(("p", "n"), item.nets):
                pad = placed.shapes(terminal)[0]
                points.append(Point(net, snap(rhigh.via_x(block, terminal) + x),
                                    snap(pad.center().y - VIA1 / 2), index))
            top = max(top, bottom + rhigh.size(item.length, item.device.fingers)[1])
        else:
            segment = primitive.draw_segment(cell, x, diff_top, item.width, item.length, item.nets, item.gates)
            diffs.append(segment.diff)
            points += [Point(point.net, point.x, point.y, index) for point in segment.stripes + segment.gates]
        x = snap(x + item.size)

    # implant over the diffusions, closed across the gaps between items
    implant = db.Region()
    for box in diffs:
        implant.insert(box.enlarged(tech.IMPLANT_DIFF, tech.IMPLANT_DIFF).to_itype(layout.dbu))
    close = int(round(tech.SPACE["nsdm"] / 2 / layout.dbu)) + 1
    cell.shapes(layout.layer(*tech.LAYERS[primitive.IMPLANT])).insert(implant.sized(close).sized(-close).merged())
    row.top = snap(top)
    return points


def _free(want: float, taken: list[float], low: float, high: float) -> float:
    """The x nearest `want` on the grid that keeps a trunk pitch from every x taken."""
    steps = int((high - low) / 0.05)
    candidates = sorted((snap(low + k * 0.05) for k in range(steps + 1)), key=lambda x: abs(x - want))
    for x in candidates:
        if all(abs(x - other) >= TRUNK_PITCH for other in taken):
            return x
    raise ValueError("no room left for a met4 trunk")
