import pathlib
import re

import pytest

from orglimitsizer import offset
from orglimitsizer.simcost import MeasureError

RECORD = pathlib.Path(__file__).resolve().parents[1] / "design" / "offset.toml"
POINTS = [(-2.0, 48.2), (0.0, 50.6), (2.0, 53.0)]


def test_spread_is_mean_and_sample_sigma():
    assert offset.spread([1.0, 3.0]) == (2.0, pytest.approx(2 ** 0.5))


def test_spread_needs_two_values():
    with pytest.raises(MeasureError):
        offset.spread([1.0])


def test_slope_takes_the_outer_steps_in_any_order():
    assert offset.slope(POINTS) == pytest.approx(1.2)
    assert offset.slope(list(reversed(POINTS))) == pytest.approx(1.2)


def test_slope_of_the_wrong_sense_fails():
    with pytest.raises(MeasureError):
        offset.slope([(-2.0, 53.0), (0.0, 50.6), (2.0, 48.2)])


def test_limits_against_offset_reads_the_steps():
    log = "".join(f"offset_mv = {step}\nilim_ma = {limit}\n" for step, limit in POINTS)
    assert offset.limits_against_offset(log) == POINTS


@pytest.mark.parametrize("log", [
    "",
    "offset_mv = -2\nilim_ma = 48.2\noffset_mv = 0\nilim_ma = 50.6\n",
    "offset_mv = -2\nilim_ma = 48.2\noffset_mv = 0\nilim_ma = 50.6\noffset_mv = 3\nilim_ma = 53\n",
])
def test_limits_against_offset_missing_or_wrong_steps_fail(log):
    with pytest.raises(MeasureError):
        offset.limits_against_offset(log)


def test_record_round_trip(tmp_path):
    path = tmp_path / "offset.toml"
    offset.write_record(path, [1.0, -2.0, 4.0], POINTS, 43.7)
    record = offset.read_record(path)
    assert record["sigma_mv"] == pytest.approx(3.0, abs=1e-3)
    assert record["slope_ma_per_mv"] == pytest.approx(1.2)


@pytest.mark.parametrize("change", [
    lambda text: text.replace(offset.HEADER, "# an edited copy"),
    lambda text: text.replace("sigma_mv = 3.000", "sigma_mv = 2.000"),
    lambda text: text.replace("seeds = 3", "seeds = 4"),
    lambda text: text.replace("slope_ma_per_mv = 1.2000", "slope_ma_per_mv = 2.4000"),
    lambda text: text.replace("offsets_mv = [", "offsets_mv = ["[:-1]),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("slope_limits_ma")),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("sense_mv")),
])
def test_garbled_record_fails(tmp_path, change):
    path = tmp_path / "offset.toml"
    offset.write_record(path, [1.0, -2.0, 4.0], POINTS, 43.7)
    path.write_text(change(path.read_text()))
    with pytest.raises(MeasureError):
        offset.read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        offset.read_record(tmp_path / "offset.toml")


def test_committed_record_reads():
    record = offset.read_record(RECORD)
    assert record["seeds"] == offset.SEEDS


def test_committed_slope_is_the_limit_over_the_sense_voltage():
    """Hand value: the limit follows the sense voltage, so one mV moves it by limit over VIN - REF."""
    record = offset.read_record(RECORD)
    hand = record["slope_limits_ma"][record["slope_offsets_mv"].index(0)] / record["sense_mv"]
    assert 0.9 < record["slope_ma_per_mv"] / hand < 1.1, f"{record['slope_ma_per_mv']} against {hand:.4f} mA per mV"


def test_sense_voltage_reads_the_first_step():
    assert offset.sense_voltage("sense_mv = 43.7\nsense_mv = 43.7\nsense_mv = 43.7\n") == 43.7


@pytest.mark.parametrize("log", ["", "sense_mv = 43.7\n", "sense_mv = 1800\nsense_mv = 1800\nsense_mv = 1800\n"])
def test_sense_voltage_missing_or_wrong_fails(log):
    with pytest.raises(MeasureError):
        offset.sense_voltage(log)


# Hand check helpers

def write_samples(spec: pathlib.Path, values: list[str]) -> None:
    for number, value in enumerate(values, start=1):
        log = spec / offset.SAMPLE_LOG.format(number)
        log.parent.mkdir(parents=True)
        log.write_text(f"Note: some line\nilim_ma = {value}\n")


def test_sample_limits_reads_every_sample(tmp_path):
    write_samples(tmp_path, ["50.1", "48.2", "53"])
    assert offset.sample_limits(tmp_path, 3) == [50.1, 48.2, 53.0]


@pytest.mark.parametrize("values, count", [
    (["50.1", "48.2"], 3),
    (["50.1", "", "53"], 3),
    (["50.1", "nan", "53"], 3),
    (["50.1", "4x.2", "53"], 3),
    (["50.1", "-48.2", "53"], 3),
])
def test_sample_limits_missing_or_garbled_fails(tmp_path, values, count):
    write_samples(tmp_path, values)
    with pytest.raises(MeasureError):
        offset.sample_limits(tmp_path, count)


def test_sample_with_two_limits_fails(tmp_path):
    write_samples(tmp_path, ["50.1"])
    log = tmp_path / offset.SAMPLE_LOG.format(1)
    log.write_text(log.read_text() + "ilim_ma = 51\n")
    with pytest.raises(MeasureError):
        offset.sample_limits(tmp_path, 1)


def test_input_sigma_takes_the_other_shares_out():
    limits = [45.0, 55.0] * 20
    mean, sigma = offset.spread(limits)
    expected = ((sigma / mean) ** 2 - 0.022 ** 2 - 0.01 ** 2) ** 0.5 * mean / 1.2
    assert offset.input_sigma(limits, 1.2) == pytest.approx(expected)
    assert offset.input_sigma(limits, 1.2, shares=()) == pytest.approx(sigma / 1.2)


def test_input_sigma_of_a_spread_under_the_other_shares_fails():
    with pytest.raises(MeasureError):
        offset.input_sigma([49.5, 50.5] * 20, 1.2)


@pytest.mark.parametrize("ratio, inside", [(0.66, True), (0.64, False), (1.54, True), (1.56, False),
                                           (0.5, False), (2.0, False)])
def test_agreement_band_edges(ratio, inside):
    assert offset.agrees(6.78 * ratio, 6.78) is inside


def test_seed_deck_draws_its_seed(tmp_path):
    deck = offset.seed_deck(7, tmp_path, 60)
    assert "tt_mm\n.option seed=7" in deck
    assert not re.search(r"@[A-Z]+@", deck)
