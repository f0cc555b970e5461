"""measure.die: which draws identify a die, reading them back, and the kit's draw order."""
from pathlib import Path

import pytest

from measure import die, ngspice

CASES = Path(__file__).parent / "cases"
NETLIST = (CASES / "die_blocks.spice").read_text()


def test_devices_in_expansion_order():
    assert die.kit_devices(NETLIST, "core") == [
        ("xpair.xm1", "sg13_lv_nmos"), ("xpair.xm2", "sg13_lv_nmos"), ("xpair.xrs", "rppd"),
        ("xnpn.xy1", "npn13g2"), ("xnpn.xx1", "npn13g2"), ("xtail", "sg13_lv_nmos"),
    ]
    # the buffer is not a kit device with a draw; the continued line still counts
    assert [path for path, _ in die.kit_devices(NETLIST, "bias")] == ["xinv", "xdiode", "xload", "xlast"]


def test_probes_in_the_model_and_the_channel():
    model = die.probes(NETLIST)
    assert model["npn_area_first"] == "@q.xcore.xnpn.xy1.qnpn13g2[area]"
    assert model["npn_area_last"] == "@q.xcore.xnpn.xx1.qnpn13g2[area]"
    assert model["core_vt_last"] == "@n.xcore.xtail.nsg13_lv_nmos[delvto]"
    assert model["ptat_vt_first"] == "@n.xptat.xcopy1.nsg13_lv_pmos[delvto]"
    assert model["replica_rsh"] == die.REPLICA

    channel = die.probes(NETLIST, "xdut.xchannel.")
    assert channel["bias_vt_last"] == "@n.xdut.xchannel.xbias.xlast.nsg13_lv_nmos[delvto]"
    assert channel["replica_rsh"] == die.REPLICA
    assert list(channel) == list(model)


def test_missing_block_or_unclosed_subckt_fails():
    with pytest.raises(die.DieError, match="no .subckt core"):
        die.probes(NETLIST.replace(".subckt core", ".subckt kernel"))
    with pytest.raises(die.DieError, match="never closed"):
        die.subcircuits(NETLIST.rsplit(".ends", 1)[0])
    with pytest.raises(die.DieError, match="no npn13g2"):
        die.probes(NETLIST.replace("npn13G2", "npn13G2l"))


def test_read_a_log():
    values = die.read((CASES / "die_log.txt").read_text(), die.probes(NETLIST))
    assert values["npn_area_first"] == pytest.approx(1.160712)
    assert values["bias_vt_first"] == pytest.approx(1.23456e-3)
    assert values["replica_rsh"] == pytest.approx(-0.139658)
    printed = die.scaled(values)
    assert printed["bias_vt_first_mv"] == pytest.approx(1.23456)
    assert printed["npn_area_last"] == pytest.approx(0.9999483)


def test_missing_repeated_or_garbled_lines_fail():
    log = (CASES / "die_log.txt").read_text()
    chosen = die.probes(NETLIST)
    line = "@q.xcore.xnpn.xx1.qnpn13g2[area] = 9.999483e-01\n"
    with pytest.raises(die.DieError, match="0 times"):
        die.read(log.replace(line, ""), chosen)
    with pytest.raises(die.DieError, match="2 times"):
        die.read(log + line, chosen)
    with pytest.raises(die.DieError, match="not a number"):
        die.read(log.replace("9.999483e-01", "9.99x483e-01"), chosen)
    with pytest.raises(die.DieError, match="nan"):
        die.read(log.replace("9.999483e-01", "nan"), chosen)


def test_differences_in_both_orders():
    one = {"npn_area_first": 1.160712, "ptat_vt_first": -3.88537e-05}
    same = dict(one)
    other = {"npn_area_first": 1.060260, "ptat_vt_first": -3.88537e-05}
    assert die.differences(one, same) == []
    assert die.differences(one, other) == ["npn_area_first"]
    assert die.differences(other, one) == ["npn_area_first"]
    with pytest.raises(die.DieError, match="different parameters"):
        die.differences(one, {"npn_area_first": 1.0})


DRAWS = """* draw order
.lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib {kit}/libs.tech/ngspice/models/cornerHBT.lib hbt_typ_mismatch
.option seed=3
vc c 0 0.5
{before}
xa a a 0 0 npn13G2
xb b b 0 0 npn13G2
{after}
ia 0 a 1u
ib 0 b 1u
.control
op
print @q.xa.qnpn13g2[area]
print @q.xb.qnpn13g2[area]
.endc
.end
"""


def test_the_kit_draws_in_netlist_order(tmp_path):
    nmos = "xm c c 0 0 sg13_lv_nmos w=1u l=1u"
    chosen = {"a": "@q.xa.qnpn13g2[area]", "b": "@q.xb.qnpn13g2[area]"}
    found = {}
    for name, before, after in (("alone", "", ""), ("after", "", nmos), ("before", nmos, "")):
        assert ngspice.run(tmp_path / name, DRAWS.format(kit=ngspice.KIT, before=before, after=after)) == []
        found[name] = die.read((tmp_path / name / "run.log").read_text(), chosen)
    assert found["alone"]["a"] != pytest.approx(1.0, abs=1e-3)
    assert die.differences(found["alone"], found["after"]) == []
    assert die.differences(found["alone"], found["before"]) == ["a", "b"]
