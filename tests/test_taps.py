"""Tap strips: contacted all along by default, or with licons spaced out and met1 only at a stub."""

import klayout.db as db
import pytest

from orglimitsizer import ctrl, params, tech
from orglimitsizer.layout import geometry, ols_ctrl, taps

from test_ctrl_layout import ROOT


def _strip(**options):
    layout = geometry.new_layout()
    cell = layout.create_cell("strip")
    result = taps.draw_strip(cell, 0.0, 43.0, 0.205, 0.41, "p", **options)

    def boxes(name):
        shapes = cell.shapes(layout.layer(*tech.LAYERS[name]))
        return sorted((shape.dbox for shape in shapes.each()), key=lambda box: box.left)
    return result, boxes


def test_default_strip_is_contacted_all_along():
    met1, boxes = _strip()
    licons = boxes("licon")
    assert len(licons) == 126
    assert max(b.left - a.left for a, b in zip(licons, licons[1:])) == pytest.approx(taps.LICON_PITCH)
    assert met1.width() > 42.0 and len(boxes("mcon")) > 100


def test_spaced_licons_stay_within_the_pitch():
    met1, boxes = _strip(licon_pitch=3.0, met1_at=[0.35])
    licons = boxes("licon")
    gaps = [b.left - a.left for a, b in zip(licons, licons[1:])]
    # the first and last licons of the contacted strip, 42.5 um apart, with 15 gaps of 2.83 um between
    _, full = _strip()
    assert licons[0] == full("licon")[0] and licons[-1] == full("licon")[-1]
    assert len(licons) == 16
    assert max(gaps) <= 3.0 + 1e-9 and min(gaps) >= taps.LICON_PITCH - 1e-9
    assert met1 is None
    assert len(boxes("mcon")) == 1 and len(boxes("met1")) == 1
    assert boxes("met1")[0].center().x == pytest.approx(0.35)


def test_pitch_just_past_the_strip_gives_two_licons():
    _, boxes = _strip(licon_pitch=43.0, met1_at=[])
    assert len(boxes("licon")) == 2 and not boxes("met1")


def test_pitch_under_the_rule_fails():
    with pytest.raises(ValueError, match="under the rule"):
        _strip(licon_pitch=taps.LICON_PITCH - 0.01)


def test_met1_pad_off_the_li_fails():
    with pytest.raises(ValueError, match="off the strip's li"):
        _strip(licon_pitch=3.0, met1_at=[0.1])
    with pytest.raises(ValueError, match="off the strip's li"):
        _strip(licon_pitch=3.0, met1_at=[42.95])


def test_ctrl_rows_use_spaced_strips():
    layout = geometry.new_layout()
    ols_ctrl.draw(layout, params.load(ROOT / "design" / "limiter.params.toml").ctrl)
    cell = layout.cell(ols_ctrl.NAME)
    layer = {name: db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))) for name in ("tap", "licon", "mcon")}
    on_tap = layer["licon"] & layer["tap"]
    rows = {}
    for box in on_tap.each():
        rows.setdefault(box.bbox().center().y, []).append(box.bbox().left * layout.dbu)
    assert len(rows) >= 4
    for xs in rows.values():
        xs.sort()
        assert max(b - a for a, b in zip(xs, xs[1:])) <= ols_ctrl.STRIP_LICON_PITCH + 1e-6
    # one mcon over each strip that has a stub, none along it
    assert (layer["mcon"] & layer["tap"]).count() <= len(rows)
