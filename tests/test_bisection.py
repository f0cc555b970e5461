import pytest

from measure.bisection import BisectionError, bisect_trip


def step_at(trip):
    calls = []

    def decide(temperature):
        calls.append(temperature)
        return temperature > trip
    decide.calls = calls
    return decide


@pytest.mark.parametrize("bracket", [(50.5, 54.5), (54.5, 50.5)])
def test_known_trip_either_order(bracket):
    decide = step_at(52.37)
    trip = bisect_trip(decide, bracket, resolution=0.5)
    assert trip.high - trip.low <= 0.5
    assert trip.low < 52.37 <= trip.high
    assert trip.temperature == pytest.approx(52.37, abs=0.25)
    assert len(decide.calls) == 5


def test_fine_resolution():
    trip = bisect_trip(step_at(110.93), (108.0, 112.0), resolution=0.1)
    assert trip.temperature == pytest.approx(110.93, abs=0.05)


def test_bracket_moves_up_and_down():
    assert bisect_trip(step_at(57.1), (50.5, 54.5)).temperature == pytest.approx(57.1, abs=0.25)
    assert bisect_trip(step_at(47.6), (50.5, 54.5)).temperature == pytest.approx(47.6, abs=0.25)


def test_no_trip_in_range():
    with pytest.raises(BisectionError, match="no trip"):
        bisect_trip(lambda t: False, (50.5, 54.5), extensions=2)


def test_inverted_decision_is_refused():
    with pytest.raises(BisectionError, match="not monotonic"):
        bisect_trip(lambda t: t < 52.0, (50.5, 54.5))


def test_far_trip_reached_by_doubling():
    decide = step_at(-12.3)
    trip = bisect_trip(decide, (50.5, 54.5))
    assert trip.temperature == pytest.approx(-12.3, abs=0.25)


# trip bench: a start from the last run's bracket ends in the aim bracket's grid cell
@pytest.mark.parametrize("true_trip", [51.9, 51.6, 52.62, 50.1, 54.3, 57.05, 49.2])
def test_last_trip_bracket_gives_the_aim_brackets_cell(true_trip):
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import trip as bench

    wide = bisect_trip(step_at(true_trip), bench.CODES[0][1], resolution=bench.RESOLUTION)
    brackets, steps = bench.starting_brackets("tt", 1.2)
    decide = step_at(true_trip)
    narrow = bisect_trip(decide, brackets[0], resolution=bench.RESOLUTION, step=steps[0])
    assert (narrow.low, narrow.high) == (wide.low, wide.high)
    if brackets[0][0] < true_trip <= brackets[0][1]:
        assert len(decide.calls) == 2


def test_point_with_no_record_starts_from_the_aim():
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import trip as bench

    brackets, steps = bench.starting_brackets("tt", 1.32)
    assert brackets == {code: bracket for code, (_, bracket) in bench.CODES.items()}
    assert set(steps.values()) == {4.0}
