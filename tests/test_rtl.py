import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_valid_and_held_outputs(tmp_path):
    kit_cells = ROOT / "build/rtl/kit_cells.v"
    assert kit_cells.is_file(), "run make rtl first"
    sources = [ROOT / "tests/rtl/valid_tb.sv"] + [ROOT / f"rtl/{name}.sv" for name in ("ctrl", "ctrl_core", "ctrl_hold", "sequencer", "sar")]
    subprocess.run(["iverilog", "-g2012", "-s", "valid_tb", "-o", str(tmp_path / "tb"), *map(str, sources),
                    str(kit_cells)], check=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "tb")], capture_output=True, text=True, check=True)
    print(result.stdout)
    match = re.search(r"^failures = (\d+)$", result.stdout, re.M)
    assert match, "testbench printed no result"
    assert int(match.group(1)) == 0, result.stdout
