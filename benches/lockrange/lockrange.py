#!/usr/bin/env python3
"""Injection lock range bench"""

import math
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "coderange"))

import freerun  # noqa: E402
import phase  # noqa: E402
from freerun import BenchError, say  # noqa: E402
from measure.edges import EdgeError  # noqa: E402

BENCH = "lockrange"
RATIO = 8
EDGE = freerun.EDGE
FIRST_EDGE = 3e-9
NEAR_PCT = 3.0
SEARCH_RUNS = 3
RUN_PERIODS = 10
F0_PERIODS = 25

# Reference periods held before each ramp, then one ramp each side, at 0.17 % a
# reference period. A ring that holds its phase to the end of a ramp reports the
# ramp's reach as a lower bound, which is over twice the 1.5 % it must reach.
LEAD = 5
RAMP = 24
REACH = 0.04

# Limit the time step to 50 ps, at half the cost of 25 ps. The ring then runs about
# 0.6 % slow, but f0 is found with the same limit, so the offsets keep their size.
STEP = 50e-12

# The whole top costs too much for two ramps of 35 reference periods, so the ring
# runs with the blocks that set its frequency and injection and the loads they see.
# A second output buffer stands in for the divider, whose input pair is the same.
CORE = """
.subckt lock_core ref_in iref code0 code1 code2 code3 code4 code5 code6 code7 inj_en hold vdd vss
xref ref_in ref_b ref_clk vdd vss ref_buffer
xdac iref code0 code1 code2 code3 code4 code5 code6 code7 itune vdd vss tune_dac
xring itune inj vbp p1 n1 p2 n2 p3 n3 p4 n4 tap2 tap2_b tap4 tap4_b vdd vss ring_core
* estimated wire loads of the ring nodes, as in the top
cxring_p1 p1 vss 1.5f
cxring_n1 n1 vss 1.5f
cxring_p2 p2 vss 1.5f
cxring_n2 n2 vss 1.5f
cxring_p3 p3 vss 1.5f
cxring_n3 n3 vss 1.5f
cxring_p4 p4 vss 1.5f
cxring_n4 n4 vss 1.5f
xpulse ref_clk ref_b inj_en hold vbp inj replica vdd vss pulse_gen

* output buffer and divider stand-in on the restored taps
xout tap2 tap2_b clk_out vdd vss out_buffer
cclkwire clk_out vss 20f
xdivin tap4 tap4_b divin_out vdd vss out_buffer

* comparator gates on ref_b and its input buffer on replica
xcmpinv cmp_inv ref_b vdd vss sg13g2_inv_1
xcmpdly cmp_late ref_b vdd vss sg13g2_dlygate4sd3_1
xcmpnand cmp_rst ref_b vdd vdd vss sg13g2_nand2_1
xreploadp rep_load replica vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xreploadn rep_load replica vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends lock_core
"""


def core(vdd, code, reference, inj_en, hold):
    return freerun.sources(vdd, code, reference, inj_en, hold) + CORE + """
xdut ref_in iref code0 code1 code2 code3 code4 code5 code6 code7 inj_en hold vdd 0 lock_core
"""


def simulate(name, title, vdd, code, reference, inj_en, stop):
    body = core(vdd, code, reference, inj_en, freerun.hold_release(vdd)) + "\n.option method=gear reltol=1e-3\n"
    probe = freerun.testbench.COUNTED_PROBE
    control = f"""save {probe}
tran 10p {stop:.4g} 0 {STEP:.4g}
wrdata {name}.txt {probe}"""
    folder = freerun.run(BENCH, name, freerun.deck(title, body, control))
    return [time for time in freerun.rising(folder / f"{name}.txt", vdd) if time > freerun.HOLD_RELEASE]


def secant_code(points):
    """Return the code whose frequency the two points nearest the target point to."""
    (code_a, frequency_a), (code_b, frequency_b) = sorted(
        points.items(), key=lambda item: abs(math.log(item[1] / freerun.TARGET_HZ)))[:2]
    slope = (math.log(frequency_b) - math.log(frequency_a)) / (code_b - code_a)
    if slope <= 0:
        raise BenchError(f"the frequency does not rise with the code ({points})")
    code = code_a + math.log(freerun.TARGET_HZ / frequency_a) / slope
    return min(max(round(code), 0), 255)


def find_code(vdd):
    """Return a code whose free-running frequency lies near the target, and that frequency f0."""
    points = {}

    def measure(code, stop=freerun.FIRST_STOP):
        points[code] = freerun.free_running(BENCH, f"search{code}", vdd, code, core, STEP, stop)

    # Start halfway to the end code that lies towards the target, then take secant steps
    measure(128)
    measure(64 if points[128] > freerun.TARGET_HZ else 192)
    for attempt in range(SEARCH_RUNS):
        code = secant_code(points)
        if code in points:
            break
        measure(code, freerun.HOLD_RELEASE + RUN_PERIODS / freerun.TARGET_HZ)
        if abs(points[code] / freerun.TARGET_HZ - 1) * 100 <= NEAR_PCT:
            break
    code = min(points, key=lambda key: abs(math.log(points[key] / freerun.TARGET_HZ)))
    say(BENCH, f"code {code} is nearest the target")

    # Run the code again for longer. A slow part of the bias settling leaves the
    # extrapolation from a short run about 0.15 % fast, which would shift both offsets.
    f0 = freerun.free_running(BENCH, "free", vdd, code, core, STEP,
                              freerun.HOLD_RELEASE + F0_PERIODS / points[code])
    return code, f0


def reference_pwl(vdd, periods):
    """Return the PWL text of the reference and the middle of each of its rising edges."""
    points = ["0 0"]
    edges = []
    start = FIRST_EDGE
    for period in periods:
        points += [f"{start:.10g} 0", f"{start + EDGE:.10g} {vdd}",
                   f"{start + period / 2:.10g} {vdd}", f"{start + period / 2 + EDGE:.10g} 0"]
        edges.append(start + EDGE / 2)
        start += period
    edges.append(start + EDGE / 2)
    points.append(f"{start:.10g} 0")
    points.append(f"{start + EDGE:.10g} {vdd}")
    lines = [" ".join(points[index:index + 4]) for index in range(0, len(points), 4)]
    return "pwl(" + "\n+ ".join(lines) + ")", edges


def ramp(name, vdd, code, f0, start, end, steps):
    """Ramp the reference offset from start to end, as fractions of f0/8, and return
    the last offset in % at which the ring held its phase and the index of the lost edge."""
    period = RATIO / f0
    periods = phase.ramp_periods(period / (1 + start), LEAD, steps, (1 + end) / (1 + start) - 1)
    offsets = phase.offsets_pct(period, periods[:1] + periods)
    reference, reference_edges = reference_pwl(vdd, periods)
    ring_edges = simulate(name, f"Birch-Lock lock range, reference ramp at code {code}", vdd, code, reference, vdd,
                          reference_edges[-1] + 1.5 / f0)

    # Follow the counted edge from the second last lead edge on
    anchor = LEAD - 1
    try:
        phases = phase.counted_phases(reference_edges[anchor:], ring_edges, RATIO)
        lost, reason = phase.first_loss(phases, 1 / f0)
    except phase.PhaseError as error:
        raise BenchError(f"{name}: {error}") from None
    if lost is None and len(phases) < len(reference_edges) - anchor:
        lost, reason = len(phases), "the ring edges ran out"

    # Keep the phase table beside the waveform
    table = Path(os.environ["SIGNOFF_DIR"]) / f"{name}_phase.txt"
    table.write_text("# edge offset_pct phase_ps\n" + "".join(
        f"{anchor + index} {offsets[anchor + index]:.4f} {value * 1e12:.1f}\n" for index, value in enumerate(phases)))

    if lost is None:
        say(BENCH, f"{name}: lock held to the end of the ramp at {offsets[-1]:+.3f} %")
        return offsets[-1], None
    held = offsets[anchor + lost - 1]
    say(BENCH, f"{name}: {reason} at reference edge {anchor + lost}, offset {offsets[anchor + lost]:+.3f} %, "
               f"last held at {held:+.3f} %")
    return held, anchor + lost


def lock_limit(vdd, code, f0, side):
    """Return the size of the last reference offset, in %, at which the ring held its phase."""
    name = "below" if side < 0 else "above"
    held, lost = ramp(name, vdd, code, f0, 0, side * REACH, RAMP)
    if lost is None:
        say(BENCH, f"{name}: {abs(held):.3f} % is a lower bound")
    return abs(held)


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Find a code near the target and its free-running frequency
    code, f0 = find_code(vdd)

    # Ramp the reference away on each side, tracking frozen
    below = lock_limit(vdd, code, f0, -1)
    above = lock_limit(vdd, code, f0, +1)

    print(f"code = {code}")
    print(f"f0_mhz = {f0 / 1e6:.3f}")
    print(f"below_pct = {below:.3f}")
    print(f"above_pct = {above:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, phase.PhaseError, EdgeError) as error:
        print(f"{BENCH}: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
