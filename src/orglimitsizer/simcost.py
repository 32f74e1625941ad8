"""Cost of simulating an extracted ols_power, run in an ideal current-limit loop."""

from __future__ import annotations

import argparse
import dataclasses
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "aid" / "simcost.sp"
DECK = "simcost.sp"
LOG = "simcost.log"

STEP = 20e-9
STOPS = {"6u": 6e-6, "40u": 40e-6}
SETTLE = 2e-6

# Time point limit, as a multiple of stop/step. A clean run needs a little more
# than one point per step, so five times that only stops a runaway.
POINT_FACTOR = 5

# ngspice reads these before it parses the deck, so they cannot go in .control
SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
"""

# rusage labels, exactly as ngspice 45 prints them
TRAN_TIME = "Transient analysis time"
TIMEPOINTS = "Transient timepoints"
ITERATIONS = "Transient iterations"
REORDER_TIME = "Matrix reorder time"
FACTOR_TIME = "Matrix factor time"
EQUATIONS = "Circuit Equations"
FILL_INS = "Circuit fill-in non-zeroes"

# echoed by the deck itself
TRAN_END = "tran_end"
LOAD = "load_ma"
LOAD_RIPPLE = "load_ripple_ma"
LOAD_PEAK = "load_peak_ma"

FAULTS = re.compile(r"\berror\b|timestep too small|simulation\(s\) aborted", re.I)
POINT_LIMIT = re.compile(r"condition met: stop\s+after", re.I)

PASSED, FAILED = 0, 1


class MeasureError(Exception):
    pass

def fill(template: pathlib.Path, fields: dict[str, str]) -> str:
    """The template's text with every @FIELD@ filled; a field missing on either side fails."""
    text = template.read_text()
    for field, value in fields.items():
        if field not in text:
            raise MeasureError(f"{template} has no {field} field")
        text = text.replace(field, value)
    left = sorted(set(re.findall(r"@[A-Z]+@", text)))
    if left:
        raise MeasureError(f"{template} has fields nobody fills: {', '.join(left)}")
    return text


def read_cards(path) -> list[list[str]]:
    """Tokens of each SPICE card, continuation lines joined, comments left out."""
    cards, card = [], []
    for line in pathlib.Path(path).read_text().splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].startswith("+"):
            card += [token for token in [tokens[0][1:]] + tokens[1:] if token]
            continue
        if card:
            cards.append(card)
        card = tokens
    if card:
        cards.append(card)
    return cards



@dataclasses.dataclass
class NetlistSize:
    resistors: int
    nodes: int


@dataclasses.dataclass
class Figures:
    cpu_s: float
    tran_s: float
    timepoints: int
    iterations: int
    factor_s: float
    equations: int
    fill_ins: int
    wire_resistors: int
    nodes: int
    load_ma: float | None = None
    load_ripple_ma: float | None = None
    load_peak_ma: float | None = None

    def lines(self) -> list[str]:
        lines = [
            f"cpu_s = {self.cpu_s:.3f}",
            f"tran_s = {self.tran_s:.4g}",
            f"timepoints = {self.timepoints}",
            f"iterations = {self.iterations}",
            f"factor_s = {self.factor_s:.4g} ({REORDER_TIME} + {FACTOR_TIME})",
            f"equations = {self.equations}",
            f"fill_ins = {self.fill_ins}",
        ]
        if self.load_ma is not None:
            lines += [f"load_ma = {self.load_ma:.3f}",
                      f"load_ripple_ma = {self.load_ripple_ma:.3g}",
                      f"load_peak_ma = {self.load_peak_ma:.3f}"]
        lines += [f"wire_resistors = {self.wire_resistors}", f"nodes = {self.nodes}"]
        return lines


# Netlist size

def element_nodes(tokens: list[str]) -> list[str]:
    kind = tokens[0][0].upper()
    if kind in "RCLDVIB":
        return tokens[1:3]
    if kind == "Q":
        return tokens[1:4]
    if kind == "M":
        return tokens[1:5]
    if kind == "X":
        # nodes run up to the subcircuit name, which is the last word before parameters
        end = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
        return tokens[1:end - 1]
    raise MeasureError(f"cannot count the nodes of element {tokens[0]}")


def count_netlist(path: pathlib.Path) -> NetlistSize:
    """R elements and distinct nodes, ground aside, over every subcircuit of the file."""
    cards = read_cards(path)

    resistors = 0
    nodes = set()
    scope = ""
    for tokens in cards:
        word = tokens[0].lower()
        if word == ".subckt":
            scope = tokens[1]
            nodes.update((scope, node) for node in tokens[2:] if "=" not in node)
            continue
        if word == ".ends":
            scope = ""
            continue
        if word.startswith("."):
            continue
        if word.startswith("r"):
            resistors += 1
        nodes.update((scope, node) for node in element_nodes(tokens) if node != "0")
    return NetlistSize(resistors, len(nodes))


# Deck

def models() -> pathlib.Path:
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def microseconds(seconds: float) -> str:
    return f"{seconds * 1e6:g}u"


def point_limit(stop: str) -> int:
    return round(POINT_FACTOR * STOPS[stop] / STEP)


def write_deck(netlist: pathlib.Path, stop: str, out: pathlib.Path,
               template: pathlib.Path = TEMPLATE) -> pathlib.Path:
    if stop not in STOPS:
        raise MeasureError(f"stop time {stop} is not one of {', '.join(STOPS)}")
    fields = {
        "@MODELS@": str(models()),
        "@NETLIST@": str(pathlib.Path(netlist).resolve()),
        "@STOP@": stop,
        "@SETTLE@": microseconds(STOPS[stop] - SETTLE),
        "@POINTS@": str(point_limit(stop)),
    }
    text = fill(template, fields)

    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text(SPICEINIT)
    deck = out / DECK
    deck.write_text(text)
    return deck


# Log

def read_item(text: str, label: str, kind: type = float) -> float | int:
    found = re.findall(rf"^\s*{re.escape(label)}\s*=\s*(.*?)\s*$", text, re.M)
    if not found:
        raise MeasureError(f"no '{label}' in the ngspice log")
    value = found[-1]
    try:
        return kind(value)
    except ValueError:
        raise MeasureError(f"'{label}' is '{value}', not a number") from None


def parse_log(text: str, stop: str) -> dict:
    """Figures of one run from its log; a run that did not finish cleanly raises."""
    for line in text.splitlines():
        if FAULTS.search(line):
            raise MeasureError(f"ngspice reported: {line.strip()}")
    if POINT_LIMIT.search(text):
        raise MeasureError(f"the run hit its limit of {point_limit(stop)} time points before {stop}")
    end = read_item(text, TRAN_END)
    if end < STOPS[stop] * (1 - 1e-6):
        raise MeasureError(f"the transient ended at {end:g} s, short of {stop}")

    figures = {
        "tran_s": read_item(text, TRAN_TIME),
        "timepoints": read_item(text, TIMEPOINTS, int),
        "iterations": read_item(text, ITERATIONS, int),
        "factor_s": read_item(text, REORDER_TIME) + read_item(text, FACTOR_TIME),
        "equations": read_item(text, EQUATIONS, int),
        "fill_ins": read_item(text, FILL_INS, int),
    }
    if stop == "40u":
        figures["load_ma"] = read_item(text, LOAD)
        figures["load_ripple_ma"] = read_item(text, LOAD_RIPPLE)
        figures["load_peak_ma"] = read_item(text, LOAD_PEAK)
    return figures


# Run

def run(netlist, stop: str = "6u", out="build/simcost") -> Figures:
    netlist, out = pathlib.Path(netlist), pathlib.Path(out)
    if not netlist.is_file():
        raise MeasureError(f"no netlist {netlist}")
    if not models().is_file():
        raise MeasureError(f"no models at {models()} (PDK_ROOT)")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise MeasureError("ngspice is not on the PATH")
    size = count_netlist(netlist)
    deck = write_deck(netlist, stop, out)

    # The CPU time is taken from the kernel, because ngspice only reports elapsed time
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log = out / LOG
    with log.open("w") as stream:
        process = subprocess.Popen([ngspice, "-b", deck.name], cwd=out, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        raise MeasureError(f"ngspice exited with status {process.returncode}, see {log}")

    try:
        figures = parse_log(log.read_text(errors="replace"), stop)
    except MeasureError as error:
        raise MeasureError(f"{error} ({log})") from None
    return Figures(cpu_s=usage.ru_utime + usage.ru_stime, wire_resistors=size.resistors,
                   nodes=size.nodes, **figures)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m orglimitsizer.simcost",
                                     description="Time ngspice on an extracted ols_power in an ideal limit loop.")
    parser.add_argument("--netlist", default="build/extracted/ols_power.spice")
    parser.add_argument("--stop", choices=list(STOPS), default="6u")
    parser.add_argument("--out", default="build/simcost")
    arguments = parser.parse_args(argv)
    try:
        figures = run(arguments.netlist, arguments.stop, arguments.out)
    except (MeasureError, OSError) as error:
        print(f"simcost: FAIL: {error}")
        return FAILED
    for line in figures.lines():
        print(line)
    return PASSED


if __name__ == "__main__":
    sys.exit(main())
