#!/usr/bin/env python3
"""Code range and code step bench"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "lib"))

import freerun  # noqa: E402
import interpolate  # noqa: E402
import testbench  # noqa: E402
from measure.edges import EdgeError, read_waveform  # noqa: E402
from testbench import BenchError, say  # noqa: E402

BENCH = "coderange"
STEP = 25e-12

# Run code 255 for 10 periods after hold release, and code 0 for 8.5. The bias
# approaches its level more slowly at code 255: at fast 1.32 V its period still moved
# by 0.03 % between the seventh and eighth whole period, while code 0 had settled to
# 0.003 % after seven.
HIGH_RUN_PERIODS = 10
LOW_RUN_PERIODS = 8.5

# The DAC current at every code is the sum of the base's and its bits' currents,
# each taken from an operating point with that bit alone, because a sweep of all
# 256 codes costs 25 s here with the ring's devices in the netlist. Code 255 is
# taken as well, and its sum must agree within SUM_ERROR_LSB. At typical 1.2 V
# the sum of every code agreed with a full sweep within 0.0034 LSB.
BIT_POINTS = [0] + [1 << bit for bit in range(8)]
SUM_ERROR_LSB = 0.25

# Size the run of code 0 from the exponent measured between codes 128 and 255, raised
# by this margin. A ring whose lower exponent is higher still gets the longer run of
# the settling check.
SIZING_MARGIN = 0.1

# The DAC sweep and the free-running runs share one netlist, so that every device
# of a mismatch sample gets the same draw in both. The ring runs on a supply of its
# own, which the sweep holds at 0 V: a held ring fights the injection switch in its
# latches and the sweep then needs several times the iterations, while the DAC's DC
# load is the master diode alone, which needs no supply.
#
# The free-running ring keeps its restorers and carries the loads of the whole
# top on their outputs: the divider's input stage with its counting inverter on
# tap4 and tap4_b, the output buffer's input stage with its latch on tap2 and
# tap2_b, and the switch driven through the pulse generator's hold gate. The replica stages of the pulse generator and
# the rest of the logic do not move the ring's period.
CORE = f"""
.subckt freerun_core iref code0 code1 code2 code3 code4 code5 code6 code7 hold itune_dac itune vdd vring vss
xdac iref code0 code1 code2 code3 code4 code5 code6 code7 itune_dac vdd vss tune_dac
xring itune inj vbp p1 n1 p2 n2 p3 n3 p4 n4 tap2 tap2_b tap4 tap4_b vring vss ring_core
* estimated wire loads of the ring nodes, as in the top
cxring_p1 p1 vss 1.5f
cxring_n1 n1 vss 1.5f
cxring_p2 p2 vss 1.5f
cxring_n2 n2 vss 1.5f
cxring_p3 p3 vss 1.5f
cxring_n3 n3 vss 1.5f
cxring_p4 p4 vss 1.5f
cxring_n4 n4 vss 1.5f

* switch gate through the pulse generator's hold gate, pulse input idle
xholdinv hold_b hold vring vss sg13g2_inv_1
xinjgate inj vring hold_b vring vss sg13g2_nand2_1

* divider input stage
xibp cnt_b tap4 vring vring sg13_lv_pmos w=1.2u l=0.13u
xibn cnt_b tap4 vss vss sg13_lv_nmos w=0.6u l=0.13u
xidp dummy_b tap4_b vring vring sg13_lv_pmos w=1.2u l=0.13u
xidn dummy_b tap4_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xic cnt_clk cnt_b vring vss sg13g2_inv_1

* output buffer input stage and its latch
xpp sp_b tap2 vring vring sg13_lv_pmos w=1.2u l=0.13u
xpn sp_b tap2 vss vss sg13_lv_nmos w=0.6u l=0.13u
xnp sn_b tap2_b vring vring sg13_lv_pmos w=1.2u l=0.13u
xnn sn_b tap2_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xs1 set_q sp_b set_qb vring vss sg13g2_nand2_1
xs2 set_qb sn_b set_q vring vss sg13g2_nand2_1
.ends freerun_core
"""


def bit_source(bit, vdd):
    # Point 0 is code 0, point k + 1 sets bit k alone and the last point is code 255
    return (f"bcode{bit} code{bit}_src 0 v = {vdd} * ((abs(v(sweep) - {bit + 1}) < 0.5) "
            f"+ (v(sweep) > {len(BIT_POINTS) - 0.5}))")


def netlist(vdd):
    bits = "\n".join(bit_source(bit, vdd) for bit in range(8))
    drivers = "\n".join(f"xcode{bit}buf code{bit} code{bit}_src vdd 0 sg13g2_buf_1" for bit in range(8))
    return f"""
* supplies, the ring's apart
vdd vdd 0 {vdd}
vring vring 0 0
{testbench.bias()}
* code from one swept source through standard-cell drivers
vsweep sweep 0 0
{bits}
{drivers}

* hold, released after 1 ns, through a standard-cell driver
vhold hold_src 0 {freerun.hold_release(vdd)}
xholdbuf hold hold_src vring 0 sg13g2_buf_1
{CORE}
xdut iref code0 code1 code2 code3 code4 code5 code6 code7 hold itune_dac itune vdd vring 0 freerun_core

* DAC current read between the DAC and the ring's master
vsense itune_dac itune 0
.option method=gear reltol=1e-3
"""


def point(code):
    """Return the swept point that sets a code: 0, a single bit, or 255."""
    if code == 255:
        return len(BIT_POINTS)
    return BIT_POINTS.index(code)


def free_run(code, stop):
    probe = testbench.COUNTED_PROBE
    return f"""alter vsweep dc = {point(code)}
tran 10p {stop} 0 {STEP:.4g}
wrdata free{code}.txt {probe} i(vsense) v(itune)
destroy"""


def first_control(vdd):
    """Return the sweep, then code 128, then the end codes sized from code 128's period."""
    half = vdd / 2
    low, middle, high = interpolate.MEASURED_CODES
    return f"""save {testbench.COUNTED_PROBE} i(vsense) v(itune)
setplot const
let current_low = 0
let current_middle = 0
let current_high = 0
let period = 0
let period_high = 0
let stop_high = 0
let stop_low = 0

* Give up Newton after 10 iterations of a DC point and go on to gmin stepping. Every
* code change fails Newton here, and the default 50 iterations doubled the sweep's CPU.
option itl2=10

echo progress: DAC current at code 0, at each bit alone and at code 255, ring unpowered
dc vsweep 0 {len(BIT_POINTS)} 1
wrdata dac.txt i(vsense) v(itune)
let const.current_low = i(vsense)[0]
let const.current_middle = i(vsense)[8]
let const.current_high = i(vsense)[{len(BIT_POINTS)}]
destroy

echo progress: free-running ring at code {middle}
alter vring dc = {vdd}
alter vsweep dc = {point(middle)}
tran 10p {freerun.FIRST_STOP:.4g} 0 {STEP:.4g}
wrdata free{middle}.txt {testbench.COUNTED_PROBE} i(vsense) v(itune)
meas tran edge_a when {testbench.COUNTED_PROBE}={half} rise=3
meas tran edge_b when {testbench.COUNTED_PROBE}={half} rise=5
let const.period = (edge_b - edge_a) / 2
destroy
setplot const

let stop_high = {freerun.HOLD_RELEASE:.4g} + {HIGH_RUN_PERIODS} * period * current_middle / current_high
echo stop_high $&stop_high
echo progress: free-running ring at code {high}
alter vsweep dc = {point(high)}
tran 10p $&stop_high 0 {STEP:.4g}
wrdata free{high}.txt {testbench.COUNTED_PROBE} i(vsense) v(itune)
meas tran edge_a when {testbench.COUNTED_PROBE}={half} rise=3
meas tran edge_b when {testbench.COUNTED_PROBE}={half} rise=5
let const.period_high = (edge_b - edge_a) / 2
destroy
setplot const

let exponent = ln(period / period_high) / ln(current_high / current_middle) + {SIZING_MARGIN}
let stop_low = {freerun.HOLD_RELEASE:.4g} + {LOW_RUN_PERIODS} * period * (current_middle / current_low) ^ exponent
echo stop_low $&stop_low
echo progress: free-running ring at code {low}
{free_run(low, "$&stop_low")}"""


def rerun_control(vdd, stops):
    """Return the free-running runs alone, for codes that had not settled."""
    runs = "\n".join(free_run(code, f"{stop:.4g}") for code, stop in stops.items())
    return f"""save {testbench.COUNTED_PROBE} i(vsense) v(itune)
alter vring dc = {vdd}
{runs}"""


def read_columns(path, count):
    try:
        return [read_waveform(path, column=index) for index in range(1, count + 1)]
    except EdgeError as error:
        raise BenchError(str(error)) from None


def dac_currents(path):
    """Return the DAC current and the itune voltage at every code, summed from the bits."""
    (points, measured), (_, volts) = read_columns(path, 2)
    if [round(point) for point in points] != list(range(len(BIT_POINTS) + 1)):
        raise BenchError(f"{path.name}: {len(points)} rows, points 0 to {len(BIT_POINTS)} in order expected")
    base = measured[0]
    weights = [current - base for current in measured[1:len(BIT_POINTS)]]
    currents = [base + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in range(256)]
    lsb = (measured[-1] - base) / 255
    error = (currents[255] - measured[-1]) / lsb
    say(BENCH, f"code 255 measured {measured[-1] * 1e6:.4f} uA, summed from the bits {error:+.4f} LSB from it")
    if abs(error) > SUM_ERROR_LSB:
        raise BenchError(f"the bits' currents sum to code 255 within {error:+.4f} LSB, "
                         f"beyond {SUM_ERROR_LSB} LSB, so the sum stands for no sweep")
    return currents, {0: volts[0], 128: volts[8], 255: volts[-1]}


def stop_times(log):
    """Return the stops that the first run chose for the end codes."""
    stops = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in ("stop_high", "stop_low"):
            stops[fields[0]] = float(fields[1])
    if len(stops) != 2:
        raise BenchError("the run printed no stop times for the end codes")
    low, _, high = interpolate.MEASURED_CODES
    return {high: stops["stop_high"], low: stops["stop_low"]}


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    low, middle, high = interpolate.MEASURED_CODES
    body = netlist(vdd)
    title = "Birch-Lock DAC current at every code and free-running ring at three codes"

    # Sweep the DAC and run the three codes
    folder = testbench.run(BENCH, "coderange", testbench.deck(title, body, first_control(vdd), options=None))
    currents, volts = dac_currents(folder / "dac.txt")
    say(BENCH, f"DAC current {currents[0] * 1e6:.4f} uA at code 0, {currents[128] * 1e6:.4f} uA at 128, "
               f"{currents[255] * 1e6:.4f} uA at 255")
    stops = {middle: freerun.FIRST_STOP}
    stops.update(stop_times((folder / "coderange.log").read_text(errors="replace")))

    # Take each settled period, and run again longer where the ring had not settled
    measured = {}
    for attempt in range(freerun.RUNS):
        unsettled = {}
        for code in (middle, high, low):
            if code in measured:
                continue
            name = f"free{code}"
            edges = freerun.rising(folder / f"{name}.txt", vdd)
            periods = freerun.periods_after_release(name, edges)
            period = freerun.settled_period(periods)
            if period is None:
                unsettled[code] = stops[code] * freerun.LONGER
                say(BENCH, f"{name}: the last periods have not settled, rerunning to {unsettled[code] * 1e9:.1f} ns")
            else:
                measured[code] = freerun.report(BENCH, name, code, period, periods)
        if not unsettled:
            break
        stops.update(unsettled)
        folder = testbench.run(BENCH, f"coderange_rerun{attempt + 1}",
                               testbench.deck(title, body, rerun_control(vdd, unsettled), options=None))
    else:
        raise BenchError(f"the ring has not settled at codes {sorted(unsettled)} in {freerun.RUNS} runs")

    # Check that the sweep and the run of code 128 saw the same DAC
    columns = read_columns(folder / f"free{middle}.txt", 3)
    times, _ = columns[0]
    _, tran_volts = columns[2]
    late = [volt for time, volt in zip(times, tran_volts) if time > stops[middle] - 10e-9]
    say(BENCH, f"itune at code {middle}: {volts[middle] * 1e3:.3f} mV in the sweep, "
               f"{sum(late) / len(late) * 1e3:.3f} mV averaged over the last 10 ns of its run")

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
