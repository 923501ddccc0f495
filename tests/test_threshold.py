from pathlib import Path

import pytest

from nyacs import threshold

CASES = Path(__file__).resolve().parent / "cases" / "threshold"
KNOWN = [0.990, 0.996, 1.002, 1.005, 1.009, 1.013, 0.982, 1.017]  # as written by make_threshold_cases.py
LEVELS = [0.900 + 0.004 * step for step in range(31)]
CROSSED = [0.9818, 0.9822, 1.0082, 1.0098]  # bitlines of crossed_0 to crossed_3
MIDPOINT = 1.000
RESOLUTION = 0.004


def reads(prefix):
    return [
        threshold.read_decisions(CASES / f"{prefix}_{index:02d}.txt", level, 3.3, 1.2, 1e-9, 50e-9)
        for index, level in enumerate(LEVELS)
    ]


def crossed(indices=range(len(CROSSED))):
    return [
        threshold.read_decisions(CASES / f"crossed_{index}.txt", CROSSED[index] - 0.0001, 3.3, 1.2, 1e-9, 50e-9)
        for index in indices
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


# CROSSED DECISIONS

def test_narrow_crossing_gives_its_middle():
    taken = reads("known") + crossed()
    for order in (taken, taken[::-1]):
        found = threshold.flip_points(order, 0.002)
        assert found.crossed == [4, 6]
        assert found[4] == pytest.approx(1.0090, abs=2e-5)
        assert found[6] == pytest.approx(0.9820, abs=2e-5)
        for column in (0, 1, 2, 3, 5, 7):
            assert abs(found[column] - KNOWN[column]) <= 0.0021


def test_no_crossing_counted_without_one():
    assert threshold.flip_points(reads("known"), 0.002).crossed == []
    assert threshold.flip_points(reads("known") + crossed([0, 1]), 0.001).crossed == [6]


def test_crossing_wider_than_resolution_fails():
    taken = reads("known") + crossed()
    assert threshold.flip_points(taken, 0.0017).crossed == [4, 6]
    for resolution in (0.0015, 0.0):
        with pytest.raises(threshold.PolarityError, match="column 4: 0 at 1.0098 V above a 1 at 1.0082 V"):
            threshold.flip_points(taken, resolution)
    with pytest.raises(threshold.PolarityError, match="column 4"):
        threshold.flip_points(taken)


def test_swapped_polarity_fails_at_any_resolution():
    for resolution in (0.002, 1.0):
        with pytest.raises(threshold.PolarityError, match="column 3: .* polarity swapped"):
            threshold.flip_points(reads("swapped"), resolution)


def test_garbled_read_fails():
    broken = threshold.Read(0.95, [0.95] * 8, 1.0, [0] * 7)
    with pytest.raises(threshold.WaveformError, match="7 bits"):
        threshold.flip_points(reads("known") + [broken], 0.002)
    with pytest.raises(threshold.WaveformError, match="7 bits"):
        threshold.search_level([broken], MIDPOINT, 0.012, 0.5, RESOLUTION)
    with pytest.raises(ValueError, match="negative"):
        threshold.flip_points(reads("known"), -0.001)


# SEARCH NEAR THE FLIP

def slice_read(level, thresholds=KNOWN):
    """A read of an ideal slice whose bitlines sit 0.1 mV above VOVR at the decision."""
    bitline = level + 0.0001
    return threshold.Read(level, [bitline] * 8, MIDPOINT, [int(bitline > value) for value in thresholds])


def near_search(thresholds=KNOWN, widest=0.5, resolution=RESOLUTION):
    taken = []
    while (level := threshold.search_level(taken, MIDPOINT, 0.012, widest, resolution, most_reads=30)) is not None:
        taken.append(slice_read(level, thresholds))
    return taken


def former_search(thresholds=KNOWN, span=0.064, resolution=RESOLUTION):
    """The bench's search before search_level: next_level over a range that doubles on a side
    whose end has not flipped."""
    low, high = MIDPOINT - span, MIDPOINT + span
    taken = []
    while (level := threshold.next_level(taken, low, high, resolution)) is not None:
        assert len(taken) < 30
        taken.append(slice_read(level, thresholds))
        if level == high and 0 in taken[-1].bits and high - MIDPOINT < 0.5:
            high = MIDPOINT + 2 * (high - MIDPOINT)
        if level == low and 1 in taken[-1].bits and MIDPOINT - low < 0.5:
            low = MIDPOINT - 2 * (MIDPOINT - low)
    return taken


def bracketed(taken, thresholds, resolution):
    for column, value in enumerate(thresholds):
        below = max(read.forced for read in taken if read.bits[column] == 0)
        above = min(read.forced for read in taken if read.bits[column] == 1)
        assert above - below <= resolution * (1 + 1e-6), f"column {column}: {below} to {above}"
        assert below <= value - 0.0001 < above


def test_search_near_midpoint_takes_fewer_reads():
    before, after = former_search(), near_search()
    bracketed(before, KNOWN, RESOLUTION)
    bracketed(after, KNOWN, RESOLUTION)
    assert len(after) < len(before), f"{len(after)} reads against {len(before)}"
    assert len(after) <= 13
    for value, expected in zip(threshold.flip_points(after, RESOLUTION), KNOWN):
        assert abs(value - expected) <= RESOLUTION / 2


def test_search_widens_to_a_distant_flip():
    thresholds = list(KNOWN)
    thresholds[2], thresholds[5] = 1.150, 0.870
    taken = near_search(thresholds)
    bracketed(taken, thresholds, RESOLUTION)
    assert max(read.forced for read in taken) == pytest.approx(MIDPOINT + 0.192)
    assert min(read.forced for read in taken) == pytest.approx(MIDPOINT - 0.192)


def test_search_fails_on_a_column_that_never_flips():
    high, low = list(KNOWN), list(KNOWN)
    high[3], low[0] = 1.600, 0.300
    with pytest.raises(threshold.SearchError, match="column 3 reads 0 at 1.5000 V, 500 mV above"):
        near_search(high)
    with pytest.raises(threshold.SearchError, match="column 0 reads 1 at 0.5000 V, 500 mV below"):
        near_search(low)
    with pytest.raises(threshold.SearchError, match="column 3 reads 0 at 1.1000 V"):
        near_search([*KNOWN[:3], 1.120, *KNOWN[4:]], widest=0.1)


def test_search_stops_at_its_read_limit():
    with pytest.raises(threshold.SearchError, match="after 5 reads"):
        taken = []
        while (level := threshold.search_level(taken, MIDPOINT, 0.012, 0.5, RESOLUTION, most_reads=5)) is not None:
            taken.append(slice_read(level))


def test_search_level_does_not_depend_on_read_order():
    taken = near_search()
    for count in range(len(taken) + 1):
        level = threshold.search_level(taken[:count], MIDPOINT, 0.012, 0.5, RESOLUTION)
        assert threshold.search_level(taken[:count][::-1], MIDPOINT, 0.012, 0.5, RESOLUTION) == level
        if count < len(taken):
            assert level == taken[count].forced


def lines_step_table(path):
    names = ["time", "v(len)", "v(rbl)"] + [f"v(bl{c})" for c in range(8)] + [f"v(q{c})" for c in range(8)]
    rows = [" ".join(names)]
    for step in (0, 19, 20, 21, 26, 27, 40):
        line = 1.0 if step <= 19 else 1.2
        enable = 3.3 if step >= 27 else 0.0
        rows.append(" ".join(f"{value:.6e}" for value in [step * 1e-9, enable, line] + [line] * 8 + [0.0] * 8))
    path.write_text("\n".join(rows) + "\n")
    return path


def test_lines_read_when_taken_not_at_len(tmp_path):
    table = lines_step_table(tmp_path / "step.txt")
    taken = threshold.read_decisions(table, 1.0, 3.3, 1.2, 1e-9, 35e-9, taken=19e-9)
    late = threshold.read_decisions(table, 1.0, 3.3, 1.2, 1e-9, 35e-9)
    assert taken.bitlines[5] == pytest.approx(1.0)
    assert taken.reference == pytest.approx(1.0)
    assert late.bitlines[5] == pytest.approx(1.2)


def test_lines_taken_after_the_decision_fail(tmp_path):
    table = lines_step_table(tmp_path / "step.txt")
    with pytest.raises(threshold.WaveformError, match="after the decision"):
        threshold.read_decisions(table, 1.0, 3.3, 1.2, 1e-9, 35e-9, taken=30e-9)


# LEVELS THAT ARE NO LEVEL

def read_case(name, **options):
    return threshold.read_decisions(CASES / f"{name}.txt", 0.95, 3.3, 1.2, 1e-9, 50e-9, **options)


@pytest.mark.parametrize("name", ["nan_bitline", "inf_bitline", "nan_reference", "minus_inf_reference", "nan_q",
                                  "inf_q", "nan_time", "inf_time", "inf_len", "nan_len"])
def test_nan_or_inf_in_a_table_fails(name):
    with pytest.raises(threshold.WaveformError, match=f"{name}.txt:\\d+: not a finite number"):
        read_case(name)
    with pytest.raises(threshold.WaveformError, match="not a finite number"):
        threshold.load_table(CASES / f"{name}.txt")


def test_missing_len_fails():
    with pytest.raises(threshold.WaveformError, match=r"missing_len.txt: no vector v\(len\)"):
        read_case("missing_len")


@pytest.mark.parametrize("vdda, vddl, start, sample, taken", [
    (float("nan"), 1.2, 1e-9, 50e-9, None),
    (float("inf"), 1.2, 1e-9, 50e-9, None),
    (3.3, float("nan"), 1e-9, 50e-9, None),
    (3.3, float("inf"), 1e-9, 50e-9, None),
    (3.3, 1.2, float("nan"), 50e-9, None),
    (3.3, 1.2, 1e-9, float("nan"), None),
    (3.3, 1.2, 1e-9, float("inf"), None),
    (3.3, 1.2, 1e-9, 50e-9, float("nan")),
    (3.3, 1.2, 1e-9, 50e-9, float("-inf")),
])
def test_nan_or_inf_argument_fails(vdda, vddl, start, sample, taken):
    with pytest.raises(threshold.WaveformError, match="not a finite number|outside the table"):
        threshold.read_decisions(CASES / "known_10.txt", LEVELS[10], vdda, vddl, start, sample, taken=taken)


def test_q_between_the_rails_fails():
    assert read_case("low_rail_q").bits[5] == 0
    assert read_case("high_rail_q").bits[5] == 1
    for name in ("mid_q", "low_band_q", "high_band_q"):
        with pytest.raises(threshold.WaveformError, match=f"{name}.txt: Q5 is 0.[3-9]\\d\\d V, at neither rail"):
            read_case(name)


def test_q_band_scales_with_vddl():
    # 0.5 V is a 0 on a 2.4 V supply and undecided on 1.2 V, so VDDA or a fixed level in its place fails
    assert threshold.bit_from_level(0.5, 2.4) == 0
    assert threshold.bit_from_level(1.0, 1.2) == 1
    assert threshold.bit_from_level(0.2, 1.2) == 0
    for level, vddl in ((0.5, 1.2), (1.2, 2.4), (0.36, 1.08), (0.78, 1.08)):
        with pytest.raises(threshold.WaveformError, match="neither rail"):
            threshold.bit_from_level(level, vddl)
    for level, vddl in ((float("nan"), 1.2), (float("inf"), 1.2), (0.0, float("nan")), (0.0, 0.0)):
        with pytest.raises(threshold.WaveformError):
            threshold.bit_from_level(level, vddl)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), float("-inf")])
def test_nan_or_inf_threshold_fails(bad):
    for thresholds in ([bad, 1.010], [1.010, bad]):
        with pytest.raises(threshold.WaveformError, match="a threshold is"):
            threshold.worst_error(thresholds, MIDPOINT)
    with pytest.raises(threshold.WaveformError, match="the midpoint is"):
        threshold.worst_error([1.010, 0.980], bad)


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_nan_or_inf_read_fails(bad):
    good = slice_read(1.000)
    for broken in (threshold.Read(1.0, [1.0] * 7 + [bad], 1.0, good.bits),
                   threshold.Read(1.0, good.bitlines, bad, good.bits),
                   threshold.Read(bad, good.bitlines, 1.0, good.bits)):
        with pytest.raises(threshold.WaveformError, match="not a finite number"):
            threshold.flip_points(reads("known") + [broken], 0.002)
        with pytest.raises(threshold.WaveformError, match="not a finite number"):
            threshold.search_level([broken], MIDPOINT, 0.012, 0.5, RESOLUTION)
    with pytest.raises(threshold.WaveformError, match="centre"):
        threshold.search_level([], bad, 0.012, 0.5, RESOLUTION)
    with pytest.raises(ValueError, match="do not make a search"):
        threshold.search_level([], MIDPOINT, bad, 0.5, RESOLUTION)
    with pytest.raises(ValueError, match="do not make a search"):
        threshold.search_level([], MIDPOINT, 0.012, 0.5, bad)
    with pytest.raises(ValueError, match="not a positive finite number"):
        threshold.next_level([], 0.9, 1.1, bad)
    with pytest.raises(threshold.WaveformError, match="search range"):
        threshold.next_level([], bad, 1.1, RESOLUTION)
    with pytest.raises(ValueError, match="not a finite number"):
        threshold.flip_points(reads("known"), bad)
