#!/usr/bin/env python3
"""Injection lock range bench"""

import argparse
import math
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "coderange"))

import freerun  # noqa: E402
import phase  # noqa: E402
import testbench  # noqa: E402
from freerun import BenchError, say  # noqa: E402
from measure.edges import EdgeError  # noqa: E402

BENCH = "lockrange"
RATIO = 8
EDGE = testbench.EDGE
FIRST_EDGE = 10e-9
TARGET_HZ = testbench.TARGET_HZ
SEARCH_RUNS = 6

# Offsets of the reference from f0/8, in %, each side of zero
OFFSETS_PCT = (0.75, 1.5)

# Reference periods at each offset, the first SETTLE of which are left to pull in.
# Before each switch-on the injection is off for GAP periods, the last of which is
# lengthened by a fraction of a ring period, so that every offset starts from
# another phase.
SEGMENT = 12
SETTLE = 6
GAP = 2
SHIFTS = (0.5, 0.2, 0.8, 0.35, 0.65)

# A locked phase repeats every other period within a fiftieth of a ring period, and
# its two alternating values differ by at most a twentieth
SPREAD = 1 / 50
ALTERNATION = 1 / 20

# The whole top runs on the trapezoidal rule at a 25 ps step, which the design notes
# show converged for this bench; Gear at a longer step damps the injected cycle and
# reads a different lock range. The free-running frequency is found the same way.
OPTIONS = "method=trap reltol=1e-3"
STEP = 25e-12


def held_case(sign):
    """Return the segments of a ring released in phase and moved to each offset in turn."""
    return [(0.0, None)] + [(sign * offset, None) for offset in OFFSETS_PCT]


def switched_case():
    """Return the segments of injection switched on at every offset, each after a gap."""
    offsets = [0.0] + [sign * offset for offset in OFFSETS_PCT for sign in (1, -1)]
    return [(offset, shift) for offset, shift in zip(offsets, SHIFTS)]


CASES = {
    "held_above": held_case(1),
    "held_below": held_case(-1),
    "switched": switched_case(),
}


def schedule(case, f0):
    """Return the reference periods, whether each period's rising edge is injected,
    and the offset and period indices of each judged segment."""
    period = RATIO / f0
    ring = 1 / f0
    periods, injected, segments = [period], [False], []
    for offset, shift in CASES[case]:
        reference = period / (1 + offset / 100)
        if shift is not None:
            gap = [reference] * GAP
            gap[-1] += shift * ring
            periods += gap
            injected += [False] * GAP
        first = len(periods)
        periods += [reference] * SEGMENT
        injected += [True] * SEGMENT
        segments.append((offset, list(range(first, first + SEGMENT))))

    # One period more, so that the last judged edge has a whole period after it
    periods.append(periods[-1])
    injected.append(False)
    return periods, injected, segments


def sources(vdd, periods, injected):
    """Return the reference, injection enable and hold as PWL values, and the rising edges."""
    reference = ["0 0"]
    enable = ["0 0"]
    rising = []
    start = FIRST_EDGE
    level = 0.0
    for index, period in enumerate(periods):
        fall = start + period / 2
        reference += [f"{start:.10g} 0", f"{start + EDGE:.10g} {vdd}",
                      f"{fall:.10g} {vdd}", f"{fall + EDGE:.10g} 0"]
        rising.append(start + EDGE / 2)

        # Launch enable on the falling edge before the rising edge it gates, as the tracker does
        wanted = vdd if index + 1 < len(injected) and injected[index + 1] else 0.0
        if wanted != level:
            enable += [f"{fall:.10g} {level}", f"{fall + 50e-12:.10g} {wanted}"]
            level = wanted
        start += period
    hold_end = FIRST_EDGE + periods[0] / 2
    hold = f"pwl(0 {vdd} {hold_end:.10g} {vdd} {hold_end + EDGE:.10g} 0)"
    return pwl(reference), pwl(enable), hold, rising, start


def pwl(points):
    lines = [" ".join(points[index:index + 4]) for index in range(0, len(points), 4)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def run_case(case, vdd, code, f0):
    """Run one case on the whole top and return the verdict of each segment."""
    periods, injected, segments = schedule(case, f0)
    reference, enable, hold, rising, end = sources(vdd, periods, injected)
    body = freerun.whole_top(vdd, code, reference, enable, hold)
    control = f"""save v(clk_out)
tran 10p {end:.6g} 0 {STEP:.4g}
wrdata {case}.txt v(clk_out)"""
    title = f"Birch-Lock lock range, {case.replace('_', ' ')} at code {code}"
    folder = freerun.run(BENCH, case, testbench.deck(title, body, control, OPTIONS))
    ring_edges = freerun.rising(folder / f"{case}.txt", vdd)

    # Judge each segment on its own injected edges
    verdicts = []
    table = ["# offset_pct edge phase_ps"]
    for offset, indices in segments:
        edges = [rising[index] for index in indices]
        try:
            result = phase.judge(edges, ring_edges, RATIO, 1 / f0, SETTLE, SPREAD / f0, ALTERNATION / f0)
        except phase.PhaseError as error:
            raise BenchError(f"{case} at {offset:+.2f} %: {error}") from None
        table += [f"{offset:+.2f} {index} {value * 1e12:.1f}" for index, value in zip(indices, result["phases"])]
        state = "locked" if result["locked"] else f"not locked, {result['reason']}"
        say(BENCH, f"{case} at {offset:+.2f} %: {state}; phase {result['phase_ps']:.0f} ps, "
                   f"alternation {result['alternation_ps']:.0f} ps, spread {result['spread_ps']:.0f} ps")
        verdicts.append((offset, result["locked"]))

    # Keep the phase table beside the waveform
    (folder / f"{case}_phase.txt").write_text("\n".join(table) + "\n")
    return verdicts


def find_code(vdd, code=None):
    """Return the highest code whose free-running frequency is at most the target, where
    tracking aims, and that frequency."""
    points = {}

    def measure(trial):
        if trial not in points:
            points[trial] = freerun.free_running(BENCH, f"free{trial}", vdd, trial, freerun.whole_top, STEP,
                                                 options=OPTIONS)
        return points[trial]

    if code is not None:
        return code, measure(code)

    # Take secant steps in log frequency from the middle and a quarter, then walk to the edge
    measure(128)
    measure(64 if points[128] > TARGET_HZ else 192)
    for attempt in range(SEARCH_RUNS):
        below = [trial for trial in points if points[trial] <= TARGET_HZ]
        above = [trial for trial in points if points[trial] > TARGET_HZ]
        if below and above and min(above) - max(below) == 1:
            break
        if below and max(below) == 255 or above and min(above) == 0:
            break
        nearest = sorted(points, key=lambda trial: abs(math.log(points[trial] / TARGET_HZ)))[:2]
        (code_a, code_b) = nearest
        slope = (math.log(points[code_b]) - math.log(points[code_a])) / (code_b - code_a)
        if slope <= 0:
            raise BenchError(f"the frequency does not rise with the code ({points})")
        trial = min(max(math.floor(code_a + math.log(TARGET_HZ / points[code_a]) / slope), 0), 255)
        if trial in points:
            trial = trial + 1 if points[trial] <= TARGET_HZ else trial - 1
        measure(trial)
    below = [trial for trial in points if points[trial] <= TARGET_HZ]
    if not below:
        raise BenchError(f"no code runs at or below the target ({points})")
    code = max(below)
    if code < 255 and code + 1 not in points:
        raise BenchError(f"the search did not bracket the target in {SEARCH_RUNS} runs ({points})")
    say(BENCH, f"code {code} is the highest at or below the target")
    return code, points[code]


def reach(verdicts, sign):
    """Return the largest offset on one side up to which every case locked, in %."""
    reached = 0.0
    for offset in (0.0,) + OFFSETS_PCT:
        held = [locked for value, locked in verdicts if value == sign * offset]
        if not held or not all(held):
            return reached
        reached = offset
    return reached


def main():
    parser = argparse.ArgumentParser(description="Injection lock range bench")
    parser.add_argument("--code", type=int, help="hold this code instead of searching")
    parser.add_argument("--case", choices=sorted(CASES), action="append", help="run only these cases")
    arguments = parser.parse_args()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Find the code and its free-running frequency, injection off
    code, f0 = find_code(vdd, arguments.code)

    # Run every case, tracking frozen
    verdicts = []
    for case in arguments.case or CASES:
        verdicts += run_case(case, vdd, code, f0)

    print(f"code = {code}")
    print(f"f0_mhz = {f0 / 1e6:.3f}")
    print(f"locked_cases = {sum(locked for _, locked in verdicts)}")
    print(f"cases = {len(verdicts)}")
    print(f"below_pct = {reach(verdicts, -1):.3f}")
    print(f"above_pct = {reach(verdicts, 1):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, phase.PhaseError, EdgeError) as error:
        print(f"{BENCH}: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
