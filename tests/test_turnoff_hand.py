"""The turn-off undershoot of the 90 ohm case at tt against L di/dt and I sqrt(L/cdom) from the same run.

When EN falls on 90 ohm through 20 uH, the release lets GATE up slowly, the
load current falls at a few mA/us, and the hold then engages with a little
current left in the inductor. Two hand values follow from what the
turnoff_load bench prints besides the lowest VOUT:

- VOUT is the load branch's R i + L di/dt, with i and di/dt read where VOUT
  is lowest (cdom's own current is small there);
- the current left when the hold engages rings with cdom, and the swing it
  can give is at most I sqrt(L/cdom); the 90 ohm damps it (zeta 0.1) and the
  hold takes a few hundred ns to cut it, so the undershoot is a share of that.

Both catch a factor of 2 and a swapped sign of the figure.
"""

import math
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = ROOT / "build" / "signoff" / "limiter" / "spec"
R_LOAD = 90.0
L_LOAD = 20e-6
CDOM = 100e-12

# On the schematic at tt (doc/design.rst, Switching into a short): -28.4 mV lowest,
# 4.4 uA and -1.23 mA/us there (-24.2 mV by KVL), 0.104 mA when the hold engaged
# (46.7 mV by I sqrt(L/cdom)).
KVL_BAND = (0.7, 1.3)
RING_BAND = (0.4, 1.0)


def kvl_volts(imin_ma: float, slope_ma_us: float) -> float:
    """R i + L di/dt, with i in mA and di/dt in mA/us."""
    return R_LOAD * imin_ma * 1e-3 + L_LOAD * slope_ma_us * 1e3


def ring_volts(ires_ma: float) -> float:
    return abs(ires_ma) * 1e-3 * math.sqrt(L_LOAD / CDOM)


def problems(figures: dict[str, float]) -> list[str]:
    """What is wrong with the undershoot against both hand values; empty if it agrees."""
    missing = [name for name in ("vout_min_v", "imin_ma", "slope_min_ma_us", "ires_ma") if name not in figures]
    if missing:
        return [f"no {', '.join(missing)}"]
    vout, kvl, ring = figures["vout_min_v"], kvl_volts(figures["imin_ma"], figures["slope_min_ma_us"]), ring_volts(figures["ires_ma"])
    found = []
    if not vout < 0 or not kvl < 0:
        found.append(f"lowest VOUT {vout:.4f} V and R i + L di/dt {kvl:.4f} V are not both below VSS")
    elif not KVL_BAND[0] < vout / kvl < KVL_BAND[1]:
        found.append(f"lowest VOUT {vout:.4f} V against R i + L di/dt {kvl:.4f} V")
    if ring <= 0 or not RING_BAND[0] < abs(vout) / ring < RING_BAND[1]:
        found.append(f"lowest VOUT {vout:.4f} V against I sqrt(L/cdom) {ring:.4f} V")
    return found


def read_figures(log: pathlib.Path) -> dict[str, float]:
    """The 'name = number' lines of a run's log; a garbled number fails."""
    figures = {}
    for name, value in re.findall(r"^(\w+) = (.*)$", log.read_text(), re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            raise AssertionError(f"{log}: {name} = {value!r} is not a number") from None
    return figures


SCHEMATIC_TT = {"vout_min_v": -0.0284063, "imin_ma": 0.00436518, "slope_min_ma_us": -1.23096, "ires_ma": 0.104478}


def test_schematic_run_agrees():
    assert problems(SCHEMATIC_TT) == []


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_undershoot_off_by_two_fails(factor):
    case = dict(SCHEMATIC_TT, vout_min_v=SCHEMATIC_TT["vout_min_v"] * factor)
    assert problems(case)


def test_swapped_sign_fails():
    assert problems(dict(SCHEMATIC_TT, vout_min_v=-SCHEMATIC_TT["vout_min_v"]))
    assert problems(dict(SCHEMATIC_TT, slope_min_ma_us=-SCHEMATIC_TT["slope_min_ma_us"]))


def _ires_for(vout: float, share: float) -> float:
    """The residual current in mA for which |vout| is `share` of I sqrt(L/cdom)."""
    return abs(vout) / share / math.sqrt(L_LOAD / CDOM) * 1e3


def test_just_past_each_band_fails():
    kvl = kvl_volts(SCHEMATIC_TT["imin_ma"], SCHEMATIC_TT["slope_min_ma_us"])
    for ratio, agrees in [(0.71, True), (0.69, False), (1.29, True), (1.31, False)]:
        vout = ratio * kvl
        case = dict(SCHEMATIC_TT, vout_min_v=vout, ires_ma=_ires_for(vout, 0.7))
        assert (problems(case) == []) is agrees, (ratio, problems(case))
    vout = SCHEMATIC_TT["vout_min_v"]
    for share, agrees in [(0.41, True), (0.39, False), (0.99, True), (1.01, False)]:
        case = dict(SCHEMATIC_TT, ires_ma=_ires_for(vout, share))
        assert (problems(case) == []) is agrees, (share, problems(case))


def test_missing_figure_fails():
    case = dict(SCHEMATIC_TT)
    del case["ires_ma"]
    assert problems(case) == ["no ires_ma"]


def test_garbled_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vout_min_v = -0.02\nimin_ma = nan(ind)x\n")
    with pytest.raises(AssertionError, match="imin_ma"):
        read_figures(log)


@pytest.mark.after_signoff
def test_turnoff_load_at_tt_agrees_with_both_hand_values():
    log = SPEC / "turnoff_load" / "tt" / "run.log"
    assert log.exists(), f"no sign-off run of turnoff_load at tt: {log}"
    assert problems(read_figures(log)) == []
