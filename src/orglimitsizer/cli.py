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
}


def build(arguments) -> int:
    from .layout import geometry, ols_power

    limiter = params.load(arguments.params)
    out = pathlib.Path(arguments.out)

    # layout
    gds = out / "gds" / "ols_power.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout = geometry.new_layout()
    ols_power.draw(layout, limiter.power)
    layout.write(str(gds))

    # netlist, from the parameters alone
    netlist.write(limiter, out / "spice", arguments.params)

    # abstract, from the layout just written
    lef.write(gds, "ols_power", out / "lef" / "ols_power.lef", PINS["ols_power"])
    print(f"built ols_power into {out}")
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
