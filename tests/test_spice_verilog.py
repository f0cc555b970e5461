"""The kit-cell SPICE netlist as gate-level Verilog: wiring, bus ports and unreadable input."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import spice_verilog  # noqa: E402

KIT = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell"))

# y = a0 nand a1 through a part; z = not a0, with a wire capacitor on the top
NETLIST = """* two-level test netlist
.subckt top a0 a1 y z vdd vdd_logic vss
xpart a0 a1 y vdd_logic vss part
xinv z a0 vdd vss sg13g2_inv_1
cwire y vss 2f
.ends top
.subckt part p q r vdd vss
xnand r p
+ q vdd vss sg13g2_nand2_1
.ends part
"""

TESTBENCH = """`timescale 1ns/1ps
module check;
    logic [1:0] a;
    wire y, z;
    top dut (.a(a), .y(y), .z(z));
    initial begin
        for (int value = 0; value < 4; value++) begin
            a = value;
            #1 $display("a=%0d y=%b z=%b", value, y, z);
        end
    end
endmodule
"""


def kit():
    return (spice_verilog.kit_spice_ports(KIT / "spice/sg13g2_stdcell.spice"),
            spice_verilog.kit_verilog_directions((KIT / "verilog/sg13g2_stdcell.v").read_text()))


def translate(netlist, parameters=None):
    ports, pins = kit()
    return spice_verilog.translate(netlist, ports, pins, parameters or {}, "top")


def test_gates_keep_their_function(tmp_path):
    (tmp_path / "top.v").write_text(translate(NETLIST))
    (tmp_path / "check.sv").write_text(TESTBENCH)
    image = tmp_path / "check.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "check", "-o", str(image), str(tmp_path / "check.sv"),
                    str(tmp_path / "top.v"), str(KIT / "verilog/sg13g2_stdcell.v"),
                    str(KIT / "verilog/sg13g2_udp.v")], check=True, capture_output=True)
    output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    assert [line for line in output.splitlines() if line.startswith("a=")] == [
        "a=0 y=1 z=1", "a=1 y=1 z=0", "a=2 y=1 z=1", "a=3 y=0 z=0"]


def test_bits_become_a_bus_with_their_direction():
    text = translate(NETLIST)
    assert "input wire [1:0] a" in text
    assert "output wire y" in text and "output wire z" in text
    assert "vdd" not in text.replace("vdd_logic", "")


def test_parameter_other_than_the_synthesised_one_stops_the_run():
    text = translate(NETLIST, {"WAKE_CYCLES": "16"})
    assert "parameter int WAKE_CYCLES = 16" in text
    assert "if (WAKE_CYCLES != 16) $fatal" in text


@pytest.mark.parametrize("edit, message", [
    (("sg13g2_inv_1", "sg13g2_nokit_1"), "unknown cell sg13g2_nokit_1"),
    (("cwire y vss 2f", "rload y vss 1k"), "unparsed line"),
    (("xinv z a0 vdd vss", "xinv z a0 vss"), "3 nodes for 4 pins"),
    (("xinv z a0 vdd vss", "xinv z vdd vdd vss"), "on supply vdd"),
    ((".ends top\n", ""), "subckt part inside .subckt top"),
])
def test_unreadable_netlist_is_an_error(edit, message):
    with pytest.raises(spice_verilog.NetlistError, match=message):
        translate(NETLIST.replace(*edit))


def test_missing_top_is_an_error():
    ports, pins = kit()
    with pytest.raises(spice_verilog.NetlistError, match="no .subckt ctrl"):
        spice_verilog.translate(NETLIST, ports, pins, {}, "ctrl")
