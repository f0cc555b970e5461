"""The supply bench's netlist edit and its reading of the deck's figures."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import supply  # noqa: E402
from measure.records import RecordError  # noqa: E402

NETLIST = """.subckt core qy qx vss
X643 qx qx vss vss npn13g2 nx=1
Xnpn_xy1 qy qy vss vss npn13g2 nx=1
xm1 a b c vss sg13_lv_nmos w=1u l=1u
.ends core
"""


def test_every_npn_unit_loses_self_heating():
    edited, count = supply.without_self_heating(NETLIST)
    assert count == 2
    assert "X643 qx qx vss vss npn13g2 nx=1 selft=0" in edited
    assert "Xnpn_xy1 qy qy vss vss npn13g2 nx=1 selft=0" in edited
    assert "sg13_lv_nmos w=1u l=1u\n" in edited


def test_a_netlist_without_npn_units_is_refused():
    with pytest.raises(RecordError):
        supply.without_self_heating("xm1 a b c vss sg13_lv_nmos w=1u l=1u\n")


def test_a_unit_that_already_sets_selft_is_refused():
    with pytest.raises(RecordError):
        supply.without_self_heating("X1 q q vss vss npn13g2 nx=1 selft=1\n")


def test_a_unit_without_self_heating_is_kept_once():
    edited, count = supply.without_self_heating("X1 q q vss vss npn13G2 Nx=1 selft=0   ; dummy\n" + NETLIST)
    assert count == 3
    assert edited.count("selft=0") == 3
    assert "X1 q q vss vss npn13G2 Nx=1 selft=0   ; dummy\n" in edited


def test_deck_figures_are_read_from_the_echo_lines():
    log = "\n".join(f"{name} = {index}.5" for index, name in enumerate(supply.DECK_FIGURES))
    figures = supply.deck_figures("Circuit: supply\n" + log + "\n")
    assert figures == {name: index + 0.5 for index, name in enumerate(supply.DECK_FIGURES)}


def test_an_empty_echo_value_fails():
    log = "\n".join(f"{name} = 1.0" for name in supply.DECK_FIGURES[1:])
    with pytest.raises(RecordError):
        supply.deck_figures(f"{supply.DECK_FIGURES[0]} = \n" + log)
