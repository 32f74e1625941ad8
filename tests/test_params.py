import copy
import pathlib
import tomllib

import pytest

from orglimitsizer import params
from orglimitsizer.units import ParameterError, ureg

ROOT = pathlib.Path(__file__).resolve().parents[1]
BASELINE = ROOT / "design" / "limiter.params.toml"


@pytest.fixture
def data():
    return tomllib.loads(BASELINE.read_text())


def build(data):
    return params.Limiter.from_mapping(data, "limiter")


def fails(data, field):
    with pytest.raises(ParameterError) as error:
        build(data)
    assert str(error.value).startswith(field), str(error.value)
    return str(error.value)


def test_baseline_loads():
    limiter = params.load(BASELINE)
    assert limiter.power.mp_width == 4000 * ureg.um
    assert limiter.power.mp_fingers == 200
    assert limiter.power.ms_width * limiter.power.sense_ratio == limiter.power.mp_width
    assert (limiter.power.ms_fingers, limiter.power.off_fingers, limiter.power.dummy_fingers) == (1, 1, 6)
    assert limiter.power.mp.length.to("um").magnitude == pytest.approx(0.15)


def test_baseline_says_the_sizer_did_not_write_it():
    first = BASELINE.read_text().splitlines()[0]
    assert first.startswith("#") and "without the sizer" in first


def test_wrong_unit(data):
    data["power"]["mp"]["length"] = "0.15 ohm"
    assert "not in um" in fails(data, "limiter.power.mp.length")


def test_bare_number_has_no_unit(data):
    data["power"]["unit"]["width"] = 4
    assert "no unit" in fails(data, "limiter.power.unit.width")


def test_zero_size(data):
    data["power"]["cref"]["width"] = "0 um"
    fails(data, "limiter.power.cref.width")


def test_negative_size_just_below_zero(data):
    data["power"]["rings"]["clearance"] = "-0.001 um"
    fails(data, "limiter.power.rings.clearance")


def test_smallest_positive_size_passes(data):
    data["power"]["rings"]["clearance"] = "0.001 um"
    assert build(data).power.rings.clearance.to("um").magnitude == pytest.approx(0.001)


def test_unit_prefix_is_converted(data):
    data["power"]["mp"]["finger_width"] = "0.01 mm"
    assert build(data).power.mp.finger_width.to("um").magnitude == pytest.approx(10)


def test_fraction_of_a_finger(data):
    data["power"]["mp"]["rows"] = 4.5
    assert "whole number" in fails(data, "limiter.power.mp.rows")


def test_boolean_is_not_a_count(data):
    data["power"]["clamp"]["fingers"] = True
    fails(data, "limiter.power.clamp.fingers")


def test_count_just_below_its_minimum(data):
    data["power"]["rp_parallel"] = 0
    fails(data, "limiter.power.rp_parallel")


def test_missing_field(data):
    del data["power"]["mp"]["finger_width"]
    assert "missing" in fails(data, "limiter.power.mp.finger_width")


def test_missing_table(data):
    del data["power"]["clamp"]
    assert "missing" in fails(data, "limiter.power.clamp")


def test_unknown_field(data):
    data["power"]["mp"]["fingerwidth"] = "10 um"
    assert "unknown" in fails(data, "limiter.power.mp.fingerwidth")


def test_garbled_quantity(data):
    data["power"]["unit"]["length"] = "five um"
    fails(data, "limiter.power.unit.length")


def test_table_where_a_value_belongs(data):
    data["power"]["mp"] = "10 um"
    fails(data, "limiter.power.mp")


def test_sense_ratio_must_match_the_resistors(data):
    data["power"]["rs_series"] = 3
    assert "not N" in fails(data, "limiter.power.rs_series")


def test_rs_must_fill_the_sense_column(data):
    data["power"]["rs_series"] = 4
    data["power"]["rp_parallel"] = 50
    assert "sense column" in fails(data, "limiter.power.rs_series")


def test_units_must_fill_every_slot(data):
    changed = copy.deepcopy(data)
    changed["power"]["sense_ratio"] = 196
    changed["power"]["rp_parallel"] = 98
    assert "hold 102 units" in fails(changed, "limiter.power.rp_parallel")


def test_rows_must_hold_every_unit(data):
    data["power"]["mp"]["rows"] = 3
    assert "hold 154 units" in fails(data, "limiter.power.rp_parallel")


def test_even_column_count_has_no_centre_column(data):
    data["power"]["mp"]["columns"] = 12
    fails(data, "limiter.power.mp.columns")


def test_sense_fingers_past_the_stripe_fail(data):
    data["power"]["sense_fingers"] = 3
    fails(data, "limiter.power.sense_fingers")


def test_two_sense_fingers_need_no_off_finger(data):
    data["power"]["sense_fingers"] = 2
    power = build(data).power
    assert (power.ms_fingers, power.off_fingers, power.dummy_fingers) == (2, 0, 6)


def test_missing_file(tmp_path):
    with pytest.raises(ParameterError, match="cannot read"):
        params.load(tmp_path / "absent.params.toml")


def test_garbled_file(tmp_path):
    path = tmp_path / "bad.params.toml"
    path.write_text("[power\nsense_ratio = 200\n")
    with pytest.raises(ParameterError, match="not TOML"):
        params.load(path)
