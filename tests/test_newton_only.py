"""The operating-point benches solve by Newton's method alone, and a point it cannot solve fails the run."""

import pathlib
import re
import subprocess
import sys

import pytest

# tests/cases is a plain folder, not a package
sys.path.insert(0, str(pathlib.Path(__file__).parent / "cases"))
from newton_cases import NO_POINT  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ["limit", "iq", "ron"]

# as signoff runs every bench
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"


def newton_lines(deck: str) -> tuple[str, str]:
    """The option card that stops gmin and source stepping, and the optran command ahead of every analysis."""
    options = [line for line in deck.splitlines() if re.match(r"\.options?\s", line, re.I)
               and re.search(r"\bgminsteps=0\b", line) and re.search(r"\bsrcsteps=0\b", line)]
    if len(options) != 1:
        raise ValueError(f"{len(options)} option cards set gminsteps=0 and srcsteps=0, not one")
    control = re.search(r"^\.control\n(.*?)^\.endc", deck, re.M | re.S)
    if not control:
        raise ValueError("no .control section")
    commands = [line.strip() for line in control.group(1).splitlines() if line.strip() and not line.startswith("*")]
    if not commands or not re.fullmatch(r"optran 1 0 0 0 1u 0", commands[0]):
        raise ValueError(f"the control section starts with {commands[:1]}, not with optran 1 0 0 0 1u 0")
    return options[0], commands[0]


def run(tmp_path: pathlib.Path, text: str) -> subprocess.CompletedProcess:
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / "deck.sp").write_text(text)
    return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)


def deck(options: str, commands: list[str]) -> str:
    lines = [NO_POINT, options, ".control", *commands, "op", "let figure = v(middle)", 'echo "figure = $&figure"',
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def figure(log: str) -> list[str]:
    return re.findall(r"^figure = (\S+)$", log, re.M)


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_asks_for_newton_alone(bench):
    newton_lines((ROOT / "benches" / f"{bench}.sp").read_text())


def test_the_deck_needs_the_fallback(tmp_path):
    """Without optran's choice the fallback answers, so the next test would catch a bench without it."""
    done = run(tmp_path, deck(".options gminsteps=0 srcsteps=0", []))
    log = done.stdout + done.stderr
    assert "Transient op started" in log
    assert figure(done.stdout) == ["0.5"]


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("again", [[], ["alterparam scale = 1", "reset"]])
def test_point_newton_cannot_solve_fails(tmp_path, bench, again):
    options, optran = newton_lines((ROOT / "benches" / f"{bench}.sp").read_text())
    done = run(tmp_path, deck(options, [optran, *again]))
    log = done.stdout + done.stderr
    assert "Transient op started" not in log
    assert not re.search(r"gmin stepping|source stepping", log)
    assert re.search(r"^Error: The operating point could not be simulated", log, re.M), log[-2000:]
    assert "op simulation(s) aborted" in log
    assert not [value for value in figure(done.stdout) if value], "a figure was printed"


@pytest.mark.parametrize("text", [
    "* no options\n.control\noptran 1 0 0 0 1u 0\nop\n.endc\n",
    "* gmin stepping left on\n.options srcsteps=0\n.control\noptran 1 0 0 0 1u 0\nop\n.endc\n",
    "* optran after the analysis\n.options gminsteps=0 srcsteps=0\n.control\nop\noptran 1 0 0 0 1u 0\n.endc\n",
    "* optran keeping gmin stepping\n.options gminsteps=0 srcsteps=0\n.control\noptran 1 1 1 0 1u 0\nop\n.endc\n",
    "* no control section\n.options gminsteps=0 srcsteps=0\n",
])
def test_deck_without_the_lines_is_refused(text):
    with pytest.raises(ValueError):
        newton_lines(text)


# The switching benches keep gmin and source stepping for their starting point, but not the fallback

SWITCHING = ["short", "turnoff_load", "turnoff_offset", "startup", "powerup"]
NO_FALLBACK = "optran 1 1 1 0 1u 0"


def fallback_line(deck: str) -> str:
    """The optran command that opens the control section and turns the transient fallback off."""
    control = re.search(r"^\.control\n(.*?)^\.endc", deck, re.M | re.S)
    if not control:
        raise ValueError("no .control section")
    commands = [line.strip() for line in control.group(1).splitlines() if line.strip() and not line.startswith("*")]
    if not commands or commands[0] != NO_FALLBACK:
        raise ValueError(f"the control section starts with {commands[:1]}, not with {NO_FALLBACK}")
    return commands[0]


def transient_deck(commands: list[str]) -> str:
    lines = [NO_POINT, ".control", *commands, "tran 1n 10n", "meas tran figure avg v(middle) from=1n to=10n",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("bench", SWITCHING)
def test_switching_bench_turns_the_fallback_off(bench):
    fallback_line((ROOT / "benches" / f"{bench}.sp").read_text())


def test_transient_start_needs_the_fallback(tmp_path):
    done = run(tmp_path, transient_deck([]))
    log = done.stdout + done.stderr
    assert "Transient op started" in log
    assert re.search(r"^figure\s+=\s+5\.0+e-01", done.stdout, re.M)


@pytest.mark.parametrize("again", [[], ["alterparam scale = 1", "reset"]])
def test_transient_start_newton_cannot_solve_fails(tmp_path, again):
    done = run(tmp_path, transient_deck([NO_FALLBACK, *again]))
    log = done.stdout + done.stderr
    assert re.search(r"gmin stepping", log), "gmin stepping was meant to stay on"
    assert "Transient op started" not in log
    assert "tran simulation(s) aborted" in log
    assert not re.search(r"^figure\s+=\s+\S*\d", done.stdout, re.M), "a figure was printed"


@pytest.mark.parametrize("text", [
    "* no optran\n.control\ntran 1n 10n\n.endc\n",
    "* optran after the analysis\n.control\ntran 1n 10n\noptran 1 1 1 0 1u 0\n.endc\n",
    "* optran with the fallback on\n.control\noptran 1 1 1 1n 1u 0\ntran 1n 10n\n.endc\n",
    "* no control section\n.options method=gear\n",
])
def test_switching_deck_without_the_line_is_refused(text):
    with pytest.raises(ValueError):
        fallback_line(text)
