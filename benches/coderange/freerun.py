"""Free-running ring frequency"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure.edges import EdgeError, crossings, read_waveform  # noqa: E402

TARGET_HZ = 200e6
HOLD_RELEASE = 1e-9
EDGE = 0.5e-9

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


class BenchError(RuntimeError):
    """A simulation or measurement that cannot give a figure"""


def say(bench, text):
    print(f"{bench}: {text}", flush=True)


def code_bits(code):
    if not 0 <= code <= 255 or code != int(code):
        raise BenchError(f"code {code} is outside 0 to 255")
    return [code >> bit & 1 for bit in range(8)]


def sources(vdd, code, reference, inj_en, hold):
    """Return the supply, reference, bias and control sources, given as SPICE source values."""
    levels = "\n".join(f"vcode{bit} code_src{bit} 0 {vdd if level else 0}"
                       for bit, level in enumerate(code_bits(code)))
    drivers = "\n".join(f"xcodebuf{bit} code{bit} code_src{bit} vdd 0 sg13g2_buf_1" for bit in range(8))
    return f"""
* supplies, the serialiser load apart
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* reference through 50 ohm
vref ref_src 0 {reference}
rref ref_src ref_in 50

* bias current sunk into the IP, with its source's 10 Mohm shunt
iiref 0 iref 10u
rshunt iref 0 10meg

* code held by sources through standard-cell drivers
{levels}
{drivers}

* controls through standard-cell drivers
vinj inj_src 0 {inj_en}
xinjbuf inj_en inj_src vdd 0 sg13g2_buf_1
vhold hold_src 0 {hold}
xholdbuf hold hold_src vdd 0 sg13g2_buf_1
"""


def whole_top(vdd, code, reference, inj_en, hold):
    """Return the whole top and its bench."""
    clock_loads = "\n".join(f"xclkload{index} clk_y{index} clk_out vload 0 sg13g2_inv_1" for index in range(1, 9))
    word_loads = "\n".join(f"xwordload{index} word_y{index} word_clk vload 0 sg13g2_inv_1" for index in range(1, 9))
    return sources(vdd, code, reference, inj_en, hold) + f"""
* centre tap
vtap0 tap0_src 0 {vdd}
xtap0buf tap_sel0 tap0_src vdd 0 sg13g2_buf_1
vtap1 tap1_src 0 0
xtap1buf tap_sel1 tap1_src vdd 0 sg13g2_buf_1

* eight clock pins and 20 fF of wire on each output
{clock_loads}
cclkwire clk_out 0 20f
{word_loads}
cwordwire word_clk 0 20f

xdut ref_in iref code0 code1 code2 code3 code4 code5 code6 code7 inj_en hold tap_sel0 tap_sel1
+ ref_clk early clk_out word_clk vdd 0 birch_lock
"""


def deck(title, body, control):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return f"""{title}
.include {header}
.include {netlist}
.include {ROOT}/cells/birch_lock.spice
{body}
.control
set numdgt=12
{control}
.endc
.end
"""


def run(bench, name, text):
    """Write a deck into the run folder, run ngspice on it and return the folder."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / f"{name}.sp").write_text(text)
    say(bench, f"running {name}.sp")
    done, log = simulate(folder, name)

    # Retry a failed operating point with a 1 Tohm shunt on every node, which some
    # mismatch samples need to converge and which moves no current that matters.
    if "operating point could not be simulated" in log:
        say(bench, f"{name}: the operating point failed, running again with rshunt=1e12")
        (folder / f"{name}.sp").write_text(text.replace("\n.control\n", "\n.option rshunt=1e12\n.control\n", 1))
        done, log = simulate(folder, name)
    for bad in ("Error", "error:", "aborted", "Timestep too small", "doAnalyses", "singular matrix"):
        if bad in log:
            raise BenchError(f"{name}: ngspice reported '{bad}', see {name}.log")
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}, see {name}.log")
    return folder


def simulate(folder, name):
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return done, (folder / f"{name}.log").read_text(errors="replace")


def rising(path, vdd):
    try:
        times, values = read_waveform(path)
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
    return f"pwl(0 {vdd} {HOLD_RELEASE:.4g} {vdd} {HOLD_RELEASE + EDGE:.4g} 0)"


def free_running(bench, name, vdd, code, circuit=whole_top, step=25e-12, stop=FIRST_STOP):
    """Return the free-running frequency at a code, injection off and hold released."""
    # Hold the reference low. Its edges move the mean frequency by about 0.1 %,
    # while averaging over a whole reference period after settling would double the run.
    reference = 0
    body = circuit(vdd, code, reference, 0, hold_release(vdd)) + "\n.option method=gear reltol=1e-3\n"
    for attempt in range(RUNS):
        control = f"""save v(xdut.p4)
tran 10p {stop:.4g} 0 {step:.4g}
wrdata {name}.txt v(xdut.p4)"""
        folder = run(bench, name, deck(f"Birch-Lock free-running ring at code {code}", body, control))

        # Take the whole periods of p4 after hold release
        edges = [time for time in rising(folder / f"{name}.txt", vdd) if time > HOLD_RELEASE]
        if len(edges) < 3:
            raise BenchError(f"{name}: {len(edges)} rising edges of p4 after hold release, the ring did not run")
        periods = [after - before for before, after in zip(edges, edges[1:])]
        period = settled_period(periods)
        if period is not None:
            break

        stop *= LONGER
        say(bench, f"{name}: the last periods have not settled, rerunning to {stop * 1e9:.1f} ns")
    else:
        raise BenchError(f"{name}: the ring has not settled in {RUNS} runs")

    frequency = 1 / period
    say(bench, f"{name}: code {code}, {frequency / 1e6:.3f} MHz, settled period {period * 1e12:.1f} ps "
               f"from the last periods {' '.join(f'{value * 1e12:.1f}' for value in periods[-5:])} ps")
    return frequency
