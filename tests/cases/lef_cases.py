"""Small drawn blocks for the LEF writer's tests, and a reader for what it writes."""

from __future__ import annotations

import klayout.db as db

from orglimitsizer.layout import geometry

CELL = "blk"

PINS = {"A": ("INPUT", "SIGNAL"), "B": ("OUTPUT", "ANALOG"), "C": ("INOUT", "GROUND")}

# Port shapes as drawn (um)
PIN_SHAPES = {
    "A": ("li1", (0.2, 0.2, 0.6, 0.6)),
    "B": ("met1", (2.6, 0.2, 3.0, 0.6)),
    "C": ("met2", (1.0, 1.0, 1.4, 2.6)),
}

# The well sets the outline: it reaches below and left of the origin
OUTLINE = (-0.5, -0.4, 4.0, 3.0)


def block(path, *, extra_labels=(), stray_texts=()) -> str:
    """Write the test block to `path`; extra labels get a pin box, stray texts get none."""
    layout = geometry.new_layout()
    top = layout.create_cell(CELL)
    geometry.rect(top, "nwell", *OUTLINE)

    # Ports and their wires
    geometry.rect(top, "li", 0.2, 0.2, 0.6, 2.0)
    geometry.label(top, "li", "A", db.DBox(0.2, 0.2, 0.6, 0.6))
    geometry.rect(top, "met1", 1.0, 0.2, 3.0, 0.6)
    geometry.label(top, "met1", "B", db.DBox(2.6, 0.2, 3.0, 0.6))
    geometry.rect(top, "met2", 1.0, 1.0, 1.4, 2.6)
    geometry.label(top, "met2", "C", db.DBox(1.0, 1.0, 1.4, 2.6))

    # Inner wiring, partly in a subcell
    geometry.rect(top, "met1", 1.0, 1.0, 3.0, 1.4)
    geometry.rect(top, "met3", 0.0, 2.0, 3.5, 2.6)
    inner = layout.create_cell("blk_inner")
    geometry.rect(inner, "met1", 0.0, 0.0, 1.2, 0.2)
    geometry.rect(inner, "met1", 1.0, 0.0, 1.2, 1.0)
    geometry.rect(inner, "met4", 0.0, 0.0, 2.0, 1.0)
    top.insert(db.DCellInstArray(inner.cell_index(), db.DTrans(2.0, 1.8)))

    for name, metal, box in extra_labels:
        geometry.label(top, metal, name, box)
    for name, metal, x, y in stray_texts:
        top.shapes(geometry.layer(layout, f"{metal}.pin")).insert(db.DText(name, db.DTrans(x, y)))

    layout.write(str(path))
    return str(path)


def drawn_metal(gds_path) -> dict[str, db.Region]:
    """Every drawn metal of the block, flattened, by LEF layer name (in dbu of 1 nm)."""
    layout = db.Layout()
    layout.read(str(gds_path))
    top = layout.cell(CELL)
    names = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20)}
    metal = {}
    for name, (number, datatype) in names.items():
        index = layout.find_layer(number, datatype)
        metal[name] = db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()
    return metal


def parse(text: str) -> dict:
    """Read back one MACRO: origin, size, pins with their rectangles, and OBS rectangles (um)."""
    macro = {"pins": {}, "obs": {}}
    target = None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        keyword = words[0]
        if keyword == "ORIGIN":
            macro["origin"] = (float(words[1]), float(words[2]))
        elif keyword == "SIZE":
            macro["size"] = (float(words[1]), float(words[3]))
        elif keyword == "CLASS":
            macro["class"] = words[1]
        elif keyword == "PIN":
            pin = macro["pins"][words[1]] = {"layers": {}}
        elif keyword == "DIRECTION":
            pin["direction"] = " ".join(words[1:])
        elif keyword == "USE":
            pin["use"] = words[1]
        elif keyword == "PORT":
            target = pin["layers"]
        elif keyword == "OBS":
            target = macro["obs"]
        elif keyword == "LAYER":
            rects = target.setdefault(words[1], [])
        elif keyword == "RECT":
            rects.append(tuple(float(word) for word in words[1:5]))
        elif keyword not in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "MACRO", "FOREIGN", "END"):
            raise ValueError(f"unexpected LEF line: {line!r}")
    return macro


def region(rects) -> db.Region:
    """Rectangles in um as a merged region in dbu of 1 nm."""
    shapes = db.Region()
    for x1, y1, x2, y2 in rects:
        shapes.insert(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
    return shapes.merged()
