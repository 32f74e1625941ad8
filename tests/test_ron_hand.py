"""The tt on-resistance of the last sign-off run against a hand calculation."""

import csv
import os
import pathlib
import re
import subprocess

import klayout.db as db
import pytest

from orglimitsizer import params, tech

ROOT = pathlib.Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "ols_power.gds"
VALUES = ROOT / "build" / "signoff" / "limiter" / "spec" / "values.csv"
PARAMS = ROOT / "design" / "limiter.params.toml"
MAGIC_TECH = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
DRAIN_SOURCE = 0.025

pytestmark = pytest.mark.after_signoff


def signoff_figure(row: str, corner: str) -> float:
    with VALUES.open() as handle:
        for line in csv.DictReader(handle):
            if line["row"] == row and line["where"] == corner:
                return float(line["value"])
    raise AssertionError(f"{VALUES} has no {row} at {corner}")


def magic_value(kind: str, name: str) -> float:
    """First (nominal) contact or sheet value of a layer in the Magic rules, in ohm."""
    text = MAGIC_TECH.read_text()
    pattern = rf"^\s*{kind}\s+(?:[^\s,]+,)*{re.escape(name)}(?:,[^\s,]+)*\s+(\d+)"
    found = re.search(pattern, text, re.M)
    assert found, f"{MAGIC_TECH}: no {kind} line for {name}"
    return int(found.group(1)) / 1000


def single_devices(power: params.Power) -> dict[str, float]:
    """One MP finger fully on and one resistor body, at tt and 27 C."""
    width = power.mp.magnitude("finger_width", "um")
    length = power.mp.magnitude("length", "um")
    unit_w = power.unit.magnitude("width", "um")
    unit_l = power.unit.magnitude("length", "um")
    deck = f"""* single devices for the on-resistance hand calculation
.lib {MODELS} tt
.temp 27
Xfinger d 0 vin vin sky130_fd_pr__pfet_01v8 w={width} l={length}
Vin vin 0 1.8
Vd d 0 {1.8 - DRAIN_SOURCE}
Xbody a 0 sky130_fd_pr__res_generic_po w={unit_w} l={unit_l}
Va a 0 1
.control
op
let finger = {DRAIN_SOURCE} / abs(i(vd))
let body = 1 / abs(i(va))
echo "finger_ohm = $&finger"
echo "body_ohm = $&body"
.endc
.end
"""
    run = subprocess.run(["ngspice", "-b"], input=deck, capture_output=True, text=True, timeout=120)
    found = dict(re.findall(r"^(finger_ohm|body_ohm) = ([-+0-9.eE]+)$", run.stdout, re.M))
    assert run.returncode == 0 and len(found) == 2, run.stdout[-2000:] + run.stderr[-2000:]
    return {name: float(value) for name, value in found.items()}


def layout_counts() -> dict:
    layout = db.Layout()
    layout.read(str(GDS))
    get = lambda name: layout.layer(*tech.LAYERS[name])

    def region(cell_name: str, name: str) -> db.Region:
        """Shapes of one cell and its children, in the cell's own coordinates."""
        cell = layout.cell(cell_name)
        assert cell is not None, f"{GDS}: no cell {cell_name}"
        shapes = db.Region()
        found = cell.begin_shapes_rec(get(name))
        while not found.at_end():
            shapes.insert(found.shape().polygon.transformed(found.trans()))
            found.next()
        return shapes

    unit_licons = region("ols_res_unit", "licon").count()
    unit_mcons = region("ols_res_unit", "mcon").count()
    stripe_licons = (region("ols_power_switch", "licon") & region("ols_power_switch", "diff")).count()

    # VOUT bands along the rows and the spines at the array's sides, all met3
    met3 = [polygon.bbox().to_dtype(layout.dbu) for polygon in region("ols_power_switch", "met3").each()]
    bands = [box for box in met3 if box.width() > 3 * box.height() and box.width() > 40]
    spines = [box for box in met3 if box.height() > 10 * box.width() and box.width() > 2]
    return {"unit_licons": unit_licons, "unit_mcons": unit_mcons, "stripe_licons": stripe_licons,
            "bands": bands, "spines": spines}


def hand_estimate() -> dict[str, float]:
    """Channel, RP, diffusion contacts and the VOUT bands and spines, summed.

    Contact and sheet values come from the kit's Magic rules, because the
    extraction uses them, and counts and sizes come from the built layout.
    """
    power = params.load(PARAMS).power
    devices = single_devices(power)
    counts = layout_counts()
    assert counts["unit_licons"] > 0 and counts["stripe_licons"] > 0 and counts["bands"] and counts["spines"]

    poly_contact = magic_value("contact", "pc")
    pdiff_contact = magic_value("contact", "pdc")
    mcon = magic_value("contact", "mcon")
    met3_sheet = magic_value("resist", "(allm3)/metal3")

    channel = devices["finger_ohm"] / power.mp_fingers
    head = poly_contact / (counts["unit_licons"] / 2) + mcon / (counts["unit_mcons"] / 2)
    rp = (devices["body_ohm"] + 2 * head) / power.rp_parallel
    # half the stripe contacts are sources and half drains
    contacts = 2 * pdiff_contact / (counts["stripe_licons"] / 2)
    # Each band takes its row's drain current evenly along its length and gives
    # it up at both ends, which costs a twelfth of its end-to-end resistance.
    # The spines then carry the current down to the bus from the rows' mean height.
    bands, spines = counts["bands"], counts["spines"]
    per_band = sum(met3_sheet * box.width() / (12 * box.height()) for box in bands) / len(bands)
    middle = sum(box.center().y for box in bands) / len(bands)
    per_spine = sum(met3_sheet * (middle - box.bottom) / box.width() for box in spines) / len(spines)
    metal = per_band / len(bands) + per_spine / len(spines)
    return {"channel": channel, "rp": rp, "contacts": contacts, "metal": metal,
            "total": channel + rp + contacts + metal}


def test_ron_tt_against_hand_calculation():
    assert GDS.exists(), f"{GDS} is missing: run make views"
    assert VALUES.exists(), f"{VALUES} is missing: run signoff first"
    measured = signoff_figure("on_resistance", "tt")
    hand = hand_estimate()
    parts = ", ".join(f"{name} {value:.3f}" for name, value in hand.items())
    print(f"ron at tt: signoff {measured:.3f} ohm, hand {parts}")
    # within 1.3x either way, which a factor of 2 in any large part would break
    assert 1 / 1.3 < measured / hand["total"] < 1.3, f"signoff {measured:.3f} ohm against hand {parts}"


def test_magic_value_reads_contacts_and_sheets():
    assert magic_value("contact", "pc") == pytest.approx(152)
    assert magic_value("contact", "pdc") == pytest.approx(585)
    assert magic_value("resist", "(allm3)/metal3") == pytest.approx(0.047)


def test_magic_value_missing_layer_fails():
    with pytest.raises(AssertionError):
        magic_value("contact", "nolayer")
