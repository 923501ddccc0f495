from pathlib import Path

import pytest

from nyacs import threshold

CASES = Path(__file__).resolve().parent / "cases" / "threshold"
KNOWN = [0.990, 0.996, 1.002, 1.005, 1.009, 1.013, 0.982, 1.017]  # as written by make_threshold_cases.py
LEVELS = [0.900 + 0.004 * step for step in range(31)]


def reads(prefix):
    return [
        threshold.read_decisions(CASES / f"{prefix}_{index:02d}.txt", level, 3.3, 1.2, 1e-9, 50e-9)
        for index, level in enumerate(LEVELS)
    ]


def test_known_thresholds_within_half_a_step():
    found = threshold.flip_points(reads("known"))
    for column, (value, expected) in enumerate(zip(found, KNOWN)):
        assert abs(value - expected) <= 0.0021, f"column {column}: {value} for {expected}"


def test_factor_of_two_in_error_is_caught():
    found = threshold.flip_points(reads("known"))
    error, column = threshold.worst_error(found, 1.000)
    assert column == 7
    assert 0.015 <= error <= 0.019


def test_swapped_polarity_fails():
    with pytest.raises(threshold.PolarityError, match="column 3"):
        threshold.flip_points(reads("swapped"))


def test_worst_error_in_both_orders():
    assert threshold.worst_error([1.010, 0.980], 1.000) == pytest.approx((0.020, 1))
    assert threshold.worst_error([0.980, 1.010], 1.000) == pytest.approx((0.020, 0))


def test_truncated_table_fails():
    with pytest.raises(threshold.WaveformError, match="outside the table"):
        threshold.read_decisions(CASES / "truncated.txt", 0.95, 3.3, 1.2, 1e-9, 50e-9)


def test_garbled_table_fails():
    with pytest.raises(threshold.WaveformError, match="not a number"):
        threshold.read_decisions(CASES / "garbled.txt", 0.95, 3.3, 1.2, 1e-9, 50e-9)


def test_missing_table_fails(tmp_path):
    with pytest.raises(threshold.WaveformError, match="no such table"):
        threshold.read_decisions(tmp_path / "absent.txt", 0.95, 3.3, 1.2, 1e-9, 50e-9)


def test_decision_taken_at_len_edge_not_later():
    read = threshold.read_decisions(CASES / "known_10.txt", LEVELS[10], 3.3, 1.2, 1e-9, 50e-9)
    assert read.reference == pytest.approx(1.000)
    assert read.bitlines[0] == pytest.approx(LEVELS[10] + 0.0001, abs=1e-6)


def test_search_narrows_every_column():
    cases = reads("known")
    by_level = {round(read.forced, 6): read for read in cases}
    taken = []
    level = threshold.next_level(taken, 0.90, 1.020, 0.0041)
    for _ in range(30):
        if level is None:
            break
        nearest = min(by_level, key=lambda known: abs(known - level))
        taken.append(by_level[nearest])
        level = threshold.next_level(taken, 0.90, 1.020, 0.0041)
    assert level is None
    assert len(taken) < 30
    found = threshold.flip_points(taken)
    for value, expected in zip(found, KNOWN):
        assert abs(value - expected) <= 0.0041
