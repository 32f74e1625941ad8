"""make offset's amplifier offset against the limit's mismatch spread in the last sign-off run."""

import pathlib

import pytest

from orglimitsizer import offset

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = ROOT / "build" / "signoff" / "limiter" / "spec"
RECORD = ROOT / "design" / "offset.toml"

pytestmark = pytest.mark.after_signoff


def test_schematic_offset_matches_the_extracted_block():
    """The 40 samples' sigma, less MS against MP and the resistors, over the slope against an offset in SNS."""
    record = offset.read_record(RECORD)
    limits = offset.sample_limits(SPEC)
    extracted = offset.input_sigma(limits, record["slope_ma_per_mv"])
    mean, sigma = offset.spread(limits)
    print(f"\nlimit {mean:.2f} mA, sigma {sigma:.2f} mA ({sigma / mean:.2%}); amplifier {extracted:.2f} mV "
          f"at {record['slope_ma_per_mv']} mA per mV, make offset {record['sigma_mv']} mV")
    assert offset.agrees(extracted, record["sigma_mv"]), \
        f"the extracted block's {extracted:.2f} mV against make offset's {record['sigma_mv']} mV"
