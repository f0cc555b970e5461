#!/usr/bin/env python3
"""Logic bench: the self-checking testbench around the channel model and the reset test, in Icarus.

Each runs twice: with ctrl as RTL, and with ctrl as the kit-cell netlist that the
supply bench simulates, translated to Verilog by flow/spice_verilog.py.
"""
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

RTL = [f"rtl/{name}.sv" for name in ("ctrl", "ctrl_core", "ctrl_hold", "sequencer", "sar")]
MODEL = ["model/channel.sv", "model/duithermtrip_model.sv"]
KIT_CELLS = "build/rtl/kit_cells.v"
GATES = ["build/ctrl/ctrl_gates.v"]
KIT_VERILOG = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"))
KIT_MODELS = [KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v"]

# testbench top, its file and the figure it prints last
BENCHES = [
    ("logic_tb", "tests/logic/logic_tb.sv", "failures"),
    ("reset_tb", "tests/logic/reset_tb.sv", "reset_unknowns"),
]

# ctrl as RTL, and as kit cells with the figures named gate_*
VIEWS = {"rtl": "", "gates": "gate_"}

# what the testbenches print about their own coverage, passed on as figures
COUNTS = re.compile(r"^(polls|band_c|reset_bits) = [-+0-9.e]+$", re.M)


class BenchError(Exception):
    pass


def sources(testbench, view):
    if view == "rtl":
        files = [ROOT / name for name in [testbench, *MODEL, *RTL, KIT_CELLS]]
    else:
        files = [ROOT / name for name in [testbench, *MODEL, *GATES]] + KIT_MODELS
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)} (make build writes what is under build/)")
    return files


def compile_bench(top, testbench, view, folder):
    image = Path(folder) / f"{top}_{view}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image),
                             *map(str, sources(testbench, view))],
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on {testbench}:\n{result.stdout}{result.stderr}")
    return image


def run_bench(image, figure):
    """the testbench's output and its figure; a failed run or a missing figure raises"""
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise BenchError(f"vvp {image.name} exited with {result.returncode}:\n{output}")
    match = re.search(rf"^{figure} = (\d+)$", result.stdout, re.M)
    if not match:
        raise BenchError(f"{image.name} printed no {figure}:\n{output}")
    return output, int(match.group(1))


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_")
    figures = {}
    try:
        for view, prefix in VIEWS.items():
            for top, testbench, figure in BENCHES:
                output, figures[prefix + figure] = run_bench(compile_bench(top, testbench, view, folder), figure)
                (Path(folder) / f"{top}_{view}.log").write_text(output)
                for line in output.splitlines():
                    if line.startswith(("FAIL", "UNKNOWN")):
                        print(f"{top} ({view}): {line}")
                for match in COUNTS.finditer(output):
                    print(prefix + match.group(0))
    except BenchError as error:
        sys.exit(str(error))

    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
