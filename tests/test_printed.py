import pytest

from orglimitsizer.printed import printed


class Garbled(Exception):
    pass


def test_every_value_in_order():
    text = "offset_mv = 1.5\nilim_ma = 50\noffset_mv = -2e-1\n"
    assert printed(text, ["offset_mv", "ilim_ma"]) == {"offset_mv": [1.5, -0.2], "ilim_ma": [50.0]}


def test_names_not_asked_or_not_printed_are_left_out():
    assert printed("ilim_ma = 50\nother = junk\n", ["ilim_ma", "vout_min_v"]) == {"ilim_ma": [50.0]}


def test_trailing_blanks_are_no_part_of_the_value():
    assert printed("ilim_ma = 50.1   \n", ["ilim_ma"]) == {"ilim_ma": [50.1]}


@pytest.mark.parametrize("value", ["abc", "nan", "inf", "", "5o.1", "50.1 mA", "1.2e-03 at= 4e-06", "1,0"])
def test_garbled_value_raises_the_callers_error(value):
    with pytest.raises(Garbled, match="not a number"):
        printed(f"ilim_ma = {value}\n", ["ilim_ma"], Garbled)


def test_a_longer_name_is_another_figure():
    assert printed("ilim_ma_old = abc\nilim_ma = 3\n", ["ilim_ma"]) == {"ilim_ma": [3.0]}
