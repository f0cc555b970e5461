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


def test_gmin_goes_after_the_title():
    deck = ngspice.with_gmin(DIVIDER, "1e-10")
    assert deck.splitlines()[:2] == ["* divider", ".option gmin=1e-10"]
    assert ngspice.with_gmin(DIVIDER, None) == DIVIDER


def test_tries_stop_at_the_first_solved_run(tmp_path):
    tries = ngspice.run_until_solved(tmp_path / "divider", DIVIDER, (None, "1e-10"))
    assert [(place, gmin, failures) for place, gmin, failures in tries] == [(tmp_path / "divider", None, [])]


def test_every_try_of_an_unsolved_deck_is_kept(tmp_path):
    tries = ngspice.run_until_solved(tmp_path / "missing", MISSING_MODEL, ("1e-10", "1e-12"))
    assert [place for place, _, _ in tries] == [tmp_path / "missing", tmp_path / "missing" / "gmin_1e-12"]
    assert all(failures for _, _, failures in tries)
    assert ".option gmin=1e-12" in (tmp_path / "missing" / "gmin_1e-12" / "run.sp").read_text()
