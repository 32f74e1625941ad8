"""Devices of ols_ctrl: the folded cascode with its Split & Filter mirror, the bias, the IREF ramp and the enable.

The list below is the schematic. The netlist writer prints it and the layout
places and wires it, so both views come from the same devices and nets.
"""

from __future__ import annotations

import dataclasses

from .params import Ctrl, Fet, MimCap, Resistor

NFET = "nfet"
PFET = "pfet"
RHIGH = "rhigh"
MIM = "mim"

PORTS = ["VIN", "VSS", "EN", "IBIAS", "GATE", "SNS", "REF"]


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    kind: str               # nfet, pfet, rhigh or mim
    nets: tuple[str, ...]   # fets: drain gate source body; rhigh: ends; mim: top bottom
    width: float            # um; fets per finger, rhigh the strip, mim the plate
    length: float           # um
    fingers: int = 1        # fets and mim plates in parallel; rhigh strips in series

    @property
    def terminals(self) -> tuple[str, ...]:
        return {NFET: ("d", "g", "s", "b"), PFET: ("d", "g", "s", "b"),
                RHIGH: ("p", "n"), MIM: ("top", "bottom")}[self.kind]


def _um(value) -> float:
    return round(value.to("um").magnitude, 4)


def _fet(name: str, kind: str, drain: str, gate: str, source: str, size: Fet, fingers: int | None = None) -> Device:
    body = "VSS" if kind == NFET else "VIN"
    return Device(name, kind, (drain, gate, source, body), _um(size.width), _um(size.length),
                  size.fingers if fingers is None else fingers)


def _res(name: str, a: str, b: str, size: Resistor) -> Device:
    return Device(name, RHIGH, (a, b), _um(size.width), _um(size.length), size.segments)


def _cap(name: str, top: str, size: MimCap) -> Device:
    return Device(name, MIM, (top, "VSS"), _um(size.width), _um(size.length), size.count)


def _stack(prefix: str, top: str, bottom: str, gate: str, size: Fet, count: int) -> list[Device]:
    nodes = [top] + [f"{prefix.lower()}_{k}" for k in range(1, count)] + [bottom]
    return [_fet(f"{prefix}{k + 1}", PFET, nodes[k + 1], gate, nodes[k], size) for k in range(count)]


def _inverter(name: str, a: str, y: str, ctrl: Ctrl) -> list[Device]:
    return [_fet(f"{name}N", NFET, y, a, "VSS", ctrl.logic_n), _fet(f"{name}P", PFET, y, a, "VIN", ctrl.logic_p)]


def _nand(name: str, a: str, b: str, y: str, ctrl: Ctrl) -> list[Device]:
    return [_fet(f"{name}NA", NFET, y, a, f"{name.lower()}_n", ctrl.logic_n),
            _fet(f"{name}NB", NFET, f"{name.lower()}_n", b, "VSS", ctrl.logic_n),
            _fet(f"{name}PA", PFET, y, a, "VIN", ctrl.logic_p),
            _fet(f"{name}PB", PFET, y, b, "VIN", ctrl.logic_p)]


def _nor(name: str, inputs: list[str], y: str, ctrl: Ctrl) -> list[Device]:
    devices = [_fet(f"{name}N{k}", NFET, y, a, "VSS", ctrl.logic_n) for k, a in enumerate(inputs)]
    nodes = ["VIN"] + [f"{name.lower()}_p{k}" for k in range(1, len(inputs))] + [y]
    devices += [_fet(f"{name}P{k}", PFET, nodes[k + 1], a, nodes[k], ctrl.logic_p) for k, a in enumerate(inputs)]
    return devices


def devices(ctrl: Ctrl) -> list[Device]:
    bias, fold, mirror = ctrl.bias, ctrl.fold, ctrl.mirror
    split = ctrl.split_ratio
    out = [
        # bias lines
        _fet("MB0C", NFET, "IBIAS", "nc", "b0", ctrl.ncascode),
        _fet("MB0", NFET, "b0", "IBIAS", "VSS", bias, ctrl.bias_fingers),
        _fet("MBT", NFET, "tail", "IBIAS", "VSS", bias, ctrl.tail_fingers),
        _fet("MBP", NFET, "pb", "IBIAS", "VSS", bias, ctrl.fold_bias_feed),
        _fet("MPB", PFET, "pb", "pb", "VIN", fold, ctrl.fold_bias_fingers),
        _fet("MBC", NFET, "pc", "IBIAS", "VSS", bias, ctrl.cascode_bias_feed),
        _fet("MPC", PFET, "pc", "pc", "VIN", ctrl.cascode_bias),
        _fet("MPN", PFET, "nc", "pb", "VIN", fold, 1),
        _fet("MNC", NFET, "nc", "nc", "VSS", ctrl.ncascode_bias),

        # folded cascode
        _fet("MINR", NFET, "fa", "REF", "tail", ctrl.input),
        _fet("MINS", NFET, "fb", "SNS", "tail", ctrl.input),
        _fet("MFA", PFET, "fa", "pb", "VIN", fold, ctrl.fold_fingers),
        _fet("MFB", PFET, "fb", "pb", "VIN", fold, ctrl.fold_fingers),
        _fet("MCA", PFET, "m1", "pc", "fa", ctrl.pcascode),
        _fet("MCB", PFET, "aout", "pc", "fb", ctrl.pcascode),
        _fet("MCN1", NFET, "m1", "nc", "md", ctrl.ncascode),
        _fet("MCN3", NFET, "aout", "nc", "m3d", ctrl.ncascode),

        # Split & Filter mirror
        _fet("M1", NFET, "md", "m1", "VSS", mirror, 1),
        _fet("M2", NFET, "md", "m2g", "VSS", mirror, split),
        _fet("M3", NFET, "m3d", "m1", "VSS", mirror, split + 1),
        _res("RF", "m1", "m2g", ctrl.rf),
        _cap("CF", "m2g", ctrl.cf),

        # amplifier onto GATE
        _fet("MSWN", NFET, "aout", "conn", "GATE", ctrl.switch_n),
        _fet("MSWP", PFET, "aout", "connb", "GATE", ctrl.switch_p),

        # GATE pull-ups: weak bias-free, release, hold
        *_stack("MWP", "VIN", "GATE", "conn", ctrl.pullup, ctrl.pullup_stack),
        _fet("MREL", PFET, "rl", "pb", "VIN", ctrl.release),
        _fet("MRS", PFET, "GATE", "relb", "rl", ctrl.logic_p),
        _fet("MHOLD", PFET, "GATE", "holdb", "VIN", ctrl.hold),

        # IREF, ramped to zero through its cascode gate on a bias line of its own
        _fet("MIREFC", NFET, "REF", "vc", "ir", ctrl.ncascode),
        _fet("MIREF", NFET, "ir", "IBIAS", "VSS", bias, ctrl.iref_fingers),
        _fet("MPR", PFET, "nr", "pb", "VIN", fold, 1),
        _fet("MNR", NFET, "nr", "nr", "VSS", ctrl.ncascode_bias),
        _fet("MVN", NFET, "nr", "enable", "vc", ctrl.ramp_switch),
        _fet("MVP", PFET, "nr", "enb", "vc", ctrl.ramp_switch),
        _cap("CR", "vc", ctrl.ramp_cap),
        _fet("MRW", NFET, "vc", "enb", "rs", ctrl.logic_n),
        _fet("MRK", NFET, "rs", "IBIAS", "VSS", ctrl.ramp_sink),
        _fet("MDD", NFET, "rdc", "IBIAS", "VSS", bias, ctrl.ramp_done_fingers),
        _fet("MDDC", NFET, "rd", "vc", "rdc", ctrl.ncascode),
        _fet("MDP", PFET, "rd", "pb", "VIN", ctrl.ramp_done_source),

        # mirror-settled replica
        _fet("MRP", PFET, "r1", "pb", "VIN", ctrl.replica_source),
        _fet("MR1", NFET, "r1", "r1", "VSS", mirror, ctrl.replica_fingers),
        _res("RFR", "r1", "rep", ctrl.replica_rf),
        _cap("CFR", "rep", ctrl.replica_cf),
        _fet("MRR", NFET, "rep", "bpn", "VSS", ctrl.logic_n),
        _fet("MDT", NFET, "dn", "rep", "VSS", mirror, ctrl.detector_fingers),
        _fet("MDS", PFET, "dn", "pb", "VIN", ctrl.detector_source),

        # bias present
        _fet("MBD", NFET, "bpn", "IBIAS", "VSS", bias, ctrl.bias_detector_fingers),
        *_stack("MBU", "VIN", "bpn", "VSS", ctrl.pullup, ctrl.bias_pullup_stack),

        # MP still conducting: a finger of MP whose drain a common-gate nfet holds near VSS
        _fet("MRM", PFET, "hc", "GATE", "VIN", ctrl.mp_replica),
        _fet("MHS", NFET, "hc", "IBIAS", "VSS", bias, ctrl.mp_replica_sink),
        _fet("MHC", NFET, "hd", "IBIAS", "hc", ctrl.mp_replica_cascode),
        _fet("MHT", PFET, "hd", "pb", "VIN", ctrl.mp_replica_threshold),

        # hold timer, started with the release, for a corner where MP leaks past the replica's threshold;
        # it must outlast the release's travel of GATE from VSS, or it cuts a switch still fully on
        _fet("MTS", PFET, "ht", "pb", "VIN", ctrl.hold_timer_source),
        _fet("MTR", NFET, "ht", "relb", "VSS", ctrl.logic_n),
        _cap("CT", "ht", ctrl.hold_timer_cap),
    ]

    # enable logic, static CMOS from VIN
    out += _inverter("IEN", "EN", "enb", ctrl)
    out += _inverter("IENB", "enb", "enable", ctrl)
    out += _nor("GRDY", ["bpn", "dn"], "rdy", ctrl)
    out += _inverter("IRDY", "rdy", "rdyb", ctrl)
    out += _nand("GX", "enb", "rd", "x", ctrl)
    out += _nand("GCON", "rdy", "x", "connb", ctrl)
    out += _inverter("ICON", "connb", "conn", ctrl)

    # armed: the amplifier drove GATE with EN high since the bias last settled. A
    # capacitor holds it rather than a latch, because a transient with the long
    # steps of our benches can flip a latch to its other state at a logic edge.
    out += _nand("GARM", "conn", "enable", "armsetb", ctrl)
    out += [_fet("MAS", PFET, "arm", "armsetb", "VIN", ctrl.memory_switch),
            _fet("MAR", NFET, "arm", "rdyb", "VSS", ctrl.memory_switch),
            _cap("CA", "arm", ctrl.memory_cap)]
    out += _inverter("IARM", "arm", "armb", ctrl)
    out += _nor("GREL", ["rdyb", "x", "armb"], "rel", ctrl)
    out += _inverter("IREL", "rel", "relb", ctrl)

    # MP off by its replica, or the timer run out
    out += _inverter("IHD", "hd", "hdb", ctrl)
    out += _nor("GOFF", ["hdb", "ht"], "on", ctrl)
    out += _nor("GHLD", ["bpn", "enable", "on"], "hold", ctrl)
    out += _inverter("IHLD", "hold", "holdb", ctrl)
    return out


def nets(devices_: list[Device]) -> list[str]:
    seen: list[str] = []
    for device in devices_:
        for net in device.nets:
            if net not in seen:
                seen.append(net)
    return seen
