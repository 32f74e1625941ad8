"""Design aid: the size of an extracted netlist and its net-to-net coupling, and the via-free overlaps of a layout.

Signoff names every piece of a net NET__*, so a node's net is its name up to
the first double underscore. Coupling to VSS (or node 0) is a load, not a
coupling between two nets, and is left out of the coupled figures.
"""

from __future__ import annotations

import argparse
import dataclasses
import itertools
import pathlib
import sys

from .rcgroups import net_of, spice_cards

GROUND = {"vss", "0"}


@dataclasses.dataclass
class Figures:
    resistors: int
    capacitors: int
    devices: int
    nodes: int
    coupling: int            # capacitors between two nets, neither of them VSS
    pairs: int               # pairs of nets that such capacitors join


def netlist_figures(path: pathlib.Path) -> Figures:
    """Count the elements, nodes and couplings of one extracted subcircuit; any line it cannot read is an error."""
    text = pathlib.Path(path).read_text()
    resistors = capacitors = devices = coupling = 0
    nodes: set[str] = set()
    pairs: set[tuple[str, str]] = set()
    inside = False
    for number, words in spice_cards(str(path), text.splitlines()):
        line = " ".join(words)
        head = words[0].lower()
        if head == ".subckt":
            inside = True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            raise ValueError(f"{path}:{number}: outside a subcircuit: {line.strip()}")
        if head[0] in "rc":
            if len(words) != 4:
                raise ValueError(f"{path}:{number}: not a two-node element: {line.strip()}")
            try:
                float(words[3])
            except ValueError:
                raise ValueError(f"{path}:{number}: no value: {line.strip()}") from None
            nodes.update(words[1:3])
            if head[0] == "r":
                resistors += 1
                continue
            capacitors += 1
            first, second = net_of(words[1]), net_of(words[2])
            if first != second and first.lower() not in GROUND and second.lower() not in GROUND:
                coupling += 1
                pairs.add(tuple(sorted((first, second))))
        elif head[0] == "x":
            terminals = list(itertools.takewhile(lambda word: "=" not in word, words[1:]))
            if len(terminals) < 2:
                raise ValueError(f"{path}:{number}: a device without terminals: {line.strip()}")
            devices += 1
            nodes.update(terminals[:-1])
        else:
            raise ValueError(f"{path}:{number}: unread line: {line.strip()}")
    if inside:
        raise ValueError(f"{path}: the subcircuit has no .ends")
    if not resistors + capacitors + devices:
        raise ValueError(f"{path}: no elements")
    return Figures(resistors, capacitors, devices, len(nodes), coupling, len(pairs))


def via_free_overlaps(gds: pathlib.Path, cell: str) -> dict[str, int]:
    """Overlaps of met3 with met4 and of met2 with met3, merged per layer, that touch no via between the two."""
    import klayout.db as db

    from . import tech

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{gds} has no cell {cell}")

    def region(name: str) -> db.Region:
        return db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()

    counts = {}
    for lower, upper, via in (("met3", "met4", "via3"), ("met2", "met3", "via2")):
        counts[f"{lower}/{upper}"] = (region(lower) & region(upper)).merged().not_interacting(region(via)).count()
    return counts


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m orglimitsizer.coupling", description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", action="append", default=[], type=pathlib.Path, help="extracted netlist")
    parser.add_argument("--gds", type=pathlib.Path, help="layout to count via-free overlaps in")
    parser.add_argument("--cell", help="cell of --gds")
    args = parser.parse_args(argv)
    if not args.netlist and not args.gds:
        parser.error("nothing to count: give --netlist or --gds")
    if args.gds and not args.cell:
        parser.error("--gds needs --cell")
    for path in args.netlist:
        figures = netlist_figures(path)
        print(f"{path}: {figures.resistors} resistors, {figures.capacitors} capacitors, {figures.devices} devices, "
              f"{figures.nodes} nodes, {figures.coupling} coupling capacitors between {figures.pairs} pairs of nets")
    if args.gds:
        counts = via_free_overlaps(args.gds, args.cell)
        print(f"{args.gds} {args.cell}: " + ", ".join(f"{count} overlaps of {layers} without a via"
                                                      for layers, count in counts.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
