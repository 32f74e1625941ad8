"""Figures that our decks print as 'name = number' lines."""

from __future__ import annotations

import re

# a plain decimal or exponent number, as ngspice prints it; nan and inf are not figures
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def printed(text: str, names, error: type[Exception] = ValueError) -> dict[str, list[float]]:
    """The values printed under each name, in the order printed; a name never printed is left out.

    Only whole lines 'name = value' count, so a measure's own 'name = value at= time'
    line fails as not a number. A value that is not one number raises error.
    """
    found: dict[str, list[float]] = {}
    for name in names:
        for value in re.findall(rf"^{re.escape(name)} = (.*?)\s*$", text, re.M):
            if not NUMBER.fullmatch(value):
                raise error(f"'{name} = {value}' is not a number")
            found.setdefault(name, []).append(float(value))
    return found
