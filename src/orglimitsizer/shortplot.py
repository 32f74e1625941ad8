"""Plot of the worst switch-on into a short, from the last sign-off run of the short bench.

The short bench writes its waveform (load current, VOUT, GATE) into each run's
folder. This picks the run with the greatest overshoot_pct in the sign-off's
values.csv, the lowest lsc among equals, and draws it into a small PNG for
doc/design.rst.

    python -m orglimitsizer.shortplot --spec build/signoff/limiter/spec --out doc/short_worst.png
"""

from __future__ import annotations

import argparse
import csv
import pathlib
import sys


class PlotError(Exception):
    pass


def worst(values: pathlib.Path) -> tuple[str, float]:
    """(where, overshoot) of the overshoot row's greatest value; a missing or garbled file fails."""
    if not values.exists():
        raise PlotError(f"no {values}")
    found = []
    with values.open() as handle:
        for line in csv.DictReader(handle):
            if line.get("row") != "overshoot":
                continue
            try:
                found.append((float(line["value"]), line["where"]))
            except (TypeError, ValueError, KeyError):
                raise PlotError(f"{values}: overshoot at {line.get('where')} is {line.get('value')!r}") from None
    if not found:
        raise PlotError(f"{values} has no overshoot row")
    value, where = max(found, key=lambda pair: (pair[0], -_lsc(pair[1])))
    return where, value


def _lsc(where: str) -> float:
    for word in where.split()[1:]:
        if word.startswith("lsc="):
            return float(word[4:])
    raise PlotError(f"no lsc in {where!r}")


def folder(spec: pathlib.Path, where: str) -> pathlib.Path:
    """signoff's run folder of a row's place: 'tt lsc=2e-05' runs in short/tt_lsc_2e-05."""
    corner, *at = where.split()
    return spec / "short" / "_".join([corner] + [part.replace("=", "_") for part in at])


def read_wave(path: pathlib.Path) -> dict[str, list[float]]:
    """wrdata's columns: time and value for each of the load current, VOUT and GATE."""
    if not path.exists():
        raise PlotError(f"no {path}")
    wave: dict[str, list[float]] = {"t": [], "il": [], "vout": [], "gate": []}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise PlotError(f"{path}:{number}: {line.strip()!r}") from None
        if len(row) != 6:
            raise PlotError(f"{path}:{number}: {len(row)} columns, not 6")
        for key, value in zip(("t", "il", "vout", "gate"), (row[0], row[1], row[3], row[5])):
            wave[key].append(value)
    if len(wave["t"]) < 10:
        raise PlotError(f"{path}: {len(wave['t'])} points")
    return wave


def plot(wave: dict[str, list[float]], title: str, out: pathlib.Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), dpi=100)
    microseconds = [t * 1e6 for t in wave["t"]]
    top.plot(microseconds, wave["il"], color="tab:red", linewidth=1)
    top.set_ylabel("load current (mA)")
    top.set_title(title, fontsize=9)
    top.grid(alpha=0.3)
    bottom.plot(microseconds, wave["gate"], label="GATE", linewidth=1)
    bottom.plot(microseconds, wave["vout"], label="VOUT", linewidth=1)
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=8, loc="center right")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    pyplot.close(figure)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--spec", required=True, help="the spec folder of a sign-off run")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    spec = pathlib.Path(arguments.spec)
    try:
        where, value = worst(spec / "values.csv")
        wave = read_wave(folder(spec, where) / "short_wave.txt")
    except PlotError as error:
        print(f"shortplot: {error}", file=sys.stderr)
        return 1
    title = f"short bench, worst overshoot: {where}, {value:.3g} %\nEN rises at 0.5 us and falls at 30.5 us"
    plot(wave, title, pathlib.Path(arguments.out))
    print(f"shortplot: {where}, overshoot {value:.3g} %, wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
