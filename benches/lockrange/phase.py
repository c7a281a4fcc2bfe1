"""Ring phase against a ramped reference"""

import bisect
import math


class PhaseError(ValueError):
    """Edges that give no phase"""


def ramp_periods(period, lead, ramp, reach):
    """Return the reference periods: lead periods at the start period, then ramp periods
    moving linearly to the period of a frequency offset by reach (a fraction, signed)."""
    if not period > 0 or not math.isfinite(period):
        raise PhaseError(f"period {period!r} is not a positive finite number")
    if lead < 2 or ramp < 1:
        raise PhaseError(f"{lead} lead and {ramp} ramp periods, at least 2 and 1 are needed")
    end = period / (1 + reach)
    return [period] * lead + [period + (end - period) * step / ramp for step in range(1, ramp + 1)]


def offsets_pct(start, periods):
    """Return the frequency offset of each period from the start period, in %."""
    return [(start / period - 1) * 100 for period in periods]


def counted_phases(reference_edges, ring_edges, ratio):
    """Return the time from each reference edge to its counted ring edge.

    The counted edge is the ring edge nearest the first reference edge, and then
    every ratio-th ring edge after it, as the divider counts them. The list ends
    early where the ring edges run out.
    """
    if len(ring_edges) < 2:
        raise PhaseError(f"{len(ring_edges)} ring edges, the ring did not run")
    if any(later <= earlier for earlier, later in zip(ring_edges, ring_edges[1:])):
        raise PhaseError("ring edges out of order")
    first = reference_edges[0]
    index = bisect.bisect_left(ring_edges, first)
    index = min((candidate for candidate in (index - 1, index) if 0 <= candidate < len(ring_edges)),
                key=lambda candidate: abs(ring_edges[candidate] - first))
    phases = []
    for edge in reference_edges:
        if index >= len(ring_edges):
            break
        phases.append(ring_edges[index] - edge)
        index += ratio
    return phases


def first_loss(phases, ring_period):
    """Return the index of the first phase, from the third on, at which the ring stopped
    holding its phase to the reference, and the reason, or None and an empty reason.

    The phase may move by at most a quarter ring period from one reference edge to the
    next, and the move itself may change by at most an eighth, so that a phase swinging
    back and forth counts as lost like one that slipped. The phase may also drift by at
    most half a ring period from the second phase, beyond which the counted edge lies
    nearer the place of its neighbour.
    """
    if not ring_period > 0:
        raise PhaseError(f"ring period {ring_period!r} is not positive")
    if len(phases) < 3:
        raise PhaseError(f"{len(phases)} phases, at least 3 are needed")
    for index in range(2, len(phases)):
        move = phases[index] - phases[index - 1]
        move_before = phases[index - 1] - phases[index - 2]
        drift = phases[index] - phases[1]
        if abs(move) > ring_period / 4:
            return index, f"phase moved by {move * 1e12:.0f} ps"
        if abs(move - move_before) > ring_period / 8:
            return index, f"phase move changed from {move_before * 1e12:.0f} to {move * 1e12:.0f} ps"
        if abs(drift) > ring_period / 2:
            return index, f"phase drifted by {drift * 1e12:.0f} ps"
    return None, ""
