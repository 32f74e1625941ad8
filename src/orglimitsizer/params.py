"""Parameter sets of the limiter, read from design/*.params.toml."""

from __future__ import annotations

import dataclasses
import pathlib
import tomllib

from .units import Checked, ParameterError, count, quantity, table

# A column is eight fingers with two units under them and two over them. Its
# fingers form two spans of four, and each span is a segment of its own, fed
# by the two units on its side, so no wire ties the sources of two spans. The
# sense column holds MS with RS in its two lower unit slots and has no units
# over it.
SPAN_FINGERS = 4
SPAN_UNITS = 2
COLUMN_SPANS = 2
COLUMN_FINGERS = SPAN_FINGERS * COLUMN_SPANS
COLUMN_UNITS = SPAN_UNITS * COLUMN_SPANS


@dataclasses.dataclass
class Switch(Checked):
    finger_width: object = quantity("um", doc="width of one gate finger")
    length: object = quantity("um", doc="gate length")
    rows: object = count(doc="finger rows, each with two rows of units under it and two over it")
    columns: object = count(doc="columns in each row; a column is 8 fingers between four units")

    def check(self):
        if self.columns % 2 == 0:
            raise ParameterError(f"{self.where}.columns: {self.columns} is even, "
                                 "so the sense column could not sit at the centre of its row")

    @property
    def sense_column(self) -> tuple[int, int]:
        """Row and column of MS with RS: the centre column of the row over the array's middle."""
        return self.rows // 2, self.columns // 2


@dataclasses.dataclass
class ResistorUnit(Checked):
    width: object = quantity("um", doc="body width of one res_generic_po unit")
    length: object = quantity("um", doc="body length of one unit, between the heads")
    contact_rows: object = count(doc="rows of poly contacts in each head")


@dataclasses.dataclass
class MimCap(Checked):
    width: object = quantity("um", doc="top plate width of one cap_mim_m3_1")
    length: object = quantity("um", doc="top plate length")
    count: object = count(doc="plates in parallel")


@dataclasses.dataclass
class Diode(Checked):
    width: object = quantity("um", doc="n+ diffusion width of one clamp finger")
    length: object = quantity("um", doc="n+ diffusion length of one finger")
    fingers: object = count(doc="diffusion fingers in parallel")


@dataclasses.dataclass
class Rings(Checked):
    tap_width: object = quantity("um", doc="width of the n-tap and p-tap rings")
    clearance: object = quantity("um", doc="space from MP's diffusion to the n-tap ring")


@dataclasses.dataclass
class Power(Checked):
    sense_ratio: object = count(minimum=2, doc="N, MP width over MS width")
    sense_fingers: object = count(doc="MS fingers: one beside the SNS stripe, with an off finger on its other side, or two")
    mp: Switch = table()
    unit: ResistorUnit = table()
    rp_parallel: object = count(doc="units in parallel for RP")
    rs_series: object = count(doc="units in series for RS")
    rref_series: object = count(doc="units in series for RREF")
    cref: MimCap = table()
    clamp: Diode = table()
    rings: Rings = table()

    def check(self):
        where = self.where
        if self.rs_series * self.rp_parallel != self.sense_ratio:
            raise ParameterError(
                f"{where}.rs_series: RS = {self.rs_series} units and RP = 1/{self.rp_parallel} unit "
                f"give RS/RP = {self.rs_series * self.rp_parallel}, not N = {self.sense_ratio}")
        if self.rs_series != SPAN_UNITS:
            raise ParameterError(f"{where}.rs_series: RS takes the {SPAN_UNITS} unit slots under the sense column, "
                                 f"not {self.rs_series}")
        if self.sense_fingers > 2:
            raise ParameterError(f"{where}.sense_fingers: {self.sense_fingers} fingers cannot share the sense "
                                 "column's one SNS stripe")
        slots = COLUMN_UNITS * self.mp.rows * self.mp.columns - SPAN_UNITS
        if self.rp_parallel + self.rs_series != slots:
            raise ParameterError(
                f"{where}.rp_parallel: {self.mp.rows} rows of {self.mp.columns} columns hold {slots} units, "
                f"not RP {self.rp_parallel} plus RS {self.rs_series}")

    @property
    def mp_fingers(self) -> int:
        return SPAN_FINGERS * self.rp_parallel // SPAN_UNITS

    @property
    def ms_fingers(self) -> int:
        return self.sense_fingers

    @property
    def off_fingers(self) -> int:
        """Finger on the far side of a lone MS's SNS stripe, its gate on VIN."""
        return self.sense_fingers % 2

    @property
    def dummy_fingers(self) -> int:
        """Fingers of the sense column with source on drain."""
        return COLUMN_FINGERS - self.ms_fingers - self.off_fingers

    @property
    def mp_width(self):
        return self.mp.finger_width * self.mp_fingers

    @property
    def ms_width(self):
        return self.mp.finger_width * self.ms_fingers


@dataclasses.dataclass
class Fet(Checked):
    width: object = quantity("um", doc="width of one finger")
    length: object = quantity("um", doc="gate length")
    fingers: object = count(doc="fingers in parallel")


@dataclasses.dataclass
class Resistor(Checked):
    width: object = quantity("um", doc="body width of the res_high_po strip")
    length: object = quantity("um", doc="body length, head to head")
    segments: object = count(doc="strips in series")


@dataclasses.dataclass
class Ctrl(Checked):
    bias: Fet = table(doc="nfet mirror unit of the IBIAS line; its diode has bias_fingers of them")
    bias_fingers: object = count(doc="fingers of the IBIAS diode")
    tail_fingers: object = count(doc="fingers of the tail source")
    iref_fingers: object = count(doc="fingers of the IREF sink; equal to bias_fingers for IREF = IBIAS")
    fold: Fet = table(doc="pfet unit of the fold sources and of the PMOS bias line")
    fold_fingers: object = count(doc="fingers of each fold source")
    fold_bias_fingers: object = count(doc="fingers of the PMOS bias diode")
    fold_bias_feed: object = count(doc="bias units feeding the PMOS bias diode")
    cascode_bias: Fet = table(doc="pfet diode that sets the PMOS cascode gate")
    cascode_bias_feed: object = count(doc="bias units feeding the cascode bias diode")
    ncascode_bias: Fet = table(doc="nfet diode that sets the NMOS cascode gate")
    input: Fet = table(doc="each device of the input pair")
    pcascode: Fet = table(doc="each PMOS cascode")
    ncascode: Fet = table(doc="each NMOS cascode of the bottom mirror")
    mirror: Fet = table(doc="mirror unit; M1 is one unit, M2 split_ratio units, M3 both")
    split_ratio: object = count(doc="W2 over W1 of the Split & Filter diode")
    rf: Resistor = table()
    cf: MimCap = table()
    switch_n: Fet = table(doc="nfet of the transmission gate from the amplifier to GATE")
    switch_p: Fet = table(doc="pfet of that transmission gate")
    pullup: Fet = table(doc="one device of the bias-free weak pull-up stack")
    pullup_stack: object = count(doc="devices in series in the weak pull-up")
    release: Fet = table(doc="pfet source of the release current, on the PMOS bias line")
    hold: Fet = table(doc="strong hold pfet")
    ramp_cap: MimCap = table()
    ramp_switch: Fet = table(doc="both fets of the transmission gate from the ramp's bias line to IREF's cascode gate")
    ramp_sink: Fet = table(doc="nfet on the IBIAS line that discharges IREF's cascode gate")
    ramp_done_fingers: object = count(doc="bias units of the cascoded IREF replica that detects the end of the ramp")
    ramp_done_source: Fet = table(doc="pfet on the PMOS bias line against the IREF replica")
    replica_source: Fet = table(doc="pfet on the PMOS bias line feeding the replica diode")
    replica_fingers: object = count(doc="mirror units of the replica diode")
    replica_rf: Resistor = table()
    replica_cf: MimCap = table()
    detector_fingers: object = count(doc="mirror units of the settle detector")
    detector_source: Fet = table(doc="pfet on the PMOS bias line against the settle detector")
    bias_detector_fingers: object = count(doc="bias units of the bias-present detector")
    bias_pullup_stack: object = count(doc="devices of the pull-up stack in series against the bias-present detector")
    mp_replica: Fet = table(doc="pfet copy of an MP finger that shows whether MP still conducts")
    mp_replica_sink: object = count(doc="bias units of the sink under the MP replica")
    mp_replica_cascode: Fet = table(doc="common-gate nfet that holds the MP replica's drain near VSS")
    mp_replica_threshold: Fet = table(doc="pfet on the PMOS bias line that sets the replica current seen as conducting")
    hold_timer_source: Fet = table(doc="pfet on the PMOS bias line that charges the hold timer")
    hold_timer_cap: MimCap = table(doc="hold timer capacitor; with its source it sets the wait from release to hold")
    memory_switch: Fet = table(doc="both fets that set and clear the armed memory; long, so they leak little")
    memory_cap: MimCap = table(doc="armed memory capacitor")
    logic_n: Fet = table()
    logic_p: Fet = table()

    def check(self):
        if self.iref_fingers != self.bias_fingers:
            raise ParameterError(f"{self.where}.iref_fingers: {self.iref_fingers} fingers against the "
                                 f"diode's {self.bias_fingers} would scale IREF away from IBIAS")


@dataclasses.dataclass
class Limiter(Checked):
    power: Power = table()
    ctrl: Ctrl = table()


def load(path: str | pathlib.Path) -> Limiter:
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: cannot read ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path}: not TOML ({error})") from None
    return Limiter.from_mapping(data, path.stem.split(".")[0])
