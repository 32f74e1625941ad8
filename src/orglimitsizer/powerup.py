"""Tables of the powerup bench's runs, and its saved starting points against the long cases.

`table` reads the run folders that `signoff sim` leaves for the powerup bench
(one per corner and case) and prints what each case decided. `start` holds
the operating point that a short-form case starts from against the state a
long-form case has reached at the same point of its sequence.

    python -m orglimitsizer.powerup table --spec build/powerup/spec --corners tt,ss_cold --cases 1-19
    python -m orglimitsizer.powerup start --saved RUN.log --long STATE.raw
"""

from __future__ import annotations

import argparse
import dataclasses
import math
import pathlib
import re
import sys

from .printed import printed

FIGURES = ("overshoot_pct", "vout_min_v", "ilim_ma", "end_ok")
OVERSHOOT_MAX = 35.0
UNDERSHOOT_MIN = -0.3
BAND = (42.5, 57.5)

NOTE_LINE = re.compile(r"^powerup case \d+: .*$", re.M)
FAULTS = re.compile(r"\berror\b|timestep too small|simulation\(s\) aborted|transient op started", re.I)

PASSED, FAILED = 0, 1


class RunError(Exception):
    pass


@dataclasses.dataclass
class Run:
    corner: str
    case: int
    figures: dict[str, float]
    notes: list[str]

    def misses(self) -> list[str]:
        """What this case missed against the bounds of its rows; empty if nothing."""
        found = []
        if self.figures["end_ok"] != 1:
            found.append("not as asked at the end")
        if self.figures.get("overshoot_pct", 0.0) > OVERSHOOT_MAX:
            found.append("overshoot")
        if self.figures.get("vout_min_v", 0.0) < UNDERSHOOT_MIN:
            found.append("undershoot")
        limit = self.figures.get("ilim_ma")
        if limit is not None and not BAND[0] <= limit <= BAND[1]:
            found.append("limit")
        return found


def read_run(log: pathlib.Path, corner: str, case: int) -> Run:
    """The decided figures and notes of one run; a missing log, a fault, a garbled or absent end_ok fails."""
    if not log.exists():
        raise RunError(f"no {log}")
    text = log.read_text()
    fault = FAULTS.search(text)
    if fault:
        raise RunError(f"{log}: {fault.group(0)!r}")
    figures: dict[str, float] = {}
    for name, values in printed(text, FIGURES, RunError).items():
        if len(values) > 1:
            raise RunError(f"{log}: {name} printed twice")
        figures[name] = values[0]
    if "end_ok" not in figures:
        raise RunError(f"{log}: no end_ok, so the case did not finish")
    if figures["end_ok"] not in (0.0, 1.0):
        raise RunError(f"{log}: end_ok = {figures['end_ok']}")
    return Run(corner, case, figures, NOTE_LINE.findall(text))


def parse_cases(text: str) -> list[int]:
    """'1-19' or '20,21,22' as a list of case numbers."""
    cases = []
    for part in text.split(","):
        first, _, last = part.partition("-")
        try:
            cases.extend(range(int(first), int(last or first) + 1))
        except ValueError:
            raise RunError(f"cases {text!r} are not numbers") from None
    if not cases:
        raise RunError("no cases")
    return cases


def run_log(spec: pathlib.Path, corner: str, case: int) -> pathlib.Path:
    """The run's log as signoff names its folder: case 7 from a row's at, case 7.0 from --at."""
    folder = spec / "powerup" / f"{corner}_case_{case}"
    if not folder.exists() and (spec / "powerup" / f"{corner}_case_{case}.0").exists():
        folder = spec / "powerup" / f"{corner}_case_{case}.0"
    return folder / "run.log"


def read_runs(spec: pathlib.Path, corners: list[str], cases: list[int]) -> list[Run]:
    """Every corner and case of the powerup bench under signoff's spec folder; any run missing fails."""
    return [read_run(run_log(spec, corner, case), corner, case) for corner in corners for case in cases]


def worst(runs: list[Run]) -> dict[str, tuple[float, str]]:
    """The worst value of each figure over the runs, with where it was: greatest overshoot,
    lowest VOUT, and both ends of the limit."""
    picks = {"overshoot_pct": max, "vout_min_v": min, "ilim_ma_low": min, "ilim_ma_high": max}
    found: dict[str, tuple[float, str]] = {}
    for key, pick in picks.items():
        name = key.removesuffix("_low").removesuffix("_high")
        values = [(run.figures[name], f"{run.corner} case {run.case}") for run in runs if name in run.figures]
        if values:
            found[key] = pick(values, key=lambda pair: pair[0])
    return found


def format_table(runs: list[Run]) -> str:
    def cell(run: Run, name: str, digits: int) -> str:
        return f"{run.figures[name]:.{digits}f}" if name in run.figures else "-"

    lines = [f"{'corner':8} {'case':>4} {'over %':>8} {'VOUT min':>9} {'limit mA':>9} {'end':>4}  missed"]
    for run in runs:
        lines.append(f"{run.corner:8} {run.case:>4} {cell(run, 'overshoot_pct', 3):>8} {cell(run, 'vout_min_v', 3):>9} "
                     f"{cell(run, 'ilim_ma', 2):>9} {cell(run, 'end_ok', 0):>4}  {', '.join(run.misses())}")
    for key, (value, where) in worst(runs).items():
        lines.append(f"worst {key}: {value:.4g} at {where}")
    lines.append(f"cases that missed: {sum(1 for run in runs if run.misses())} of {len(runs)}")
    return "\n".join(lines)


# saved starting point against the long case

def initial_solution(log: pathlib.Path) -> dict[str, float]:
    """The node voltages and branch currents ngspice prints as the Initial Transient Solution."""
    if not log.exists():
        raise RunError(f"no {log}")
    lines = log.read_text().splitlines()
    try:
        start = lines.index("Initial Transient Solution")
    except ValueError:
        raise RunError(f"{log}: no Initial Transient Solution") from None
    values: dict[str, float] = {}
    for line in lines[start + 1:]:
        if not line.strip():
            if values:
                break
            continue
        parts = line.split()
        if parts[0].startswith("-") or parts[0] == "Node":
            continue
        if len(parts) != 2:
            raise RunError(f"{log}: unreadable line {line!r}")
        try:
            values[parts[0].lower()] = float(parts[1])
        except ValueError:
            raise RunError(f"{log}: unreadable line {line!r}") from None
    if not values:
        raise RunError(f"{log}: empty Initial Transient Solution")
    return values


def last_point(raw: pathlib.Path) -> tuple[float, dict[str, float]]:
    """Time and values of the last point of an ascii raw file, named as the initial solution names them."""
    if not raw.exists():
        raise RunError(f"no {raw}")
    lines = raw.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise RunError(f"{raw}: not an ascii raw file") from None
    names = [lines[first + index].split()[1].lower() for index in range(count)]
    numbers = " ".join(lines[values_at:]).split()
    if not numbers or len(numbers) % (count + 1):
        raise RunError(f"{raw}: {len(numbers)} numbers do not make whole points of {count} values")
    try:
        point = [float(number) for number in numbers[-count:]]
    except ValueError:
        raise RunError(f"{raw}: garbled values") from None
    state = {}
    for name, value in zip(names, point):
        voltage = re.fullmatch(r"v\((.*)\)", name)
        current = re.fullmatch(r"i\((.*)\)", name)
        state[voltage.group(1) if voltage else f"{current.group(1)}#branch" if current else name] = value
    if "time" not in state:
        raise RunError(f"{raw}: no time vector")
    return state.pop("time"), state


def differences(saved: dict[str, float], reached: dict[str, float]) -> list[tuple[float, str]]:
    """|saved - reached| for every name both hold, greatest first; no common names fails."""
    common = sorted(set(saved) & set(reached))
    if not common:
        raise RunError("the saved and the reached state share no names")
    return sorted(((abs(saved[name] - reached[name]), name) for name in common), reverse=True)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m orglimitsizer.powerup", description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    table_parser = commands.add_parser("table", help="what each case of a signoff sim of powerup decided")
    table_parser.add_argument("--spec", type=pathlib.Path, required=True)
    table_parser.add_argument("--corners", required=True)
    table_parser.add_argument("--cases", required=True)
    start_parser = commands.add_parser("start", help="a saved starting point against a long case's state")
    start_parser.add_argument("--saved", type=pathlib.Path, required=True, help="run.log of the short-form case")
    start_parser.add_argument("--long", type=pathlib.Path, required=True, help="ascii raw of the long case up to that point")
    start_parser.add_argument("--show", type=int, default=8)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "table":
            runs = read_runs(arguments.spec, arguments.corners.split(","), parse_cases(arguments.cases))
            print(format_table(runs))
        else:
            time, reached = last_point(arguments.long)
            saved = initial_solution(arguments.saved)
            found = differences(saved, reached)
            print(f"{len(found)} values compared at {time * 1e6:.2f} us of the long case")
            for difference, name in found[:arguments.show]:
                print(f"  {name}: saved {saved[name]:.6g}, reached {reached[name]:.6g}, differ by {difference:.3g}")
            if any(math.isnan(difference) for difference, _ in found):
                raise RunError("a value is not a number")
    except RunError as error:
        print(f"powerup: {error}", file=sys.stderr)
        return FAILED
    return PASSED


if __name__ == "__main__":
    sys.exit(main())
