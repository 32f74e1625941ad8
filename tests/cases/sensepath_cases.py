"""A small extracted-looking ols_power with a hand-made operating point, for the sensepath tests."""

from __future__ import annotations

VIN = 1.8
IREF = 2e-6
RREF_UNITS = 250
UNIT = 61.0               # body of one unit
HEAD = 24.0               # wire between two RREF units
MS = 250e-6
KELVIN_WIRE = 100.0       # VIN pin to the Kelvin point, carrying IREF alone

# RS: VIN pin, wire, unit, middle wire, unit, wire to the tap, wire on to the finger
RS_FEED, RS_MIDDLE, RS_TOP, TAP_PIN, TAP_TO_FINGER = 4.0, 40.0, 12.0, 5.0, 24.0

# segments: four fingers, two units each, every unit carrying SEGMENT_UNIT[name]
SEGMENT_UNIT = {"a": 500e-6, "b": 490e-6}
SEGMENT_FEED, SEGMENT_TOP = 8.0, 12.0
FINGERS = 4


def build() -> tuple[str, dict[str, float]]:
    """Netlist text and node voltages; every wire current adds up at the unit terminals."""
    lines = ["* stand-in extraction for sensepath", ".subckt ols_power VIN VOUT VSS GATE SNS REF"]
    volts = {"VIN": VIN, "VOUT": 0.025, "VSS": 0.0, "GATE": 0.9}
    count = {"R": 0, "X": 0}

    def wire(a, b, ohms, current):
        lines.append(f"Rw{count['R']} {a} {b} {ohms:g}")
        count["R"] += 1
        volts[b] = volts[a] - ohms * current

    def unit(a, b, current):
        lines.append(f"X{count['X']} {a} {b} sky130_fd_pr__res_generic_po w=4 l=5")
        count["X"] += 1
        volts[b] = volts[a] - UNIT * current

    def finger(drain, source, gate="GATE"):
        lines.append(f"X{count['X']} {drain} {gate}__g{count['X']} {source} VIN__b{count['X']}")
        lines.append(f"+ sky130_fd_pr__pfet_01v8 w=10 l=0.15")
        if gate == "VIN":
            wire("VIN", f"VIN__g{count['X']}", 30.0, 0.0)
        else:
            volts[f"GATE__g{count['X']}"] = volts["GATE"]
        volts[f"VIN__b{count['X']}"] = VIN
        count["X"] += 1

    # RREF from the Kelvin point down to REF
    wire("VIN", "VIN__k", KELVIN_WIRE, IREF)
    node = "VIN__k"
    for index in range(RREF_UNITS):
        unit(node, f"rref_{index}", IREF)
        last = index == RREF_UNITS - 1
        node_next = "REF" if last else f"rref_{index}_h"
        wire(f"rref_{index}", node_next, HEAD, IREF)
        node = node_next

    # RS up to the tap, and on to MS
    wire("VIN", "VIN__s", RS_FEED, MS)
    unit("VIN__s", "rs_m", MS)
    wire("rs_m", "rs_n", RS_MIDDLE, MS)
    unit("rs_n", "SNS__t", MS)
    wire("SNS__t", "SNS__tap", RS_TOP, MS)
    wire("SNS__tap", "SNS", TAP_PIN, 0.0)
    wire("SNS__tap", "SNS__f", TAP_TO_FINGER, MS)
    finger("VOUT", "SNS__f")
    # the off finger on MS's stripe, its gate on VIN
    finger("VOUT", "SNS__f", gate="VIN")

    # segments
    for name, current in SEGMENT_UNIT.items():
        for side in (1, 2):
            wire("VIN", f"VIN__{name}{side}", SEGMENT_FEED, current)
            unit(f"VIN__{name}{side}", f"sp_{name}_t{side}", current)
            wire(f"sp_{name}_t{side}", f"sp_{name}", SEGMENT_TOP, current)
        for _ in range(FINGERS):
            finger("VOUT", f"sp_{name}")

    # a dummy finger and a dummy unit, which the breakdown must pass over too
    finger("VOUT", "VOUT")
    lines.append(f"X{count['X']} rref_0 rref_0 sky130_fd_pr__res_generic_po w=4 l=5")
    lines.append(".ends ols_power")
    return "\n".join(lines) + "\n", volts


def raw(volts: dict[str, float], drop: str | None = None) -> str:
    """The operating point as ngspice writes an ascii raw file, with one node left out if asked."""
    ports = {"VIN", "VOUT", "VSS", "GATE", "SNS", "REF"}
    names = [f"v({node.lower()})" if node in ports else f"v(xdut.{node.lower()})"
             for node in volts if node != drop]
    values = [value for node, value in volts.items() if node != drop]
    head = ["Title: * sensecopy", "Plotname: Operating Point", "Flags: real",
            f"No. Variables: {len(names) + 1}", "No. Points: 1", "Variables:"]
    head += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    head.append(f"\t{len(names)}\ti(vin)\tcurrent")
    body = [f" 0\t{values[0]:.15e}"] + [f"\t{value:.15e}" for value in values[1:]] + ["\t-5.0e-02"]
    return "\n".join(head + ["Values:"] + body) + "\n"


def write(folder, drop: str | None = None, netlist_text: str | None = None):
    text, volts = build()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "ols_power.spice"
    netlist.write_text(netlist_text if netlist_text is not None else text)
    data = folder / "sensecopy.raw"
    data.write_text(raw(volts, drop))
    return netlist, data
