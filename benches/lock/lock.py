#!/usr/bin/env python3
"""Whole-circuit lock bench"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "lib"))

import testbench  # noqa: E402
from measure.edges import EdgeError, crossings, figures, read_waveform  # noqa: E402

REF_PERIOD = testbench.REF_PERIOD
RESET_END = 100e-9
TARGET_HZ = testbench.TARGET_HZ
BENCH = "lock"

# Stop a fixed number of reference cycles after lock rises, and end a run that
# never locks that many cycles past the lock-time limit
LOCK_LIMIT = 64
AFTER_LOCK = 16
MARGIN = 5e-9
CYCLES = LOCK_LIMIT + AFTER_LOCK

# Gear at a 25 ps step damps the alternation of the injected cycle's period and
# read the period deviation 70 ps high, while the trapezoidal rule at the same step
# agreed with Gear at 5 ps within 2 ps. The trapezoidal rule stalled in the search
# of the tracked run, so period and duty come from a run of their own at the
# settled code, with the code moved by one LSB and back inside the window.
WINDOW_METHOD = "method=trap reltol=1e-3 abstol=1e-10"

# Newton stalled on the branch current of a bench supply that feeds only leakage
# between edges (timestep too small at a reference edge), so the current tolerance
# is set a hundred times above the default, far below the circuit's own currents.
LOCK_METHOD = testbench.GEAR + " abstol=1e-10"
WINDOW_STOP = 330e-9
WINDOW_STEP = 25e-12
WINDOW_START = 170e-9
WINDOW_PERIODS = 3
MOVE_UP = 190e-9
MOVE_BACK = 270e-9

# The slip cases move the reference by one ring period well after a normal lock,
# which slips the divider's count against it by one cycle, and run long enough
# for the three moves that tell a slip from a drift, the search and two windows
SLIP_CYCLE = 56
SLIP_RUN = 96
RING_PERIOD = REF_PERIOD / 8
CASES = ("normal", "other_phase", "slip_late", "slip_early")

# Stall state under hold, which the other-phase case starts from inverted
HOLD_STATE = {"p1": 0, "n1": 1, "n2": 1, "p2": 0, "n3": 1, "p3": 0, "n4": 1, "p4": 0}

VECTORS = ["v(clk_out)", "v(ref_clk)", "v(lock)", "v(hold)", "i(vdd)"] + [f"v(code{bit})" for bit in range(8)]


def say(text):
    testbench.say(BENCH, text)


def fail(text):
    print(f"{BENCH}: error: {text}", file=sys.stderr, flush=True)
    sys.exit(1)


def instruments(vdd):
    return (testbench.supplies(vdd, digital=True) + testbench.reference(testbench.reference_clock(vdd))
            + testbench.bias() + testbench.loads() + testbench.top())


def run(name, title, body, control, options=LOCK_METHOD):
    try:
        return testbench.run(BENCH, name, testbench.deck(title, body, control, options))
    except testbench.BenchError as error:
        fail(str(error))


def rising(times, values, threshold):
    return [time for time, kind in crossings(times, values, threshold) if kind == "R"]


def level_at(times, values, moment, threshold):
    index = min(range(len(times)), key=lambda i: abs(times[i] - moment))
    return values[index] > threshold


def main():
    parser = argparse.ArgumentParser(description="Whole-circuit lock bench")
    parser.add_argument("--case", choices=CASES, default="normal")
    case = parser.parse_args().case
    vdd = float(os.environ["SIGNOFF_VDD"])

    # run the whole circuit with the tracker from reset
    tracker = f"""
.include {ROOT}/benches/lib/tracker_cosim.spice
vreset rst_n 0 pwl(0 0 {RESET_END} 0 {RESET_END + 0.5e-9} {vdd})
vfreeze freeze 0 0
xtracker ref_clk early rst_n freeze code0 code1 code2 code3 code4 code5 code6 code7
+ inj_en hold tap_sel0 tap_sel1 lock vdig 0 freq_tracker_dig
"""
    if case.startswith("slip"):
        step = RING_PERIOD if case == "slip_late" else -RING_PERIOD
        cycles = SLIP_CYCLE + SLIP_RUN
        stop = RESET_END + cycles * REF_PERIOD
        reference = testbench.reference(testbench.reference_stepped(vdd, cycles + 3, SLIP_CYCLE + 3, step))
        body = testbench.supplies(vdd, digital=True) + reference + testbench.bias() + testbench.loads() + testbench.top()
        say(f"reference moved by {step * 1e9:+.1f} ns at cycle {SLIP_CYCLE} after reset")
        folder = run("slip", "Birch-Lock lock bench with a slipped cycle", body + tracker, slip_control(stop))
        analyse_slip(folder / "slip.txt", vdd)
        return

    stop = RESET_END + CYCLES * REF_PERIOD
    start = ""
    if case == "other_phase":
        start = "* ring started from the inverted stall state\n.ic " + " ".join(
            f"v(xdut.{node})={vdd * (1 - level):.4g}" for node, level in HOLD_STATE.items()) + "\n"
    body = instruments(vdd) + start + tracker + timer(stop)
    folder = run("lock", "Birch-Lock lock bench", body, lock_control(vdd, stop))
    settled = analyse(folder / "lock.txt", VECTORS, vdd)
    if case == "normal":
        window(settled, vdd)
        free_running(settled, vdd)


def moved_code(vdd, settled):
    """Return code sources that move one LSB from the settled code and back on falling reference edges."""
    moved = settled + 1 if settled < 255 else settled - 1
    text = "* code moved by one LSB and back through the tracker's drivers\n"
    for bit in range(8):
        before = vdd if settled >> bit & 1 else 0
        after = vdd if moved >> bit & 1 else 0
        value = (f"pwl(0 {before} {MOVE_UP:.4g} {before} {MOVE_UP + 50e-12:.4g} {after} "
                 f"{MOVE_BACK:.4g} {after} {MOVE_BACK + 50e-12:.4g} {before})")
        text += testbench.driven(f"code{bit}", value)
    return text, moved


def window(settled, vdd):
    """Print period deviation and duty of the locked ring at the settled code, with a 1-LSB move."""
    half = vdd / 2
    codes, moved = moved_code(vdd, settled)
    release = f"pwl(0 {vdd} 30n {vdd} 30.5n 0)"
    body = instruments(vdd) + codes + testbench.held_controls(vdd, vdd, release) + testbench.centre_tap(vdd)
    control = f"""save v(clk_out) v(ref_clk)
tran 10p {WINDOW_STOP:.4g} 0 {WINDOW_STEP:.4g}
wrdata window.txt v(clk_out) v(ref_clk)"""
    folder = run("window", "Birch-Lock period and duty at the settled code", body, control, WINDOW_METHOD)
    try:
        clk_times, clk_values = read_waveform(folder / "window.txt", column=1)
        ref_times, ref_values = read_waveform(folder / "window.txt", column=2)
    except EdgeError as error:
        fail(str(error))

    # from an output edge after a reference edge to the same edge three reference periods later
    ref_edges = [time for time in rising(ref_times, ref_values, half) if time > WINDOW_START - 5e-9]
    if len(ref_edges) < WINDOW_PERIODS + 1:
        fail(f"window.txt: {len(ref_edges)} reference edges after {WINDOW_START * 1e9:.0f} ns")
    edges = crossings(clk_times, clk_values, half)
    clk_rising = [time for time, kind in edges if kind == "R"]
    try:
        start = min(time for time in clk_rising if time > ref_edges[0])
        stop = min(time for time in clk_rising if time > ref_edges[WINDOW_PERIODS])
        result = figures(edges, start, stop, REF_PERIOD)
    except (ValueError, EdgeError) as error:
        fail(f"window.txt: {error}")
    say(f"window {start * 1e9:.1f} to {stop * 1e9:.1f} ns at codes {settled} and {moved}, "
        f"{result['periods']} output periods, ratio {result['ref_ratio']:.6f}")
    print(f"period_pp_ps = {result['period_pp_ps']:.2f}")
    print(f"duty_min_pct = {result['duty_min_pct']:.3f}")
    print(f"duty_max_pct = {result['duty_max_pct']:.3f}")


def timer(stop):
    # Arm the stop on lock only after reset, because the tracker's outputs start unknown
    return f"""
* time in volts, and lock once reset is over, for the stop
vtimer timer 0 pwl(0 0 {stop:.4g} {stop:.4g})
blockarmed lock_armed 0 v = v(lock) * u(v(timer) - {RESET_END:.4g})
"""


def lock_control(vdd, stop):
    """Return a transient that stops once lock has held for AFTER_LOCK reference cycles."""
    after = AFTER_LOCK * REF_PERIOD + MARGIN
    return f"""set xtrtol=7
save {' '.join(VECTORS)} v(timer) v(lock_armed)
stop when v(lock_armed) > {vdd / 2}
tran 10p {stop:.4g} 0 25p
let now = v(timer)[length(v(timer)) - 1]
if now < {stop - 1e-9:.4g}
  echo progress: lock at $&now s, running {AFTER_LOCK} cycles more
  delete all
  let until = now + {after:.4g}
  stop when v(timer) > $&until
  resume
end
wrdata lock.txt {' '.join(VECTORS)}"""


def tracked_codes(wave, vectors, half):
    """Return the saved columns, the reference edges after reset and the code at each."""
    try:
        columns = {name: read_waveform(wave, column=index + 1) for index, name in enumerate(vectors)}
    except EdgeError as error:
        fail(str(error))

    # check that the tracker ran
    times, hold = columns["v(hold)"]
    if not level_at(times, hold, RESET_END / 2, half):
        fail("hold is low during reset, so the tracker model did not load")

    # reference edges and the code at each
    ref_times, ref_values = columns["v(ref_clk)"]
    ref_edges = [time for time in rising(ref_times, ref_values, half) if time > RESET_END]
    codes = []
    for edge in ref_edges:
        code = 0
        for bit in range(8):
            bit_times, bit_values = columns[f"v(code{bit})"]
            code |= level_at(bit_times, bit_values, edge, half) << bit
        codes.append((edge, code))
    return columns, ref_edges, codes


def analyse(wave, vectors, vdd):
    half = vdd / 2
    columns, ref_edges, codes = tracked_codes(wave, vectors, half)

    # lock time from reset release
    lock_times, lock_values = columns["v(lock)"]
    lock_edges = [time for time in rising(lock_times, lock_values, half) if time > RESET_END]
    if lock_edges:
        locked_at = lock_edges[0]
        lock_cycles = (locked_at - RESET_END) / REF_PERIOD
    else:
        # judge the last cycles anyway, and report no lock as one cycle past the run
        say(f"no lock in {CYCLES} cycles, so the figures below cover the last {AFTER_LOCK} cycles")
        locked_at = lock_times[-1] - AFTER_LOCK * REF_PERIOD
        lock_cycles = CYCLES + 1
    say(f"lock at {locked_at * 1e9:.1f} ns; codes at each reference edge: {[code for _, code in codes]}")

    # code movement after lock
    after = [code for edge, code in codes if edge > locked_at]
    span = max(after) - min(after)

    # output figures from an output edge to the same edge a whole number of reference periods later
    first_ref = min(edge for edge in ref_edges if edge > locked_at + REF_PERIOD)
    whole = int((ref_edges[-1] - first_ref) / REF_PERIOD) - 1
    clk_times, clk_values = columns["v(clk_out)"]
    edges = crossings(clk_times, clk_values, half)
    clk_rising = [time for time, kind in edges if kind == "R"]
    start = min(time for time in clk_rising if time > first_ref)
    window_stop = min(time for time in clk_rising if time > first_ref + whole * REF_PERIOD)
    try:
        result = figures(edges, start, window_stop, REF_PERIOD)
    except EdgeError as error:
        fail(str(error))

    # supply power over the same window
    current_times, current = columns["i(vdd)"]
    inside = [i for i, time in enumerate(current_times) if start <= time <= window_stop]
    charge = sum(0.5 * (current[i] + current[i + 1]) * (current_times[i + 1] - current_times[i]) for i in inside[:-1])
    power_uw = -charge / (current_times[inside[-1]] - current_times[inside[0]]) * vdd * 1e6

    say(f"window {start * 1e9:.1f} to {window_stop * 1e9:.1f} ns, {result['periods']} output periods")
    print(f"lock_cycles = {lock_cycles:.2f}")
    print(f"settled_code = {after[-1]}")
    print(f"code_span_lsb = {span}")
    print(f"ref_ratio = {result['ref_ratio']:.6f}")
    print(f"tracked_period_pp_ps = {result['period_pp_ps']:.2f}")
    print(f"power_uw = {power_uw:.2f}")
    print(f"clock_phase_ps = {clock_phase(ref_edges[-AFTER_LOCK // 2:], clk_rising) * 1e12:.1f}")

    return after[-1]


def clock_phase(ref_edges, clk_rising):
    """Return the mean delay from a reference edge to the next output edge."""
    delays = [min(time for time in clk_rising if time > edge) - edge for edge in ref_edges[:-1]]
    if not delays:
        fail("no reference edge after lock to take the clock phase from")
    return sum(delays) / len(delays)


def slip_control(stop):
    return f"""set xtrtol=7
save {' '.join(VECTORS)}
tran 10p {stop:.4g} 0 25p
wrdata slip.txt {' '.join(VECTORS)}"""


def analyse_slip(wave, vdd):
    """Print lock before the slip, its loss and its return, and the codes either side."""
    half = vdd / 2
    columns, ref_edges, codes = tracked_codes(wave, VECTORS, half)
    slip_at = RESET_END + SLIP_CYCLE * REF_PERIOD
    lock_times, lock_values = columns["v(lock)"]
    changes = [(time, kind) for time, kind in crossings(lock_times, lock_values, half) if time > RESET_END]
    rises = [time for time, kind in changes if kind == "R"]
    if not rises or rises[0] > slip_at:
        fail(f"no lock before the slip at cycle {SLIP_CYCLE}")
    before = [code for edge, code in codes if edge < slip_at][-1]
    falls = [time for time, kind in changes if kind == "F" and time > slip_at]
    say(f"codes at each reference edge: {[code for _, code in codes]}")
    print(f"lock_cycles = {(rises[0] - RESET_END) / REF_PERIOD:.2f}")
    print(f"code_before_slip = {before}")
    if not falls:
        say("lock held through the slip")
        print("lock_lost = 0")
        after = [code for edge, code in codes if edge > slip_at]
    else:
        print("lock_lost = 1")
        print(f"lost_after_cycles = {(falls[0] - slip_at) / REF_PERIOD:.2f}")
        again = [time for time in rises if time > falls[0]]
        if not again:
            say(f"no lock again within {SLIP_RUN} cycles of the slip")
            print(f"relock_cycles = {SLIP_RUN + 1}")
            return
        print(f"relock_cycles = {(again[0] - slip_at) / REF_PERIOD:.2f}")
        after = [code for edge, code in codes if edge > again[0]]
    print(f"code_after_slip = {after[-1]}")
    print(f"code_change_lsb = {after[-1] - before}")


def free_running(settled, vdd):
    half = vdd / 2
    codes_held = "\n".join(f"vcode{bit} code{bit} 0 {vdd if settled >> bit & 1 else 0}" for bit in range(8))
    free = f"""
{codes_held}
vinj inj_en 0 0
vhold hold 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
vtap0 tap_sel0 0 {vdd}
vtap1 tap_sel1 0 0
"""
    control = """save v(clk_out)
tran 10p 150n 0 25p
wrdata free.txt v(clk_out)"""
    folder = run("free", "Birch-Lock free-running check", instruments(vdd) + free, control)
    free_times, free_values = read_waveform(folder / "free.txt")
    free_edges = [time for time in rising(free_times, free_values, half) if time > 60e-9]
    if len(free_edges) < 3:
        fail("the ring did not run with the injection off")
    frequency = (len(free_edges) - 1) / (free_edges[-1] - free_edges[0])
    print(f"free_error_pct = {(frequency / TARGET_HZ - 1) * 100:.3f}")


if __name__ == "__main__":
    main()
