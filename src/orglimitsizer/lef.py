"""LEF abstract of a drawn block from its GDS: python -m orglimitsizer.lef GDS CELL LEF --pin NAME:DIRECTION:USE ..."""

from __future__ import annotations

import argparse
import pathlib
import sys

import klayout.db as db

from . import tech

# Routing layer names as the sky130 technology LEF spells them
LEF_LAYERS = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4", "met5": "met5"}
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT", "FEEDTHRU", "OUTPUT TRISTATE")
USES = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK")


class LefError(Exception):
    pass


def write(gds_path, cell_name: str, lef_path, pins: dict[str, tuple[str, str]]) -> pathlib.Path:
    pins = {name: _pin_kind(name, kind) for name, kind in pins.items()}
    layout = _read(pathlib.Path(gds_path))
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{gds_path}: no cell named {cell_name}")
    if cell.bbox().empty():
        raise LefError(f"{gds_path}: cell {cell_name} is empty")

    shapes = _pin_shapes(layout, cell, pins, gds_path)
    obstructions = {}
    for metal in LEF_LAYERS:
        drawn = _region(layout, cell, metal)
        for pin in shapes.values():
            drawn -= pin.get(metal, db.Region())
        if not drawn.is_empty():
            obstructions[metal] = drawn

    text = _render(cell_name, cell.bbox(), layout.dbu, pins, shapes, obstructions)
    lef_path = pathlib.Path(lef_path)
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    lef_path.write_text(text)
    return lef_path


def _pin_kind(name: str, kind) -> tuple[str, str]:
    try:
        direction, use = (" ".join(str(word).upper().split()) for word in kind)
    except (TypeError, ValueError):
        raise LefError(f"pin {name}: expected (direction, use), got {kind!r}") from None
    if direction not in DIRECTIONS:
        raise LefError(f"pin {name}: direction {direction!r} is none of {', '.join(DIRECTIONS)}")
    if use not in USES:
        raise LefError(f"pin {name}: use {use!r} is none of {', '.join(USES)}")
    return direction, use


def _read(path: pathlib.Path) -> db.Layout:
    if not path.is_file():
        raise LefError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path}: not a readable layout ({error})") from None
    return layout


def _region(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _pin_shapes(layout, cell, pins, gds_path) -> dict[str, dict[str, db.Region]]:
    shapes: dict[str, dict[str, db.Region]] = {}
    owner: dict[tuple[str, str], str] = {}
    for metal in LEF_LAYERS:
        index = layout.find_layer(*tech.LAYERS[f"{metal}.pin"])
        if index is None:
            continue
        pin_layer = _region(layout, cell, f"{metal}.pin")

        # Only the top cell's texts are ports
        for text in cell.shapes(index).each(db.Shapes.STexts):
            name = text.text_string
            point = text.text_pos
            where = f"{name} at ({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f}) on {metal}.pin"
            if name not in pins:
                raise LefError(f"{gds_path}: label {where} is not a port of {cell.name}")
            under = [polygon for polygon in pin_layer.each() if polygon.inside(point)]
            if not under:
                raise LefError(f"{gds_path}: label {where} has no pin shape under it")
            for polygon in under:
                key = (metal, str(polygon))
                if owner.setdefault(key, name) != name:
                    raise LefError(f"{gds_path}: labels {owner[key]} and {name} share one pin shape on {metal}")
                shapes.setdefault(name, {}).setdefault(metal, db.Region()).insert(polygon)

    missing = [name for name in pins if name not in shapes]
    if missing:
        raise LefError(f"{gds_path}: no label in {cell.name} for port {', '.join(missing)}")
    return shapes


def _render(cell_name, bbox: db.Box, dbu: float, pins, shapes, obstructions) -> str:
    origin = bbox.p1

    def um(value: int) -> str:
        return f"{value * dbu:.3f}"

    def geometry(region: db.Region, indent: str) -> list[str]:
        lines = []
        for polygon in region.merged().each():
            for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                if piece.is_box():
                    box = piece.bbox()
                    lines.append(f"{indent}RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;")
                else:
                    points = " ".join(f"{um(point.x)} {um(point.y)}" for point in piece.each_point_hull())
                    lines.append(f"{indent}POLYGON {points} ;")
        return sorted(lines, key=lambda line: [float(word) for word in line.split()[1:-1]])

    # Shapes keep the GDS coordinates, and ORIGIN moves the lower left corner onto the placement point.
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell_name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {cell_name} ;",
             f"  ORIGIN {um(-origin.x)} {um(-origin.y)} ;",
             f"  SIZE {um(bbox.width())} BY {um(bbox.height())} ;"]

    for name, (direction, use) in pins.items():
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal, region in shapes[name].items():
            lines.append(f"      LAYER {LEF_LAYERS[metal]} ;")
            lines += geometry(region, "        ")
        lines += ["    END", f"  END {name}"]

    if obstructions:
        lines.append("  OBS")
        for metal, region in obstructions.items():
            lines.append(f"    LAYER {LEF_LAYERS[metal]} ;")
            lines += geometry(region, "      ")
        lines.append("  END")

    lines += [f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def _parse_pin(text: str) -> tuple[str, tuple[str, str]]:
    parts = text.split(":")
    if len(parts) != 3 or not all(parts):
        raise argparse.ArgumentTypeError(f"expected NAME:DIRECTION:USE, got {text!r}")
    return parts[0], (parts[1], parts[2])


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m orglimitsizer.lef",
                                     description="Write the LEF abstract of a drawn block from its GDS.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("lef")
    parser.add_argument("--pin", action="append", type=_parse_pin, default=[], metavar="NAME:DIRECTION:USE",
                        help="a port, for example VIN:INOUT:POWER (repeat for each port)")
    arguments = parser.parse_args(argv)

    pins = {}
    for name, kind in arguments.pin:
        if name in pins:
            parser.error(f"pin {name} given twice")
        pins[name] = kind

    try:
        path = write(arguments.gds, arguments.cell, arguments.lef, pins)
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    print(f"lef: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
