import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
RULES = ROOT / "layout" / "rules.py"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules_cases")
    subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "make_rules_cases.py"), str(folder)],
                   check=True)
    return folder


def run(path):
    return subprocess.run([sys.executable, str(RULES), str(path)], capture_output=True, text=True)


def test_clean_case_passes(cases):
    result = run(cases / "clean.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "0 violations" in result.stdout


def test_far_n_plus_is_found(cases):
    result = run(cases / "lub_far.gds")
    assert result.returncode == 1
    lines = [line for line in result.stdout.splitlines() if line.startswith("LU.b")]
    assert len(lines) == 1
    assert "(21.000, 0.000; 25.000, 1.000)" in lines[0]


@pytest.mark.parametrize("name, layer, space", [
    ("wide_metal1", "Metal1", "0.200 um"),
    ("wide_metal2", "Metal2", "0.220 um"),
    ("wide_metal3_plate", "Metal3", "0.500 um"),
    ("wide_topmetal2", "TopMetal2", "4.000 um"),
])
def test_wide_spacing_is_found(cases, name, layer, space):
    result = run(cases / f"{name}.gds")
    assert result.returncode == 1
    assert any(line.startswith(f"{layer}: {space}") for line in result.stdout.splitlines()), result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_unreadable_file_fails(tmp_path):
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"not a layout")
    result = run(junk)
    assert result.returncode == 2
