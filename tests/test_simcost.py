import re
import sys
from pathlib import Path

import pytest

from orglimitsizer import simcost

# tests/cases is a plain folder, not a package
sys.path.insert(0, str(Path(__file__).parent / "cases"))
import simcost_cases as cases  # noqa: E402

RUSAGE = [simcost.TRAN_TIME, simcost.TIMEPOINTS, simcost.ITERATIONS,
          simcost.REORDER_TIME, simcost.FACTOR_TIME, simcost.EQUATIONS, simcost.FILL_INS]
DECK_ITEMS = [simcost.TRAN_END, simcost.LOAD, simcost.LOAD_RIPPLE, simcost.LOAD_PEAK]


def fails(text: str, stop: str = "40u") -> str:
    with pytest.raises(simcost.MeasureError) as error:
        simcost.parse_log(text, stop)
    return str(error.value)


# Log parser

def test_parser_reads_every_figure():
    figures = simcost.parse_log(cases.LOG, "40u")
    assert figures == pytest.approx(cases.LOG_FIGURES)


def test_short_form_has_no_load_figures():
    text = cases.LOG.replace("tran_end = 4E-05", "tran_end = 6E-06")
    figures = simcost.parse_log(text, "6u")
    assert "load_ma" not in figures
    assert figures["timepoints"] == cases.LOG_FIGURES["timepoints"]


@pytest.mark.parametrize("label", RUSAGE + DECK_ITEMS)
def test_missing_item_fails(label):
    assert fails(cases.log(drop=label)) == f"no '{label}' in the ngspice log"


@pytest.mark.parametrize("label", RUSAGE + DECK_ITEMS)
def test_garbled_number_fails(label):
    assert fails(cases.log(replace=(label, "1.2.3"))) == f"'{label}' is '1.2.3', not a number"


def test_fractional_count_fails():
    assert "not a number" in fails(cases.log(replace=(simcost.TIMEPOINTS, "2014.5")))


def test_timestep_too_small_fails():
    message = fails(cases.log(add=cases.TIMESTEP))
    assert message.startswith("ngspice reported: doAnalyses: TRAN:  Timestep too small")


def test_error_line_fails():
    message = fails(cases.log(add="Error: no such vector load_mean\n"))
    assert message == "ngspice reported: Error: no such vector load_mean"


def test_point_limit_fails():
    limit = simcost.point_limit("40u")
    assert limit == 10000
    message = fails(cases.log(add=cases.POINT_LIMIT))
    assert message == f"the run hit its limit of {limit} time points before 40u"


def test_short_transient_fails():
    message = fails(cases.log(replace=(simcost.TRAN_END, "3.9E-05")))
    assert message == "the transient ended at 3.9e-05 s, short of 40u"


# Deck and netlist

@pytest.mark.parametrize("stop, settle, points", [("6u", "4u", "1500"), ("40u", "38u", "10000")])
def test_deck_takes_netlist_and_stop(tmp_path, stop, settle, points):
    netlist = Path(cases.stand_in(tmp_path / "stand_in.spice"))
    deck = simcost.write_deck(netlist, stop, tmp_path / "run")
    text = deck.read_text()
    assert f'.include "{netlist.resolve()}"' in text
    assert f'.lib "{simcost.models()}" tt' in text
    assert f"tran 20n {stop}\n" in text
    assert f"from={settle} to={stop}" in text
    assert f"stop after {points}\n" in text
    assert not re.search(r"@[A-Z]+@", text)
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text().splitlines()


def test_deck_reads_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/elsewhere/pdk")
    deck = simcost.write_deck(Path(cases.stand_in(tmp_path / "stand_in.spice")), "6u", tmp_path)
    assert '.lib "/elsewhere/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt' in deck.read_text()


def test_deck_refuses_other_stop_times(tmp_path):
    with pytest.raises(simcost.MeasureError):
        simcost.write_deck(Path(cases.stand_in(tmp_path / "stand_in.spice")), "10u", tmp_path)


def test_netlist_count(tmp_path):
    size = simcost.count_netlist(Path(cases.stand_in(tmp_path / "stand_in.spice")))
    assert (size.resistors, size.nodes) == (cases.RESISTORS, cases.NODES)


# Runs that cannot be measured

def test_missing_netlist(tmp_path, capsys):
    path = tmp_path / "absent.spice"
    assert simcost.main(["--netlist", str(path), "--out", str(tmp_path / "run")]) != 0
    assert capsys.readouterr().out.strip() == f"simcost: FAIL: no netlist {path}"


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(simcost.MeasureError, match="ngspice is not on the PATH"):
        simcost.run(cases.stand_in(tmp_path / "stand_in.spice"), "6u", tmp_path / "run")


def test_ngspice_exit_status(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", cases.fake_ngspice(tmp_path / "bin", 1))
    with pytest.raises(simcost.MeasureError, match="ngspice exited with status 1"):
        simcost.run(cases.stand_in(tmp_path / "stand_in.spice"), "40u", tmp_path / "run")


def test_error_in_log_of_clean_exit(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", cases.fake_ngspice(tmp_path / "bin", 0, cases.log(add=cases.TIMESTEP)))
    assert simcost.main(["--netlist", cases.stand_in(tmp_path / "stand_in.spice"),
                         "--stop", "40u", "--out", str(tmp_path / "run")]) != 0


# Real runs on the stand-in

def test_short_run(tmp_path, capsys):
    netlist = cases.stand_in(tmp_path / "stand_in.spice")
    assert simcost.main(["--netlist", netlist, "--stop", "6u", "--out", str(tmp_path / "run")]) == 0
    printed = dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["cpu_s", "tran_s", "timepoints", "iterations", "factor_s", "equations",
                             "fill_ins", "wire_resistors", "nodes"]
    assert printed.pop("factor_s").endswith(" (Matrix reorder time + Matrix factor time)")
    assert all(float(value) > 0 for value in printed.values()), printed
    assert (int(printed["wire_resistors"]), int(printed["nodes"])) == (cases.RESISTORS, cases.NODES)


@pytest.fixture(scope="module")
def long_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("simcost")
    return simcost.run(cases.stand_in(folder / "stand_in.spice"), "40u", folder / "run")


def test_long_run_settles_near_the_ratio(long_run):
    for name in ("cpu_s", "tran_s", "timepoints", "iterations", "factor_s", "equations", "load_ma"):
        assert getattr(long_run, name) > 0, name
    # 2.625 mA: IREF RREF / RP with MS's share, (1 + 1/20) x 2 uA x 12.5 kohm / 10 ohm
    assert cases.HAND_MA == pytest.approx(2.625)
    assert 2.625 / 2 < long_run.load_ma < 2.625 * 2
    assert long_run.load_ripple_ma < 0.01 * long_run.load_ma


def test_long_run_against_hand_calculation(long_run):
    # The loop leaves (GATE - VIN/2)/A across REF and SNS, a few percent of the 25 mV
    # sense at most, so 5 % catches a factor of 2 and a loop of the wrong sign,
    # which ends with MP fully on or off.
    assert long_run.load_ma == pytest.approx(cases.HAND_MA, rel=0.05)
    assert long_run.load_peak_ma < 1.1 * long_run.load_ma
