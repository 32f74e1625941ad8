import sys
from pathlib import Path

import pytest

from orglimitsizer import halves

# tests/cases is a plain folder, not a package
sys.path.insert(0, str(Path(__file__).parent / "cases"))
import halves_cases as cases  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def fails(function, *arguments) -> str:
    with pytest.raises(halves.MeasureError) as error:
        function(*arguments)
    return str(error.value)


# Deck rewriting

def test_halves_deck_becomes_the_whole_block():
    assert halves.whole_deck(cases.DECK, halves.read_block(cases.BLOCK)) == cases.WHOLE


def test_committed_switching_decks_rewrite():
    block = halves.read_block(cases.BLOCK)
    for name in halves.SWITCHING:
        text = halves.whole_deck((ROOT / "benches" / f"{name}.sp").read_text(), block)
        assert "Xdut vin vout vss en ibias sns ref ols_limiter" in text
        assert ".include nodesets.inc" in text and "v(gate)" not in text


def test_offset_between_the_halves_cannot_be_rewritten():
    assert "something sits between them" in fails(halves.whole_deck, cases.OFFSET, halves.read_block(cases.BLOCK))


def test_deck_without_both_halves_fails():
    deck = cases.DECK.replace("Xctrl vin vss en ibias g sns ref ols_ctrl\n", "")
    assert "does not instance" in fails(halves.whole_deck, deck, halves.read_block(cases.BLOCK))


def test_half_with_a_port_missing_fails():
    deck = cases.DECK.replace("ibias g sns ref ols_ctrl", "ibias g sns ols_ctrl")
    assert "with its 7 ports" in fails(halves.whole_deck, deck, halves.read_block(cases.BLOCK))


def test_deck_without_the_halves_nodesets_fails():
    deck = cases.DECK.replace("nodesets_halves.inc", "nodesets.inc")
    assert "nodesets_halves.inc" in fails(halves.whole_deck, deck, halves.read_block(cases.BLOCK))


def test_probe_into_a_half_that_stays_fails():
    deck = cases.DECK.replace("v(xctrl.hold)", "i(xctrl.vsense)")
    assert "still names a half" in fails(halves.whole_deck, deck, halves.read_block(cases.BLOCK))


def test_block_without_its_halves_fails():
    block = cases.BLOCK.replace("Xctrl VIN VSS EN IBIAS GATE SNS REF ols_ctrl\n", "")
    assert "exactly ols_power and ols_ctrl" in fails(halves.read_block, block)


def test_resource_report_goes_before_the_end_of_control():
    assert "rusage all\n.endc\n.end" in halves.timed(cases.DECK)
    assert "no single .endc" in fails(halves.timed, cases.DECK.replace(".endc\n", ""))


# Configurations

def test_entry_is_edited_in_place():
    text = halves.edit_entry(cases.CONFIG, "bench", "short", "deck", "build/halves/short.sp")
    assert halves.entries(text, "bench")["short"]["deck"] == "build/halves/short.sp"
    assert halves.entries(text, "bench")["ron"]["deck"] == "benches/ron.sp"


def test_missing_entry_or_key_fails():
    assert "no [[bench]] entry named loop" in fails(halves.edit_entry, cases.CONFIG, "bench", "loop", "deck", "x")
    assert "0 'layout' lines" in fails(halves.edit_entry, cases.CONFIG, "cell", "ols_ctrl", "layout", "x")


def test_configurations_are_written_from_the_committed_one(tmp_path):
    # deck paths in a configuration are relative to the project's root
    out = ROOT / "build" / "test_halves"
    block = tmp_path / "block.spice"
    block.write_text(cases.BLOCK)
    for netlist, parasitics, deck_line in [("halves", "c", "Xpower vin vout"), ("whole", "rc", "Xdut vin vout")]:
        text = halves.write_netlist(out / netlist, netlist, block=block).read_text()
        assert halves.entries(text, "cell")["ols_ctrl"]["parasitics"] == parasitics
        short = ROOT / halves.entries(text, "bench")["short"]["deck"]
        assert short.parent == out / netlist and deck_line in short.read_text()
        assert "rusage all" in short.read_text()
        assert (out / netlist / "nodesets_halves.inc").is_file()
        # turnoff_offset stays on the halves in both
        assert "Xpower" in (out / netlist / "turnoff_offset.sp").read_text()


def test_halves_configuration_needs_ols_ctrl_with_capacitance_only(tmp_path):
    config = tmp_path / "limiter.toml"
    config.write_text((ROOT / "signoff" / "limiter.toml").read_text().replace('parasitics = "c"', 'parasitics = "rc"'))
    assert "with 'rc' in the halves" in fails(halves.write_netlist, ROOT / "build" / "test_halves" / "rc",
                                              "halves", config)


def test_edit_may_hold_an_equals_sign():
    edited = halves.edit_decks({"short": ".options method=gear\n"}, [".options method=gear=>.options method=trap"])
    assert edited == {"short": ".options method=trap\n"}


def test_edit_goes_to_the_decks_that_hold_it():
    decks = {"short": "tran 200n 85u\n", "startup": "tran 50n 14u\n"}
    edited = halves.edit_decks(decks, ["tran 200n 85u=>tran 200n 85u 0 400n"])
    assert edited == {"short": "tran 200n 85u 0 400n\n", "startup": "tran 50n 14u\n"}


@pytest.mark.parametrize("edit", ["tran 100n 85u=>tran 1n 85u", "tran 200n 85u", "=>x"])
def test_edit_that_no_deck_takes_fails(edit):
    with pytest.raises(halves.MeasureError):
        halves.edit_decks({"short": "tran 200n 85u\n"}, [edit])


def test_unknown_netlist_fails(tmp_path):
    assert "neither halves nor whole" in fails(halves.write_netlist, tmp_path, "schematic")


# Logs

def test_figures_are_read():
    assert halves.read_figures(cases.SHORT_LOG, halves.COMPARED["short"]) == {
        "ipeak_ma": 50.5107, "isettle_ma": 50.5098, "vout_min_v": -0.0963189}


def test_figure_not_printed_is_left_out():
    text = cases.SHORT_LOG.replace("vout_min_v = -0.0963189\n", "short: 3 mA and GATE 0.2 V under VIN at the end\n")
    assert "vout_min_v" not in halves.read_figures(text, halves.COMPARED["short"])


@pytest.mark.parametrize("garbled", ["5o.51", "50.51 mA", "", "nan"])
def test_garbled_figure_fails(garbled):
    text = cases.SHORT_LOG.replace("isettle_ma = 50.5098", f"isettle_ma = {garbled}")
    assert "not a number" in fails(halves.read_figures, text, halves.COMPARED["short"])


def test_figure_printed_twice_fails():
    text = cases.SHORT_LOG + "isettle_ma = 50.6\n"
    assert "printed 2 times" in fails(halves.read_figures, text, halves.COMPARED["short"])


def test_resource_report_is_read():
    assert halves.read_usage(cases.SHORT_LOG) == {"analysis_s": 54.3111, "elapsed_s": 56.854,
                                                  "iterations": 3134, "timepoints": 1240}


def test_resource_report_missing_or_garbled_fails():
    assert "no 'Total analysis time" in fails(halves.read_usage, cases.SHORT_LOG.replace("Total analysis", "Analysis"))
    garbled = cases.SHORT_LOG.replace("Total iterations = 3134", "Total iterations = 31x4")
    assert "not a number" in fails(halves.read_usage, garbled)


# Comparison

def pair(figure: str, whole, halves_value) -> halves.Pair:
    return halves.Pair("short", "tt", figure, whole, halves_value)


@pytest.mark.parametrize("factor", [1.005, 0.995, 1.0049, 0.9951])
def test_current_at_the_tolerance_passes(factor):
    assert pair("isettle_ma", 50.0, 50.0 * factor).within


@pytest.mark.parametrize("factor", [1.0051, 0.9949])
def test_current_just_past_the_tolerance_fails(factor):
    assert not pair("isettle_ma", 50.0, 50.0 * factor).within


@pytest.mark.parametrize("whole, halves_value", [(-0.100, -0.1099), (-0.100, -0.0901), (-0.1099, -0.100)])
def test_voltage_within_10_mv_passes(whole, halves_value):
    assert pair("vout_min_v", whole, halves_value).within


@pytest.mark.parametrize("whole, halves_value", [(-0.100, -0.1101), (-0.100, -0.0899), (-0.1101, -0.100)])
def test_voltage_just_past_10_mv_fails(whole, halves_value):
    assert not pair("vout_min_v", whole, halves_value).within


def test_current_tolerance_is_relative_for_a_negative_current():
    assert pair("ion_ma", -20.0, -20.09).within
    assert not pair("ion_ma", -20.0, -20.11).within


@pytest.mark.parametrize("whole, halves_value", [(None, 50.0), (50.0, None), (None, None)])
def test_missing_figure_fails(whole, halves_value):
    one = pair("isettle_ma", whole, halves_value)
    assert not one.within and one.difference == "missing"
    assert halves.verdict([one], []) == halves.FAILED


def test_figure_of_unknown_kind_fails():
    assert "neither a current" in fails(lambda: pair("ton_us", 1.0, 1.0).within)


def test_every_compared_figure_is_paired():
    whole = {("short", "tt"): {"ipeak_ma": 50.5, "isettle_ma": 50.5, "vout_min_v": -0.09}}
    found = {("short", "tt"): {"ipeak_ma": 50.5, "isettle_ma": 50.5}}
    pairs = halves.compare(whole, found)
    assert [(one.figure, one.within) for one in pairs] == [
        ("ipeak_ma", True), ("isettle_ma", True), ("vout_min_v", False)]
    assert halves.verdict(pairs, []) == halves.FAILED


def test_verdict():
    good = [pair("isettle_ma", 50.0, 50.1), pair("vout_min_v", -0.1, -0.105)]
    assert halves.verdict(good, []) == halves.PASSED
    assert halves.verdict(good, ["signoff sim exited 1 on whole short at tt"]) == halves.FAILED
    assert halves.verdict([], []) == halves.FAILED
    assert halves.verdict(good + [pair("ion_ma", 20.0, 20.2)], []) == halves.FAILED
