#!/usr/bin/env python3
"""Compare the d_cosim known-answer run with a reference model of the same design."""

import sys

import numpy

THRESHOLD = 0.6
RAIL_MARGIN = 0.1
SETTLE_BEFORE = 1.5e-9
SETTLE_AFTER = 0.5e-9
INPUTS = ["clock", "reset_n", "data", "select1", "select0"]
OUTPUTS = {
    "count": ["count3", "count2", "count1", "count0"],
    "shift": ["shift3", "shift2", "shift1", "shift0"],
    "echo": ["echo1", "echo0"],
}


def load(path):
    table = numpy.loadtxt(path)
    names = INPUTS + [name for group in OUTPUTS.values() for name in group]
    if table.ndim != 2 or table.shape[1] != 2 * len(names):
        raise SystemExit(f"{path}: expected {2 * len(names)} columns, found {table.shape}")
    time = table[:, 0]
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, wave, rising):
    above = wave > THRESHOLD
    found = numpy.nonzero(above[1:] != above[:-1])[0]
    edges = []
    for index in found:
        if above[index + 1] != rising:
            continue
        fraction = (THRESHOLD - wave[index]) / (wave[index + 1] - wave[index])
        edges.append(time[index] + fraction * (time[index + 1] - time[index]))
    return edges


def level(time, wave, when):
    return numpy.interp(when, time, wave) > THRESHOLD


def reference_events(time, waves):
    events = []
    for when in crossings(time, waves["clock"], True):
        events.append((when, "rise"))
    for when in crossings(time, waves["clock"], False):
        events.append((when, "fall"))
    for when in crossings(time, waves["reset_n"], False):
        events.append((when, "reset"))
    for when in crossings(time, waves["reset_n"], True):
        events.append((when, "release"))
    return sorted(events)


def expected_state(time, waves, events, when):
    count, shift = 0, 0
    in_reset = not level(time, waves["reset_n"], 0.0)
    for moment, kind in events:
        if moment >= when:
            break
        if kind == "reset":
            in_reset, count, shift = True, 0, 0
        elif kind == "release":
            in_reset = False
        elif in_reset:
            continue
        elif kind == "rise":
            count = (count + 1) % 16
        elif kind == "fall":
            bit = int(level(time, waves["data"], moment))
            shift = ((shift << 1) | bit) % 16
    echo = 2 * int(level(time, waves["select1"], when)) + int(level(time, waves["select0"], when))
    return {"count": f"{count:04b}", "shift": f"{shift:04b}", "echo": f"{echo:02b}"}


def measured_state(time, waves, when):
    state, clean = {}, True
    for group, names in OUTPUTS.items():
        bits = ""
        for name in names:
            value = numpy.interp(when, time, waves[name])
            clean &= value < RAIL_MARGIN or value > 1.2 - RAIL_MARGIN
            bits += "1" if value > THRESHOLD else "0"
        state[group] = bits
    return state, clean


def main():
    path = sys.argv[1]
    time, waves = load(path)
    events = reference_events(time, waves)
    rises = [when for when, kind in events if kind == "rise"]
    falls = [when for when, kind in events if kind == "fall"]
    print(f"dcosim: {len(rises)} rising and {len(falls)} falling clock edges in {time[-1] * 1e9:.0f} ns")
    if len(rises) < 20 or len(falls) < 20:
        print("dcosim: too few clock edges to check")
        return 1

    # Check just before and just after every input event
    selects = crossings(time, waves["select0"], True) + crossings(time, waves["select0"], False)
    selects += crossings(time, waves["select1"], True) + crossings(time, waves["select1"], False)
    instants = set()
    for when in [moment for moment, _ in events] + selects:
        for offset in (-SETTLE_BEFORE, SETTLE_AFTER):
            if 0 < when + offset < time[-1]:
                instants.add(round(when + offset, 13))

    passed, failed = 0, 0
    for when in sorted(instants):
        expected = expected_state(time, waves, events, when)
        measured, clean = measured_state(time, waves, when)
        good = clean and expected == measured
        passed += good
        failed += not good
        words = "  ".join(f"{group} {measured[group]}/{expected[group]}" for group in OUTPUTS)
        print(f"  {when * 1e9:8.2f} ns  {words}  {'ok' if good else 'MISMATCH' if clean else 'MISMATCH (between rails)'}")

    print(f"dcosim: {passed} passed, {failed} failed")
    return 0 if failed == 0 and passed > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
