"""Unit-checked parameter fields for the generator and the sizer."""

from __future__ import annotations

import dataclasses
import math
import numbers
import typing

import pint

ureg = pint.UnitRegistry()
Quantity = ureg.Quantity


class ParameterError(ValueError):
    """A parameter is missing, has the wrong unit, or is out of range."""


def quantity(unit: str, *, positive: bool = True, doc: str = ""):
    """A field holding a pint quantity of the dimension of `unit`."""
    return dataclasses.field(metadata={"unit": unit, "positive": positive, "doc": doc})


def table(doc: str = ""):
    """A field holding a nested parameter table."""
    return dataclasses.field(metadata={"table": True, "doc": doc})


def count(*, minimum: int = 1, doc: str = ""):
    """A field holding a whole number of at least `minimum`."""
    return dataclasses.field(metadata={"count": True, "minimum": minimum, "doc": doc})


def _check_quantity(name: str, value, unit: str, positive: bool):
    if isinstance(value, str):
        try:
            value = ureg.Quantity(value)
        except Exception as error:
            raise ParameterError(f"{name}: cannot read {value!r} as a quantity ({error})") from None
    if not isinstance(value, Quantity):
        raise ParameterError(f"{name}: {value!r} has no unit, expected {unit}")
    if not value.is_compatible_with(unit):
        raise ParameterError(f"{name}: {value:~} is not in {unit}")
    magnitude = value.to(unit).magnitude
    if not isinstance(magnitude, numbers.Real) or isinstance(magnitude, bool) or not math.isfinite(magnitude):
        raise ParameterError(f"{name}: {value!r} is not a finite number")
    if positive and magnitude <= 0:
        raise ParameterError(f"{name}: {value:~} must be above zero")
    return value


def _check_count(name: str, value, minimum: int):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ParameterError(f"{name}: {value!r} is not a whole number")
    if value < minimum:
        raise ParameterError(f"{name}: {value} is below {minimum}")
    return int(value)


class Checked:
    """Dataclass mixin that checks every field when the object is built.

    `from_mapping` records where each table sits, so an error names the field
    by its dotted place in the parameter file (power.mp.length).
    """

    def __post_init__(self):
        prefix = self.where
        hints = typing.get_type_hints(type(self))
        for item in dataclasses.fields(self):
            name = f"{prefix}.{item.name}"
            value = getattr(self, item.name)
            meta = item.metadata
            if "unit" in meta:
                value = _check_quantity(name, value, meta["unit"], meta["positive"])
            elif meta.get("count"):
                value = _check_count(name, value, meta["minimum"])
            else:
                kind = hints.get(item.name)
                if isinstance(kind, type) and issubclass(kind, Checked) and not isinstance(value, kind):
                    raise ParameterError(f"{name}: expected a {kind.__name__} table")
            object.__setattr__(self, item.name, value)
        self.check()

    def check(self):
        """Cross-field rules of the subclass."""

    @property
    def where(self) -> str:
        return getattr(self, "_where", "") or type(self).__name__

    def magnitude(self, name: str, unit: str) -> float:
        return getattr(self, name).to(unit).magnitude

    @classmethod
    def from_mapping(cls, data, where: str):
        if not isinstance(data, dict):
            raise ParameterError(f"{where}: expected a table, found {data!r}")
        hints = typing.get_type_hints(cls)
        names = [item.name for item in dataclasses.fields(cls)]
        unknown = sorted(set(data) - set(names))
        if unknown:
            raise ParameterError(f"{where}.{unknown[0]}: unknown parameter")
        values = {}
        for name in names:
            if name not in data:
                raise ParameterError(f"{where}.{name}: missing")
            kind = hints[name]
            if isinstance(kind, type) and issubclass(kind, Checked):
                values[name] = kind.from_mapping(data[name], f"{where}.{name}")
            else:
                values[name] = data[name]
        obj = cls.__new__(cls)
        object.__setattr__(obj, "_where", where)
        obj.__init__(**values)
        return obj
