"""Parallel-finger reduction of an extracted netlist (layout/merge.py)."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from merge import MergeError, merge, number  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "merge_fingers.spice").read_text().splitlines()


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def params(line):
    return dict(item.split("=", 1) for item in line.split()[6:])


def test_counts():
    _, before, after = merge(CASE)
    assert (before, after) == (7, 4)


def test_fingers_sum_with_flipped_areas():
    merged = devices(merge(CASE)[0])
    p = params(merged["X0"])
    assert merged["X0"].split()[1:6] == ["a", "g", "c", "vss", "sg13_lv_nmos"]
    assert number(p["w"]) == pytest.approx(3e-6)
    assert p["ng"] == "3"
    # X1 is drawn with drain and source exchanged: its source area lands on the drain side
    assert number(p["ad"]) == pytest.approx((0.19 + 0.19 + 0.19) * 1e-12)
    assert number(p["as"]) == pytest.approx((0.34 + 0.34 + 0.19) * 1e-12)


def test_other_widths_and_lengths_stay_apart():
    merged = devices(merge(CASE)[0])
    assert number(params(merged["X3"])["w"]) == pytest.approx(2e-6)
    assert params(merged["X4"])["l"] == "2u"


def test_dummies_merge_and_other_lines_are_kept():
    lines = merge(CASE)[0]
    merged = devices(lines)
    assert params(merged["X5"])["ng"] == "2"
    assert "X6" not in merged
    assert "X7 d vss vss npn13g2 nx=1" in lines
    assert "X8 a d vss rppd l=10u w=1u" in lines
    assert "Cw0 a b 1.5e-15" in lines
    assert lines[-1] == ".ends pairs"


def test_unknown_parameter_is_refused():
    with pytest.raises(MergeError):
        merge([".subckt x a", "X0 a a a a sg13_lv_nmos w=1u l=1u nrd=2", ".ends"])


def test_missing_ends_is_refused():
    with pytest.raises(MergeError):
        merge([".subckt x a", "X0 a a a a sg13_lv_nmos w=1u l=1u"])
