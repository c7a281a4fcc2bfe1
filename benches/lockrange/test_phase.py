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
SETTLE = 4
SPREAD = RING / 50
ALTERNATION = RING / 20


def ring_locked(phases, ratio=8):
    """Return ring edges one ring period apart, moved so that every ratio-th edge lies at the given phases."""
    edges = []
    for cycle, value in enumerate(phases):
        start = cycle * REFERENCE + value
        edges += [start + index * RING for index in range(ratio)]
    return edges


def references(count):
    return [cycle * REFERENCE for cycle in range(count)]


def judge(phases, ring_edges=None, count=None):
    edges = ring_locked(phases) if ring_edges is None else ring_edges
    return phase.judge(references(count or len(phases)), edges, 8, RING, SETTLE, SPREAD, ALTERNATION)


# Counted ring edge

def test_counted_edge_follows_the_count_past_half_a_period():
    print("phase: counted edge drifting from 0.3 to 0.8 ring periods late")
    wanted = [(0.3 + 0.05 * cycle) * RING for cycle in range(11)]
    phases = phase.counted_phases(references(11), ring_locked(wanted), 8)
    assert phases == [pytest.approx(value, abs=1e-15) for value in wanted]


def test_first_counted_edge_is_the_nearest_on_either_side():
    print("phase: nearest edge 0.3 ns before, then 0.2 ns after the first reference edge")
    assert phase.counted_phases([40e-9], [39.7e-9, 44.7e-9], 8) == [pytest.approx(-0.3e-9, abs=1e-15)]
    assert phase.counted_phases([40e-9], [35.2e-9, 40.2e-9], 8) == [pytest.approx(0.2e-9, abs=1e-15)]


def test_phases_stop_where_the_ring_edges_run_out():
    print("phase: ring edges for two reference periods of four")
    edges = ring_locked([0.0, 0.0])
    assert len(phase.counted_phases(references(4), edges, 8)) == 2


def test_stopped_or_garbled_ring_fails():
    print("phase: one ring edge, and edges out of order")
    with pytest.raises(PhaseError, match="did not run"):
        phase.counted_phases([40e-9], [39e-9], 8)
    with pytest.raises(PhaseError, match="out of order"):
        phase.counted_phases([40e-9], [39e-9, 38e-9], 8)


# Lock verdict

def test_steady_phase_is_locked_with_its_phase():
    print("phase: phase pulled in from 1 ns to a steady -256 ps")
    phases = [1000 * PS, 400 * PS, 0.0, -200 * PS] + [-256 * PS] * 8
    result = judge(phases)
    assert result["locked"], result["reason"]
    assert result["phase_ps"] == pytest.approx(-256, abs=0.01)
    assert result["alternation_ps"] == pytest.approx(0, abs=0.01)
    assert result["spread_ps"] == pytest.approx(0, abs=0.01)
    assert result["phases"] == [pytest.approx(value, abs=1e-15) for value in phases]


def test_small_alternation_is_locked_and_measured():
    print("phase: two-period alternation of 150 ps around -100 ps")
    phases = [-25 * PS if index % 2 else -175 * PS for index in range(12)]
    result = judge(phases)
    assert result["locked"], result["reason"]
    assert result["alternation_ps"] == pytest.approx(150, abs=0.01)
    assert result["phase_ps"] == pytest.approx(-100, abs=0.01)


def test_large_alternation_is_not_locked():
    print("phase: two-period alternation of 300 ps, over a twentieth of a ring period")
    phases = [300 * PS if index % 2 else 0.0 for index in range(12)]
    result = judge(phases)
    assert not result["locked"]
    assert "alternates by 300 ps" in result["reason"]


def test_four_period_pattern_is_not_locked():
    print("phase: pattern repeating every fourth period, 1.04 ns peak to peak")
    pattern = [0.0, 520 * PS, 1040 * PS, 520 * PS]
    result = judge([pattern[index % 4] for index in range(12)])
    assert not result["locked"]
    assert "spread 1040 ps" in result["reason"]


def test_drifting_phase_is_not_locked():
    print("phase: phase drifting 40 ps a reference period, a ring 0.1% fast")
    result = judge([-40 * PS * index for index in range(12)])
    assert not result["locked"]
    assert "spread 240 ps" in result["reason"]


@pytest.mark.parametrize("wide", [0, 1])
def test_spread_is_the_worse_of_the_two_alternating_sets(wide):
    print(f"phase: the {'odd' if wide else 'even'} periods spread by 120 ps, the others by 30 ps")
    phases = []
    for index in range(12):
        swing = 120 * PS if index % 2 == wide else 30 * PS
        phases.append(swing * (index // 2 % 2))
    result = judge(phases)
    assert result["spread_ps"] == pytest.approx(120, abs=0.01)
    assert not result["locked"]


def test_slipping_ring_is_not_locked_by_its_edge_count():
    print("phase: nine ring edges in reference period 7 and seven in period 8")
    edges = ring_locked([0.0] * 12)
    edges.remove(8 * REFERENCE + RING)
    edges = sorted(edges + [7 * REFERENCE + RING / 2])
    result = judge([0.0] * 12, ring_edges=edges)
    assert not result["locked"]
    assert result["reason"] == "9 ring edges in reference period 7"


def test_ring_that_stops_is_not_locked():
    print("phase: ring edges for six reference periods of twelve")
    result = judge([0.0] * 12, ring_edges=ring_locked([0.0] * 6))
    assert not result["locked"]
    assert "ran out" in result["reason"]


def test_short_garbled_or_empty_input_fails():
    print("phase: too few judged edges, reference out of order, no ring edges, zero ring period")
    with pytest.raises(PhaseError, match="at least 4"):
        judge([0.0] * 7)
    with pytest.raises(PhaseError, match="reference edges out of order"):
        phase.judge(list(reversed(references(12))), ring_locked([0.0] * 12), 8, RING, SETTLE, SPREAD, ALTERNATION)
    with pytest.raises(PhaseError, match="did not run"):
        phase.judge(references(12), [], 8, RING, SETTLE, SPREAD, ALTERNATION)
    with pytest.raises(PhaseError, match="ring period"):
        phase.judge(references(12), ring_locked([0.0] * 12), 8, 0.0, SETTLE, SPREAD, ALTERNATION)
