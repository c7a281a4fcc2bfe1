#!/usr/bin/env python3
"""Whole-circuit lock bench"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure.edges import EdgeError, crossings, figures, read_waveform  # noqa: E402

REF_PERIOD = 40e-9
RESET_END = 100e-9
CYCLES = 84
TARGET_HZ = 200e6
VECTORS = ["v(clk_out)", "v(ref_clk)", "v(lock)", "v(hold)", "i(vdd)"] + [f"v(code{bit})" for bit in range(8)]


def say(text):
    print(f"lock: {text}", flush=True)


def fail(text):
    print(f"lock: error: {text}", file=sys.stderr, flush=True)
    sys.exit(1)


def instruments(vdd):
    return f"""
* supplies: the IP, the tracker's drivers and the serialiser load apart
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
vload vload 0 {vdd}

* reference through 50 ohm with 0.5 ns edges
vref ref_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 19.5n 40n)
rref ref_src ref_in 50

* bias current sunk into the IP, with its source's 10 Mohm shunt
iiref 0 iref 10u
rshunt iref 0 10meg

* eight clock pins and 20 fF of wire on each output
xclkload1 clk_y1 clk_out vload 0 sg13g2_inv_1
xclkload2 clk_y2 clk_out vload 0 sg13g2_inv_1
xclkload3 clk_y3 clk_out vload 0 sg13g2_inv_1
xclkload4 clk_y4 clk_out vload 0 sg13g2_inv_1
xclkload5 clk_y5 clk_out vload 0 sg13g2_inv_1
xclkload6 clk_y6 clk_out vload 0 sg13g2_inv_1
xclkload7 clk_y7 clk_out vload 0 sg13g2_inv_1
xclkload8 clk_y8 clk_out vload 0 sg13g2_inv_1
cclkwire clk_out 0 20f
xwordload1 word_y1 word_clk vload 0 sg13g2_inv_1
xwordload2 word_y2 word_clk vload 0 sg13g2_inv_1
xwordload3 word_y3 word_clk vload 0 sg13g2_inv_1
xwordload4 word_y4 word_clk vload 0 sg13g2_inv_1
xwordload5 word_y5 word_clk vload 0 sg13g2_inv_1
xwordload6 word_y6 word_clk vload 0 sg13g2_inv_1
xwordload7 word_y7 word_clk vload 0 sg13g2_inv_1
xwordload8 word_y8 word_clk vload 0 sg13g2_inv_1
cwordwire word_clk 0 20f

xdut ref_in iref code0 code1 code2 code3 code4 code5 code6 code7 inj_en hold tap_sel0 tap_sel1
+ ref_clk early clk_out word_clk vdd 0 birch_lock
"""


def deck(title, body, analysis, vectors, wave):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return f"""{title}
.include {header}
.include {netlist}
.include {ROOT}/cells/birch_lock.spice
{body}
.option method=gear reltol=1e-3
.control
set numdgt=12
{analysis}
wrdata {wave} {' '.join(vectors)}
.endc
.end
"""


def run(name, text):
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / f"{name}.sp").write_text(text)
    say(f"running {name}.sp")
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    # A failed co-simulation load only warns, so catch it here. The Icarus shim reports a
    # time reversal whenever ngspice rejects a step after an event, which is counted instead.
    reversals = text.count("time reversal")
    for bad in ("mismatched", "Unable to open", "Error", "error:", "aborted", "Timestep too small"):
        if bad in text.replace("Error: time reversal", "time reversal"):
            fail(f"{name}: ngspice reported '{bad}', see {name}.log")
    if reversals:
        say(f"{name}: the Icarus shim saw {reversals} time reversals after rejected steps")
    if done.returncode != 0:
        fail(f"{name}: ngspice exited with {done.returncode}")
    return folder


def rising(times, values, threshold):
    return [time for time, kind in crossings(times, values, threshold) if kind == "R"]


def level_at(times, values, moment, threshold):
    index = min(range(len(times)), key=lambda i: abs(times[i] - moment))
    return values[index] > threshold


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    stop = RESET_END + CYCLES * REF_PERIOD

    # run the whole circuit with the tracker from reset
    tracker = f"""
.include {ROOT}/benches/lib/tracker_cosim.spice
vreset rst_n 0 pwl(0 0 {RESET_END} 0 {RESET_END + 0.5e-9} {vdd})
vfreeze freeze 0 0
xtracker ref_clk early rst_n freeze code0 code1 code2 code3 code4 code5 code6 code7
+ inj_en hold tap_sel0 tap_sel1 lock vdig 0 freq_tracker_dig
"""
    folder = run("lock", deck("Birch-Lock lock bench", instruments(vdd) + tracker,
                              f"tran 10p {stop:.4g} 0 25p", VECTORS, "lock.txt"))
    settled = analyse(folder / "lock.txt", VECTORS, vdd, stop)
    free_running(settled, vdd)


def analyse(wave, vectors, vdd, stop):
    half = vdd / 2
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

    # lock time from reset release
    lock_times, lock_values = columns["v(lock)"]
    lock_edges = [time for time in rising(lock_times, lock_values, half) if time > RESET_END]
    if lock_edges:
        locked_at = lock_edges[0]
        lock_cycles = (locked_at - RESET_END) / REF_PERIOD
    else:
        # judge the last cycles anyway, and report no lock as one cycle past the run
        say(f"no lock in {CYCLES} cycles, so the figures below cover the last 24 cycles")
        locked_at = stop - 24 * REF_PERIOD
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
    print(f"period_pp_ps = {result['period_pp_ps']:.2f}")
    print(f"duty_min_pct = {result['duty_min_pct']:.3f}")
    print(f"duty_max_pct = {result['duty_max_pct']:.3f}")
    print(f"power_uw = {power_uw:.2f}")

    return after[-1]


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
    folder = run("free", deck("Birch-Lock free-running check", instruments(vdd) + free,
                              "tran 10p 150n 0 25p", ["v(clk_out)"], "free.txt"))
    free_times, free_values = read_waveform(folder / "free.txt")
    free_edges = [time for time in rising(free_times, free_values, half) if time > 60e-9]
    if len(free_edges) < 3:
        fail("the ring did not run with the injection off")
    frequency = (len(free_edges) - 1) / (free_edges[-1] - free_edges[0])
    print(f"free_error_pct = {(frequency / TARGET_HZ - 1) * 100:.3f}")


if __name__ == "__main__":
    main()
