"""The powerup deck's decisions, run by ngspice on stand-in waveforms in place of the halves.

The test keeps the deck's parameters and its .control section as they are and
replaces the circuit with sources that draw the load current, the overload
current, VOUT, GATE and VIN as each case needs.
"""

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "powerup.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


def deck_parts() -> tuple[str, str]:
    """The deck's parameter cards and its .control section."""
    text = DECK.read_text()
    cards = "\n".join(line for line in text.splitlines()
                      if line.split(" ", 1)[0] in (".param", ".func", ".csparam", ".options"))
    control = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    assert control, "no .control section in the deck"
    return cards, control.group(0)


def pwl(points: list[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + ")"


def level(value: float, stop: float = 400e-6) -> list[tuple[float, float]]:
    return [(0, value), (stop, value)]


def settling(start: float, end: float, at: float, stop: float = 400e-6) -> list[tuple[float, float]]:
    """start until 4 us before at, then end from 2 us before it: the deck reads a drift of end/start - 1."""
    return [(0, start), (at - 4e-6, start), (at - 2e-6, end), (stop, end)]


def run(tmp_path, case: int, load, gate, vin=None, vout=None, overload=None, omit: str = "") -> str:
    """ngspice's output for one case; the load current and the overload current in amperes."""
    cards, control = deck_parts()
    elements = {
        "vin": f"Vin vin 0 {pwl(vin or level(1.8))}",
        "load": f"Iload 0 load {pwl(load)}\nLload load 0 1n",
        "overload": f"Voverload vout overload 0\nIover overload 0 {pwl(overload or level(0))}",
        "vout": f"Vout vout 0 {pwl(vout or level(0.005))}",
        "gate": f"Vgate gate 0 {pwl(gate)}",
    }
    circuit = "\n".join(text for name, text in elements.items() if name != omit)
    deck = tmp_path / "run.sp"
    deck.write_text(f"* powerup deck on stand-ins\n.temp 27\n.param vdd=1.8 cdom=100p rhard=0.1 case={case}\n"
                    f"{cards}\n{circuit}\n{control}\n.end\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


def figures(output: str) -> dict[str, float]:
    names = ("overshoot_pct", "vout_min_v", "ilim_ma", "end_ok")
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M) if name in names}


# case 20: EN from 0.5 us, VIN from 1 us, IBIAS at 12 us, ends at 70 us
END_20 = 70e-6


@pytest.mark.parametrize("held, printed", [(42.4e-3, False), (42.6e-3, True), (57.4e-3, True), (57.6e-3, False)])
def test_arrival_held_just_inside_and_outside_the_band(tmp_path, held, printed):
    found = figures(run(tmp_path, 20, load=level(held), gate=level(0.9)))
    assert ("overshoot_pct" in found) is printed
    assert found["end_ok"] == (1 if printed else 0)


@pytest.mark.parametrize("drift, printed", [(0.009, True), (0.011, False)])
def test_arrival_settled_only_under_one_percent(tmp_path, drift, printed):
    found = figures(run(tmp_path, 20, load=settling(50e-3 / (1 + drift), 50e-3, END_20), gate=level(0.9)))
    assert ("overshoot_pct" in found) is printed


def test_arrival_overshoot_is_peak_over_held(tmp_path):
    load = [(0, 0), (40e-6, 0), (41e-6, 60e-3), (42e-6, 50e-3), (END_20 + 1e-6, 50e-3)]
    assert figures(run(tmp_path, 20, load=load, gate=level(0.9)))["overshoot_pct"] == pytest.approx(20, abs=0.01)


@pytest.mark.parametrize("case, first", [(1, "vin"), (3, "ibias"), (5, "en")])
def test_arrival_peak_counts_from_the_earliest_arrival(tmp_path, case, first):
    # the first of the three arrivals is at 1 us and the last at 31 us, so a spike at 10 us
    # belongs to the arrival whichever comes first, and one at 0.5 us does not
    held = [(60e-6, 50e-3), (110e-6, 50e-3), (130e-6, 0), (400e-6, 0)]
    early = run(tmp_path, case, load=[(0, 0), (0.4e-6, 0), (0.5e-6, 90e-3), (0.6e-6, 0)] + held, gate=level(1.8))
    inside = run(tmp_path, case, load=[(0, 0), (9.9e-6, 0), (10e-6, 90e-3), (10.1e-6, 0)] + held, gate=level(1.8))
    assert figures(early)["overshoot_pct"] == pytest.approx(0, abs=0.01), first
    assert figures(inside)["overshoot_pct"] == pytest.approx(80, abs=0.01), first


@pytest.mark.parametrize("case, first", [(7, "ibias"), (8, "en"), (10, "vin")])
def test_arrival_held_window_ends_at_the_first_departure(tmp_path, case, first):
    # the first departure is at 110 us and the last at 140 us, so a spike at 115 us and the
    # current after it are not the arrival's
    load = [(0, 0), (60e-6, 50e-3), (110e-6, 50e-3), (115e-6, 70e-3), (120e-6, 0), (400e-6, 0)]
    found = figures(run(tmp_path, case, load=load, gate=level(1.8)))
    assert found["overshoot_pct"] == pytest.approx(0, abs=0.01), first


# case 21: from the held short, IBIAS out from 0.5 to 5.5 us, back at 5.6 us, checked and ended at 60.6 us
END_21 = 60.6e-6


@pytest.mark.parametrize("back, ends_well", [(42.4e-3, False), (42.6e-3, True), (57.6e-3, False)])
def test_dropout_judged_by_the_current_after_it(tmp_path, back, ends_well):
    vout = [(0, 0.005), (1e-6, -0.35), (1.2e-6, 0), (400e-6, 0)]
    found = figures(run(tmp_path, 21, load=level(back), gate=level(0.9), vout=vout))
    assert found["end_ok"] == (1 if ends_well else 0)
    if ends_well:
        assert found["vout_min_v"] == pytest.approx(-0.35, abs=1e-3)
    else:
        assert "vout_min_v" not in found


def test_dropout_lowest_vout_only_from_the_dropout_on(tmp_path):
    vout = [(0, 0.005), (0.2e-6, -0.5), (0.3e-6, 0.005), (2e-6, 0.005), (2.1e-6, -0.1), (2.2e-6, 0.005),
            (400e-6, 0.005)]
    assert figures(run(tmp_path, 21, load=level(50e-3), gate=level(0.9), vout=vout))["vout_min_v"] == \
        pytest.approx(-0.1, abs=1e-3)


@pytest.mark.parametrize("drift, ends_well", [(0.009, True), (0.011, False)])
def test_dropout_regulating_only_once_settled(tmp_path, drift, ends_well):
    load = settling(50e-3 / (1 + drift), 50e-3, END_21)
    assert figures(run(tmp_path, 21, load=load, gate=level(0.9)))["end_ok"] == (1 if ends_well else 0)


# case 22: fully on into 180 ohm, IBIAS out 0.5 to 5.5 us, 25 ohm from 15.6 us, checked and ended at 65.6 us
END_22 = 65.6e-6


@pytest.mark.parametrize("limit, in_band", [(42.4e-3, False), (42.6e-3, True), (57.4e-3, True), (57.6e-3, False)])
def test_overload_limit_just_inside_and_outside_the_band(tmp_path, limit, in_band):
    found = figures(run(tmp_path, 22, load=level(10e-3), overload=level(limit - 10e-3), gate=level(0.5)))
    assert found["ilim_ma"] == pytest.approx(limit * 1e3, abs=0.01)
    assert found["end_ok"] == (1 if in_band else 0)


def test_overload_limit_counts_both_currents_and_only_once_settled(tmp_path):
    settled = figures(run(tmp_path, 22, load=level(10e-3), overload=settling(39.6e-3, 40e-3, END_22), gate=level(0.5)))
    moving = figures(run(tmp_path, 22, load=level(10e-3), overload=settling(39.4e-3, 40e-3, END_22), gate=level(0.5)))
    assert settled["ilim_ma"] == pytest.approx(50, abs=0.01)
    assert "ilim_ma" not in moving and moving["end_ok"] == 0


# case 13: long dropout, IBIAS out from 75 to 80 us, checked at 135.1 us, EN low at 140.1 us, ended at 200.1 us


@pytest.mark.parametrize("under, current, off", [(0.049, 1.9e-3, True), (0.051, 1.9e-3, False), (0.049, 2.1e-3, False)])
def test_long_case_off_at_the_end(tmp_path, under, current, off):
    load = [(0, 0), (30e-6, 50e-3), (145e-6, 50e-3), (160e-6, current), (400e-6, current)]
    gate = [(0, 0.9), (145e-6, 0.9), (160e-6, 1.8 - under), (400e-6, 1.8 - under)]
    found = figures(run(tmp_path, 13, load=load, gate=gate))
    assert found["end_ok"] == (1 if off else 0)


def test_long_case_not_held_before_the_dropout_fails(tmp_path):
    load = [(0, 0), (30e-6, 40e-3), (100e-6, 40e-3), (101e-6, 50e-3), (145e-6, 50e-3), (160e-6, 0), (400e-6, 0)]
    gate = [(0, 0.9), (145e-6, 0.9), (160e-6, 1.8), (400e-6, 1.8)]
    assert figures(run(tmp_path, 13, load=load, gate=gate))["end_ok"] == 0


def test_long_case_off_once_vin_has_gone(tmp_path):
    # case 10 leaves VIN first at 110 us; without a supply the switch is off whatever GATE does
    load = [(0, 0), (60e-6, 50e-3), (110e-6, 50e-3), (130e-6, 5e-3), (400e-6, 5e-3)]
    vin = [(0, 1.8), (110e-6, 1.8), (120e-6, 0), (400e-6, 0)]
    found = figures(run(tmp_path, 10, load=load, gate=level(0.9), vin=vin))
    assert found["end_ok"] == 1


@pytest.mark.parametrize("omit", ["gate", "load", "overload"])
def test_a_missing_waveform_is_an_ngspice_error(tmp_path, omit):
    # signoff voids a run on any ngspice error, so the error must show
    output = run(tmp_path, 21, load=level(50e-3), gate=level(0.9), omit=omit)
    assert re.search(r"error", output, re.I)


def test_a_deck_without_a_case_fails(tmp_path):
    output = run(tmp_path, "", load=level(50e-3), gate=level(0.9))
    assert "end_ok" not in figures(output)
