"""SPICE netlists of the cells, written from the parameter set alone."""

from __future__ import annotations

import pathlib

from .params import SPAN_FINGERS, SPAN_UNITS, Limiter, Power

PFET = "sky130_fd_pr__pfet_01v8"
RESISTOR = "sky130_fd_pr__res_generic_po"
MIM = "sky130_fd_pr__cap_mim_m3_1"
DIODE = "sky130_fd_pr__diode_pw2nd_05v5"

PORTS = {"ols_power": ["VIN", "VOUT", "VSS", "GATE", "SNS", "REF"]}


def _um(value) -> str:
    return f"{value.to('um').magnitude:g}"


def _chain(prefix: str, start: str, end: str, units: int, size: str) -> list[str]:
    nodes = [start] + [f"{prefix.lower()}_{i}" for i in range(1, units)] + [end]
    return [f"X{prefix}{i} {nodes[i]} {nodes[i + 1]} {RESISTOR} {size}" for i in range(units)]


def segment_names(power: Power) -> list[str]:
    """Source node of each span but the sense span, row by row."""
    return [f"sp_{row}_{span}" for row in range(power.mp.rows) for span in range(power.mp.spans_per_row)
            if (row, span) != power.mp.sense_span]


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
        lines += [f"XMP_{node} VOUT GATE {node} VIN {PFET} {gate} m={SPAN_FINGERS}",
                  f"XRP_{node} VIN {node} {RESISTOR} {unit} m={SPAN_UNITS}"]

    # sense span: MS with RS, and the six fingers beside MS held off with source on drain
    dummies = SPAN_FINGERS - power.ms_fingers
    lines += [f"XMS VOUT GATE SNS VIN {PFET} {gate} m={power.ms_fingers}",
              f"XMD VOUT GATE VOUT VIN {PFET} {gate} m={dummies}"]
    lines += _chain("RS", "VIN", "SNS", power.rs_series, unit)
    lines += _chain("RREF", "VIN", "REF", power.rref_series, unit)
    lines += [
        f"XCREF REF VIN {MIM} w={_um(power.cref.width)} l={_um(power.cref.length)} m={power.cref.count}",
        f"XDCL VSS VOUT {DIODE} area={area:g} perim={perimeter:g} m={clamp.fingers}",
        ".ends ols_power",
    ]
    return lines


def write(limiter: Limiter, folder: str | pathlib.Path, source: str) -> list[pathlib.Path]:
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ols_power.spice"
    header = [f"* ols_power, written by orglimitsizer.netlist from {source}"]
    path.write_text("\n".join(header + power_lines(limiter.power)) + "\n")
    return [path]
