"""Current limit of an extracted ols_power under an ideal amplifier, at every corner of the limits file."""

from __future__ import annotations

import argparse
import concurrent.futures
import dataclasses
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
import tomllib

from . import sensepath
from .simcost import MeasureError, fill, read_item

ROOT = pathlib.Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "aid" / "sensecopy.sp"
LIMITS = ROOT / "signoff" / "limiter.limits.toml"
DECK = "sensecopy.sp"
LOG = "sensecopy.log"
RAW = "sensecopy.raw"

# IREF x RREF/RP x (1 + 1/N) with 249 units, 100 in parallel and N = 200
NOMINAL_MA = 50.05
BAND_PCT = 1.0
GAIN = 1e4
WORKERS = 4

# the amplifier is not clipped in the deck, so a GATE this close to a rail or past it means no limit
RAIL_MARGIN = 0.05

# GATE at the limit, from the first runs on this layout; other corners start at mid-rail
GATE_START = {"tt": 0.90, "tt_cold": 0.79, "tt_hot": 1.07, "ss_cold": 0.48,
              "ss_hot": 0.75, "ff_cold": 1.14, "ff_hot": 1.43}
SENSE_START = 0.043

# ngspice reads these before it parses the deck, so they cannot go in .control
SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set numdgt=10
set rndseed=1
"""

# the kit's combined library has no section for a process corner with
# resistors or capacitors off nominal, so the deck lists its files as signoff does
COMBINED = ("sky130A", "libs.tech", "combined")
LEVELS = {"nom": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}
MODEL_FILES = ["models_global", "models_fet", "models_bjt", "models_diodes",
               "models_resistors", "models_capacitors"]
SWITCHES = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
            "process_mc_factor=1", "mismatch_factor=1"]

# echoed by the deck
LOAD = "load_ma"
VIN = "vin_v"
GATE = "gate_v"
SENSE = "sense_mv"
REF = "ref_mv"

# rusage labels, exactly as ngspice 45 prints them
LOAD_TIME = "Netlist loading time"
ANALYSIS_TIME = "Total analysis time (seconds)"
ITERATIONS = "Total iterations"

# A singular matrix on the way through gmin stepping is not a fault, only an op that gave up
FAULTS = re.compile(r"\berror\b|no convergence|simulation\(s\) aborted", re.I)

PASSED, FAILED = 0, 1


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"
    rload: float = 0.1
    cdom: float = 100e-12


@dataclasses.dataclass
class Result:
    corner: str
    load_ma: float
    corrected_ma: float
    offset_uv: float
    gate_v: float
    sense_mv: float
    iterations: int
    load_s: float
    analysis_s: float
    cpu_s: float = 0.0
    wall_s: float = 0.0

    @property
    def error_pct(self) -> float:
        return (self.corrected_ma / NOMINAL_MA - 1) * 100

    def inside(self, band: float = BAND_PCT) -> bool:
        return abs(self.error_pct) <= band


# Corners

def read_corners(path: pathlib.Path = LIMITS) -> list[Corner]:
    data = tomllib.loads(pathlib.Path(path).read_text())
    corners = []
    for entry in data.get("corner", []):
        params = entry.get("params", {})
        try:
            corner = Corner(name=entry["name"], process=entry["process"], vdd=float(entry["vdd"]),
                            temp=float(entry["temp"]), res=entry.get("res", "nom"),
                            cap=entry.get("cap", "nom"), rload=float(params.get("rhard", 0.1)),
                            cdom=float(params.get("cdom", 100e-12)))
        except KeyError as missing:
            raise MeasureError(f"corner {entry.get('name', '?')} has no {missing.args[0]}") from None
        for kind in ("res", "cap"):
            if getattr(corner, kind) not in LEVELS:
                raise MeasureError(f"corner {corner.name}: {kind} '{getattr(corner, kind)}' is not one of "
                                   f"{', '.join(LEVELS)}")
        corners.append(corner)
    if not corners:
        raise MeasureError(f"{path} lists no corners")
    return corners


# Deck

def combined() -> pathlib.Path:
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")).joinpath(*COMBINED)


def model_lines(corner: Corner) -> list[str]:
    root = combined()
    res, res_rescap = LEVELS[corner.res]
    cap, cap_rescap = LEVELS[corner.cap]
    files = [f"continuous/parameters_fet_{corner.process}.spice",
             f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/{name}.spice" for name in MODEL_FILES]
    files += [f"corners/{corner.process}.spice",
              f"corners/{corner.process}/specialized_cells.spice",
              f"rescap/res_{res_rescap}__cap_{cap_rescap}.spice",
              f"rescap/res_{res_rescap}__cap_{cap_rescap}__lin.spice"]
    missing = [name for name in files if not (root / name).is_file()]
    if missing:
        raise MeasureError(f"corner {corner.name}: no {missing[0]} under {root}")
    return [f".param {switch}" for switch in SWITCHES] + [f'.include "{root / name}"' for name in files]


def write_deck(netlist: pathlib.Path, corner: Corner, out: pathlib.Path,
               template: pathlib.Path = TEMPLATE) -> pathlib.Path:
    gate = GATE_START.get(corner.name, corner.vdd / 2)
    fields = {
        "@MODELS@": "\n".join(model_lines(corner)),
        "@NETLIST@": str(pathlib.Path(netlist).resolve()),
        "@TEMP@": f"{corner.temp:g}",
        "@VDD@": f"{corner.vdd:g}",
        "@RLOAD@": f"{corner.rload:g}",
        "@CDOM@": f"{corner.cdom:g}",
        "@GAIN@": f"{GAIN:g}",
        "@GATE@": f"{gate:g}",
        "@SENSE@": f"{corner.vdd - SENSE_START:g}",
        "@VOUT@": f"{corner.rload * NOMINAL_MA * 1e-3:g}",
        "@RAW@": RAW,
    }
    text = fill(template, fields)

    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text(SPICEINIT)
    deck = out / DECK
    deck.write_text(text)
    return deck


# Log

def parse_log(text: str, corner: str, gain: float = GAIN) -> Result:
    """Limit of one run, with the amplifier's own offset taken out; a run that did not settle raises."""
    for line in text.splitlines():
        if FAULTS.search(line):
            raise MeasureError(f"ngspice reported: {line.strip()}")
    load = read_item(text, LOAD)
    vin = read_item(text, VIN)
    gate = read_item(text, GATE)
    sense = read_item(text, SENSE) / 1000
    ref = read_item(text, REF) / 1000
    for label, value in ((LOAD, load), (VIN, vin), (GATE, gate), (SENSE, sense), (REF, ref)):
        if not math.isfinite(value):
            raise MeasureError(f"'{label}' is {value}")
    if not RAIL_MARGIN <= gate <= vin - RAIL_MARGIN:
        raise MeasureError(f"GATE sits at {gate:.4g} V, within {RAIL_MARGIN} V of a rail or past it, so the loop is open")
    if not (0 < ref < vin / 2 and 0 < sense < vin / 2):
        raise MeasureError(f"REF and SNS sit {ref * 1e3:.4g} and {sense * 1e3:.4g} mV below VIN, "
                           "not just below it")

    # The amplifier leaves REF - SNS = (GATE - VIN/2)/gain, and the load current
    # follows the sense voltage VIN - SNS, so scale it back to VIN - REF.
    offset = (gate - vin / 2) / gain
    corrected = load * (sense - offset) / sense
    return Result(corner=corner, load_ma=load, corrected_ma=corrected, offset_uv=offset * 1e6,
                  gate_v=gate, sense_mv=sense * 1e3, iterations=read_item(text, ITERATIONS, int),
                  load_s=read_item(text, LOAD_TIME), analysis_s=read_item(text, ANALYSIS_TIME))


# Runs

def run_corner(netlist: pathlib.Path, corner: Corner, out: pathlib.Path, ngspice: str) -> Result:
    deck = write_deck(netlist, corner, out / corner.name)
    log = deck.parent / LOG
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    with log.open("w") as stream:
        process = subprocess.Popen([ngspice, "-b", deck.name], cwd=deck.parent, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    wall = time.monotonic() - start
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise MeasureError(f"{corner.name}: ngspice exited with status {code}, see {log}")
    try:
        result = parse_log(log.read_text(errors="replace"), corner.name)
    except MeasureError as error:
        raise MeasureError(f"{corner.name}: {error} ({log})") from None
    result.cpu_s = usage.ru_utime + usage.ru_stime
    result.wall_s = wall
    return result


def run(netlist, out="build/sensecopy", limits=LIMITS, names: list[str] | None = None,
        workers: int = WORKERS) -> list[Result]:
    netlist, out = pathlib.Path(netlist), pathlib.Path(out)
    if not netlist.is_file():
        raise MeasureError(f"no netlist {netlist}")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise MeasureError("ngspice is not on the PATH")
    corners = read_corners(limits)
    if names:
        unknown = sorted(set(names) - {corner.name for corner in corners})
        if unknown:
            raise MeasureError(f"no corner {', '.join(unknown)} in {limits}")
        corners = [corner for corner in corners if corner.name in names]

    # one ngspice per corner, each on one thread
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(workers, WORKERS))) as pool:
        futures = [pool.submit(run_corner, netlist, corner, out, ngspice) for corner in corners]
        return [future.result() for future in futures]


def table(results: list[Result], band: float = BAND_PCT) -> list[str]:
    lines = [f"{'corner':8} {'load_ma':>8} {'corrected_ma':>12} {'error_pct':>9} {'offset_uv':>9} "
             f"{'gate_v':>7} {'sense_mv':>8} {'iter':>4} {'load_s':>6} {'op_s':>6} {'cpu_s':>6} {'wall_s':>6}"]
    for result in results:
        flag = "" if result.inside(band) else f"  outside {band:g}%"
        lines.append(f"{result.corner:8} {result.load_ma:8.3f} {result.corrected_ma:12.3f} "
                     f"{result.error_pct:+9.2f} {result.offset_uv:9.2f} {result.gate_v:7.3f} "
                     f"{result.sense_mv:8.3f} {result.iterations:4d} {result.load_s:6.1f} "
                     f"{result.analysis_s:6.1f} {result.cpu_s:6.1f} {result.wall_s:6.1f}{flag}")
    corrected = [result.corrected_ma for result in results]
    lines.append(f"spread {max(corrected) - min(corrected):.3f} mA, "
                 f"{sum(result.inside(band) for result in results)} of {len(results)} corners within "
                 f"{band:g}% of {NOMINAL_MA} mA")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m orglimitsizer.sensecopy",
                                     description="Ideal-loop current limit of an extracted ols_power at every corner.")
    parser.add_argument("--netlist", default="build/extracted/ols_power.spice")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--out", default="build/sensecopy")
    parser.add_argument("--corner", action="append", help="one corner only (repeatable)")
    parser.add_argument("--jobs", type=int, default=WORKERS, help=f"runs at once, at most {WORKERS}")
    parser.add_argument("--band", type=float, default=BAND_PCT, help="percent around the nominal limit")
    parser.add_argument("--breakdown", action="store_true",
                        help="also print the drops along MS's and the segments' paths at each corner")
    arguments = parser.parse_args(argv)
    try:
        results = run(arguments.netlist, arguments.out, arguments.limits, arguments.corner, arguments.jobs)
        paths = {}
        if arguments.breakdown:
            for result in results:
                raw = pathlib.Path(arguments.out) / result.corner / RAW
                paths[result.corner] = sensepath.breakdown(arguments.netlist, raw)
    except (MeasureError, OSError) as error:
        print(f"sensecopy: FAIL: {error}")
        return FAILED
    for line in table(results, arguments.band):
        print(line)
    for corner, found in paths.items():
        print(f"{corner}:")
        for line in found.lines():
            print(f"  {line}")
    return PASSED


if __name__ == "__main__":
    sys.exit(main())
