import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from orglimitsizer import lef

# tests/cases is a plain folder, not a package
sys.path.insert(0, str(pathlib.Path(__file__).parent / "cases"))
import lef_cases  # noqa: E402


@pytest.fixture
def gds(tmp_path):
    return lef_cases.block(tmp_path / "blk.gds")


@pytest.fixture
def macro(gds, tmp_path):
    path = lef.write(gds, lef_cases.CELL, tmp_path / "lef" / "blk.lef", lef_cases.PINS)
    return lef_cases.parse(path.read_text())


# Outline

def test_size_and_origin(macro):
    left, bottom, right, top = lef_cases.OUTLINE
    assert macro["class"] == "BLOCK"
    assert macro["size"] == pytest.approx((right - left, top - bottom), abs=1e-9)
    assert macro["origin"] == pytest.approx((-left, -bottom), abs=1e-9)


def test_coordinates_have_three_decimals(gds, tmp_path):
    text = lef.write(gds, lef_cases.CELL, tmp_path / "blk.lef", lef_cases.PINS).read_text()
    numbers = [word for line in text.splitlines() if line.split()[:1] in (["RECT"], ["SIZE"], ["ORIGIN"])
               for word in line.split() if word[0].isdigit() or word[0] == "-"]
    assert numbers
    assert all(len(number.split(".")[1]) == 3 for number in numbers)


# Pins

def test_pins_in_order_with_kind(macro):
    assert list(macro["pins"]) == list(lef_cases.PINS)
    for name, (direction, use) in lef_cases.PINS.items():
        assert macro["pins"][name]["direction"] == direction
        assert macro["pins"][name]["use"] == use


def test_pin_layers_and_rectangles(macro):
    for name, (layer, box) in lef_cases.PIN_SHAPES.items():
        layers = macro["pins"][name]["layers"]
        assert list(layers) == [layer]
        assert layers[layer] == [pytest.approx(box, abs=1e-9)]


def test_port_labelled_on_two_metals(tmp_path):
    gds = lef_cases.block(tmp_path / "blk.gds", extra_labels=[("C", "met3", db.DBox(0.0, 2.0, 0.4, 2.6))])
    path = lef.write(gds, lef_cases.CELL, tmp_path / "blk.lef", lef_cases.PINS)
    macro = lef_cases.parse(path.read_text())
    assert macro["pins"]["C"]["layers"] == {"met2": [pytest.approx((1.0, 1.0, 1.4, 2.6), abs=1e-9)],
                                            "met3": [pytest.approx((0.0, 2.0, 0.4, 2.6), abs=1e-9)]}
    assert macro["obs"]["met3"] == [pytest.approx((0.4, 2.0, 3.5, 2.6), abs=1e-9)]


def test_unknown_direction(gds, tmp_path):
    pins = dict(lef_cases.PINS, A=("SIDEWAYS", "SIGNAL"))
    with pytest.raises(lef.LefError, match="direction"):
        lef.write(gds, lef_cases.CELL, tmp_path / "blk.lef", pins)


# Obstructions

def test_obs_covers_all_other_metal(gds, macro):
    for layer, metal in lef_cases.drawn_metal(gds).items():
        pins = lef_cases.region(rect for pin in macro["pins"].values() for rect in pin["layers"].get(layer, []))
        obs = lef_cases.region(macro["obs"].get(layer, []))
        assert (metal - pins - obs).is_empty(), layer
        assert (obs & pins).is_empty(), layer
        assert (obs - metal).is_empty(), layer


def test_obs_layers(macro):
    # met2 holds only pin C, drawn over its whole wire
    assert sorted(macro["obs"]) == ["li1", "met1", "met3", "met4"]


def test_obs_includes_subcell_metal(macro):
    obs = lef_cases.region(macro["obs"]["met4"])
    assert (obs ^ lef_cases.region([(2.0, 1.8, 4.0, 2.8)])).is_empty()


# Errors

def test_port_without_label(gds, tmp_path):
    pins = dict(lef_cases.PINS, D=("INOUT", "SIGNAL"))
    with pytest.raises(lef.LefError, match="no label .* for port D"):
        lef.write(gds, lef_cases.CELL, tmp_path / "blk.lef", pins)


def test_label_not_a_port(tmp_path):
    gds = lef_cases.block(tmp_path / "blk.gds", extra_labels=[("X", "met1", db.DBox(1.0, 1.0, 1.4, 1.4))])
    with pytest.raises(lef.LefError, match="label X .* is not a port"):
        lef.write(gds, lef_cases.CELL, tmp_path / "blk.lef", lef_cases.PINS)


def test_label_without_pin_shape(tmp_path):
    gds = lef_cases.block(tmp_path / "blk.gds", stray_texts=[("B", "met1", 1.2, 1.2)])
    with pytest.raises(lef.LefError, match="label B .* has no pin shape"):
        lef.write(gds, lef_cases.CELL, tmp_path / "blk.lef", lef_cases.PINS)


def test_two_labels_on_one_pin_shape(tmp_path):
    gds = lef_cases.block(tmp_path / "blk.gds", stray_texts=[("A", "met1", 2.8, 0.4)])
    with pytest.raises(lef.LefError, match="share one pin shape"):
        lef.write(gds, lef_cases.CELL, tmp_path / "blk.lef", lef_cases.PINS)


def test_garbage_gds(tmp_path):
    gds = tmp_path / "blk.gds"
    gds.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(lef.LefError, match="not a readable layout"):
        lef.write(gds, lef_cases.CELL, tmp_path / "blk.lef", lef_cases.PINS)


def test_missing_gds(tmp_path):
    with pytest.raises(lef.LefError, match="no such file"):
        lef.write(tmp_path / "absent.gds", lef_cases.CELL, tmp_path / "blk.lef", lef_cases.PINS)


def test_missing_cell(gds, tmp_path):
    with pytest.raises(lef.LefError, match="no cell named nocell"):
        lef.write(gds, "nocell", tmp_path / "blk.lef", lef_cases.PINS)


def test_nothing_written_on_error(gds, tmp_path):
    with pytest.raises(lef.LefError):
        lef.write(gds, "nocell", tmp_path / "blk.lef", lef_cases.PINS)
    assert not (tmp_path / "blk.lef").exists()


# Command line

def pin_options(pins):
    return [option for name, (direction, use) in pins.items() for option in ("--pin", f"{name}:{direction}:{use}")]


def test_command_line(gds, tmp_path):
    path = tmp_path / "blk.lef"
    assert lef.main([gds, lef_cases.CELL, str(path), *pin_options(lef_cases.PINS)]) == 0
    assert list(lef_cases.parse(path.read_text())["pins"]) == list(lef_cases.PINS)


def test_command_line_exit_status(gds, tmp_path):
    command = [sys.executable, "-m", "orglimitsizer.lef", gds, lef_cases.CELL, str(tmp_path / "blk.lef")]
    good = subprocess.run(command + pin_options(lef_cases.PINS), capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    missing = subprocess.run(command + pin_options({"A": ("INPUT", "SIGNAL")}), capture_output=True, text=True)
    assert missing.returncode != 0
    assert "label B" in missing.stderr


def test_command_line_bad_pin_option(gds, tmp_path):
    with pytest.raises(SystemExit) as exit_info:
        lef.main([gds, lef_cases.CELL, str(tmp_path / "blk.lef"), "--pin", "A:INPUT"])
    assert exit_info.value.code != 0
