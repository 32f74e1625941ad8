"""Where the extracted sense copy loses its ratio: drops along MS's and the MP segments' paths at one operating point."""

from __future__ import annotations

import collections
import dataclasses
import math
import pathlib
import statistics

from .simcost import MeasureError, read_cards

PFET = "sky130_fd_pr__pfet_01v8"
UNIT = "sky130_fd_pr__res_generic_po"
PORTS = ("VIN", "VOUT", "VSS", "GATE", "SNS", "REF")
DUT = "xdut"


@dataclasses.dataclass
class Elements:
    wires: list[tuple[str, str, float]]
    fingers: list[tuple[str, str, str]]     # drain, gate and source of each PMOS finger
    units: list[tuple[str, str]]


@dataclasses.dataclass
class Breakdown:
    ms_ua: float
    ms_expected_ua: float
    rref_unit_ohm: float
    tap_ohm: float
    tap_expected_ohm: float
    tap_to_fingers_ohm: float
    ratio_expected: float
    ratio_mean: float
    ratio_min: float
    ratio_max: float
    source_offset_mv: float
    vin_end_mv: tuple[float, float, float]
    unit_ua: float

    def lines(self) -> list[str]:
        low, mean, high = self.vin_end_mv
        return [
            f"ms_ua = {self.ms_ua:.2f} ({self.ms_expected_ua:.2f} from the unit counts)",
            f"rref_unit_ohm = {self.rref_unit_ohm:.3f}",
            f"tap_ohm = {self.tap_ohm:.2f} ({self.tap_expected_ohm:.2f} for as many RREF units)",
            f"tap_to_fingers_ohm = {self.tap_to_fingers_ohm:.2f}",
            f"segment_ratio = {self.ratio_mean:.4f} ({self.ratio_min:.4f} to {self.ratio_max:.4f}, "
            f"fingers give {self.ratio_expected:g})",
            f"source_offset_mv = {self.source_offset_mv:+.3f} (segments' sources against MS's)",
            f"vin_end_mv = {mean:.3f} ({low:.3f} to {high:.3f}, Kelvin point to the segments' units "
            f"at {self.unit_ua:.1f} uA each)",
        ]


# Inputs

def read_elements(path: pathlib.Path) -> Elements:
    cards = read_cards(path)

    found = Elements([], [], [])
    for tokens in cards:
        kind = tokens[0][0].upper()
        try:
            if kind == "R":
                found.wires.append((tokens[1], tokens[2], float(tokens[3])))
            elif kind == "X" and PFET in tokens:
                found.fingers.append((tokens[1], tokens[2], tokens[3]))
            elif kind == "X" and UNIT in tokens:
                found.units.append((tokens[1], tokens[2]))
        except (IndexError, ValueError):
            raise MeasureError(f"cannot read '{' '.join(tokens)}' in {path}") from None
    if not (found.fingers and found.units):
        raise MeasureError(f"{path} has no PMOS fingers or resistor units")
    return found


def read_raw(path: pathlib.Path) -> dict[str, float]:
    """Node voltages of an operating point that ngspice wrote as an ascii raw file, by lower-case name."""
    text = pathlib.Path(path).read_text(errors="replace")
    head, marker, body = text.partition("Values:")
    if not marker or "\nVariables:" not in head:
        raise MeasureError(f"{path} is not an ascii raw file")
    names = []
    for line in head.partition("\nVariables:")[2].splitlines():
        fields = line.split()
        if len(fields) >= 3:
            names.append(fields[1].lower())
    numbers = body.split()
    # the first number is the point's index
    if len(numbers) != len(names) + 1:
        raise MeasureError(f"{path} holds {len(numbers) - 1} values for {len(names)} vectors")
    values = {}
    for name, number in zip(names, numbers[1:]):
        try:
            values[name] = float(number)
        except ValueError:
            raise MeasureError(f"{path}: {name} is '{number}', not a number") from None
    return {name[2:-1]: value for name, value in values.items() if name.startswith("v(") and name.endswith(")")}


# Analysis

def breakdown(netlist: pathlib.Path, raw: pathlib.Path, iref: float = 2e-6) -> Breakdown:
    elements = read_elements(netlist)
    voltages = read_raw(raw)

    def voltage(node: str) -> float:
        name = node.lower() if node in PORTS else f"{DUT}.{node.lower()}"
        if name not in voltages:
            raise MeasureError(f"no voltage for node {node} in {raw}")
        return voltages[name]

    parent: dict[str, str] = {}

    def net(node: str) -> str:
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    inflow: dict[str, float] = collections.defaultdict(float)
    for a, b, ohms in elements.wires:
        parent[net(a)] = net(b)
        current = (voltage(a) - voltage(b)) / ohms
        inflow[b] += current
        inflow[a] -= current

    # a unit's current leaves through the wires at each of its terminals
    units = [(a, b, (abs(inflow[a]) + abs(inflow[b])) / 2) for a, b in elements.units if net(a) != net(b)]
    vin, vout, sns, ref = net("VIN"), net("VOUT"), net("SNS"), net("REF")

    def chain(start: str) -> list[tuple[str, str, float]]:
        """Units in series from the net `start` up to VIN, each given from its VIN side."""
        found, here, used = [], net(start), set()
        while here != vin:
            steps = [unit for unit in units if unit not in used and here in (net(unit[0]), net(unit[1]))]
            if len(steps) != 1:
                raise MeasureError(f"the units from {start} do not form one chain to VIN")
            a, b, current = steps[0]
            used.add(steps[0])
            top, bottom = (b, a) if net(a) == here else (a, b)
            found.append((top, bottom, current))
            here = net(top)
        return found

    rref, rs = chain("REF"), chain("SNS")
    kelvin = voltage(rref[-1][0])
    measured_iref = rref[-1][2]
    ms = rs[0][2]
    if not (measured_iref > 0 and ms > 0):
        raise MeasureError("no current in RREF or RS")
    rref_unit = (kelvin - voltage("REF")) / measured_iref / len(rref)

    sources: dict[str, list[str]] = collections.defaultdict(list)
    for drain, gate, source in elements.fingers:
        # dummies with source on drain, and the off finger beside MS with its gate on VIN
        if net(drain) == vout and net(source) == vout or net(gate) == vin:
            continue
        node = source if net(source) != vout else drain
        sources[net(node)].append(node)
    if sns not in sources:
        raise MeasureError("no PMOS finger has its source on SNS")
    ms_source = statistics.mean(voltage(node) for node in sources[sns])

    ratios, offsets, ends, unit_currents = [], [], [], []
    for key, nodes in sources.items():
        if key == sns:
            continue
        own = [(a, b, current) for a, b, current in units if key in (net(a), net(b))]
        tops = [(b if net(a) == key else a, current) for a, b, current in own]
        if not tops or any(net(node) != vin for node, _ in tops):
            raise MeasureError(f"segment {key} is not fed by units from VIN")
        current = sum(current for _, current in tops)
        ratios.append(current / ms)
        offsets.append(statistics.mean(voltage(node) for node in nodes) - ms_source)
        ends.append(kelvin - sum(voltage(node) * share for node, share in tops) / current)
        unit_currents += [share for _, share in tops]
    if not ratios:
        raise MeasureError("no MP segment found")

    figures = dict(
        ms_ua=ms * 1e6, ms_expected_ua=iref * len(rref) / len(rs) * 1e6, rref_unit_ohm=rref_unit,
        tap_ohm=(kelvin - voltage("SNS")) / ms, tap_expected_ohm=len(rs) * rref_unit,
        tap_to_fingers_ohm=(voltage("SNS") - ms_source) / ms,
        ratio_expected=statistics.mean(len(nodes) for key, nodes in sources.items() if key != sns)
        / len(sources[sns]),
        ratio_mean=statistics.mean(ratios), ratio_min=min(ratios), ratio_max=max(ratios),
        source_offset_mv=statistics.mean(offsets) * 1e3,
        vin_end_mv=(min(ends) * 1e3, statistics.mean(ends) * 1e3, max(ends) * 1e3),
        unit_ua=statistics.mean(unit_currents) * 1e6)
    if not all(math.isfinite(value) for value in figures.values() if isinstance(value, float)):
        raise MeasureError(f"the operating point in {raw} gives figures that are not numbers")
    return Breakdown(**figures)
