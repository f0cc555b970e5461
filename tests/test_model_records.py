"""The model records' mismatch parameters from block samples, and the worst code of a spread."""
import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("model_records", ROOT / "model/records.py")
records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(records)

# orthogonal, zero-mean patterns over four samples, so each part has no covariance with another
AREA, MEASURE, EQUAL, OTHER = [1, 1, -1, -1], [1, -1, 1, -1], [1, -1, -1, 1], [1, 0, 0, -1]


def fits(area_mv, measure_mv, equal_mv):
    drawn = []
    for index in range(4):
        drawn.append({
            "CURRENT_RATIO": 1.0, "DVBE_MV": -0.3 + area_mv * AREA[index] + measure_mv * MEASURE[index],
            "EQUAL_RATIO": 1.0, "EQUAL_MV": area_mv * AREA[index] + equal_mv * EQUAL[index],
            "THR_BASE_MV": 59.9 + 0.8 * OTHER[index],
            "THR_BIT0_MV": 0.75, "THR_BIT1_MV": 1.5, "THR_BIT2_MV": 3.0, "THR_BIT3_MV": 6.0 + 0.15 * OTHER[index],
            "TRIM_LSB_MV": 0.2 + 0.004 * OTHER[index],
            "OFFSET_MV": 0.1 + 0.4 * OTHER[index],
        })
    return drawn


def test_area_term_is_the_common_part_of_both_dvbes():
    scale = math.sqrt(4 / 3)  # sample sigma of a +-1 pattern over four samples
    sigmas = records.mismatch_sigmas(fits(3.0, 0.5, 0.2))
    assert sigmas["AREA_SIGMA_MV"] == pytest.approx(3.0 * scale, rel=1e-9)
    assert sigmas["DVBE_SIGMA_MV"] == pytest.approx(0.5 * scale, rel=1e-9)
    assert sigmas["EQUAL_SIGMA_MV"] == pytest.approx(0.2 * scale, rel=1e-9)
    other = math.sqrt(2 / 3)
    assert sigmas["THR_BASE_SIGMA_MV"] == pytest.approx(0.8 * other, rel=1e-9)
    assert sigmas["THR_STEP_SIGMA"] == pytest.approx(0.15 * other / 11.25, rel=1e-9)
    assert sigmas["TRIM_LSB_SIGMA"] == pytest.approx(0.004 * other / 0.2, rel=1e-9)
    assert sigmas["OFFSET_SIGMA_MV"] == pytest.approx(0.4 * other, rel=1e-9)

    swapped = records.mismatch_sigmas(fits(3.0, 0.2, 0.5))
    assert swapped["DVBE_SIGMA_MV"] == pytest.approx(0.2 * scale, rel=1e-9)
    assert swapped["EQUAL_SIGMA_MV"] == pytest.approx(0.5 * scale, rel=1e-9)


def test_ratio_terms_count_at_80_c():
    drawn = fits(0.0, 0.0, 0.0)
    drawn[0]["EQUAL_RATIO"] = 1.02
    drawn[1]["EQUAL_RATIO"] = 1 / 1.02
    shift = records.bench.nf_vt_mv(80.0) * math.log(1.02)
    assert records.equal_80(drawn[0]) == pytest.approx(shift)
    assert records.dvbe_80(drawn[2]) == pytest.approx(records.bench.nf_vt_mv(80.0) * math.log(8.0) - 0.3)
    assert records.mismatch_sigmas(drawn)["EQUAL_SIGMA_MV"] == pytest.approx(shift * math.sqrt(2 / 3), rel=1e-9)


def test_too_few_fits_or_a_missing_parameter_fail():
    with pytest.raises(records.RecordsError, match="too few"):
        records.mismatch_sigmas(fits(1.0, 0.1, 0.1)[:2])
    drawn = fits(1.0, 0.1, 0.1)
    del drawn[2]["EQUAL_MV"]
    with pytest.raises(KeyError):
        records.mismatch_sigmas(drawn)


def test_worst_code_in_either_order():
    rows = [[0, 50.0, "52.1", "1.250", "49.0", "55.0", 3], [15, 110.0, "109.8", "2.010", "104.0", "116.0", 9]]
    for ordered in (rows, rows[::-1]):
        widest, most = records.worst_code(ordered)
        assert widest[0] == 15 and most[0] == 15
    mixed = [[0, 50.0, "52.1", "2.500", "49.0", "55.0", 3], [15, 110.0, "109.8", "2.010", "104.0", "116.0", 9]]
    widest, most = records.worst_code(mixed)
    assert widest[0] == 0 and most[0] == 15
