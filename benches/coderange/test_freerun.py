"""Settled ring period tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

from freerun import settled_period  # noqa: E402

SETTLED = 5.0e-9


def approach(start_pct, ratio, count=8):
    return [SETTLED * (1 - start_pct / 100 * ratio ** index) for index in range(count)]


def test_geometric_approach_gives_the_settled_period():
    print("freerun: periods rising by a ratio of 0.6 towards 5 ns")
    periods = approach(4.0, 0.6)
    assert periods[-1] < SETTLED * (1 - 1e-3)
    assert settled_period(periods) == pytest.approx(SETTLED, rel=1e-9)


def test_falling_approach_gives_the_settled_period():
    print("freerun: periods falling by a ratio of 0.5 towards 5 ns")
    periods = approach(-3.0, 0.5)
    assert settled_period(periods) == pytest.approx(SETTLED, rel=1e-9)


def test_solver_noise_leaves_the_settled_period_close():
    print("freerun: periods approaching 5 ns by a ratio of 0.6, with 1 ps of noise")
    noise = [1e-12, -1e-12, -1e-12, 1e-12, 1e-12, -1e-12, 1e-12, -1e-12]
    periods = [period + error for period, error in zip(approach(8.0, 0.6), noise)]
    assert abs(periods[-1] - SETTLED) > 10e-12
    assert settled_period(periods) == pytest.approx(SETTLED, abs=2e-12)


def test_settled_periods_give_their_mean():
    print("freerun: three periods within 0.02 %")
    periods = [4.0e-9, 4.5e-9, 4.9e-9, 4.9995e-9, 5.0005e-9, 5.0e-9]
    assert settled_period(periods) == pytest.approx(SETTLED, rel=1e-12)


@pytest.mark.parametrize("periods, reason", [
    (approach(4.0, 0.95), "ratio near 1, far from settled"),
    ([4.9e-9, 5.0e-9] * 4, "alternating, no steady approach"),
    (approach(60.0, 0.6), "correction above 1 %"),
    (approach(4.0, 0.6, count=5), "five periods only"),
])
def test_unsettled_periods_give_none(periods, reason):
    print(f"freerun: {reason}")
    assert settled_period(periods) is None
