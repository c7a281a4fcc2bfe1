"""Lock range phase tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import phase  # noqa: E402
from phase import PhaseError  # noqa: E402

RING = 5e-9
REFERENCE = 8 * RING
PS = 1e-12


def smooth(count, start=-400 * PS, move=40 * PS):
    return [start + move * index for index in range(count)]


# Reference ramp

@pytest.mark.parametrize("reach", [0.05, -0.05])
def test_ramp_starts_at_the_period_and_ends_at_the_reach(reach):
    print(f"phase: ramp of {reach * 100:+.0f} % after 3 lead periods")
    periods = phase.ramp_periods(REFERENCE, 3, 32, reach)
    offsets = phase.offsets_pct(REFERENCE, periods)
    assert len(periods) == 35
    assert offsets[:3] == [0.0, 0.0, 0.0]
    assert offsets[-1] == pytest.approx(reach * 100, rel=1e-12)
    assert (offsets[4] - offsets[3]) * reach > 0
    steps = [later - earlier for earlier, later in zip(periods[3:], periods[4:])]
    assert max(steps) == pytest.approx(min(steps), rel=1e-9)


def test_ramp_needs_a_lead_and_a_period():
    print("phase: ramp without lead, and a zero period")
    with pytest.raises(PhaseError, match="lead"):
        phase.ramp_periods(REFERENCE, 1, 32, 0.05)
    with pytest.raises(PhaseError, match="period"):
        phase.ramp_periods(0.0, 3, 32, 0.05)


# Nearest ring edge

def test_nearest_edge_on_either_side():
    print("phase: ring edges 0.3 ns before and 0.7 ns after, then 0.9 ns before and 0.2 ns after")
    reference = [40e-9, 80e-9]
    ring = [39.7e-9, 40.7e-9, 79.1e-9, 80.2e-9]
    phases = phase.nearest_phases(reference, ring)
    assert phases[0] == pytest.approx(-0.3e-9, abs=1e-15)
    assert phases[1] == pytest.approx(0.2e-9, abs=1e-15)


def test_edges_beyond_the_ring_take_the_last_or_first():
    print("phase: reference edges before the first and after the last ring edge")
    phases = phase.nearest_phases([1e-9, 50e-9], [10e-9, 20e-9])
    assert phases == [pytest.approx(9e-9), pytest.approx(-30e-9)]


def test_stopped_or_garbled_ring_fails():
    print("phase: one ring edge, and edges out of order")
    with pytest.raises(PhaseError, match="did not run"):
        phase.nearest_phases([40e-9], [39e-9])
    with pytest.raises(PhaseError, match="out of order"):
        phase.nearest_phases([40e-9], [39e-9, 38e-9])


# Lost lock

def test_smooth_phase_holds():
    print("phase: phase moving 40 ps every reference edge")
    index, reason = phase.first_slip(smooth(30), RING, 4)
    assert index is None and reason == ""


def test_slip_is_found_at_its_edge():
    print("phase: phase jumps by a third of a ring period at edge 20")
    phases = smooth(30)
    for index in range(20, 30):
        phases[index] -= RING / 3
    index, reason = phase.first_slip(phases, RING, 4)
    assert index == 20
    assert "moved" in reason


def test_quarter_period_moves_are_the_limit():
    print("phase: moves just under and just over a quarter period, with no change between them")
    assert phase.first_slip(smooth(10, move=0.24 * RING), RING, 4)[0] is None
    assert phase.first_slip(smooth(10, move=0.26 * RING), RING, 4)[0] == 4


def test_swinging_phase_is_found_where_it_swings_back():
    print("phase: every other edge 0.1 ring periods late from edge 15")
    phases = smooth(30)
    for index in range(15, 30, 2):
        phases[index] += 0.1 * RING
    index, reason = phase.first_slip(phases, RING, 4)
    assert index == 16
    assert "changed" in reason


@pytest.mark.parametrize("slip, swing, first", [(12, 20, 12), (20, 12, 13)])
def test_first_failure_wins_in_either_order(slip, swing, first):
    print(f"phase: slip at edge {slip}, swing at edge {swing}")
    phases = smooth(30)
    for index in range(slip, 30):
        phases[index] += RING / 2
    for index in range(swing, 30, 2):
        phases[index] += 0.1 * RING
    assert phase.first_slip(phases, RING, 4)[0] == first


def test_bad_window_or_period_fails():
    print("phase: check from edge 1, past the end, and a zero ring period")
    with pytest.raises(PhaseError, match="edge 1"):
        phase.first_slip(smooth(10), RING, 1)
    with pytest.raises(PhaseError, match="edge 10"):
        phase.first_slip(smooth(10), RING, 10)
    with pytest.raises(PhaseError, match="not positive"):
        phase.first_slip(smooth(10), 0.0, 4)


# Reference source

def test_reference_edges_follow_the_periods():
    print("phase: PWL reference of a ramp, edges and breakpoints")
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "coderange"))
    import lockrange

    periods = phase.ramp_periods(REFERENCE, 3, 4, -0.05)
    text, edges = lockrange.reference_pwl(1.2, periods)
    assert len(edges) == len(periods) + 1
    for period, earlier, later in zip(periods, edges, edges[1:]):
        assert later - earlier == pytest.approx(period, abs=1e-15)
    numbers = [float(value) for value in text.replace("pwl(", "").replace(")", "").replace("+", "").split()]
    times = numbers[0::2]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert set(numbers[1::2]) == {0.0, 1.2}
