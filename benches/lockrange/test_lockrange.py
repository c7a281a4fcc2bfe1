"""Lock range bench tests"""

import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "coderange"))

import lockrange  # noqa: E402

REFERENCE = 40e-9


# Reach on each side

def test_reach_is_the_last_offset_locked_in_every_case():
    print("lockrange: every case locked up to 0.75 % above, and up to 1.5 % below")
    verdicts = [(0.0, True), (0.75, True), (1.5, False), (0.0, True), (-0.75, True), (-1.5, True),
                (0.75, True), (-1.5, True)]
    assert lockrange.reach(verdicts, 1) == 0.75
    assert lockrange.reach(verdicts, -1) == 1.5


@pytest.mark.parametrize("order", [1, -1])
def test_one_miss_counts_in_either_order(order):
    print(f"lockrange: one case of two misses at -0.75 %, listed {'first' if order < 0 else 'last'}")
    verdicts = [(0.0, True), (-0.75, True), (-0.75, False), (-1.5, True)][::order]
    assert lockrange.reach(verdicts, -1) == 0.0
    assert lockrange.reach(verdicts, 1) == 0.0


def test_miss_at_zero_leaves_no_range_and_a_missing_offset_stops_the_reach():
    print("lockrange: a miss at 0 %, and no case at +0.75 %")
    assert lockrange.reach([(0.0, False), (0.75, True), (1.5, True)], 1) == 0.0
    assert lockrange.reach([(0.0, True), (1.5, True)], 1) == 0.0
    assert lockrange.reach([], -1) == 0.0


# Reference source

def test_reference_follows_the_schedule():
    print("lockrange: PWL reference, enable and rising edges of the switched case")
    periods, injected, segments = lockrange.schedule("switched", 200e6)
    reference, enable, hold, rising, end = lockrange.sources(1.2, periods, injected)
    assert len(rising) == len(periods) == len(injected)
    for period, earlier, later in zip(periods, rising, rising[1:]):
        assert later - earlier == pytest.approx(period, abs=1e-15)
    assert [offset for offset, _ in segments] == [0.0, 0.75, -0.75, 1.5, -1.5]
    for offset, indices in segments:
        assert all(injected[index] for index in indices)
        assert periods[indices[0]] == pytest.approx(REFERENCE / (1 + offset / 100), rel=1e-12)
        assert not injected[indices[0] - 1]
    numbers = [float(value) for value in reference.replace("pwl(", "").replace(")", "").replace("+", "").split()]
    times = numbers[0::2]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert set(numbers[1::2]) == {0.0, 1.2}
    levels = [float(value) for value in enable.replace("pwl(", "").replace(")", "").replace("+", "").split()][1::2]
    assert levels.count(1.2) == 2 * len(segments)
