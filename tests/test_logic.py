"""The logic bench's two testbenches compile, run and print their figures; the sign-off rows judge the values."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


@pytest.mark.parametrize("view", logic.VIEWS)
@pytest.mark.parametrize("top, testbench, figure", logic.BENCHES)
def test_testbench_prints_its_figure(tmp_path, top, testbench, figure, view):
    assert (ROOT / logic.KIT_CELLS).is_file(), "run make build first"
    output, value = logic.run_bench(logic.compile_bench(top, testbench, view, tmp_path), figure)
    print(output)
    assert value >= 0


def test_missing_source_is_an_error(monkeypatch):
    monkeypatch.setattr(logic, "MODEL", ["model/nomodel.sv"])
    with pytest.raises(logic.BenchError, match="nomodel"):
        logic.sources("tests/logic/reset_tb.sv", "rtl")


def test_missing_gate_netlist_is_an_error(monkeypatch):
    monkeypatch.setattr(logic, "GATES", ["build/ctrl/nonetlist.v"])
    with pytest.raises(logic.BenchError, match="nonetlist"):
        logic.sources("tests/logic/reset_tb.sv", "gates")


def test_missing_figure_is_an_error(tmp_path):
    image = tmp_path / "quiet.vvp"
    source = tmp_path / "quiet.sv"
    source.write_text("module quiet; initial $display(\"failures = \"); endmodule\n")
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(source)], check=True)
    with pytest.raises(logic.BenchError, match="printed no failures"):
        logic.run_bench(image, "failures")
