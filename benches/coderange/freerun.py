"""Free-running ring frequency"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "lib"))

import testbench  # noqa: E402
from measure.edges import EdgeError, crossings, read_waveform  # noqa: E402
from testbench import BenchError, say  # noqa: E402, F401

TARGET_HZ = testbench.TARGET_HZ
HOLD_RELEASE = 1e-9
EDGE = testbench.EDGE

# The bias recovers from hold with a time constant of one to two ring periods, so
# the rest of that approach is extrapolated from the last five periods. Every other
# period is used, because the solver's noise of about 1 ps upsets the ratio of
# single steps. A run that ends too far from settled is made longer.
FIRST_STOP = 45e-9
LONGER = 1.5
RUNS = 3
SETTLED_PCT = 0.05
RATIO_MAX = 0.7
CORRECTION_MAX_PCT = 1.0


def sources(vdd, code, reference, inj_en, hold):
    """Return the supply, reference, bias and control sources, given as SPICE source values."""
    return (testbench.supplies(vdd) + testbench.reference(reference) + testbench.bias()
            + testbench.held_code(vdd, code) + testbench.held_controls(vdd, inj_en, hold))


def whole_top(vdd, code, reference, inj_en, hold):
    """Return the whole top and its bench."""
    return (sources(vdd, code, reference, inj_en, hold) + testbench.centre_tap(vdd) + testbench.loads()
            + testbench.top())


def deck(title, body, control):
    return testbench.deck(title, body, control, options=None)


def run(bench, name, text):
    return testbench.run(bench, name, text)


def rising(path, vdd, column=1):
    try:
        times, values = read_waveform(path, column=column)
    except EdgeError as error:
        raise BenchError(str(error)) from None
    return [time for time, kind in crossings(times, values, vdd / 2) if kind == "R"]


def settled_period(periods):
    """Return the period that the last periods approach, or None if they do not yet."""
    if len(periods) < 6:
        return None
    first, _, middle, _, last = periods[-5:]
    if (max(periods[-3:]) - min(periods[-3:])) / last * 100 <= SETTLED_PCT:
        return sum(periods[-3:]) / 3

    # Extrapolate a geometric approach over steps of two periods
    ratio = (last - middle) / (middle - first) if middle != first else 0
    if not 0 < ratio <= RATIO_MAX:
        return None
    correction = (last - middle) * ratio / (1 - ratio)
    if abs(correction) / last * 100 > CORRECTION_MAX_PCT:
        return None
    return last + correction


def hold_release(vdd):
    return testbench.hold_release(vdd, HOLD_RELEASE)


def periods_after_release(name, edges):
    """Return the whole periods of the counted node after hold release."""
    edges = [time for time in edges if time > HOLD_RELEASE]
    if len(edges) < 3:
        raise BenchError(f"{name}: {len(edges)} rising edges of {testbench.COUNTED} after hold release, "
                         "the ring did not run")
    return [after - before for before, after in zip(edges, edges[1:])]


def report(bench, name, code, period, periods):
    frequency = 1 / period
    say(bench, f"{name}: code {code}, {frequency / 1e6:.3f} MHz, settled period {period * 1e12:.1f} ps "
               f"from the last periods {' '.join(f'{value * 1e12:.1f}' for value in periods[-5:])} ps")
    return frequency


def free_running(bench, name, vdd, code, circuit=whole_top, step=25e-12, stop=FIRST_STOP, options=testbench.GEAR):
    """Return the free-running frequency at a code, injection off and hold released."""
    # Hold the reference low. Its edges move the mean frequency by about 0.1 %,
    # while averaging over a whole reference period after settling would double the run.
    reference = 0
    body = circuit(vdd, code, reference, 0, hold_release(vdd)) + f"\n.option {options}\n"
    probe = testbench.COUNTED_PROBE
    for attempt in range(RUNS):
        control = f"""save {probe}
tran 10p {stop:.4g} 0 {step:.4g}
wrdata {name}.txt {probe}"""
        folder = run(bench, name, deck(f"Birch-Lock free-running ring at code {code}", body, control))
        periods = periods_after_release(name, rising(folder / f"{name}.txt", vdd))
        period = settled_period(periods)
        if period is not None:
            break

        stop *= LONGER
        say(bench, f"{name}: the last periods have not settled, rerunning to {stop * 1e9:.1f} ns")
    else:
        raise BenchError(f"{name}: the ring has not settled in {RUNS} runs")
    return report(bench, name, code, period, periods)
