"""ols_ctrl: the devices of ctrl.devices() in the rows of a floor plan, facing each other across met3 channels."""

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
# A row's tap strip has a licon every 12 um or less and met1 only at its stub.
# Magic joins the licons of every strip in a well through the well, so each
# licon closes a loop, and signoff reduces loops to cliques: at 3 um the wells
# of this floor plan gave VIN 268 loops (doc/design.rst, ols_ctrl layout).
# LU.2 and LU.3 reach 15 um from a tap contact, and the body currents are leakage.
STRIP_LICON_PITCH = 12.0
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
# Two nets' wires on adjacent metals may cross, but never overlap for longer
# than this along either side; the widest wire is 0.4 um.
CROSSING = 0.5

# Nets that no other net may run beside on the next track or trunk, except a supply
SENSITIVE = frozenset({"GATE", "SNS", "REF", "m1", "m2g", "r1", "rep"})
SHIELDS = frozenset({"VIN", "VSS"})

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

# Floor plan: the rows from the bottom with their fets, in pairs that face each
# other across a channel, and the last row facing the chains. A fet that
# continues the stripe net of the one before it shares its diffusion.
FLOOR = [
    # bias-free pull-up of the bias-present line
    "MBU1 MBU2", "MBU4 MBU3",
    "MBU5 MBU6", "MBU8 MBU7",
    # weak pull-up of GATE
    "MWP1 MWP2", "MWP4 MWP3",
    "MWP5 MWP6", "MWP8 MWP7",
    "MWP9 MWP10", "MWP12 MWP11",
    # enable logic
    "IENN IENBN GXNA GXNB GCONNA GCONNB ICONN GARMNA GARMNB MAR IARMN GRDYN0 GRDYN1 IRDYN "
    "GRELN0 GRELN1 GRELN2 IRELN MTR GOFFN1 GOFFN0 IHDN GHLDN2 GHLDN1 GHLDN0 IHLDN",
    "IENP IENBP GXPA GXPB GCONPA GCONPB ICONP GARMPA GARMPB MAS IARMP GRDYP0 GRDYP1 IRDYP "
    "GRELP0 GRELP1 GRELP2 IRELP GOFFP1 GOFFP0 IHDP GHLDP2 GHLDP1 GHLDP0 IHLDP MRS",
    # IREF ramp, release and timer
    "MRW MVN MNR MRK MNC",
    "MVP MDP MTS MREL MPC",
    # bias lines
    "MBD MIREF MDD",
    "MBP MB0",
    # folded cascode
    "MBC MBT MB0C MDDC MIREFC MINR MINS",
    "MRP MCB MFB MFA MCA MPN MPB MPR",
    # GATE's switch, hold and MP's replica
    "MSWN MHC MHS",
    "MRM MSWP MHOLD MHT MDS",
    # Split & Filter mirror and its replica, under the chains
    "MCN3 M3 M2 M1 MCN1 MR1 MDT MRR",
]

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
    names: list[str] = dataclasses.field(default_factory=list)

    @property
    def size(self) -> float:
        if self.kind == ctrl.RHIGH:
            return rhigh.size(self.length, self.device.fingers)[0]
        return pfet.segment_width(self.length, len(self.nets))

    def join(self, device: ctrl.Device) -> bool:
        """Take the device onto this diffusion if it continues the last stripe's net.

        A gate on the net of the fingers before it extends their bar, so the
        two devices share one contact.
        """
        if self.kind != device.kind or (self.width, self.length) != (device.width, device.length):
            return False
        stripes = _stripes(device)
        if stripes[0] != self.nets[-1]:
            stripes.reverse()
        if stripes[0] != self.nets[-1]:
            return False
        first = len(self.nets) - 1
        self.nets += stripes[1:]
        self.names.append(device.name)
        net, low, high = self.gates[-1]
        if net == device.nets[1] and high == first - 1:
            self.gates[-1] = (net, low, first + device.fingers - 1)
        else:
            self.gates.append((device.nets[1], first, first + device.fingers - 1))
        return True

    def turned(self) -> "Item":
        """The same diffusion read from its other end."""
        last = len(self.nets) - 2
        return dataclasses.replace(self, nets=self.nets[::-1], names=list(self.names),
                                   gates=[(net, last - high, last - low) for net, low, high in self.gates[::-1]])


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
        return Item(ctrl.RHIGH, device.length, device.width, list(device.nets), device=device, names=[device.name])
    return Item(device.kind, device.length, device.width, _stripes(device),
                [(device.nets[1], 0, device.fingers - 1)], names=[device.name])


def floor_rows(devices: list[ctrl.Device], floor: list[str]) -> list[Row]:
    """The rows of a floor plan from the bottom, every fet of the circuit in exactly one of them.

    Each row lists its fets from the left. A fet that continues the stripe net
    of the one before it, from either end of that diffusion, shares it.
    """
    by_name = {device.name: device for device in devices}
    placed: set[str] = set()
    rows = []
    for names in floor:
        items: list[Item] = []
        kind = None
        for name in names.split():
            device = by_name.get(name)
            if device is None:
                raise ValueError(f"the floor plan names {name}, which is not in the circuit")
            if device.kind not in (ctrl.NFET, ctrl.PFET):
                raise ValueError(f"{name}: a {device.kind} has no place in a row")
            if name in placed:
                raise ValueError(f"{name} is placed twice")
            placed.add(name)
            body = "VSS" if device.kind == ctrl.NFET else "VIN"
            if device.nets[3] != body:
                raise ValueError(f"{name}: body on {device.nets[3]}; the rows tie every body to {body}")
            if kind not in (None, device.kind):
                raise ValueError(f"{name}: {device.kind} in a row of {kind}s")
            kind = device.kind
            for trial in ((items[-1], items[-1].turned()) if items else ()):
                trial = dataclasses.replace(trial, nets=list(trial.nets), gates=list(trial.gates),
                                            names=list(trial.names))
                if trial.join(device):
                    items[-1] = trial
                    break
            else:
                items.append(_item(device))
        if not items:
            raise ValueError("the floor plan has an empty row")
        rows.append(Row(kind, items))
    missing = [device.name for device in devices if device.kind in (ctrl.NFET, ctrl.PFET) and device.name not in placed]
    if missing:
        raise ValueError(f"no place in the floor plan for {', '.join(missing)}")
    return rows


def _mim(device: ctrl.Device) -> MimCap:
    cap = MimCap(width=f"{device.width} um", length=f"{device.length} um", count=device.fingers)
    cap._where = device.name
    return cap


def draw(layout: db.Layout, ctrl_params, width: float = ROW_WIDTH,
         exit_heights: dict[str, float] | None = None, floor: list[str] | None = None) -> Drawn:
    """From the bottom: the rows of the floor plan in facing pairs, then the chains with the MIM plates over them.

    The items of the rows facing a channel are ordered to keep its nets
    short. Every terminal drops on met2 into the channel its row faces and
    lands on its net's met3 track there. A net on more than one track gets
    one met4 trunk across them, placed where it meets the fewest other nets,
    so every net is a tree of one trunk, straight tracks and stubs. The MIM
    plates stand in one column and reach the top channel on met4 drops beside
    it. Ports leave on their tracks at the right edge. No wire may run along
    another net's on the next metal (check_overlaps).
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
    rows = floor_rows(devices, FLOOR if floor is None else floor)
    for row in rows:
        used = TAP_ZONE + sum(ITEM_GAP + item.size for item in row.items)
        if used > right + 1e-9:
            names = " ".join(name for item in row.items for name in item.names)
            raise ValueError(f"the row of {names} is {used:.2f} um long, over the {right:.2f} um of the cell")
    top_channel = len(rows) // 2

    # res_high_po chains stood upright on shelves under the plates, both ends down into the top channel
    points: list[Point] = []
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

    # rows face up and down in turn; a row backing onto one of its own kind shares its tap strip
    for index, row in enumerate(rows):
        row.flipped = index % 2 == 1
        row.shares_tap = index % 2 == 0 and index > 0 and rows[index - 1].kind == row.kind

    # items of each row in the order that keeps the nets of its channel shortest
    fixed: dict[int, list[tuple[float, str]]] = {}
    for point in points:
        fixed.setdefault(point.channel, []).append((point.x, point.net))
    for channel in range(top_channel + 1):
        facing = [row for index, row in enumerate(rows) if index // 2 == channel]
        order_items(facing, fixed.get(channel, []), right)

    # rows
    row_cells = []
    for index, row in enumerate(rows):
        row_cell = layout.create_cell(f"{NAME}_row{index}")
        row_cells.append(row_cell)
        for point in _draw_row(layout, row_cell, row, right):
            point.channel = index // 2
            point.metal = "down" if row.flipped else "met2"
            points.append(point)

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

    # chains, then the plates over them, clear of the chains' stubs, with their arms out to the drops;
    # a plate narrow enough stands beside the one under it, over that one's arm
    for block, trans in blocks:
        block.place(cell, db.DTrans(db.DVector(0, block_base)) * trans)
    wires: list[tuple[str, str, db.DBox]] = []
    stub_tops = [point.y + VIA1 + VIA1_END for point in wired if point.metal == "chain"]
    y_cap = snap(max([block_base] + stub_tops))
    below = None
    for owner, (device, drawn_cap) in enumerate(caps):
        box = drawn_cap.bbox()
        x, y = 0.0, y_cap
        if below is not None:
            left = snap(below[0].right + CAP_GAP)
            if left + box.width() <= drops[2 * owner + 1] - TRUNK / 2 - tech.SPACE["met4"]:
                x, y = left, snap(below[1] + TRUNK + CAP_GAP)
        placed = drawn_cap.place(cell, db.DTrans(db.DVector(snap(x - box.left), snap(y - box.bottom))))
        strip = min(placed.shapes("top"), key=lambda shape: shape.bottom)
        landing = placed.shapes("bottom")[0]
        bottom_x, top_x = drops[2 * owner], drops[2 * owner + 1]
        arm = snap(strip.bottom + CAP_ARM)
        wires.append((device.nets[0], "met4", db.DBox(strip.right, arm, top_x + TRUNK / 2, arm + TRUNK)))
        rect(cell, "met4", strip.right - 1.0, arm, strip.right, arm + TRUNK)
        wires.append((device.nets[1], "met3", db.DBox(landing.right, landing.bottom, bottom_x + VIA3 / 2 + 0.1,
                                                      landing.top)))
        middle = snap(landing.center().y)
        rect(cell, "via3", bottom_x - VIA3 / 2, middle - VIA3 / 2, bottom_x + VIA3 / 2, middle + VIA3 / 2)
        for point in by_net.get(device.nets[1], []):
            if point.metal == "met4" and point.x == bottom_x:
                point.y = snap(middle + VIA3 / 2 + VIA3_END)
        for point in by_net.get(device.nets[0], []):
            if point.metal == "met4" and point.x == top_x:
                point.y = snap(arm + TRUNK)
        y_cap = snap(max(y_cap, placed.bbox.top + CAP_GAP))
        below = (placed.bbox, arm)

    # the wiring, held to the crossing rule before it is drawn
    wires += plan_wires(plan, wired, track_y)
    check_overlaps(wires)
    for _, layer_name, box in wires:
        rect(cell, layer_name, box.left, box.bottom, box.right, box.top)
    # vias; two stubs of a net bridged on its track take one via2 between them
    landed: dict[tuple, list[float]] = {}
    for point in wired:
        key = (point.net, point.channel, point.part)
        y_track = track_y[key]
        if point.metal == "met4":
            rect(cell, "via3", point.x - VIA3 / 2, y_track - VIA3 / 2, point.x + VIA3 / 2, y_track + VIA3 / 2)
            continue
        via_x = point.x if point.via_x is None else point.via_x
        rect(cell, "via1", via_x - VIA1 / 2, point.y, via_x + VIA1 / 2, point.y + VIA1)
        if any(abs(point.x - x) < STUB_CLEAR - 1e-9 for x in landed.get(key, [])):
            continue
        landed.setdefault(key, []).append(point.x)
        rect(cell, "via2", point.x - VIA2 / 2, y_track - VIA2 / 2, point.x + VIA2 / 2, y_track + VIA2 / 2)
    for net, x in plan.trunks.items():
        for key, y_track in track_y.items():
            if key[0] == net:
                rect(cell, "via3", x - VIA3 / 2, y_track - VIA3 / 2, x + VIA3 / 2, y_track + VIA3 / 2)

    # n-well over each run of pfet rows, with the channels between them
    margin = tech.NWELL_NTAP
    wells = db.Region()
    for index, row in enumerate(rows):
        if row.kind != ctrl.PFET:
            continue
        low, high = row.base, row.base + row.top
        if index + 1 < len(rows) and rows[index + 1].kind == ctrl.PFET:
            high = rows[index + 1].base
        wells.insert(db.DBox(-margin, low - margin, right + margin, high + margin).to_itype(layout.dbu))
    cell.shapes(layout.layer(*tech.LAYERS["nwell"])).insert(wells.merged())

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
    bridges: list[tuple[tuple[str, int, int], float, float]] = dataclasses.field(default_factory=list)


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
    bridges: list[tuple[tuple, float, float]] = []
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
                    if upper != lower:
                        edges.setdefault(lower, set()).add(upper)
            clash = _loop(edges)
            if clash is None:
                break
            for point in downs:
                if point.net == clash:
                    point.part = 1
        below.update(edges)

        # two stubs of one net from opposite sides share its track, joined on met2 where they would not touch
        for down in downs:
            for up in ups:
                if abs(up.x - down.x) < STUB_CLEAR - 1e-9 and up.x != down.x and _key(up) == _key(down):
                    bridges.append((_key(up), min(up.x, down.x), max(up.x, down.x)))

    keys: dict[tuple, list[Point]] = {}
    for point in points:
        keys.setdefault(_key(point), []).append(point)
    exit_keys = {}
    for port, channel in exits.items():
        exit_keys[port] = (port, channel, 0) if (port, channel, 0) in keys else (port, channel, 1)

    # track extents from the stubs and exits alone, then the trunks, each where it crosses the fewest
    extents = {}
    for key, members in keys.items():
        xs = [point.x for point in members]
        if exit_keys.get(key[0]) == key:
            xs.append(right)
        extents[key] = (min(xs), max(xs))
    trunks = _place_trunks(keys, extents, right, reserved)

    # tracks: left edge first, level by level, each under everything that must be above it
    spans = {}
    for key, (low, high) in extents.items():
        if key[0] in trunks:
            low, high = min(low, trunks[key[0]]), max(high, trunks[key[0]])
        low, high = low - TRACK_END, high + TRACK_END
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
        placed: list[tuple] = []
        while waiting:
            ready = [key for key in waiting if all(other in levels for other in above.get(key, ()))]
            end = None
            row: list[tuple] = []
            for key in ready:
                if end is not None and spans[key][0] < end + tech.SPACE["met3"]:
                    continue
                if _beside(key, placed, spans):
                    continue
                levels[key] = level
                row.append(key)
                end = spans[key][1]
            placed = row
            waiting = [key for key in waiting if key not in levels]
            level += 1
            if level > 4 * len(keys) + 4:
                raise ValueError(f"channel {channel}: the tracks cannot be stacked")
        heights.append(snap(max(1, level) * TRACK_PITCH))
    return Plan(levels, spans, heights, trunks, exit_keys, bridges)


def _guarded(net: str, other: str) -> bool:
    """Whether the two nets may not run side by side: one sensitive and the other no supply."""
    return net != other and ((net in SENSITIVE and other not in SHIELDS) or (other in SENSITIVE and net not in SHIELDS))


def _beside(key: tuple, neighbours: list[tuple], spans: dict) -> bool:
    """Whether a track would run along a guarded one on the level under it for more than a crossing."""
    low, high = spans[key]
    return any(_guarded(key[0], other[0]) and min(high, spans[other][1]) - max(low, spans[other][0]) > CROSSING
               for other in neighbours)


def _place_trunks(keys: dict[tuple, list], extents: dict[tuple, tuple[float, float]], right: float,
                  reserved: list[tuple[float, int, int]]) -> dict[str, float]:
    """An x for the met4 trunk of every net on more than one track, longest first.

    Each trunk goes where the fewest other nets meet it or the stretch of its
    own tracks out to it: their tracks under the trunk, and their stubs beside
    the stretch. Among equals the shortest stretch wins. A trunk keeps a trunk
    pitch from those already placed over the same channels, and two from a
    guarded one, so that nothing runs along a sensitive trunk. The net's own
    tracks then run out to it, and the trunks placed after it see them.
    """
    nets: dict[str, list[tuple]] = {}
    for key in keys:
        nets.setdefault(key[0], []).append(key)
    stubs: dict[int, list[tuple[float, str]]] = {}
    for key, members in keys.items():
        stubs.setdefault(key[1], []).extend((point.x, key[0]) for point in members)
    extents = dict(extents)
    taken = [(x, first, last, "") for x, first, last in reserved]
    trunks: dict[str, float] = {}
    low, high = 1.0, right - 2.0
    grid = [snap(low + k * 0.05) for k in range(int((high - low) / 0.05) + 1)]
    reach = TRUNK / 2 + TRACK_END
    order = sorted((net for net, own in nets.items() if len(own) > 1),
                   key=lambda net: (-len({key[1] for key in nets[net]}), net))
    for net in order:
        own = nets[net]
        channels = {key[1] for key in own}
        first, last = min(channels), max(channels)
        others = [(key[0], extents[key]) for key in extents if first <= key[1] <= last and key[0] != net]
        best = None
        for x in grid:
            near = [(other, x_other) for x_other, low_c, high_c, other in taken if low_c <= last and first <= high_c]
            if any(abs(x - x_other) < TRUNK_PITCH * (2 if _guarded(net, other) else 1) - 1e-9
                   for other, x_other in near):
                continue
            met = {other for other, (a, b) in others if a - reach <= x <= b + reach}
            stretch = 0.0
            for key in own:
                a, b = extents[key]
                start, end = (x, a) if x < a else (b, x)
                if end > start:
                    stretch += end - start
                    met.update(other for x_stub, other in stubs[key[1]] if other != net and start <= x_stub <= end)
            cost = (len(met), stretch)
            if best is None or cost < best[0]:
                best = (cost, x)
        if best is None:
            raise ValueError(f"no room left for the met4 trunk of {net}")
        x = best[1]
        trunks[net] = x
        taken.append((x, first, last, net))
        for key in own:
            a, b = extents[key]
            extents[key] = (min(a, x), max(b, x))
    return trunks


def _terminals(item: Item, left: float) -> list[tuple[float, str]]:
    """Where each stripe and gate contact of an item starting at `left` reaches its channel."""
    step = pfet.segment_step(item.length)
    end = (item.size - (len(item.nets) - 1) * step) / 2
    spots = [(left + end + k * step, net) for k, net in enumerate(item.nets)]
    return spots + [(left + end + (first + 0.5) * step, net) for net, first, _ in item.gates]


def _channel_length(rows: list[Row], fixed: list[tuple[float, str]], right: float) -> float:
    """The summed x extent of every net on the rows facing one channel, ports reaching the right edge."""
    spots = list(fixed)
    for row in rows:
        body = "VSS" if row.kind == ctrl.NFET else "VIN"
        if not row.shares_tap:
            spots.append((TAP_X[1 if row.flipped else 0], body))
        x = TAP_ZONE
        for item in row.items:
            spots += _terminals(item, x + ITEM_GAP)
            x += ITEM_GAP + item.size
    extent: dict[str, list[float]] = {}
    for x, net in spots:
        extent.setdefault(net, [x, x])
        extent[net] = [min(extent[net][0], x), max(extent[net][1], x)]
    for port in ctrl.PORTS:
        if port in extent and port not in SHIELDS:
            extent[port][1] = right
    return sum(high - low for low, high in extent.values())


def order_items(rows: list[Row], fixed: list[tuple[float, str]], right: float):
    """Reorder and turn the items of the rows facing one channel while that shortens its nets.

    A swap of two items or a turn of one is kept whenever it cuts the summed
    extent of the channel's nets; the search stops when no single move does.
    """
    best = _channel_length(rows, fixed, right)
    improved = True
    while improved:
        improved = False
        for row in rows:
            count = len(row.items)
            moves = [(i, j) for i in range(count) for j in range(i + 1, count)] + [(i, i) for i in range(count)]
            for i, j in moves:
                items = list(row.items)
                if i == j:
                    if items[i].kind == ctrl.RHIGH:
                        continue
                    items[i] = items[i].turned()
                else:
                    items[i], items[j] = items[j], items[i]
                kept, row.items = row.items, items
                length = _channel_length(rows, fixed, right)
                if length < best - 1e-6:
                    best, improved = length, True
                else:
                    row.items = kept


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


def plan_wires(plan: Plan, points: list[Point], track_y: dict[tuple, float]) -> list[tuple[str, str, db.DBox]]:
    """Every wire of the router's plan as (net, metal, box): stubs and drops, tracks and trunks."""
    wires = []
    for point in points:
        y_track = track_y[(point.net, point.channel, point.part)]
        if point.metal == "met2":
            wires.append((point.net, "met2", db.DBox(point.x - STUB / 2, point.y - VIA1_END, point.x + STUB / 2,
                                                      y_track + VIA2 / 2 + VIA2_END)))
        elif point.metal in ("down", "chain"):
            via_x = point.x if point.via_x is None else point.via_x
            if via_x != point.x:
                wires.append((point.net, "met2", db.DBox(min(via_x, point.x) - STUB / 2, point.y - VIA1_END,
                                                          max(via_x, point.x) + STUB / 2, point.y + VIA1 + VIA1_END)))
            wires.append((point.net, "met2", db.DBox(point.x - STUB / 2, y_track - VIA2 / 2 - VIA2_END,
                                                      point.x + STUB / 2, point.y + VIA1 + VIA1_END)))
        else:
            wires.append((point.net, "met4", db.DBox(point.x - TRUNK / 2, y_track - TRUNK / 2, point.x + TRUNK / 2,
                                                      point.y)))
    for key, low, high in plan.bridges:
        y_track = track_y[key]
        wires.append((key[0], "met2", db.DBox(low - STUB / 2, y_track - VIA2 / 2 - VIA2_END, high + STUB / 2,
                                              y_track + VIA2 / 2 + VIA2_END)))
    for key, (low, high) in plan.spans.items():
        y_track = track_y[key]
        wires.append((key[0], "met3", db.DBox(low, y_track - TRACK / 2, high, y_track + TRACK / 2)))
    for net, x in plan.trunks.items():
        ys = [y for key, y in track_y.items() if key[0] == net]
        wires.append((net, "met4", db.DBox(x - TRUNK / 2, min(ys) - TRUNK / 2, x + TRUNK / 2, max(ys) + TRUNK / 2)))
    return wires


ADJACENT = (("met2", "met3"), ("met3", "met4"))


def overlaps(wires: list[tuple[str, str, db.DBox]], crossing: float = CROSSING) -> list[tuple[str, str, str, float]]:
    """Pairs of wires of two nets on adjacent metals that overlap for longer than `crossing` along either side.

    Returns (lower net, upper net, metals, length), longest first.
    """
    known = {metal for pair in ADJACENT for metal in pair}
    by_metal: dict[str, list[tuple[str, db.DBox]]] = {}
    for net, metal, box in wires:
        if metal not in known:
            raise ValueError(f"{net}: a wire on {metal}, which the crossing rule does not cover")
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"{net}: an empty wire on {metal}")
        by_metal.setdefault(metal, []).append((net, box))
    found = []
    for lower, upper in ADJACENT:
        for net, box in by_metal.get(lower, []):
            for other, over in by_metal.get(upper, []):
                if other == net:
                    continue
                common = box & over
                if common.empty() or common.width() <= 0 or common.height() <= 0:
                    continue
                length = max(common.width(), common.height())
                if length > crossing + 1e-9:
                    found.append((net, other, f"{lower}/{upper}", round(length, 3)))
    return sorted(found, key=lambda entry: -entry[3])


def check_overlaps(wires: list[tuple[str, str, db.DBox]], crossing: float = CROSSING):
    """Refuse wiring in which one net runs along another's wire on the next metal."""
    found = overlaps(wires, crossing)
    if found:
        net, other, metals, length = found[0]
        raise ValueError(f"{len(found)} overlaps past a {crossing} um crossing, the longest {net} along {other} "
                         f"on {metals} for {length} um")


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
