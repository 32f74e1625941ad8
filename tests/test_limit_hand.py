"""The tt limit and soft start of the last sign-off run against hand values and a second simulation."""

import csv
import os
import pathlib
import re
import subprocess

import pytest

from orglimitsizer import params

ROOT = pathlib.Path(__file__).resolve().parents[1]
SIGNOFF = ROOT / "build" / "signoff" / "limiter" / "spec"
VALUES = SIGNOFF / "values.csv"
PARAMS = ROOT / "design" / "limiter.params.toml"
SPICE = ROOT / "build" / "spice"
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
IBIAS = 2e-6

pytestmark = pytest.mark.after_signoff


def limit_figure(corner: str, rsc: str) -> float:
    with VALUES.open() as handle:
        for line in csv.DictReader(handle):
            if line["row"] == "limit" and line["where"].split()[0] == corner and f"rsc={rsc}" in line["where"]:
                return float(line["value"])
    raise AssertionError(f"{VALUES} has no limit at {corner} with rsc {rsc}")


def printed(bench: str, corner: str, name: str) -> float:
    log = SIGNOFF / bench / corner / "run.log"
    found = re.search(rf"^{name} = (\S+)$", log.read_text(), re.M)
    assert found, f"{log}: no {name}"
    return float(found.group(1))


def hand_limit(limiter: params.Limiter) -> float:
    power = limiter.power
    return IBIAS * power.rref_series * power.rp_parallel * (1 + 1 / power.sense_ratio)


def run_deck(deck: str, folder: pathlib.Path) -> dict[str, float]:
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    assert values, f"ngspice printed nothing:\n{result.stdout[-2000:]}{result.stderr[-2000:]}"
    return values


def test_limit_at_tt_matches_resistor_ratio():
    limiter = params.load(PARAMS)
    hand = hand_limit(limiter)
    for rsc in ("0.1", "25"):
        measured = limit_figure("tt", rsc) * 1e-3  # signoff prints mA
        assert abs(measured / hand - 1) < 0.10, f"limit {measured * 1e3} mA at rsc {rsc}, hand {hand * 1e3:.2f} mA"


def test_hand_limit_is_the_plan_value():
    assert hand_limit(params.load(PARAMS)) == pytest.approx(50.05e-3, rel=1e-3)


# Listed miss (case:soft_start_hand): on the extracted block at tt GATE falls at
# 0.229 V/us across the window against 0.132 V/us by this hand value, probably because
# the Split & Filter mirror's high-frequency gain of 7 multiplies the sink
# current while IREF comes up after enable.
@pytest.mark.xfail(strict=True, reason="case:soft_start_hand: the soft start is faster than sink current over gate capacitance")
def test_soft_start_slope_is_sink_current_over_gate_capacitance(tmp_path):
    """The amplifier's sink current with GATE held, and MP's gate charge over the same window."""
    window = (0.2, 0.6)
    include = "\n".join(f".include {SPICE / cell}.spice" for cell in ("ols_power", "ols_ctrl"))
    sink = run_deck(f"""* amplifier sink current at enable, GATE held inside the window
.lib {MODELS} tt
.temp 27
{include}
Vin vin 0 1.8
Ven en 0 1.8
Iibias vin ibias 2u
Xpower vin vout 0 gate sns ref ols_power
Xctrl vin 0 en ibias gate sns ref ols_ctrl
Rload vout 0 180
Vgate gate 0 {1.8 - sum(window) / 2}
.control
op
let sink_ua = -1e6 * i(vgate)
echo "sink_ua = $&sink_ua"
.endc
.end
""", tmp_path / "sink")
    charge = run_deck(f"""* MP's gate discharged by 1 uA across the window
.lib {MODELS} tt
.temp 27
{include}
Vin vin 0 1.8
Xpower vin vout 0 gate sns ref ols_power
Rload vout 0 180
Cdom vout 0 100p
Iref vin ref 0
Ipull gate 0 1u
.ic v(gate)=1.8
.control
tran 20n 10u uic
let drive = v(vin) - v(gate)
meas tran upper when drive = {window[0]} rise=1
meas tran lower when drive = {window[1]} rise=1
let gate_pf = 1e-6 * (lower - upper) / {window[1] - window[0]} * 1e12
echo "gate_pf = $&gate_pf"
.endc
.end
""", tmp_path / "charge")
    assert sink["sink_ua"] > 0, "the amplifier sources current into GATE at enable"
    hand = sink["sink_ua"] / charge["gate_pf"]
    measured = printed("startup", "tt", "gate_slope_v_us")
    assert 0.7 < measured / hand < 1.3, f"slope {measured} V/us, hand {hand:.3f} V/us " \
                                        f"({sink['sink_ua']:.3f} uA over {charge['gate_pf']:.2f} pF)"
