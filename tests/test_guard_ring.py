import subprocess
import sys
from pathlib import Path

import pytest

from orglimitsizer.checks import guard_ring

# tests/cases is a plain folder, not a package
sys.path.insert(0, str(Path(__file__).parent / "cases"))
import guard_ring_cases as cases  # noqa: E402

PITCH = cases.PITCH
EDGE = cases.LICON / 2
INNER, OUTER = cases.INNER, cases.OUTER


def at(centre, position: float) -> str:
    x, y = cases.ring_point(centre, position)
    return f"({x:.3f}, {y:.3f})"


def run(path, cell: str = cases.CELL) -> guard_ring.Result:
    result = guard_ring.check(path, cell)
    assert result.lines, "the check printed nothing"
    return result


def assert_fails(result: guard_ring.Result, *fragments: str):
    assert not result.passed
    assert result.status == guard_ring.FAILED
    assert result.lines[-1].startswith("guard ring: FAIL: ")
    for fragment in fragments:
        assert fragment in result.lines[-1], result.lines


# Clean layout

@pytest.mark.xfail(strict=True, reason="listed miss case:ring_tie in signoff/pending: the check finds closed, "
                   "contacted rings but does not trace them to VIN and VSS, and the clean case ties them to nothing")
def test_rings_tied_to_nothing_fail(tmp_path):
    result = run(cases.clean(tmp_path / "untied.gds"))
    assert not result.passed


def test_clean_case_passes(tmp_path):
    result = run(cases.clean(tmp_path / "clean.gds"))
    assert result.passed and result.status == guard_ring.PASSED
    assert result.lines[-1] == "guard ring: PASS"
    inner, outer = result.lines[1], result.lines[2]
    assert inner.startswith("inner ring (n-tap): closed loop around MP")
    assert outer.startswith("outer ring (p-tap): closed loop around the inner ring")
    for line in (inner, outer):
        assert "longest run without licon 0.170 um" in line
        assert "li loop closed" in line


def test_command_line_exit_status(tmp_path):
    path = cases.clean(tmp_path / "clean.gds")
    command = [sys.executable, "-m", "orglimitsizer.checks.guard_ring", path, "--cell", cases.CELL]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0
    assert done.stdout.splitlines()[-1] == "guard ring: PASS"

    broken = cases.inner_gap(tmp_path / "gap.gds")
    assert guard_ring.main([broken]) == guard_ring.FAILED


# Open rings

def test_gap_in_inner_ring(tmp_path):
    result = run(cases.inner_gap(tmp_path / "inner_gap.gds", [(2 * PITCH, PITCH)]))
    assert_fails(result, f"inner ring (n-tap) open, 0.340 um gap at {at(INNER, 2 * PITCH)}")
    assert "outer ring" not in result.lines[-1]


def test_gap_in_outer_ring(tmp_path):
    result = run(cases.outer_gap(tmp_path / "outer_gap.gds", [(2 * PITCH, PITCH)]))
    assert_fails(result, f"outer ring (p-tap) open, 0.340 um gap at {at(OUTER, 2 * PITCH)}")
    assert "inner ring" not in result.lines[-1]


def test_gap_across_a_corner(tmp_path):
    corner = INNER[2] - INNER[0]
    result = run(cases.inner_gap(tmp_path / "corner_gap.gds", [(corner, 0.5)]))
    assert_fails(result, "inner ring (n-tap) open")


@pytest.mark.parametrize("order", ["wide first", "wide second"])
def test_widest_gap_is_reported(tmp_path, order):
    narrow, wide = (2 * PITCH, PITCH), (30 * PITCH, 0.6)
    gaps = [wide, narrow] if order == "wide first" else [narrow, wide]
    result = run(cases.outer_gap(tmp_path / "two_gaps.gds", gaps))
    assert_fails(result, f"outer ring (p-tap) open, 0.600 um gap at {at(OUTER, wide[0])} (2 gaps)")


# Missing rings and MP

def test_inner_ring_without_outer_ring(tmp_path):
    result = run(cases.inner_only(tmp_path / "inner_only.gds"))
    assert_fails(result, "outer ring (p-tap) missing")
    assert "inner ring" not in result.lines[-1]


def test_outer_ring_without_inner_ring(tmp_path):
    result = run(cases.outer_only(tmp_path / "outer_only.gds"))
    assert_fails(result, "inner ring (n-tap) missing")
    assert "outer ring" not in result.lines[-1]


def test_pmos_outside_the_rings(tmp_path):
    result = run(cases.stray_pmos(tmp_path / "stray.gds"))
    assert_fails(result, "inner ring (n-tap) missing", "outer ring (p-tap) missing")


@pytest.mark.parametrize("build", [cases.no_mp, cases.no_gate], ids=["no pmos", "diffusion without gate"])
def test_no_mp(tmp_path, build):
    result = run(build(tmp_path / "no_mp.gds"))
    assert_fails(result, f"no p+ transistor diffusion in cell {cases.CELL}")


# Contacts

@pytest.mark.parametrize("ring", ["inner", "outer"])
def test_run_without_licon_just_past_limit_fails(tmp_path, ring):
    start = 3 * PITCH + EDGE
    result = run(cases.bare_run(tmp_path / "past.gds", [(start, 1.01)], ring))
    centre = INNER if ring == "inner" else OUTER
    kind = "n-tap" if ring == "inner" else "p-tap"
    assert_fails(result, f"{ring} ring ({kind}) not contacted all round, 1.010 um without licon",
                 at(centre, start), at(centre, start + 1.01))


def test_run_without_licon_just_inside_limit_passes(tmp_path):
    result = run(cases.bare_run(tmp_path / "inside.gds", [(3 * PITCH + EDGE, 0.99)]))
    assert result.passed, result.lines
    assert "longest run without licon 0.990 um" in result.lines[1]


def test_run_round_a_corner_is_measured_on_the_centre_line(tmp_path):
    # Three licons missing round the lower right corner leave 4 pitches less one licon
    start = 12 * PITCH + EDGE
    result = run(cases.bare_run(tmp_path / "corner.gds", [(start, 4 * PITCH - cases.LICON)]))
    assert_fails(result, "inner ring (n-tap) not contacted all round, 1.190 um without licon")


def test_run_over_the_start_of_the_centre_line(tmp_path):
    start = cases.perimeter(INNER) - 2 * PITCH + EDGE
    result = run(cases.bare_run(tmp_path / "wrap.gds", [(start, 4 * PITCH - cases.LICON)]))
    assert_fails(result, "inner ring (n-tap) not contacted all round, 1.190 um without licon")


@pytest.mark.parametrize("order", ["long first", "long second"])
def test_longest_run_is_reported(tmp_path, order):
    first, second = 1 * PITCH + EDGE, 20 * PITCH + EDGE
    lengths = (1.5, 1.2) if order == "long first" else (1.2, 1.5)
    runs = [(first, lengths[0]), (second, lengths[1])]
    long_start = first if lengths[0] > lengths[1] else second
    result = run(cases.bare_run(tmp_path / "two_runs.gds", runs, "outer"))
    assert_fails(result, "outer ring (p-tap) not contacted all round, 1.500 um without licon",
                 at(OUTER, long_start), at(OUTER, long_start + 1.5), "(2 runs over 1.000 um)")


def test_open_li_loop(tmp_path):
    # The cut lies between two licons, so every licon keeps its li
    position = 2.5 * PITCH
    result = run(cases.li_gap(tmp_path / "li_gap.gds", position))
    assert_fails(result, f"inner ring (n-tap) li loop open, 0.170 um gap at {at(INNER, position)}")
    assert "not contacted" not in result.lines[-1]


# Inputs that cannot be read

def test_garbage_bytes(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(bytes(range(256)) * 8)
    result = run(path)
    assert not result.passed and result.status == guard_ring.UNREADABLE
    assert result.lines[-1] == f"guard ring: FAIL: {path} is not a GDS stream"


def test_truncated_stream(tmp_path):
    whole = Path(cases.clean(tmp_path / "clean.gds")).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    result = run(path)
    assert not result.passed and result.status == guard_ring.UNREADABLE
    assert result.lines[-1].startswith(f"guard ring: FAIL: cannot read {path}")


def test_missing_file(tmp_path):
    path = tmp_path / "absent.gds"
    result = run(path)
    assert not result.passed and result.status == guard_ring.UNREADABLE
    assert result.lines[-1] == f"guard ring: FAIL: no such file {path}"


def test_missing_cell(tmp_path):
    path = cases.clean(tmp_path / "clean.gds")
    result = run(path, "nocell")
    assert not result.passed and result.status == guard_ring.UNREADABLE
    assert result.lines[-1] == f"guard ring: FAIL: no cell nocell in {path}"
