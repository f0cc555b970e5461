"""measure.ngspice: a run to its end names no failure; a failed one is reported."""
from measure import ngspice

DIVIDER = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
echo "vb = $&v(b)"
.endc
.end
"""

# a device with a model that no file defines: ngspice stops before any analysis
MISSING_MODEL = """* missing model
v1 a 0 1
d1 a 0 nosuchdiode
.control
op
.endc
.end
"""


def test_run_to_the_end(tmp_path):
    assert ngspice.run(tmp_path / "divider", DIVIDER) == []
    assert "vb = 0.5" in (tmp_path / "divider" / "run.log").read_text()


def test_failed_run_is_reported(tmp_path):
    failures = ngspice.run(tmp_path / "missing", MISSING_MODEL)
    assert failures, "a deck with an undefined model ran as if it had passed"


def test_spiceinit_loads_the_kit_models():
    lines = ngspice.spiceinit().splitlines()
    assert lines[-1] == "set num_threads=1"
    assert all(line.startswith("osdi '") and line.endswith(".osdi'") for line in lines[:-1])
    assert len(lines) > 1
