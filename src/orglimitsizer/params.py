"""Parameter sets of the limiter, read from design/*.params.toml."""

from __future__ import annotations

import dataclasses
import pathlib
import tomllib

from .units import Checked, ParameterError, count, quantity, table


@dataclasses.dataclass
class Switch(Checked):
    finger_width: object = quantity("um", doc="width of one gate finger")
    length: object = quantity("um", doc="gate length")
    rows: object = count(doc="rows of fingers in the array")
    fingers_per_row: object = count(minimum=4, doc="MP fingers in each row")

    def check(self):
        if self.fingers_per_row % 4:
            raise ParameterError(f"{self.where}.fingers_per_row: {self.fingers_per_row} is not a multiple of 4, "
                                 "so a row would not have a source stripe at both ends and at its centre")

    @property
    def fingers(self) -> int:
        return self.rows * self.fingers_per_row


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
        if self.mp.fingers % self.sense_ratio:
            raise ParameterError(
                f"{where}.sense_ratio: {self.mp.fingers} MP fingers over N = {self.sense_ratio} "
                "is not a whole number of MS fingers")
        if self.ms_fingers % 2 or self.ms_fingers > 2 * self.mp.rows:
            raise ParameterError(f"{where}.sense_ratio: {self.ms_fingers} MS fingers do not make one pair "
                                 f"per row in at most {self.mp.rows} rows")

    @property
    def ms_fingers(self) -> int:
        return self.mp.fingers // self.sense_ratio

    @property
    def mp_width(self):
        return self.mp.finger_width * self.mp.fingers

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
