#!/usr/bin/env python3
"""Compare the tracker's d_cosim run with a reference model of the tracking sequence."""

import sys

import numpy

VDD = 1.2
THRESHOLD = VDD / 2
RAIL_MARGIN = 0.1
SETTLE = 1.0e-9
LATENCY_LIMIT = 0.5e-9
INPUTS = ["ref_clk", "rst_n", "early", "freeze"]
OUTPUTS = ["code7", "code6", "code5", "code4", "code3", "code2", "code1", "code0",
           "inj_en", "hold", "tap_sel1", "tap_sel0", "lock"]
TAP_EARLY, TAP_CENTRE, TAP_LATE = 0, 1, 2
STARTUP_CYCLES = 6
WINDOW_CYCLES = 8
SLIP_WINDOWS = 3
SCENARIO = ["search starts", "search result 178", "code up to 178", "lock at code 178", "code down to 177",
            "code frozen at 177", "code down to 176", "slip, search restarts"]


class Reference:
    """The tracking sequence, stepped one reference edge at a time."""

    def __init__(self):
        self.mode = "startup"
        self.falls = 0
        self.code, self.inj_en, self.tap_sel, self.lock = 128, 0, TAP_CENTRE, 0
        self.hold_request, self.released = 1, 0
        self.notes = []

    def outputs(self):
        hold = int(self.hold_request and not self.released)
        return {"code": self.code, "inj_en": self.inj_en, "hold": hold, "tap_sel": self.tap_sel, "lock": self.lock}

    def start_search(self):
        self.mode, self.bit, self.sampling = "search", 0x80, False
        self.code, self.inj_en, self.hold_request, self.tap_sel, self.lock = 0x80, 1, 1, TAP_CENTRE, 0

    def rise(self):
        self.released = int(self.hold_request and self.inj_en)

    def fall(self, early, freeze):
        self.falls += 1
        if self.mode == "startup":
            if self.falls == STARTUP_CYCLES:
                self.start_search()
                self.notes.append(f"falling edge {self.falls}: search starts")
        elif self.mode == "search":
            self.search(early)
        else:
            self.track(early, freeze)

    def search(self, early):
        if not self.sampling:
            self.inj_en, self.hold_request, self.sampling = 0, 0, True
            return
        if early:
            self.code &= ~self.bit
        if self.bit > 1:
            self.bit >>= 1
            self.code |= self.bit
            self.inj_en, self.hold_request, self.sampling = 1, 1, False
            return
        self.notes.append(f"falling edge {self.falls}: search result {self.code}")
        self.mode, self.settling = "track", True
        self.code = max(self.code - 1, 0)
        self.inj_en, self.hold_request = 1, 1
        self.window, self.all_fast, self.all_slow, self.keeps, self.moves, self.move_up = 0, True, True, 0, 0, False
        self.early_taps_late, self.late_taps_early = True, True

    def track(self, early, freeze):
        if self.settling:
            self.settling, self.hold_request, self.tap_sel = False, 0, TAP_EARLY
            return
        if self.tap_sel == TAP_EARLY:
            self.all_fast &= bool(early)
            self.early_taps_late &= not early
            self.tap_sel = TAP_LATE
        else:
            self.all_slow &= not early
            self.late_taps_early &= bool(early)
            self.tap_sel = TAP_EARLY
        self.window += 1
        if self.window < WINDOW_CYCLES:
            return
        down = self.all_fast and not self.all_slow
        up = self.all_slow and not self.all_fast
        in_band = self.early_taps_late and self.late_taps_early
        saturated = (down and self.code == 0) or (up and self.code == 255)
        steady = (down and self.late_taps_early) or (up and self.early_taps_late)
        self.window, self.all_fast, self.all_slow = 0, True, True
        self.early_taps_late, self.late_taps_early = True, True
        slipped = self.lock and (up or down) and self.moves == SLIP_WINDOWS - 1 and self.move_up == up
        if in_band:
            self.keeps = min(self.keeps + 1, 2)
            if self.keeps == 2 and not self.lock:
                self.lock = 1
                self.notes.append(f"falling edge {self.falls}: lock at code {self.code}")
        else:
            self.keeps = 0
            if self.lock and (saturated or not steady):
                self.lock = 0
                self.notes.append(f"falling edge {self.falls}: lock falls on an inconsistent window")
        if not (up or down):
            self.moves = 0
        else:
            self.moves = min(self.moves + 1, SLIP_WINDOWS - 1) if self.moves and self.move_up == up else 1
            self.move_up = up
        if freeze:
            self.notes.append(f"falling edge {self.falls}: code frozen at {self.code}")
        elif down or up:
            self.code = max(self.code - 1, 0) if down else min(self.code + 1, 255)
            self.notes.append(f"falling edge {self.falls}: code {'up' if up else 'down'} to {self.code}")
        if slipped:
            self.lock = 0
            self.notes.append(f"falling edge {self.falls}: slip" + (" while frozen" if freeze else ", search restarts"))
            if not freeze:
                self.start_search()


def load(path):
    table = numpy.loadtxt(path)
    names = INPUTS + OUTPUTS
    if table.ndim != 2 or table.shape[1] != 2 * len(names):
        raise SystemExit(f"{path}: expected {2 * len(names)} columns, found {table.shape}")
    return table[:, 0], {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, wave, rising=None):
    above = wave > THRESHOLD
    edges = []
    for index in numpy.nonzero(above[1:] != above[:-1])[0]:
        if rising is not None and above[index + 1] != rising:
            continue
        fraction = (THRESHOLD - wave[index]) / (wave[index + 1] - wave[index])
        edges.append((time[index] + fraction * (time[index + 1] - time[index]), bool(above[index + 1])))
    return edges


def level(time, wave, when):
    return int(numpy.interp(when, time, wave) > THRESHOLD)


def measured(time, waves, when):
    values = {name: numpy.interp(when, time, waves[name]) for name in OUTPUTS}
    clean = all(value < RAIL_MARGIN or value > VDD - RAIL_MARGIN for value in values.values())
    bits = {name: int(value > THRESHOLD) for name, value in values.items()}
    code = sum(bits[f"code{index}"] << index for index in range(8))
    state = {"code": code, "inj_en": bits["inj_en"], "hold": bits["hold"],
             "tap_sel": 2 * bits["tap_sel1"] + bits["tap_sel0"], "lock": bits["lock"]}
    return state, clean


def compare(label, when, expected, time, waves):
    state, clean = measured(time, waves, when)
    good = clean and state == expected
    words = "  ".join(f"{name} {state[name]}/{expected[name]}" for name in expected)
    print(f"  {when * 1e9:8.2f} ns  {label:<12} {words}  {'ok' if good else 'MISMATCH'}")
    return good


def main():
    time, waves = load(sys.argv[1])
    release = [when for when, _ in crossings(time, waves["rst_n"], True)]
    if len(release) != 1:
        print(f"tracker: expected one reset release, found {len(release)}")
        return 1
    release = release[0]
    edges = [(when, rising) for when, rising in crossings(time, waves["ref_clk"]) if when > release]
    print(f"tracker: reset released at {release * 1e9:.2f} ns, {len(edges)} clock edges after it")
    if len(edges) < 150:
        print("tracker: too few clock edges to check")
        return 1

    reference = Reference()
    passed, failed = 0, 0

    # Check the reset state
    good = compare("reset", release - 5e-9, reference.outputs(), time, waves)
    passed, failed = passed + good, failed + (not good)

    # Step the reference and check before and after every edge
    for when, rising in edges:
        before = reference.outputs()
        if rising:
            reference.rise()
        else:
            reference.fall(level(time, waves["early"], when), level(time, waves["freeze"], when))
        after = reference.outputs()
        if when + SETTLE > time[-1]:
            break
        label = "rising" if rising else f"falling {reference.falls}"
        good = compare("", when - SETTLE, before, time, waves) and compare(label, when + SETTLE, after, time, waves)
        passed, failed = passed + good, failed + (not good)

    # Check that each output moves just after the right edge
    latency = 0.0
    for pin in OUTPUTS:
        for moment, rose in crossings(time, waves[pin]):
            if moment < release:
                continue
            before = [(when, rising) for when, rising in edges if 0 <= moment - when < LATENCY_LIMIT]
            wanted = "rising" if pin == "hold" and not rose else "falling"
            if not before or ("rising" if before[-1][1] else "falling") != wanted:
                print(f"  {moment * 1e9:8.2f} ns  {pin} moved, but not within 0.5 ns of a {wanted} edge  MISMATCH")
                failed += 1
                continue
            latency = max(latency, moment - before[-1][0])
            passed += 1
    print(f"tracker: largest output delay after its clock edge {latency * 1e12:.0f} ps")

    for note in reference.notes:
        print(f"tracker: {note}")

    # Check that the decision pattern drove the scenario it was written for
    for step in SCENARIO:
        found = any(note.endswith(step) for note in reference.notes)
        print(f"tracker: scenario step '{step}' {'seen' if found else 'MISSING'}")
        passed, failed = passed + found, failed + (not found)
    print(f"tracker: {passed} passed, {failed} failed")
    return 0 if failed == 0 and passed > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
