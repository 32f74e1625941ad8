import os
import re
import sys
from pathlib import Path

import pytest

from orglimitsizer import sensecopy

# tests/cases is a plain folder, not a package
sys.path.insert(0, str(Path(__file__).parent / "cases"))
import sensecopy_cases as cases  # noqa: E402
import simcost_cases  # noqa: E402

LABELS = [sensecopy.LOAD, sensecopy.VIN, sensecopy.GATE, sensecopy.SENSE, sensecopy.REF,
          sensecopy.ITERATIONS, sensecopy.LOAD_TIME, sensecopy.ANALYSIS_TIME]


def fails(text: str) -> str:
    with pytest.raises(sensecopy.MeasureError) as error:
        sensecopy.parse_log(text, "tt", cases.GAIN)
    return str(error.value)


def result(corrected_ma: float) -> sensecopy.Result:
    return sensecopy.Result(corner="tt", load_ma=corrected_ma, corrected_ma=corrected_ma, offset_uv=0,
                            gate_v=0.9, sense_mv=43, iterations=10, load_s=2, analysis_s=2)


# Log parser

def test_parser_reads_every_figure():
    found = sensecopy.parse_log(cases.LOG, "tt", cases.GAIN)
    for name, value in cases.FIGURES.items():
        assert getattr(found, name) == pytest.approx(value), name
    assert found.offset_uv == pytest.approx(cases.OFFSET_V * 1e6)
    assert found.corrected_ma == pytest.approx(cases.CORRECTED_MA)


def test_correction_follows_the_offset_sign():
    # GATE above mid-rail leaves REF above SNS, so the loop runs high and the correction lowers it
    high = sensecopy.parse_log(cases.log(replace=(sensecopy.GATE, "1.2")), "tt", cases.GAIN)
    low = sensecopy.parse_log(cases.log(replace=(sensecopy.GATE, "0.6")), "tt", cases.GAIN)
    assert high.corrected_ma < high.load_ma
    assert low.corrected_ma > low.load_ma


@pytest.mark.parametrize("label", LABELS)
def test_missing_item_fails(label):
    assert fails(cases.log(drop=label)) == f"no '{label}' in the ngspice log"


@pytest.mark.parametrize("label", LABELS)
def test_garbled_number_fails(label):
    assert fails(cases.log(replace=(label, "4.8.1"))) == f"'{label}' is '4.8.1', not a number"


@pytest.mark.parametrize("label", [sensecopy.LOAD, sensecopy.GATE, sensecopy.SENSE])
def test_not_a_number_fails(label):
    assert fails(cases.log(replace=(label, "nan"))) == f"'{label}' is nan"


def test_no_convergence_fails():
    assert fails(cases.log(add=cases.NO_CONVERGENCE)) == "ngspice reported: op simulation(s) aborted"


def test_singular_matrix_on_the_way_passes():
    text = cases.log(add="Warning: singular matrix:  check node xdut.gate\nNote: Dynamic gmin stepping completed\n")
    assert sensecopy.parse_log(text, "tt", cases.GAIN).load_ma == cases.FIGURES["load_ma"]


def test_error_line_fails():
    message = fails(cases.log(add="Error: no such vector sense_mv\n"))
    assert message == "ngspice reported: Error: no such vector sense_mv"


# GATE against the rails

@pytest.mark.parametrize("gate", [sensecopy.RAIL_MARGIN, 1.8 - sensecopy.RAIL_MARGIN])
def test_gate_at_the_margin_passes(gate):
    assert sensecopy.parse_log(cases.log(replace=(sensecopy.GATE, f"{gate:.6f}")), "tt").gate_v == gate


@pytest.mark.parametrize("gate", [sensecopy.RAIL_MARGIN - 1e-4, 1.8 - sensecopy.RAIL_MARGIN + 1e-4, -0.3, 2.5])
def test_gate_past_the_margin_fails(gate):
    assert "so the loop is open" in fails(cases.log(replace=(sensecopy.GATE, f"{gate:.6f}")))


@pytest.mark.parametrize("label, value", [(sensecopy.REF, "-0.2"), (sensecopy.SENSE, "0"),
                                          (sensecopy.SENSE, "950")])
def test_reference_or_sense_off_the_rail_fails(label, value):
    assert "not just below it" in fails(cases.log(replace=(label, value)))


# Band around the nominal limit

@pytest.mark.parametrize("error", [-0.99, 0.0, 0.99])
def test_inside_the_band(error):
    assert result(sensecopy.NOMINAL_MA * (1 + error / 100)).inside()


@pytest.mark.parametrize("error", [-1.01, 1.01])
def test_outside_the_band(error):
    found = result(sensecopy.NOMINAL_MA * (1 + error / 100))
    assert not found.inside()
    assert sensecopy.table([found])[1].endswith("outside 1%")


def test_table_spread_and_count():
    lines = sensecopy.table([result(50.0), result(50.6)])
    assert lines[-1] == "spread 0.600 mA, 1 of 2 corners within 1% of 50.05 mA"


# Corners and models

def test_reads_the_locked_corners():
    corners = {corner.name: corner for corner in sensecopy.read_corners()}
    assert len(corners) == 7
    assert (corners["tt"].res, corners["tt"].cap) == ("nom", "nom")
    assert (corners["ss_hot"].process, corners["ss_hot"].res, corners["ss_hot"].cap) == ("ss", "high", "high")
    assert (corners["ff_cold"].vdd, corners["ff_cold"].res) == (1.98, "low")
    assert all(corner.rload == 0.1 and corner.cdom == 100e-12 for corner in corners.values())


@pytest.mark.parametrize("text, message", [
    (cases.BAD_LEVEL, "corner ss_hot: res 'slow' is not one of nom, high, low"),
    (cases.NO_PROCESS, "corner ss_hot has no process"),
])
def test_bad_corner_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(sensecopy.MeasureError, match=re.escape(message)):
        sensecopy.read_corners(path)


def test_no_corner_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(cases.NO_CORNERS)
    with pytest.raises(sensecopy.MeasureError, match="lists no corners"):
        sensecopy.read_corners(path)


def test_models_follow_the_resistor_corner():
    corners = {corner.name: corner for corner in sensecopy.read_corners()}
    high = "\n".join(sensecopy.model_lines(corners["ss_hot"]))
    assert "parameters_fet_ss.spice" in high and "parameters_res_high.spice" in high
    assert "rescap/res_high__cap_high__lin.spice" in high
    typical = "\n".join(sensecopy.model_lines(corners["tt"]))
    assert "parameters_res_nom.spice" in typical and "rescap/res_typical__cap_typical.spice" in typical
    low = "\n".join(sensecopy.model_lines(corners["ff_cold"]))
    assert "corners/ff.spice" in low and "parameters_cap_low.spice" in low


def test_missing_model_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(sensecopy.MeasureError, match="corner tt: no continuous/parameters_fet_tt.spice"):
        sensecopy.model_lines(sensecopy.read_corners()[0])


def test_deck_fills_every_field(tmp_path):
    netlist = Path(simcost_cases.stand_in(tmp_path / "stand_in.spice"))
    corner = [corner for corner in sensecopy.read_corners() if corner.name == "ss_cold"][0]
    deck = sensecopy.write_deck(netlist, corner, tmp_path / "run")
    text = deck.read_text()
    assert f'.include "{netlist.resolve()}"' in text
    assert ".temp -40\n" in text and "Vin vin 0 1.62\n" in text
    assert f"v(gate)={sensecopy.GATE_START['ss_cold']:g}" in text
    assert f"write {sensecopy.RAW} all" in text
    assert not re.search(r"@[A-Z]+@", text)
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text().splitlines()


# Runs that cannot be measured

def test_missing_netlist(tmp_path, capsys):
    path = tmp_path / "absent.spice"
    assert sensecopy.main(["--netlist", str(path), "--out", str(tmp_path / "run")]) != 0
    assert capsys.readouterr().out.strip() == f"sensecopy: FAIL: no netlist {path}"


def test_unknown_corner(tmp_path):
    with pytest.raises(sensecopy.MeasureError, match="no corner sf_hot"):
        sensecopy.run(simcost_cases.stand_in(tmp_path / "stand_in.spice"), tmp_path / "run", names=["sf_hot"])


def fake_path(tmp_path, status: int, text: str) -> str:
    """The fake ngspice ahead of the real PATH, which its script needs for cat."""
    return simcost_cases.fake_ngspice(tmp_path / "bin", status, text) + os.pathsep + os.environ["PATH"]


def test_ngspice_exit_status(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_path(tmp_path, 1, cases.LOG))
    with pytest.raises(sensecopy.MeasureError, match="tt: ngspice exited with status 1"):
        sensecopy.run(simcost_cases.stand_in(tmp_path / "stand_in.spice"), tmp_path / "run", names=["tt"])


def test_garbled_log_of_clean_exit(tmp_path, monkeypatch, capsys):
    garbled = cases.log(replace=(sensecopy.LOAD, "nan("))
    monkeypatch.setenv("PATH", fake_path(tmp_path, 0, garbled))
    assert sensecopy.main(["--netlist", simcost_cases.stand_in(tmp_path / "stand_in.spice"),
                           "--corner", "tt", "--out", str(tmp_path / "run")]) != 0
    assert "'load_ma' is 'nan(', not a number" in capsys.readouterr().out


def test_empty_log_of_clean_exit(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_path(tmp_path, 0, ""))
    with pytest.raises(sensecopy.MeasureError, match="no 'load_ma' in the ngspice log"):
        sensecopy.run(simcost_cases.stand_in(tmp_path / "stand_in.spice"), tmp_path / "run", names=["tt"])


# A real run on the stand-in

def test_stand_in_settles_at_its_ratio(tmp_path):
    found = sensecopy.run(simcost_cases.stand_in(tmp_path / "stand_in.spice"), tmp_path / "run",
                          names=["tt", "ss_hot"])
    assert [item.corner for item in found] == ["tt", "ss_hot"]
    for item in found:
        # the stand-in has no wire resistance to speak of, so it lands on its own ratio
        assert item.corrected_ma == pytest.approx(simcost_cases.HAND_MA, rel=0.01), item.corner
        assert abs(item.offset_uv) < 100
        assert item.cpu_s > 0 and item.wall_s > 0
