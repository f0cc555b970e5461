from pathlib import Path

import numpy as np
import pytest

from measure.records import RecordError, crossings, read_wrdata, value_at, worst

CASES = Path(__file__).parent / "cases"


def test_rising_edge_of_valid():
    record = read_wrdata(CASES / "wake_record.txt", ["v(valid)", "v(flag)"], t_end=4e-6)
    rises = crossings(record["time"], record["v(valid)"], 0.6, "rise")
    assert len(rises) == 1
    assert rises[0] == pytest.approx(1.234e-6, abs=1e-12)


def test_falling_edge_is_not_the_rise():
    record = read_wrdata(CASES / "wake_record.txt")
    falls = crossings(record["time"], record["v(valid)"], 0.6, "fall")
    assert len(falls) == 1
    assert falls[0] == pytest.approx(3.05e-6, abs=1e-12)


def test_flag_level_at_valid():
    record = read_wrdata(CASES / "wake_record.txt")
    when = crossings(record["time"], record["v(valid)"], 0.6, "rise")[0]
    assert value_at(record["time"], record["v(flag)"], when) == pytest.approx(1.2)
    assert value_at(record["time"], record["v(flag)"], 1.0e-6) == pytest.approx(0.0)


def test_truncated_record_is_refused():
    with pytest.raises(RecordError, match="fields"):
        read_wrdata(CASES / "wake_truncated.txt")


def test_short_record_is_refused():
    with pytest.raises(RecordError, match="record ends"):
        read_wrdata(CASES / "wake_record.txt", t_end=5e-6)


def test_garbled_line_is_refused():
    with pytest.raises(RecordError, match=r"wake_garbled.txt:151: unparsable"):
        read_wrdata(CASES / "wake_garbled.txt")


def test_missing_column_and_file():
    with pytest.raises(RecordError, match="no column"):
        read_wrdata(CASES / "wake_record.txt", ["v(strobe)"])
    with pytest.raises(RecordError, match="no such record"):
        read_wrdata(CASES / "nothing_here.txt")


def test_worst_keeps_sign_in_both_orders():
    assert worst([1.5, -3.0]) == -3.0
    assert worst([-3.0, 1.5]) == -3.0
    assert worst([3.0, -1.5]) == 3.0
    assert worst([-1.5, 3.0]) == 3.0


def test_crossing_edge_name_is_checked():
    with pytest.raises(ValueError):
        crossings(np.arange(3.0), np.arange(3.0), 1.0, "up")


def test_a_dc_sweep_reads_by_its_scale(tmp_path):
    record = tmp_path / "sweep.txt"
    record.write_text(" temp-sweep v(qy) v(qx)\n 30 0.70 0.65\n 35 0.69 0.64\n")
    columns = read_wrdata(record, ["v(qy)"], scale="temp-sweep")
    assert list(columns["temp-sweep"]) == [30.0, 35.0]
    with pytest.raises(RecordError):
        read_wrdata(record)
