"""The plot of the worst switch-on: which run it picks, and inputs that must fail."""

import pytest

from orglimitsizer import shortplot

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(lines))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_greatest_overshoot_wins_in_either_order(tmp_path, order):
    lines = ["overshoot,tt lsc=0,0.004,%,layout\n", "overshoot,ss_cold lsc=2e-05,0.061,%,layout\n",
             "limit,tt rsc=0.1,90,mA,layout\n"][::order]
    assert shortplot.worst(write(tmp_path, lines)) == ("ss_cold lsc=2e-05", 0.061)


def test_equal_overshoots_take_the_lowest_inductance(tmp_path):
    lines = ["overshoot,tt lsc=2e-05,0.004,%,layout\n", "overshoot,tt lsc=2e-07,0.004,%,layout\n"]
    assert shortplot.worst(write(tmp_path, lines))[0] == "tt lsc=2e-07"


def test_missing_garbled_or_empty_values_fail(tmp_path):
    with pytest.raises(shortplot.PlotError, match="no "):
        shortplot.worst(tmp_path / "values.csv")
    with pytest.raises(shortplot.PlotError, match="is 'x'"):
        shortplot.worst(write(tmp_path, ["overshoot,tt lsc=0,x,%,layout\n"]))
    with pytest.raises(shortplot.PlotError, match="no overshoot row"):
        shortplot.worst(write(tmp_path, ["limit,tt rsc=0.1,50,mA,layout\n"]))


def test_run_folder_follows_signoff(tmp_path):
    assert shortplot.folder(tmp_path, "tt_cold lsc=2e-05") == tmp_path / "short" / "tt_cold_lsc_2e-05"


def test_wave_reads_three_signals_and_refuses_garble(tmp_path):
    path = tmp_path / "short_wave.txt"
    rows = [f" {k * 1e-7:e} {k * 0.5:e} {k * 1e-7:e} {0.01 * k:e} {k * 1e-7:e} {1.8 - 0.01 * k:e}" for k in range(12)]
    path.write_text("\n".join(rows) + "\n")
    wave = shortplot.read_wave(path)
    assert wave["il"][3] == 1.5 and wave["vout"][3] == 0.03 and wave["gate"][3] == pytest.approx(1.77)
    path.write_text("\n".join(rows[:11] + [" 1e-6 nan? 1e-6 0 1e-6 0"]) + "\n")
    with pytest.raises(shortplot.PlotError, match=":12:"):
        shortplot.read_wave(path)
    path.write_text("\n".join(row.rsplit(" ", 2)[0] for row in rows) + "\n")
    with pytest.raises(shortplot.PlotError, match="4 columns"):
        shortplot.read_wave(path)
    with pytest.raises(shortplot.PlotError, match="no "):
        shortplot.read_wave(tmp_path / "none.txt")
