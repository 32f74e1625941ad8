"""Switching benches on the two extracted halves held against the whole extracted block, and their cost."""

from __future__ import annotations

import argparse
import concurrent.futures
import dataclasses
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

from .printed import NUMBER, printed

ROOT = pathlib.Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "limiter.toml"
BLOCK = ROOT / "build" / "spice" / "ols_limiter.spice"
BENCHES = ROOT / "benches"
NODESETS = ("nodesets.inc", "nodesets_halves.inc")

# benches that moved from the whole block onto the halves
SWITCHING = ("short", "turnoff_load", "startup")

# figures held between the two netlists, and where
COMPARED = {"short": ("ipeak_ma", "isettle_ma", "vout_min_v"),
            "turnoff_load": ("ion_ma", "vout_min_v")}
CORNERS = ("tt", "ss_cold", "ff_hot")
AT = {"short": "lsc=20e-6"}
CURRENT_TOLERANCE = 0.005
VOLTAGE_TOLERANCE = 0.010

# rusage labels, exactly as ngspice 45 prints them
ANALYSIS_TIME = "Total analysis time (seconds)"
ELAPSED_TIME = "Total elapsed time (seconds)"
ITERATIONS = "Total iterations"
TIMEPOINTS = "Transient timepoints"

PASSED, FAILED = 0, 1


class MeasureError(Exception):
    pass


# Deck rewriting

@dataclasses.dataclass
class Block:
    ports: list[str]
    instances: dict[str, tuple[list[str], str]]


def read_block(text: str, name: str = "ols_limiter") -> Block:
    """Ports of the block and the halves it instances, from its schematic netlist."""
    ports, instances, inside = None, {}, False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = [word.upper() for word in words[2:]], True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and words[0][0] in "Xx":
            instances[words[0].lower()] = ([word.upper() for word in words[1:-1]], words[-1])
    if ports is None:
        raise MeasureError(f"no subcircuit {name} in the schematic netlist")
    if sorted(cell for _, cell in instances.values()) != ["ols_ctrl", "ols_power"]:
        raise MeasureError(f"{name} does not instance exactly ols_power and ols_ctrl")
    return Block(ports, instances)


def whole_deck(text: str, block: Block) -> str:
    """A halves deck rewritten onto the whole block: one Xdut, its nodesets, and inner nets named as extracted.

    The deck's halves must be joined exactly as the block joins them, so a deck
    with anything between them (turnoff_offset's offset source) cannot be rewritten.
    """
    lines = text.splitlines()
    placed = {}
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() in block.instances:
            ports, cell = block.instances[words[0].lower()]
            if words[-1] != cell or len(words) != len(ports) + 2:
                raise MeasureError(f"'{line}' does not instance {cell} with its {len(ports)} ports")
            placed[words[0].lower()] = (index, dict(zip(ports, words[1:-1])))
    if sorted(placed) != sorted(block.instances):
        raise MeasureError(f"the deck does not instance {' and '.join(sorted(block.instances))}")

    # every block net as the deck names it, the same on both halves
    deck_nets = {}
    for instance, (_, nets) in placed.items():
        for port, net in nets.items():
            if deck_nets.setdefault(port, net) != net:
                raise MeasureError(f"the halves meet {port} on {deck_nets[port]} and {net}: "
                                   "something sits between them")
    outside = [deck_nets[port] for port in block.ports]
    inner = {net: port.lower() for port, net in deck_nets.items() if port not in block.ports}
    if set(inner) & set(outside):
        raise MeasureError(f"inner net {sorted(set(inner) & set(outside))[0]} is also a port of the block")

    first = min(index for index, _ in placed.values())
    dropped = {index for index, _ in placed.values()}
    result = []
    for index, line in enumerate(lines):
        if index == first:
            result.append("Xdut " + " ".join(outside) + " ols_limiter")
        if index in dropped:
            continue
        result.append(line)
    text = "\n".join(result) + "\n"

    if text.count(".include nodesets_halves.inc") != 1:
        raise MeasureError("the deck does not include nodesets_halves.inc exactly once")
    text = text.replace(".include nodesets_halves.inc", ".include nodesets.inc")
    for net, name in inner.items():
        text = re.sub(rf"\bv\({re.escape(net)}\)", f"v(xdut.{name})", text, flags=re.I)
    # the flat extraction joins the path with underscores: x1/n becomes x1_n
    for instance in block.instances:
        text = re.sub(rf"\bv\({instance}\.([\w.]+)\)",
                      lambda found: f"v(xdut.{instance}_{found.group(1).replace('.', '_')})", text, flags=re.I)
    halves = "|".join(map(re.escape, block.instances))
    left = [line for line in text.splitlines()
            if not line.lstrip().startswith("*") and re.search(rf"\b({halves})\b", line, re.I)]
    if left:
        raise MeasureError(f"a line still names a half: '{left[0]}'")
    return text


def timed(text: str) -> str:
    """The deck with ngspice's resource report at the end of its control section."""
    if len(re.findall(r"^\.endc\s*$", text, re.M)) != 1:
        raise MeasureError("the deck has no single .endc")
    return re.sub(r"^\.endc\s*$", "rusage all\n.endc", text, flags=re.M)


# Configurations

def edit_entry(text: str, table: str, name: str, key: str, value: str) -> str:
    """Set one key of the [[table]] entry called name, on its own line; the entry and key must exist."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().startswith("[")]
    for position, start in enumerate(starts):
        if lines[start].strip() != f"[[{table}]]":
            continue
        end = starts[position + 1] if position + 1 < len(starts) else len(lines)
        body = range(start + 1, end)
        if not any(re.fullmatch(rf'name\s*=\s*"{re.escape(name)}"', lines[index].strip()) for index in body):
            continue
        keyed = [index for index in body if re.match(rf"{key}\s*=", lines[index].strip())]
        if len(keyed) != 1:
            raise MeasureError(f"[[{table}]] {name} has {len(keyed)} '{key}' lines")
        lines[keyed[0]] = f'{key} = "{value}"'
        return "\n".join(lines) + "\n"
    raise MeasureError(f"no [[{table}]] entry named {name}")


def entries(text: str, table: str) -> dict[str, dict]:
    try:
        return {entry["name"]: entry for entry in tomllib.loads(text).get(table, [])}
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"the configuration is not TOML: {error}") from None


def edit_decks(decks: dict[str, str], edits: list[str]) -> dict[str, str]:
    """Each 'old=>new' edit made in every deck that holds old once; an edit that no deck takes fails."""
    decks = dict(decks)
    for edit in edits:
        if "=>" not in edit:
            raise MeasureError(f"edit '{edit}' is not old=>new")
        old, new = edit.split("=>", 1)
        taken = [name for name, text in decks.items() if text.count(old) == 1]
        if not old or not taken:
            raise MeasureError(f"no deck holds '{old}' exactly once")
        for name in taken:
            decks[name] = decks[name].replace(old, new)
    return decks


def write_netlist(out: pathlib.Path, netlist: str, config: pathlib.Path = CONFIG,
                  block: pathlib.Path = BLOCK, options: str = "", edits: list[str] = ()) -> pathlib.Path:
    """One configuration in out/, from the committed one, with its decks beside it.

    halves: the committed configuration. whole: ols_ctrl with wire resistance and
    the switching benches rewritten onto ols_limiter, as before the move. Every deck
    gets ngspice's resource report, options adds a card after the title line, and
    edits change the decks' text (see edit_decks).
    """
    if netlist not in ("halves", "whole"):
        raise MeasureError(f"netlist {netlist} is neither halves nor whole")
    if not config.is_file():
        raise MeasureError(f"no configuration {config}")
    text = config.read_text()
    benches = entries(text, "bench")
    root = ROOT.resolve()
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    shape = read_block(block.read_text()) if netlist == "whole" else None
    if netlist == "whole":
        text = edit_entry(text, "cell", "ols_ctrl", "parasitics", "rc")

    decks = {name: (root / bench["deck"]).read_text() for name, bench in benches.items() if "deck" in bench}
    decks = edit_decks(decks, list(edits))
    for name, deck in decks.items():
        if netlist == "whole" and name in SWITCHING:
            deck = whole_deck(deck, shape)
        deck = timed(deck)
        if options:
            title, rest = deck.split("\n", 1)
            deck = f"{title}\n{options}\n{rest}"
        (out / f"{name}.sp").write_text(deck)
        text = edit_entry(text, "bench", name, "deck", str((out / f"{name}.sp").relative_to(root)))
    for include in NODESETS:
        shutil.copyfile(BENCHES / include, out / include)

    # signoff's default extraction is capacitance only
    parasitics = entries(text, "cell")["ols_ctrl"].get("parasitics", "c")
    if parasitics != ("rc" if netlist == "whole" else "c"):
        raise MeasureError(f"ols_ctrl is extracted with '{parasitics}' in the {netlist} configuration")
    if sorted(entries(text, "bench")) != sorted(benches):
        raise MeasureError("the written configuration lost a bench")
    path = out / "limiter.toml"
    path.write_text(text)
    return path


# Logs

def read_figures(text: str, names) -> dict[str, float]:
    """Each named figure the deck printed as 'name = number'; a name not printed is left out.

    A figure printed twice, or not as one number, fails.
    """
    found = {}
    for name, values in printed(text, names, MeasureError).items():
        if len(values) > 1:
            raise MeasureError(f"{name} was printed {len(values)} times")
        found[name] = values[0]
    return found


def read_usage(text: str) -> dict[str, float]:
    """CPU time of the analyses and wall time from ngspice's resource report."""
    usage = {}
    for key, label in (("analysis_s", ANALYSIS_TIME), ("elapsed_s", ELAPSED_TIME),
                       ("iterations", ITERATIONS), ("timepoints", TIMEPOINTS)):
        values = re.findall(rf"^{re.escape(label)} = (.*?)\s*$", text, re.M)
        if not values:
            raise MeasureError(f"no '{label}' in the log")
        if not NUMBER.fullmatch(values[-1]):
            raise MeasureError(f"'{label}' is '{values[-1]}', not a number")
        usage[key] = float(values[-1])
    return usage


# Comparison

@dataclasses.dataclass
class Pair:
    bench: str
    corner: str
    figure: str
    whole: float | None
    halves: float | None

    @property
    def difference(self) -> str:
        if self.whole is None or self.halves is None:
            return "missing"
        if self.figure.endswith("_ma"):
            return f"{100 * (self.halves - self.whole) / abs(self.whole):+.3f}%"
        return f"{1000 * (self.halves - self.whole):+.2f} mV"

    @property
    def within(self) -> bool:
        if self.whole is None or self.halves is None:
            return False
        if self.figure.endswith("_ma"):
            return abs(self.halves - self.whole) <= CURRENT_TOLERANCE * abs(self.whole)
        if self.figure.endswith("_v"):
            return abs(self.halves - self.whole) <= VOLTAGE_TOLERANCE
        raise MeasureError(f"{self.figure} is neither a current (_ma) nor a voltage (_v)")


def compare(whole: dict, halves: dict) -> list[Pair]:
    """Pairs of every compared figure, keyed by (bench, corner) in both dictionaries."""
    pairs = []
    for bench, names in COMPARED.items():
        for corner in sorted({corner for key in (*whole, *halves) if key[0] == bench for corner in [key[1]]}):
            for name in names:
                pairs.append(Pair(bench, corner, name, whole.get((bench, corner), {}).get(name),
                                  halves.get((bench, corner), {}).get(name)))
    return pairs


def verdict(pairs: list[Pair], problems: list[str]) -> int:
    """Passes only with figures to compare, every pair within its tolerance and no run in trouble."""
    if problems or not pairs or not all(pair.within for pair in pairs):
        return FAILED
    return PASSED


def table(pairs: list[Pair]) -> list[str]:
    def show(value):
        return "none" if value is None else f"{value:.6g}"
    lines = [f"{'bench':<13} {'corner':<8} {'figure':<11} {'whole':>11} {'halves':>11} {'difference':>11}  verdict"]
    for pair in pairs:
        lines.append(f"{pair.bench:<13} {pair.corner:<8} {pair.figure:<11} {show(pair.whole):>11} "
                     f"{show(pair.halves):>11} {pair.difference:>11}  {'ok' if pair.within else 'FAIL'}")
    return lines


# Runs

@dataclasses.dataclass
class Run:
    netlist: str
    bench: str
    corner: str
    status: int
    logs: list[pathlib.Path]


def simulate(config: pathlib.Path, netlist: str, bench: str, corner: str, out: pathlib.Path,
             at: str | None) -> Run:
    folder = out / f"{netlist}_{bench}_{corner}"
    out.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", "-j", "1", str(config.relative_to(ROOT.resolve())), bench,
               "--corner", corner, "--out", str(folder.relative_to(ROOT.resolve()))]
    if at:
        command += ["--at", at]
    with open(out / f"{netlist}_{bench}_{corner}.out", "w") as stream:
        status = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode
    return Run(netlist, bench, corner, status, sorted((folder / "spec" / bench).glob("*/run.log")))


def run_all(jobs, jobs_at_once: int = 2):
    """Each job's run, in the order given, as soon as it and those before it are done."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs_at_once) as pool:
        yield from pool.map(lambda job: simulate(*job), jobs)


def one_log(run: Run) -> str:
    if len(run.logs) != 1:
        raise MeasureError(f"{run.netlist} {run.bench} at {run.corner} left {len(run.logs)} run logs, not one")
    return run.logs[0].read_text(errors="replace")


def check_tools():
    if shutil.which("signoff") is None:
        raise MeasureError("signoff is not on the PATH")
    if not BLOCK.is_file():
        raise MeasureError(f"no {BLOCK}: run make views")


def main_compare(arguments) -> int:
    check_tools()
    out = pathlib.Path(arguments.out).resolve()
    configs = {netlist: write_netlist(out / netlist, netlist) for netlist in ("whole", "halves")}
    jobs = [(configs[netlist], netlist, bench, corner, out / "runs", AT.get(bench))
            for bench in COMPARED for corner in arguments.corners.split(",") for netlist in ("whole", "halves")]
    runs = list(run_all(jobs))

    figures = {"whole": {}, "halves": {}}
    problems = []
    for run in runs:
        if run.status != 0:
            problems.append(f"signoff sim exited {run.status} on {run.netlist} {run.bench} at {run.corner}")
        try:
            text = one_log(run)
            figures[run.netlist][(run.bench, run.corner)] = read_figures(text, COMPARED[run.bench])
            usage = read_usage(text)
            print(f"{run.netlist} {run.bench} {run.corner}: {usage['analysis_s']:.1f} CPU-s of analysis, "
                  f"{usage['elapsed_s']:.1f} s elapsed, {usage['iterations']:.0f} iterations")
        except (MeasureError, OSError) as error:
            problems.append(str(error))
    pairs = compare(figures["whole"], figures["halves"])
    for line in table(pairs):
        print(line)
    for problem in problems:
        print(f"halves: {problem}")
    status = verdict(pairs, problems)
    print(f"halves: {'PASS' if status == PASSED else 'FAIL'} (currents within {100 * CURRENT_TOLERANCE:g}%, "
          f"voltages within {1000 * VOLTAGE_TOLERANCE:g} mV)")
    return status


def main_cost(arguments) -> int:
    check_tools()
    out = pathlib.Path(arguments.out).resolve()
    netlists = arguments.netlist.split(",")
    configs = {netlist: write_netlist(out / netlist, netlist, options=arguments.options,
                                      edits=arguments.edit + (arguments.whole_edit if netlist == "whole" else []))
               for netlist in netlists}

    # the netlists take turns, so that each pair of runs meets the same load
    jobs = [(configs[netlist], netlist, bench, corner, out / "runs", None)
            for bench in arguments.benches.split(",") for corner in arguments.corners.split(",")
            for netlist in netlists]
    failed = False
    for run in run_all(jobs, arguments.jobs):
        if not run.logs:
            print(f"{run.netlist} {run.bench} {run.corner}: no run log (signoff sim exited {run.status})")
            failed = True
        for log in run.logs:
            text = log.read_text(errors="replace")
            try:
                usage = read_usage(text)
                printed = read_figures(text, re.findall(r"^(\w+) = \S+\s*$", text, re.M))
            except MeasureError as error:
                print(f"{run.netlist} {run.bench} {log.parent.name}: {error}")
                failed = True
                continue
            print(f"{run.netlist} {run.bench} {log.parent.name}: {usage['analysis_s']:.1f} CPU-s of analysis, "
                  f"{usage['elapsed_s']:.1f} s elapsed, {usage['iterations']:.0f} iterations, "
                  f"{usage['timepoints']:.0f} time points; "
                  + " ".join(f"{name}={value:g}" for name, value in printed.items()), flush=True)
        failed |= run.status != 0
    return FAILED if failed else PASSED


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m orglimitsizer.halves",
                                     description="The switching benches on the two halves against the whole block.")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("compare", help="short through 20 uH and turnoff_load, whole block and halves")
    one.add_argument("--corners", default=",".join(CORNERS))
    one.add_argument("--out", default="build/halves")
    other = commands.add_parser("cost", help="CPU time of benches at corners, whole block and halves taking turns")
    other.add_argument("--netlist", default="whole,halves", help="halves, whole or both")
    other.add_argument("--benches", default=",".join(SWITCHING + ("turnoff_offset",)))
    other.add_argument("--corners", default="tt,tt_cold,tt_hot,ss_cold,ss_hot,ff_cold,ff_hot")
    other.add_argument("--options", default="", help="a card added to every deck, such as '.options klu'")
    other.add_argument("--edit", action="append", default=[], metavar="OLD=>NEW",
                       help="text changed in every deck that holds OLD once, such as a tran line")
    other.add_argument("--whole-edit", action="append", default=[], metavar="OLD=>NEW",
                       help="the same, on the whole block's decks only, to time them as they were")
    other.add_argument("--jobs", type=int, choices=[1, 2], default=2, help="ngspice runs at once")
    other.add_argument("--out", default="build/benchcost")
    arguments = parser.parse_args(argv)
    try:
        return main_compare(arguments) if arguments.command == "compare" else main_cost(arguments)
    except (MeasureError, OSError) as error:
        print(f"halves: FAIL: {error}")
        return FAILED


if __name__ == "__main__":
    sys.exit(main())
