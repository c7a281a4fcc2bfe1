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


def nearest_phases(reference_edges, ring_edges):
    """Return, for each reference edge, the time from it to the nearest ring edge."""
    if len(ring_edges) < 2:
        raise PhaseError(f"{len(ring_edges)} ring edges, the ring did not run")
    if any(later <= earlier for earlier, later in zip(ring_edges, ring_edges[1:])):
        raise PhaseError("ring edges out of order")
    phases = []
    for edge in reference_edges:
        index = bisect.bisect_left(ring_edges, edge)
        nearby = ring_edges[max(index - 1, 0):index + 1]
        phases.append(min((ring - edge for ring in nearby), key=abs))
    return phases


def first_slip(phases, ring_period, start):
    """Return the index of the first reference edge, from start on, at which the ring stopped
    holding its phase, and the reason, or None and an empty reason if every edge held.

    The phase may move by at most a quarter ring period from one reference edge to the
    next, and the move itself may change by at most an eighth of a ring period, so that
    a phase swinging back and forth counts as lost like a phase that slipped.
    """
    if not ring_period > 0:
        raise PhaseError(f"ring period {ring_period!r} is not positive")
    if not 2 <= start < len(phases):
        raise PhaseError(f"check from edge {start} asked for, {len(phases)} edges given")
    moves = [after - before for before, after in zip(phases, phases[1:])]
    for index in range(start, len(phases)):
        move, move_before = moves[index - 1], moves[index - 2]
        if abs(move) > ring_period / 4:
            return index, f"phase moved by {move * 1e12:.0f} ps"
        if abs(move - move_before) > ring_period / 8:
            return index, f"phase move changed from {move_before * 1e12:.0f} to {move * 1e12:.0f} ps"
    return None, ""
