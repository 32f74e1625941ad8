"""The powerup tables: reading the runs, picking the worst, and the saved starting point."""

import pytest

from orglimitsizer import powerup


def write_run(spec, corner, case, text):
    folder = spec / "powerup" / f"{corner}_case_{case}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_a_run_reads_its_decided_figures_and_notes(tmp_path):
    write_run(tmp_path, "tt", 21, "back = 50.5 from=1\npowerup case 21: 50.5 mA\nvout_min_v = -0.34\nend_ok = 1\n")
    run = powerup.read_runs(tmp_path, ["tt"], [21])[0]
    assert run.figures == {"vout_min_v": -0.34, "end_ok": 1.0}
    assert run.notes == ["powerup case 21: 50.5 mA"]
    assert run.misses() == ["undershoot"]


def test_a_run_folder_named_with_a_float_case_is_found(tmp_path):
    write_run(tmp_path, "tt", "7.0", "end_ok = 1\n")
    assert powerup.read_runs(tmp_path, ["tt"], [7])[0].case == 7


@pytest.mark.parametrize("text, message", [
    ("vout_min_v = -0.1\n", "no end_ok"),
    ("vout_min_v = x\nend_ok = 1\n", "is not a number"),
    ("end_ok = 1\nend_ok = 1\n", "printed twice"),
    ("end_ok = 0.5\n", "end_ok = 0.5"),
    ("Error: no such vector gate\nend_ok = 1\n", "Error"),
    ("Note: Transient op started\nend_ok = 1\n", "Transient op started"),
])
def test_garbled_or_unfinished_runs_fail(tmp_path, text, message):
    write_run(tmp_path, "tt", 20, text)
    with pytest.raises(powerup.RunError, match=message):
        powerup.read_runs(tmp_path, ["tt"], [20])


def test_a_missing_run_fails(tmp_path):
    write_run(tmp_path, "tt", 20, "end_ok = 1\n")
    with pytest.raises(powerup.RunError, match="no .*ss_cold_case_20"):
        powerup.read_runs(tmp_path, ["tt", "ss_cold"], [20])


@pytest.mark.parametrize("values, missed", [
    ({"end_ok": 1, "overshoot_pct": 34.9}, []),
    ({"end_ok": 1, "overshoot_pct": 35.1}, ["overshoot"]),
    ({"end_ok": 1, "vout_min_v": -0.299}, []),
    ({"end_ok": 1, "vout_min_v": -0.301}, ["undershoot"]),
    ({"end_ok": 1, "ilim_ma": 42.4}, ["limit"]),
    ({"end_ok": 1, "ilim_ma": 42.6}, []),
    ({"end_ok": 1, "ilim_ma": 57.4}, []),
    ({"end_ok": 1, "ilim_ma": 57.6}, ["limit"]),
    ({"end_ok": 0}, ["not as asked at the end"]),
])
def test_misses_just_past_each_bound(values, missed):
    assert powerup.Run("tt", 1, {name: float(value) for name, value in values.items()}, []).misses() == missed


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_each_figure_in_either_order(order):
    runs = [powerup.Run("tt", 7, {"overshoot_pct": 0.1, "vout_min_v": -0.2, "ilim_ma": 49.0, "end_ok": 1}, []),
            powerup.Run("ss_cold", 7, {"overshoot_pct": 0.3, "vout_min_v": -0.5, "ilim_ma": 51.0, "end_ok": 1}, [])][::order]
    found = powerup.worst(runs)
    assert found["overshoot_pct"] == (0.3, "ss_cold case 7")
    assert found["vout_min_v"] == (-0.5, "ss_cold case 7")
    assert found["ilim_ma_low"] == (49.0, "tt case 7")
    assert found["ilim_ma_high"] == (51.0, "ss_cold case 7")


def test_cases_read_as_ranges_and_lists():
    assert powerup.parse_cases("1-3,20") == [1, 2, 3, 20]
    with pytest.raises(powerup.RunError):
        powerup.parse_cases("1-x")


LOG = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
gate                                  0.8945
xctrl.vc                              0.9897
lload#branch                          0.0505

No. of Data Rows : 438
"""

RAW = """Title: * run
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(gate)\tvoltage
\t2\tv(xctrl.vc)\tvoltage
\t3\ti(lload)\tcurrent
Values:
 0\t0.000000e+00
\t0.0
\t0.0
\t0.0
 1\t5.990000e-05
\t0.8947
\t0.8897
\t0.0504
"""


def test_saved_state_against_the_long_case(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    (tmp_path / "state.raw").write_text(RAW)
    time, reached = powerup.last_point(tmp_path / "state.raw")
    found = powerup.differences(powerup.initial_solution(tmp_path / "run.log"), reached)
    assert time == pytest.approx(59.9e-6)
    assert found[0] == (pytest.approx(0.1), "xctrl.vc")
    assert [name for _, name in found] == ["xctrl.vc", "gate", "lload#branch"]


def test_saved_state_inputs_that_must_fail(tmp_path):
    (tmp_path / "run.log").write_text("no solution here\n")
    with pytest.raises(powerup.RunError, match="no Initial Transient Solution"):
        powerup.initial_solution(tmp_path / "run.log")
    (tmp_path / "run.log").write_text(LOG.replace("0.8945", "x"))
    with pytest.raises(powerup.RunError, match="unreadable"):
        powerup.initial_solution(tmp_path / "run.log")
    (tmp_path / "state.raw").write_text(RAW.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(powerup.RunError, match="whole points"):
        powerup.last_point(tmp_path / "state.raw")
    with pytest.raises(powerup.RunError, match="share no names"):
        powerup.differences({"gate": 1.0}, {"vout": 1.0})
    with pytest.raises(powerup.RunError, match="no "):
        powerup.last_point(tmp_path / "missing.raw")
