"""Ring phase against the reference"""

import bisect
import math


class PhaseError(ValueError):
    """Edges that give no phase"""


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


def judge(reference_edges, ring_edges, ratio, ring_period, settle, spread_max, alternation_max):
    """Judge lock over the reference periods that follow the first settle ones.

    The ring is locked when every judged reference period holds exactly ratio ring
    edges, counted in a window centred on the locked phase, when the counted phase
    repeats every other period within spread_max, and when its two alternating
    values differ by at most alternation_max. Returns a dictionary with the
    verdict, the reason for a miss, the counted phases, the mean phase, the
    alternation and the spread.
    """
    if not ring_period > 0 or not math.isfinite(ring_period):
        raise PhaseError(f"ring period {ring_period!r} is not a positive finite number")
    if any(later <= earlier for earlier, later in zip(reference_edges, reference_edges[1:])):
        raise PhaseError("reference edges out of order")
    phases = counted_phases(reference_edges, ring_edges, ratio)
    result = {"locked": False, "reason": "", "phases": phases, "phase_ps": math.nan,
              "alternation_ps": math.nan, "spread_ps": math.nan}
    if len(phases) < len(reference_edges):
        result["reason"] = f"the ring edges ran out after reference edge {len(phases) - 1}"
        return result
    judged = phases[settle:]
    if len(judged) < 4:
        raise PhaseError(f"{len(judged)} judged reference edges, at least 4 are needed")

    # Count ring edges in each judged period, in a window centred on the locked phase
    centre = sorted(judged)[len(judged) // 2] - ring_period / 2
    edges = reference_edges[settle:]
    counts = [bisect.bisect_left(ring_edges, later + centre) - bisect.bisect_left(ring_edges, earlier + centre)
              for earlier, later in zip(edges, edges[1:])]

    # Compare every other phase, and the two alternating values
    even, odd = judged[0::2], judged[1::2]
    spread = max(max(values) - min(values) for values in (even, odd))
    alternation = abs(sum(even) / len(even) - sum(odd) / len(odd))
    result.update(phase_ps=sum(judged) / len(judged) * 1e12, alternation_ps=alternation * 1e12,
                  spread_ps=spread * 1e12)

    wrong = [(index, count) for index, count in enumerate(counts) if count != ratio]
    if wrong:
        index, count = wrong[0]
        result["reason"] = f"{count} ring edges in reference period {settle + index}"
    elif spread > spread_max:
        result["reason"] = f"phase spread {spread * 1e12:.0f} ps over every other period"
    elif alternation > alternation_max:
        result["reason"] = f"phase alternates by {alternation * 1e12:.0f} ps"
    else:
        result["locked"] = True
    return result
