"""SPICE netlists of the cells, written from the parameter set alone."""

from __future__ import annotations

import dataclasses
import pathlib

from . import ctrl
from .params import COLUMN_SPANS, SPAN_FINGERS, SPAN_UNITS, Limiter, Power

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RESISTOR = "sky130_fd_pr__res_generic_po"
RHIGH = "sky130_fd_pr__res_high_po_0p35"
MIM = "sky130_fd_pr__cap_mim_m3_1"
DIODE = "sky130_fd_pr__diode_pw2nd_05v5"

PORTS = {
    "ols_power": ["VIN", "VOUT", "VSS", "GATE", "SNS", "REF"],
    "ols_ctrl": ctrl.PORTS,
    "ols_limiter": ["VIN", "VOUT", "VSS", "EN", "IBIAS", "SNS", "REF"],
}
RHIGH_WIDTH = 0.35


def _um(value) -> str:
    return f"{value.to('um').magnitude:g}"


def units(count: int) -> str:
    """Instance multiplier of a kit device.

    The kit draws one mismatch sample per instance and divides it by the square
    root of its own mult, not of m, so mult goes beside every m.
    """
    return f"m={count} mult={count}"


def _chain(prefix: str, start: str, end: str, units: int, size: str) -> list[str]:
    nodes = [start] + [f"{prefix.lower()}_{i}" for i in range(1, units)] + [end]
    return [f"X{prefix}{i} {nodes[i]} {nodes[i + 1]} {RESISTOR} {size}" for i in range(units)]


def segment_names(power: Power) -> list[str]:
    """Source node of each span outside the sense column, row by row."""
    mp = power.mp
    return [f"sp_{row}_{column}_{span}" for row in range(mp.rows) for column in range(mp.columns)
            for span in range(COLUMN_SPANS) if (row, column) != mp.sense_column]


def power_lines(power: Power) -> list[str]:
    mp = power.mp
    unit = f"w={_um(power.unit.width)} l={_um(power.unit.length)}"
    gate = f"w={_um(mp.finger_width)} l={_um(mp.length)}"
    clamp = power.clamp
    area = (clamp.width * clamp.length).to("um**2").magnitude
    perimeter = (2 * (clamp.width + clamp.length)).to("um").magnitude
    lines = [".subckt ols_power " + " ".join(PORTS["ols_power"])]

    # spans: two RP units feeding their own fingers
    for node in segment_names(power):
        lines += [f"XMP_{node} VOUT GATE {node} VIN {PFET} {gate} {units(SPAN_FINGERS)}",
                  f"XRP_{node} VIN {node} {RESISTOR} {unit} {units(SPAN_UNITS)}"]

    # sense column: MS with RS, the off finger beside a lone MS, and the rest held off with source on drain
    lines.append(f"XMS VOUT GATE SNS VIN {PFET} {gate} {units(power.ms_fingers)}")
    if power.off_fingers:
        lines.append(f"XMO VOUT VIN SNS VIN {PFET} {gate} {units(power.off_fingers)}")
    lines.append(f"XMD VOUT GATE VOUT VIN {PFET} {gate} {units(power.dummy_fingers)}")
    lines += _chain("RS", "VIN", "SNS", power.rs_series, unit)
    lines += _chain("RREF", "VIN", "REF", power.rref_series, unit)
    lines += [
        f"XCREF REF VIN {MIM} w={_um(power.cref.width)} l={_um(power.cref.length)} {units(power.cref.count)}",
        f"XDCL VSS VOUT {DIODE} area={area:g} perim={perimeter:g} {units(clamp.fingers)}",
        ".ends ols_power",
    ]
    return lines


def device_lines(device: ctrl.Device) -> list[str]:
    size = f"w={device.width:g} l={device.length:g}"
    if device.kind in (ctrl.NFET, ctrl.PFET):
        model = NFET if device.kind == ctrl.NFET else PFET
        return [f"X{device.name} {' '.join(device.nets)} {model} {size} {units(device.fingers)}"]
    if device.kind == ctrl.MIM:
        return [f"X{device.name} {' '.join(device.nets)} {MIM} {size} {units(device.fingers)}"]
    if device.width != RHIGH_WIDTH:
        raise ValueError(f"{device.name}: res_high_po strip of {device.width} um; the netlist knows only "
                         f"the {RHIGH_WIDTH} um one")
    first, last = device.nets
    nodes = [first] + [f"{device.name.lower()}_{k}" for k in range(1, device.fingers)] + [last]
    return [f"X{device.name}_{k} {nodes[k]} {nodes[k + 1]} VSS {RHIGH} l={device.length:g}"
            for k in range(device.fingers)]


def spice_names(nets: list[str], ports: list[str]) -> dict[str, str]:
    """SPICE names of the nets, unique without regard to case.

    SPICE folds case, so an inner net spelt like a port (en beside EN) would
    short the two. Such a net gets a suffix; ports keep their names.
    """
    taken = {port.lower() for port in ports}
    names = {}
    for net in nets:
        if net in ports:
            names[net] = net
            continue
        name, k = net, 1
        while name.lower() in taken:
            name = f"{net}_{k}"
            k += 1
        taken.add(name.lower())
        names[net] = name
    return names


def ctrl_lines(limiter: Limiter) -> list[str]:
    lines = [".subckt ols_ctrl " + " ".join(PORTS["ols_ctrl"])]
    devices = ctrl.devices(limiter.ctrl)
    names = spice_names(ctrl.nets(devices), PORTS["ols_ctrl"])
    for device in devices:
        lines += device_lines(dataclasses.replace(device, nets=tuple(names[net] for net in device.nets)))
    return lines + [".ends ols_ctrl"]


def limiter_lines() -> list[str]:
    return [".subckt ols_limiter " + " ".join(PORTS["ols_limiter"]),
            "Xpower VIN VOUT VSS GATE SNS REF ols_power",
            "Xctrl VIN VSS EN IBIAS GATE SNS REF ols_ctrl",
            ".ends ols_limiter"]


def write(limiter: Limiter, folder: str | pathlib.Path, source: str) -> list[pathlib.Path]:
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bodies = {
        "ols_power": power_lines(limiter.power),
        "ols_ctrl": ctrl_lines(limiter),
        "ols_limiter": limiter_lines(),
    }
    paths = []
    for cell, body in bodies.items():
        path = folder / f"{cell}.spice"
        header = [f"* {cell}, written by orglimitsizer.netlist from {source}"]
        if cell == "ols_limiter":
            header += [".include ols_power.spice", ".include ols_ctrl.spice"]
        path.write_text("\n".join(header + body) + "\n")
        paths.append(path)
    return paths
