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


# Counted ring edge

def ring_locked(phases, ratio=8):
    """Return ring edges one ring period apart, moved so that every ratio-th edge lies at the given phases."""
    edges = []
    for cycle, value in enumerate(phases):
        start = cycle * REFERENCE + value
        edges += [start + index * RING for index in range(ratio)]
    return edges


def test_counted_edge_follows_the_count_past_half_a_period():
    print("phase: counted edge drifting from 0.3 to 0.8 ring periods late")
    wanted = [(0.3 + 0.05 * cycle) * RING for cycle in range(11)]
    phases = phase.counted_phases([cycle * REFERENCE for cycle in range(11)], ring_locked(wanted), 8)
    assert phases == [pytest.approx(value, abs=1e-15) for value in wanted]


def test_first_counted_edge_is_the_nearest_on_either_side():
    print("phase: nearest edge 0.3 ns before, then 0.2 ns after the first reference edge")
    assert phase.counted_phases([40e-9], [39.7e-9, 44.7e-9], 8) == [pytest.approx(-0.3e-9, abs=1e-15)]
    assert phase.counted_phases([40e-9], [35.2e-9, 40.2e-9], 8) == [pytest.approx(0.2e-9, abs=1e-15)]


def test_phases_stop_where_the_ring_edges_run_out():
    print("phase: ring edges for two reference periods of four")
    edges = ring_locked([0.0, 0.0])
    assert len(phase.counted_phases([cycle * REFERENCE for cycle in range(4)], edges, 8)) == 2


def test_stopped_or_garbled_ring_fails():
    print("phase: one ring edge, and edges out of order")
    with pytest.raises(PhaseError, match="did not run"):
        phase.counted_phases([40e-9], [39e-9], 8)
    with pytest.raises(PhaseError, match="out of order"):
        phase.counted_phases([40e-9], [39e-9, 38e-9], 8)


# Lost lock

def test_smooth_phase_holds():
    print("phase: phase moving 40 ps every reference edge")
    index, reason = phase.first_loss(smooth(30), RING)
    assert index is None and reason == ""


def test_slip_is_found_at_its_edge():
    print("phase: phase jumps by a third of a ring period at edge 20")
    phases = smooth(30)
    for index in range(20, 30):
        phases[index] -= RING / 3
    index, reason = phase.first_loss(phases, RING)
    assert index == 20
    assert "moved" in reason


def test_quarter_period_moves_are_the_limit():
    print("phase: moves just under and just over a quarter period, with no change between them")
    assert phase.first_loss(smooth(3, move=0.24 * RING), RING)[0] is None
    assert phase.first_loss(smooth(3, move=0.26 * RING), RING)[0] == 2


def test_swinging_phase_is_found_where_it_swings_back():
    print("phase: every other edge 0.1 ring periods late from edge 15")
    phases = smooth(30)
    for index in range(15, 30, 2):
        phases[index] += 0.1 * RING
    index, reason = phase.first_loss(phases, RING)
    assert index == 16
    assert "changed" in reason


def test_drift_beyond_half_a_period_is_lost():
    print("phase: 0.2 ring periods a reference edge, from 0.1 periods early")
    phases = smooth(10, start=-0.1 * RING, move=0.2 * RING)
    index, reason = phase.first_loss(phases, RING)
    assert index == 4
    assert "drifted" in reason
    phases = smooth(10, start=0.1 * RING, move=-0.2 * RING)
    assert phase.first_loss(phases, RING)[0] == 4


@pytest.mark.parametrize("slip, swing, first", [(12, 20, 12), (20, 12, 13)])
def test_first_failure_wins_in_either_order(slip, swing, first):
    print(f"phase: slip at edge {slip}, swing at edge {swing}")
    phases = smooth(30, move=5 * PS)
    for index in range(slip, 30):
        phases[index] += 0.3 * RING
    for index in range(swing, 30, 2):
        phases[index] += 0.1 * RING
    assert phase.first_loss(phases, RING)[0] == first


def test_short_list_or_bad_period_fails():
    print("phase: two phases, and a zero ring period")
    with pytest.raises(PhaseError, match="at least 3"):
        phase.first_loss(smooth(2), RING)
    with pytest.raises(PhaseError, match="not positive"):
        phase.first_loss(smooth(10), 0.0)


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
