import sys
from pathlib import Path

import pytest

from orglimitsizer import sensepath

# tests/cases is a plain folder, not a package
sys.path.insert(0, str(Path(__file__).parent / "cases"))
import sensepath_cases as cases  # noqa: E402

# hand values of the stand-in: the Kelvin point is 0.2 mV below VIN
KELVIN = cases.VIN - cases.KELVIN_WIRE * cases.IREF
SNS = cases.VIN - (cases.RS_FEED + 2 * cases.UNIT + cases.RS_MIDDLE + cases.RS_TOP) * cases.MS
MS_SOURCE = SNS - cases.TAP_TO_FINGER * cases.MS
PATH = cases.SEGMENT_FEED + cases.UNIT + cases.SEGMENT_TOP
SOURCES = [cases.VIN - PATH * current for current in cases.SEGMENT_UNIT.values()]
ENDS = [KELVIN - (cases.VIN - cases.SEGMENT_FEED * current) for current in cases.SEGMENT_UNIT.values()]


def fails(tmp_path, **change) -> str:
    netlist, raw = cases.write(tmp_path, **change)
    with pytest.raises(sensepath.MeasureError) as error:
        sensepath.breakdown(netlist, raw)
    return str(error.value)


def test_breakdown_of_the_stand_in(tmp_path):
    found = sensepath.breakdown(*cases.write(tmp_path))
    assert found.ms_ua == pytest.approx(250.0)
    assert found.ms_expected_ua == pytest.approx(cases.IREF * cases.RREF_UNITS / 2 * 1e6)
    assert found.rref_unit_ohm == pytest.approx(cases.UNIT + cases.HEAD)
    assert found.tap_ohm == pytest.approx((KELVIN - SNS) / cases.MS)
    assert found.tap_expected_ohm == pytest.approx(2 * (cases.UNIT + cases.HEAD))
    assert found.tap_to_fingers_ohm == pytest.approx(cases.TAP_TO_FINGER)
    assert found.ratio_expected == cases.FINGERS
    assert (found.ratio_min, found.ratio_max) == pytest.approx((3.92, 4.0))
    assert found.ratio_mean == pytest.approx(3.96)
    assert found.source_offset_mv == pytest.approx((sum(SOURCES) / 2 - MS_SOURCE) * 1e3)
    assert found.vin_end_mv == pytest.approx((min(ENDS) * 1e3, sum(ENDS) / 2 * 1e3, max(ENDS) * 1e3))
    assert found.unit_ua == pytest.approx(495.0)


def test_lines_name_every_figure(tmp_path):
    lines = sensepath.breakdown(*cases.write(tmp_path)).lines()
    assert [line.split(" = ")[0] for line in lines] == [
        "ms_ua", "rref_unit_ohm", "tap_ohm", "tap_to_fingers_ohm", "segment_ratio", "source_offset_mv", "vin_end_mv"]


# Inputs that must fail

def test_missing_node_voltage(tmp_path):
    assert fails(tmp_path, drop="SNS__tap").startswith("no voltage for node SNS__tap")


def test_raw_that_is_not_ascii(tmp_path):
    netlist, raw = cases.write(tmp_path)
    raw.write_bytes(b"Title: * sensecopy\nBinary:\n\x00\x01")
    with pytest.raises(sensepath.MeasureError, match="is not an ascii raw file"):
        sensepath.breakdown(netlist, raw)


def test_raw_with_a_value_short(tmp_path):
    netlist, raw = cases.write(tmp_path)
    raw.write_text(raw.read_text().rsplit("\n\t", 1)[0] + "\n")
    with pytest.raises(sensepath.MeasureError, match="values for"):
        sensepath.breakdown(netlist, raw)


def test_raw_with_a_garbled_value(tmp_path):
    netlist, raw = cases.write(tmp_path)
    raw.write_text(raw.read_text().replace("\t1.800000000000000e+00", "\t1.8.0", 2))
    with pytest.raises(sensepath.MeasureError, match="not a number"):
        sensepath.breakdown(netlist, raw)


def test_garbled_wire(tmp_path):
    text, _ = cases.build()
    assert "cannot read 'Rw0 VIN VIN__k 1oo'" in fails(tmp_path, netlist_text=text.replace("Rw0 VIN VIN__k 100", "Rw0 VIN VIN__k 1oo"))


def test_netlist_without_units(tmp_path):
    text, _ = cases.build()
    text = "\n".join(line for line in text.splitlines() if "res_generic_po" not in line) + "\n"
    assert fails(tmp_path, netlist_text=text).endswith("has no PMOS fingers or resistor units")


def test_broken_chain(tmp_path):
    text, _ = cases.build()
    lines = text.splitlines()
    # the tenth RREF unit goes missing
    lines = [line for line in lines if not line.startswith("X9 ")]
    assert fails(tmp_path, netlist_text="\n".join(lines) + "\n") == "the units from REF do not form one chain to VIN"


def test_no_finger_on_sns(tmp_path):
    text, _ = cases.build()
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if " SNS__f " in line)
    del lines[index:index + 2]
    assert fails(tmp_path, netlist_text="\n".join(lines) + "\n") == "no PMOS finger has its source on SNS"
