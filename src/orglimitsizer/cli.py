"""Command line: orglimitsizer build | rings."""

from __future__ import annotations

import argparse
import pathlib
import sys

from . import lef, netlist, params
from .units import ParameterError

PINS = {
    "ols_power": {
        "VIN": ("INOUT", "POWER"),
        "VOUT": ("OUTPUT", "POWER"),
        "VSS": ("INOUT", "GROUND"),
        "GATE": ("INPUT", "ANALOG"),
        "SNS": ("OUTPUT", "ANALOG"),
        "REF": ("INOUT", "ANALOG"),
    },
    "ols_ctrl": {
        "VIN": ("INOUT", "POWER"),
        "VSS": ("INOUT", "GROUND"),
        "EN": ("INPUT", "SIGNAL"),
        "IBIAS": ("INPUT", "ANALOG"),
        "GATE": ("OUTPUT", "ANALOG"),
        "SNS": ("INPUT", "ANALOG"),
        "REF": ("INOUT", "ANALOG"),
    },
    "ols_limiter": {
        "VIN": ("INOUT", "POWER"),
        "VOUT": ("OUTPUT", "POWER"),
        "VSS": ("INOUT", "GROUND"),
        "EN": ("INPUT", "SIGNAL"),
        "IBIAS": ("INPUT", "ANALOG"),
        "SNS": ("OUTPUT", "ANALOG"),
        "REF": ("INOUT", "ANALOG"),
    },
}
CELLS = ["ols_power", "ols_ctrl", "ols_limiter"]


def build(arguments) -> int:
    from .layout import geometry, ols_ctrl, ols_limiter, ols_power

    limiter = params.load(arguments.params)
    out = pathlib.Path(arguments.out)
    (out / "gds").mkdir(parents=True, exist_ok=True)

    # layouts: each half alone, then both in the top cell
    halves = {"ols_power": lambda layout: ols_power.draw(layout, limiter.power),
              "ols_ctrl": lambda layout: ols_ctrl.draw(layout, limiter.ctrl)}
    for cell, drawer in halves.items():
        layout = geometry.new_layout()
        drawer(layout)
        layout.write(str(out / "gds" / f"{cell}.gds"))
    layout = geometry.new_layout()
    ols_limiter.draw(layout, limiter)
    layout.write(str(out / "gds" / "ols_limiter.gds"))

    # netlist, from the parameters alone
    netlist.write(limiter, out / "spice", arguments.params)

    # abstracts, from the layouts just written
    for cell in CELLS:
        lef.write(out / "gds" / f"{cell}.gds", cell, out / "lef" / f"{cell}.lef", PINS[cell])
    print(f"built {', '.join(CELLS)} into {out}")
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="orglimitsizer")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="GDS, SPICE and LEF of every cell")
    command.add_argument("--params", default="design/limiter.params.toml")
    command.add_argument("--out", default="build")
    command.set_defaults(run=build)
    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (ParameterError, lef.LefError, ValueError) as error:
        print(f"orglimitsizer: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
