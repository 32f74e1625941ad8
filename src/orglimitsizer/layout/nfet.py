"""nfet_01v8 segments: the pfet's stripes and gate bars, on n+ in the substrate."""

from __future__ import annotations

import functools

from .. import tech
from .geometry import snap
from .pfet import LICON, Point, Segment, draw_segment as _draw_segment, segment_step, segment_width

IMPLANT = "nsdm"
# Diffusion top to the centre of the gate bar: poly licon to diff
BAR_GAP = snap(tech.POLY_LICON_DIFF + LICON / 2)

draw_segment = functools.partial(_draw_segment, bar_gap=BAR_GAP)

__all__ = ["IMPLANT", "BAR_GAP", "Point", "Segment", "draw_segment", "segment_step", "segment_width"]
