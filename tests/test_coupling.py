import pathlib

import klayout.db as db
import pytest

from orglimitsizer import coupling, tech

CASE = pathlib.Path(__file__).parent / "cases" / "coupling_case.spice"


def test_hand_counted_case():
    figures = coupling.netlist_figures(CASE)
    assert figures == coupling.Figures(resistors=3, capacitors=4, devices=2, nodes=7, coupling=3, pairs=2)


@pytest.mark.parametrize("change, message", [
    (("R3 B B__t0 3", "R3 B B__t0"), "not a two-node element"),
    (("R3 B B__t0 3", "R3 B B__t0 three"), "no value"),
    (("R3 B B__t0 3", "Q3 B B__t0 3"), "unread line"),
    (("X2 x__n0 VSS sky130_fd_pr__res_high_po_0p35 l=60", "X2 l=60"), "without terminals"),
    ((".ends case", ""), "no .ends"),
    ((".subckt case A B VSS", ""), "outside a subcircuit"),
])
def test_garbled_netlist_fails(tmp_path, change, message):
    path = tmp_path / "garbled.spice"
    path.write_text(CASE.read_text().replace(*change))
    with pytest.raises(ValueError, match=message):
        coupling.netlist_figures(path)


def test_empty_subcircuit_and_missing_file_fail(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt empty A\n.ends empty\n")
    with pytest.raises(ValueError, match="no elements"):
        coupling.netlist_figures(path)
    with pytest.raises(FileNotFoundError):
        coupling.netlist_figures(tmp_path / "absent.spice")


def _gds(tmp_path, via: bool) -> pathlib.Path:
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("case")

    def box(name, x1, y1, x2, y2):
        cell.shapes(layout.layer(*tech.LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))

    box("met3", 0, 0, 10, 0.4)
    box("met4", 2, -2, 2.4, 2)
    box("met4", 6, -2, 6.4, 2)
    box("met2", 4, -2, 4.3, 2)
    if via:
        box("via3", 2.1, 0.1, 2.3, 0.3)
        box("via2", 4.05, 0.1, 4.25, 0.3)
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("via, counts", [(False, {"met3/met4": 2, "met2/met3": 1}),
                                         (True, {"met3/met4": 1, "met2/met3": 0})])
def test_via_free_overlaps(tmp_path, via, counts):
    assert coupling.via_free_overlaps(_gds(tmp_path, via), "case") == counts


def test_overlaps_of_a_missing_cell_fail(tmp_path):
    with pytest.raises(ValueError, match="no cell"):
        coupling.via_free_overlaps(_gds(tmp_path, False), "absent")
