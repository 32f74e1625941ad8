"""Parameter sets of the limiter, read from design/*.params.toml."""

from __future__ import annotations

import dataclasses
import pathlib
import tomllib

from .units import Checked, ParameterError, count, quantity, table

# A span is a segment of its own: two RP units in parallel feeding eight
# fingers alone. The sense span holds MS with RS in the same two unit slots,
# so with RS/RP = N the two MS fingers are always MP's fingers over N.
SPAN_FINGERS = 8
SPAN_UNITS = 2


@dataclasses.dataclass
class Switch(Checked):
    finger_width: object = quantity("um", doc="width of one gate finger")
    length: object = quantity("um", doc="gate length")
    rows: object = count(doc="finger rows, each over its own two rows of RP units")
    spans_per_row: object = count(doc="spans in each row; a span is 8 fingers under two RP units")

    def check(self):
        for name in ("rows", "spans_per_row"):
            if getattr(self, name) % 2 == 0:
                raise ParameterError(f"{self.where}.{name}: {getattr(self, name)} is even, "
                                     "so the sense span could not sit at the centre of the array")

    @property
    def spans(self) -> int:
        return self.rows * self.spans_per_row

    @property
    def sense_span(self) -> tuple[int, int]:
        """Row and span of MS with RS, at the centre of the array."""
        return self.rows // 2, self.spans_per_row // 2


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
            raise ParameterError(f"{where}.rs_series: RS takes the {SPAN_UNITS} unit slots of the sense span, "
                                 f"not {self.rs_series}")
        slots = SPAN_UNITS * self.mp.spans
        if self.rp_parallel + self.rs_series != slots:
            raise ParameterError(
                f"{where}.rp_parallel: {self.mp.rows} rows of {self.mp.spans_per_row} spans hold {slots} units, "
                f"not RP {self.rp_parallel} plus RS {self.rs_series}")

    @property
    def mp_fingers(self) -> int:
        return SPAN_FINGERS * self.rp_parallel // SPAN_UNITS

    @property
    def ms_fingers(self) -> int:
        return self.mp_fingers // self.sense_ratio

    @property
    def mp_width(self):
        return self.mp.finger_width * self.mp_fingers

    @property
    def ms_width(self):
        return self.mp.finger_width * self.ms_fingers


@dataclasses.dataclass
class Limiter(Checked):
    power: Power = table()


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
