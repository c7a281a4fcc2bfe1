#!/usr/bin/env python3
"""Code range and code step bench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import freerun  # noqa: E402
import interpolate  # noqa: E402
from freerun import BenchError, say  # noqa: E402
from measure.edges import EdgeError, read_waveform  # noqa: E402

BENCH = "coderange"
RUN_PERIODS = 10


def bit_source(bit, vdd):
    # Round the swept value before taking the bit, so that 127.9999 reads as 128
    code = "(v(sweep) + 0.5)"
    return (f"bcode{bit} code_src{bit} 0 v = {vdd} * (floor({code} / {2 ** bit}) "
            f"- 2 * floor({code} / {2 ** (bit + 1)}))")


def dac_currents(vdd):
    """Return the DAC output current into the ring's master at every code."""
    bits = "\n".join(bit_source(bit, vdd) for bit in range(8))
    drivers = "\n".join(f"xcodebuf{bit} code{bit} code_src{bit} vdd 0 sg13g2_buf_1" for bit in range(8))
    body = f"""
vdd vdd 0 {vdd}

* bias current sunk into the IP, with its source's 10 Mohm shunt
iiref 0 iref 10u
rshunt iref 0 10meg

* code from one swept source through standard-cell drivers
vsweep sweep 0 0
{bits}
{drivers}

* DAC into the ring's master, current read between them
xdac iref code0 code1 code2 code3 code4 code5 code6 code7 itune_dac vdd 0 tune_dac
vsense itune_dac itune 0

* Leave the ring stages unpowered. A held ring fights the injection switch in its
* latches and the sweep then needs several times the iterations, while the DAC's
* DC load is the master diode alone, which needs no supply.
xring itune inj vbp p1 n1 p2 n2 p3 n3 p4 n4 0 0 ring_core
vinj inj 0 0
"""
    control = """dc vsweep 0 255 1
wrdata dac.txt i(vsense)"""
    folder = freerun.run(BENCH, "dac", freerun.deck("Birch-Lock DAC current at every code", body, control))
    try:
        codes, currents = read_waveform(folder / "dac.txt")
    except EdgeError as error:
        raise BenchError(str(error)) from None
    if [round(code) for code in codes] != list(range(256)):
        raise BenchError(f"dac.txt: {len(codes)} rows, codes 0 to 255 in order expected")
    return currents


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Sweep the DAC
    currents = dac_currents(vdd)
    say(BENCH, f"DAC current {currents[0] * 1e6:.4f} uA at code 0, {currents[128] * 1e6:.4f} uA at 128, "
               f"{currents[255] * 1e6:.4f} uA at 255")

    # Run code 128, then each end code for about ten of its own periods
    low, middle, high = interpolate.MEASURED_CODES
    measured = {middle: freerun.free_running(BENCH, f"free{middle}", vdd, middle)}
    stop = freerun.HOLD_RELEASE + RUN_PERIODS / measured[middle]
    measured[high] = freerun.free_running(BENCH, f"free{high}", vdd, high, stop=stop)
    _, exponent = interpolate.power_law(currents[middle], measured[middle], currents[high], measured[high])
    expected = measured[middle] * (currents[low] / currents[middle]) ** exponent
    stop = freerun.HOLD_RELEASE + RUN_PERIODS / expected
    measured[low] = freerun.free_running(BENCH, f"free{low}", vdd, low, stop=stop)

    # Interpolate every code
    frequencies, lower, upper = interpolate.frequencies(currents, measured)
    step, step_code = interpolate.largest_step(frequencies)
    say(BENCH, f"largest step from code {step_code} to {step_code + 1}")

    print(f"f_code0_mhz = {measured[0] / 1e6:.3f}")
    print(f"f_code128_mhz = {measured[128] / 1e6:.3f}")
    print(f"f_code255_mhz = {measured[255] / 1e6:.3f}")
    print(f"exponent_low = {lower:.4f}")
    print(f"exponent_high = {upper:.4f}")
    print(f"step_max_code = {step_code}")
    print(f"below_pct = {interpolate.below_pct(measured[0], freerun.TARGET_HZ):.3f}")
    print(f"above_pct = {interpolate.above_pct(measured[255], freerun.TARGET_HZ):.3f}")
    print(f"step_max_pct = {step:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, interpolate.InterpolationError) as error:
        print(f"{BENCH}: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
