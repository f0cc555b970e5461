"""The offset testbench's deck with a capacitance on the ib pin."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import offset_ib  # noqa: E402


@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* header\n.temp 27\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


def test_deck_has_the_capacitance_beside_the_source(signoff_files):
    deck = offset_ib.deck("10f")
    assert "xref vref ib vddref ibref\ncpin_source ib 0 10f\n" in deck
    assert deck.count("cpin_source") == 1
    # the includes are inlined, with the project's path in place of $ROOT
    assert ".include $ROOT" not in deck and "$ROOT" not in deck
    assert ".subckt ibref" in deck and ".subckt channel" in deck
    assert deck.splitlines()[0].endswith(", 10f on ib")


def test_deck_keeps_the_staircase_and_analysis(signoff_files):
    deck = offset_ib.deck("1p")
    source = (ROOT / "benches/offset.sp").read_text()
    for line in ("tran 2n 4.0u", ".param stair_start=2.2u stair_step=100n stair_first=-0.8m stair_rise=0.1m"):
        assert line in source and line in deck


def test_garbled_capacitance_fails(signoff_files):
    for cap in ("", "1 pF", "1n", "-1p"):
        with pytest.raises(ValueError, match="not a number"):
            offset_ib.deck(cap)
