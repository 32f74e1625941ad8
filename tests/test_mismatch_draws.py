"""One mismatch draw per unit: seven-unit diodes as the netlist writer writes them, in one ngspice run."""

import math
import os
import pathlib
import re
import statistics
import subprocess

import pytest

from orglimitsizer import netlist

MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
UNIT_CURRENT = 0.47e-6
GROUPS = 40
SINGLES = 280
SEED = 1
BAND = 0.25


def diode_deck(seed: int) -> str:
    lines = ["* mismatch draws of nfet diodes, 4/1 um units at 0.47 uA each",
             f'.lib "{MODELS}" tt_mm', f".option seed={seed}", ".temp 27"]

    def diode(name: str, count: int, multiplier: str):
        lines.append(f"I{name} 0 {name} {UNIT_CURRENT * count:g}")
        lines.append(f"X{name} {name} {name} 0 0 {netlist.NFET} w=4 l=1 {multiplier}")

    for group in range(GROUPS):
        diode(f"seven{group}", 7, netlist.units(7))
        diode(f"monly{group}", 7, "m=7")
    for single in range(SINGLES):
        diode(f"one{single}", 1, netlist.units(1))
    names = [f"seven{group}" for group in range(GROUPS)] + [f"monly{group}" for group in range(GROUPS)] \
        + [f"one{single}" for single in range(SINGLES)]
    lines += [".control", "op", *(f"print v({name})" for name in names), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_voltages(log: str) -> dict[str, list[float]]:
    """Diode voltages by kind; every diode must be printed once, as a number."""
    found = {"seven": [], "monly": [], "one": []}
    for kind, _, value in re.findall(r"^v\(([a-z]+?)(\d+)\) = (\S+)$", log, re.M):
        found[kind].append(float(value))
    counts = {"seven": GROUPS, "monly": GROUPS, "one": SINGLES}
    for kind, count in counts.items():
        if len(found[kind]) != count or not all(map(math.isfinite, found[kind])):
            raise ValueError(f"ngspice printed {len(found[kind])} {kind} diodes, not {count}")
    return found


def ratio_to_unit(grouped: list[float], singles: list[float]) -> float:
    """Sigma of the seven-unit diodes over one unit's sigma divided by the square root of 7."""
    return statistics.stdev(grouped) / (statistics.stdev(singles) / math.sqrt(7))


def within_band(ratio: float) -> bool:
    return abs(ratio - 1) <= BAND


@pytest.fixture(scope="module")
def voltages(tmp_path_factory):
    folder = tmp_path_factory.mktemp("draws")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "draws.sp").write_text(diode_deck(SEED))
    result = subprocess.run(["ngspice", "-b", "draws.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return read_voltages(result.stdout)


def test_mult_gives_one_draw_per_unit(voltages):
    ratio = ratio_to_unit(voltages["seven"], voltages["one"])
    assert within_band(ratio), f"seven-unit sigma is {ratio:.2f} times one unit's over sqrt(7)"


def test_m_alone_would_be_caught(voltages):
    ratio = ratio_to_unit(voltages["monly"], voltages["one"])
    assert not within_band(ratio), f"m = 7 alone reads {ratio:.2f} times one unit's over sqrt(7)"


@pytest.mark.parametrize("ratio, inside", [(1.24, True), (1.26, False), (0.76, True), (0.74, False)])
def test_band_edges(ratio, inside):
    assert within_band(ratio) is inside


def test_ratio_takes_each_side():
    singles = [0.0, 7.0 ** 0.5] * 10
    assert ratio_to_unit([0.0, 1.0] * 10, singles) == pytest.approx(1.0)
    assert ratio_to_unit([0.0, 2.0] * 10, singles) == pytest.approx(2.0)
    assert ratio_to_unit([0.0, 1.0] * 10, [0.0, 2 * 7.0 ** 0.5] * 10) == pytest.approx(0.5)


@pytest.mark.parametrize("log", [
    "",
    "v(seven0) = 5.5e-01\n",
    "".join(f"v(seven{n}) = 0.55\nv(monly{n}) = 0.55\n" for n in range(GROUPS))
    + "".join(f"v(one{n}) = 0.55\n" for n in range(SINGLES - 1)) + "v(one279) = nan\n",
])
def test_missing_or_garbled_output_fails(log):
    with pytest.raises(ValueError):
        read_voltages(log)
