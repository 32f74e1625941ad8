"""Newton's starting points for the benches: the control half's nets as the schematic solves them.

The extracted ols_limiter does not converge by Newton's method from ngspice's
own starting point: the control half holds logic, capacitor memories and a
high-gain loop, and gmin or source stepping on the extracted netlist takes
from minutes to beyond the run's time-out. The schematic solves in seconds.
This module solves the schematic in each state a bench starts from, for each
process with its corner supply (ss at 1.62 V, tt at 1.8 V, ff at 1.98 V) at
-40, 27 and 125 C, and writes one .nodeset card per net of ols_ctrl. The card
picks the state by the bench's parameter state (0 enabled and fully on, 1
disabled with the bias present, 2 enabled without IBIAS, 3 and 4 at the limit
into 0.1 and 25 ohm), the process by vdd,
and interpolates in the parameter tcorner, which the bench sets from ngspice's
temperature before its first analysis. Nodesets at 27 C alone left Newton to
fall into gmin stepping at most cold and hot corners, and without cards on the
block's inputs IBIAS, REF and SNS, 12 of the 40 mismatch samples of the limit
did too. The nodesets only steer Newton's first iterations; the benches'
figures come from the extracted netlist alone.

    python -m orglimitsizer.nodesets --params design/limiter.params.toml --spice build/spice \
        --out benches/nodesets.inc --halves benches/nodesets_halves.inc

The second file holds the same values, named for a bench that instantiates
the extracted ols_power and ols_ctrl apart to break a wire between them.
"""

from __future__ import annotations

import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import tempfile

from . import ctrl, netlist, params
from .sensecopy import FAULTS
from .simcost import MeasureError, fill

ROOT = pathlib.Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "aid" / "nodesets.sp"

# The states, in the order of the bench parameter state. "on" is the switch
# fully on into 100 ohm (17.6 mA, under the limit), close to ron's 10 mA and
# iq's open output; "short" and "overload" hold the limit into the locked
# 0.1 and 25 ohm.
STATES = {
    "on": {"@EN@": "{vdd}", "@IBIAS@": "2u", "@LOAD@": "100"},
    "off": {"@EN@": "0", "@IBIAS@": "2u", "@LOAD@": "1e9"},
    "nobias": {"@EN@": "{vdd}", "@IBIAS@": "0", "@LOAD@": "1e9"},
    "short": {"@EN@": "{vdd}", "@IBIAS@": "2u", "@LOAD@": "0.1"},
    "overload": {"@EN@": "{vdd}", "@IBIAS@": "2u", "@LOAD@": "25"},
}
# each process at its corner supply; a bench's vdd picks the nearest
PROCESSES = {"ss": 1.62, "tt": 1.8, "ff": 1.98}
TEMPERATURES = (-40, 27, 125)
NOMINAL_TEMP = 27
# ngspice runs at once
JOBS = 2

# ngspice reads these before it parses the deck
SPICEINIT = "set num_threads=1\n"

VALUE = re.compile(r"^(\S+) = (\S+)$")


# The block's inputs, nets of the bench deck in either form. IBIAS is the gate
# of the bias diode and REF and SNS are the amplifier's inputs, so Newton is
# badly led if they start from nothing. VOUT is left out, because it follows
# each bench's own load.
INPUTS = ["IBIAS", "REF", "SNS"]


def ctrl_nets(limiter: params.Limiter) -> list[str]:
    """SPICE names of ols_ctrl's inner nets, as the extracted top cell keeps them."""
    devices = ctrl.devices(limiter.ctrl)
    names = netlist.spice_names(ctrl.nets(devices), ctrl.PORTS)
    return [names[net] for net in ctrl.nets(devices) if net not in ctrl.PORTS]


def parse(text: str, nets: list[str]) -> dict[str, float]:
    """Voltages of the nets (xctrl's, GATE and the inputs) from ngspice's 'print all'; a missing net fails."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError as error:
                raise MeasureError(f"unreadable value in {line!r}") from error
    found = {}
    for net in nets:
        key = "xdut.gate" if net == "GATE" else net.lower() if net in INPUTS else f"xdut.xctrl.{net.lower()}"
        if key not in values:
            raise MeasureError(f"ngspice printed no voltage for {key}")
        found[net] = values[key]
    return found


def solve(spice: pathlib.Path, state: str, process: str, temp: int, nets: list[str],
          scratch: pathlib.Path) -> dict[str, float]:
    """One operating point of the schematic, in a run folder of its own."""
    fields = {"@MODELS@": f"{os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice",
              "@PROCESS@": process, "@TEMP@": str(temp), "@VDD@": f"{PROCESSES[process]:g}",
              "@SPICE@": str(spice.resolve()), **STATES[state]}
    name = f"{state}_{process}_{temp}"
    work = scratch / name
    work.mkdir()
    (work / ".spiceinit").write_text(SPICEINIT)
    (work / "run.sp").write_text(fill(TEMPLATE, fields))
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (work / "run.log").write_text(log)
    if run.returncode != 0 or FAULTS.search(log):
        raise MeasureError(f"ngspice failed on {name}; see {work / 'run.log'}")
    return parse(run.stdout, nets)


def in_temperature(values: dict[int, float]) -> str:
    """Piecewise linear in tcorner through the values at -40, 27 and 125 C."""
    cold, nominal, hot = (values[temp] for temp in TEMPERATURES)
    # rounded as printed, and + 0.0 turns a -0.0 from round-off into 0.0, so
    # that a run again writes the same file
    below = round((nominal - cold) / (NOMINAL_TEMP - TEMPERATURES[0]), 6) + 0.0
    above = round((hot - nominal) / (TEMPERATURES[-1] - NOMINAL_TEMP), 6) + 0.0
    nominal = round(nominal, 4) + 0.0
    return (f"(tcorner < {NOMINAL_TEMP} ? {nominal:.4f}{below:+.6f}*(tcorner-{NOMINAL_TEMP}) : "
            f"{nominal:.4f}{above:+.6f}*(tcorner-{NOMINAL_TEMP}))")


def in_process(values: dict[str, dict[int, float]]) -> str:
    """The process picked by vdd: under 1.71 V ss, over 1.89 V ff, else tt."""
    return (f"(vdd < 1.71 ? {in_temperature(values['ss'])} : vdd > 1.89 ? {in_temperature(values['ff'])} : "
            f"{in_temperature(values['tt'])})")


# How a bench names the nets: the extracted ols_limiter whole as Xdut, where
# Magic flattens ols_ctrl's nets to xctrl_NET, or the two extracted halves side
# by side as Xpower and Xctrl with GATE a net of the deck (the benches that
# break a wire between them). The inputs are nets of the deck in both.
WHOLE = ("xdut.gate", "xdut.xctrl_")
HALVES = ("gate", "xctrl.")


def card(net: str, values: dict[str, dict[str, dict[int, float]]], names: tuple[str, str] = WHOLE) -> str:
    """One .nodeset card: state, then process, then temperature."""
    on, *others = (in_process(values[state]) for state in STATES)
    node = names[0] if net == "GATE" else net.lower() if net in INPUTS else f"{names[1]}{net}"
    choice = "".join(f"state == {number} ? {value} : " for number, value in enumerate(others, start=1))
    return f".nodeset v({node})={{{choice}{on}}}"


def write(limiter: params.Limiter, spice: pathlib.Path, out: pathlib.Path,
          halves: pathlib.Path | None = None, jobs: int = JOBS) -> None:
    nets = ["GATE"] + INPUTS + ctrl_nets(limiter)
    points = [(state, process, temp) for state in STATES for process in PROCESSES for temp in TEMPERATURES]
    values: dict[str, dict] = {net: {} for net in nets}
    with tempfile.TemporaryDirectory() as scratch:
        with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
            solved = pool.map(lambda point: solve(spice, *point, nets, pathlib.Path(scratch)), points)
            for (state, process, temp), found in zip(points, solved):
                for net, value in found.items():
                    values[net].setdefault(state, {}).setdefault(process, {})[temp] = value
    lines = ["* Generated by 'make nodesets' (python -m orglimitsizer.nodesets); do not edit.",
             "* Newton's starting points: GATE, IBIAS, REF, SNS and ols_ctrl's nets as the schematic",
             "* solves them, ss at 1.62 V, tt at 1.8 V and ff at 1.98 V, each at -40, 27 and 125 C.",
             "* The bench sets the parameter state (0 enabled and fully on into 100 ohm, 1 disabled",
             "* with the bias present, 2 without IBIAS, 3 at the limit into 0.1 ohm, 4 at the limit",
             "* into 25 ohm) and sets tcorner from ngspice's temperature ('alterparam tcorner = $temp',",
             "* reset).",
             ".param tcorner=27"]
    out.write_text("\n".join(lines + [card(net, values[net]) for net in nets]) + "\n")
    if halves is not None:
        lines.insert(1, "* The same values, named for the two extracted halves as Xpower and Xctrl, GATE a net of the deck.")
        halves.write_text("\n".join(lines + [card(net, values[net], HALVES) for net in nets]) + "\n")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", required=True)
    parser.add_argument("--spice", required=True, help="folder of the schematic netlists")
    parser.add_argument("--out", required=True)
    parser.add_argument("--halves", help="the same cards for the two halves as Xpower and Xctrl")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    arguments = parser.parse_args(argv)
    try:
        write(params.load(arguments.params), pathlib.Path(arguments.spice), pathlib.Path(arguments.out),
              pathlib.Path(arguments.halves) if arguments.halves else None, arguments.jobs)
    except MeasureError as error:
        print(f"nodesets: {error}", file=sys.stderr)
        return 1
    print(f"nodesets: wrote {arguments.out}" + (f" and {arguments.halves}" if arguments.halves else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
