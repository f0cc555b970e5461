"""The wake-and-decide reading of the trip bench, its deck's die prints and the window bench's count."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trip  # noqa: E402
import window  # noqa: E402
from measure import die  # noqa: E402
from measure.records import RecordError  # noqa: E402

CASES = Path(__file__).parent / "cases"
RECORD = CASES / "decide_record.txt"


def test_decision_of_a_known_record():
    result = trip.read_decision(RECORD, 1.2)
    assert result["ratio"] == 89
    assert result["trim"] == 70
    assert result["flag"] is True
    assert result["fault"] is False
    assert result["t_valid"] == pytest.approx(2.3e-6, abs=1e-12)
    assert result["ib_error_pct"] == pytest.approx(0.05, rel=1e-6)
    assert result["ib_ua"] == pytest.approx(10.005, rel=1e-9)


def test_ratio_code_is_read_at_the_last_strobe_before_valid(tmp_path):
    # without the decision's strobe the code of the strobe before it (100) is read
    lines = RECORD.read_text().splitlines()
    header = lines[0].split()
    column = header.index("v(xdut.xchannel.strobe)")
    edited = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        if 2.25e-6 < float(fields[0]) < 2.4e-6:
            fields[column] = "0.0"
        edited.append(" ".join(fields))
    path = tmp_path / "early.txt"
    path.write_text("\n".join(edited) + "\n")
    assert trip.read_decision(path, 1.2)["ratio"] == 100


def test_no_strobe_before_valid_fails(tmp_path):
    lines = RECORD.read_text().splitlines()
    column = lines[0].split().index("v(xdut.xchannel.strobe)")
    edited = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        if float(fields[0]) < 2.4e-6:
            fields[column] = "0.0"
        edited.append(" ".join(fields))
    path = tmp_path / "none.txt"
    path.write_text("\n".join(edited) + "\n")
    with pytest.raises(RecordError, match="no strobe"):
        trip.read_decision(path, 1.2)


def test_short_or_incomplete_record_fails(tmp_path):
    text = RECORD.read_text()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(text.splitlines()[:250]) + "\n")
    with pytest.raises(RecordError, match="record ends"):
        trip.read_decision(short, 1.2)

    lines = text.splitlines()
    dropped = tmp_path / "dropped.txt"
    dropped.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(RecordError, match="no column"):
        trip.read_decision(dropped, 1.2)

    with pytest.raises(RecordError, match="no such record"):
        trip.read_decision(tmp_path / "missing.txt", 1.2)


@pytest.fixture
def channel(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* header\n.temp 27\n")
    (tmp_path / "cells.spice").write_text((CASES / "die_blocks.spice").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return trip.Channel()


def test_deck_prints_the_die_inside_its_control_section(channel):
    deck = channel.deck(0, 80.0)
    control = deck.split(".control\n", 1)[1]
    analysis = control.index("tran 2n 3.2u")
    assert control.index("print @n.xref.xreplica.nr1[nsmm_rsh]\n") > analysis
    assert control.index("print @q.xdut.xchannel.xcore.xnpn.xy1.qnpn13g2[area]") > analysis
    assert control.index(".endc") > control.index("print @q.xdut.xchannel.xcore.xnpn.xy1.qnpn13g2[area]")
    assert re.findall(r"(?m)^\.temp .*$", deck) == [".temp 80.0"]


def test_runs_of_one_sample_must_draw_one_die(channel):
    one = {"npn_area_first": 1.1607, "ptat_vt_first": -3.9e-5}
    other = {"npn_area_first": 1.0603, "ptat_vt_first": -3.9e-5}
    channel.dies = {Path("a"): one, Path("b"): dict(one)}
    assert channel.die() == one
    for first, second in ((one, other), (other, one)):
        channel.dies = {Path("a"): first, Path("b"): second}
        with pytest.raises(RuntimeError, match="npn_area_first"):
            channel.die()
    channel.dies = {}
    with pytest.raises(RuntimeError, match="no run"):
        channel.die()


def decision(flag, fault=False):
    return {"flag": flag, "fault": fault}


def test_window_counts_wrong_flags_and_faults():
    right = {point: decision(hot) for point, hot in window.POINTS.items()}
    assert window.wrong_decisions(right) == []

    early = {**right, (0, 49.5): decision(True)}
    assert window.wrong_decisions(early) == [(0, 49.5)]
    late = {**right, (15, 115.0): decision(False)}
    assert window.wrong_decisions(late) == [(15, 115.0)]
    faulted = {**right, (0, 55.0): decision(True, fault=True)}
    assert window.wrong_decisions(faulted) == [(0, 55.0)]
    swapped = {point: decision(not hot) for point, hot in window.POINTS.items()}
    assert len(window.wrong_decisions(swapped)) == 4


def test_window_refuses_a_missing_run():
    partial = {point: decision(hot) for point, hot in window.POINTS.items() if point != (15, 105.0)}
    with pytest.raises(ValueError, match="not the window"):
        window.wrong_decisions(partial)


def test_die_probe_prefix_matches_the_channel_netlist():
    netlist = (ROOT / "cells/duithermtrip.spice").read_text()
    instances = [name for name, _ in die.subcircuits(netlist)["channel"]]
    assert instances[:3] == list(die.BLOCKS)
    assert trip.DIE_PREFIX == "xdut.xchannel."


def test_pin_capacitance_goes_on_the_pin_side(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text((CASES / "die_blocks.spice").read_text())
    for name, value in (("DIR", tmp_path), ("VDD", "1.08"), ("HEADER", tmp_path / "header.spice"),
                        ("NETLIST", tmp_path / "cells.spice")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    deck = trip.Channel(ib_cap="1p").deck(0, 49.5)
    assert "vsense_ib ib_pin ib 0\ncpin_source ib 0 1p\n" in deck
    assert "cpin_source" not in trip.Channel().deck(0, 49.5)
    with pytest.raises(ValueError, match="not a number"):
        trip.Channel(ib_cap="1 pF")


def test_codes_chosen_by_name(monkeypatch):
    monkeypatch.delenv("TRIP_CODES", raising=False)
    assert sorted(trip.chosen_codes()) == [0, 15]
    monkeypatch.setenv("TRIP_CODES", "15")
    assert list(trip.chosen_codes()) == [15]
    monkeypatch.setenv("TRIP_CODES", "0,7")
    with pytest.raises(ValueError, match="7"):
        trip.chosen_codes()
