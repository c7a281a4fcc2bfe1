"""Shared testbench parts"""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# Inner nets that benches probe, named once so that a renamed ring node is one edit
COUNTED = "tap4"
COUNTED_PROBE = f"v(xdut.{COUNTED})"

TARGET_HZ = 200e6
REF_PERIOD = 40e-9
EDGE = 0.5e-9

# The Icarus shim reports a time reversal whenever ngspice rejects a step after an
# event. Those are counted, so the word is taken out before the log is searched.
REVERSAL = "time reversal"
BAD_WORDS = ("mismatched", "Unable to open", "Error", "error:", "aborted", "Timestep too small",
             "doAnalyses", "singular matrix")
OP_FAILED = "operating point could not be simulated"

# A stop condition ends its analysis with a doAnalyses line, which is not a failure
STOP_MET = "condition met: stop"


class BenchError(RuntimeError):
    """A simulation or measurement that cannot give a figure"""


def say(bench, text):
    print(f"{bench}: {text}", flush=True)


def code_bits(code):
    if not 0 <= code <= 255 or code != int(code):
        raise BenchError(f"code {code} is outside 0 to 255")
    return [code >> bit & 1 for bit in range(8)]


def supplies(vdd, digital=False):
    """Return the IP's supply and the serialiser load's own, and the tracker's if asked."""
    tracker = f"vdig vdig 0 {vdd}\n" if digital else ""
    return f"""
* supplies, the serialiser load apart
vdd vdd 0 {vdd}
{tracker}vload vload 0 {vdd}
"""


def reference(value):
    return f"""
* reference through 50 ohm
vref ref_src 0 {value}
rref ref_src ref_in 50
"""


def reference_clock(vdd, delay=10e-9):
    """Return the 25 MHz reference with 0.5 ns edges, first rising at delay."""
    high = REF_PERIOD / 2 - EDGE
    return f"pulse(0 {vdd} {delay:.4g} {EDGE:.4g} {EDGE:.4g} {high:.4g} {REF_PERIOD:.4g})"


def reference_stepped(vdd, cycles, step_cycle, step, delay=10e-9):
    """Return the reference as a PWL whose edges move by step from cycle step_cycle on."""
    high = REF_PERIOD / 2 - EDGE
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        rise = delay + cycle * REF_PERIOD + (step if cycle >= step_cycle else 0.0)
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + EDGE + high, vdd), (rise + 2 * EDGE + high, 0.0)]
    return "pwl(" + " ".join(f"{time:.6g} {value:.4g}" for time, value in points) + ")"


def bias():
    return """
* bias current sunk into the IP, with its source's 10 Mohm shunt
iiref 0 iref 10u
rshunt iref 0 10meg
"""


def driven(net, value, supply="vdd"):
    """Return a source and the standard-cell driver that stands for the tracker's output."""
    return f"v{net} {net}_src 0 {value}\nx{net}buf {net} {net}_src {supply} 0 sg13g2_buf_1\n"


def held_code(vdd, code):
    return "* code held through standard-cell drivers\n" + "".join(
        driven(f"code{bit}", vdd if level else 0) for bit, level in enumerate(code_bits(code)))


def held_controls(vdd, inj_en, hold):
    """Return injection enable and hold, each through a driver."""
    return "* controls through standard-cell drivers\n" + driven("inj_en", inj_en) + driven("hold", hold)


def centre_tap(vdd):
    return "* centre tap\n" + driven("tap_sel0", vdd) + driven("tap_sel1", 0)


def loads():
    """Return eight clock pins and 20 fF of wire on each output clock."""
    lines = ["\n* eight clock pins and 20 fF of wire on each output"]
    for net, prefix in (("clk_out", "clk"), ("word_clk", "word")):
        lines += [f"x{prefix}load{index} {prefix}_y{index} {net} vload 0 sg13g2_inv_1" for index in range(1, 9)]
        lines.append(f"c{prefix}wire {net} 0 20f")
    return "\n".join(lines) + "\n"


def top():
    return """
xdut ref_in iref code0 code1 code2 code3 code4 code5 code6 code7 inj_en hold tap_sel0 tap_sel1
+ ref_clk early clk_out word_clk vdd 0 birch_lock
"""


def hold_release(vdd, release=1e-9):
    return f"pwl(0 {vdd} {release:.4g} {vdd} {release + EDGE:.4g} 0)"


GEAR = "method=gear reltol=1e-3"


def deck(title, body, control, options=GEAR):
    """Return a deck on the sign-off models and cells, with the top included."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    option_line = f".option {options}\n" if options else ""
    return f"""{title}
.include {header}
.include {netlist}
.include {ROOT}/cells/birch_lock.spice
{body}
{option_line}.control
set numdgt=12
{control}
.endc
.end
"""


def without_stops(log):
    """Return the log less the one doAnalyses line that each met stop condition leaves."""
    lines = log.splitlines()
    stops = sum(STOP_MET in line for line in lines)
    kept = []
    for line in lines:
        if stops and line.startswith("doAnalyses:"):
            stops -= 1
            continue
        kept.append(line)
    return "\n".join(kept)


def simulate(folder, name):
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return done, (folder / f"{name}.log").read_text(errors="replace")


def run(bench, name, text):
    """Write a deck into the run folder, run ngspice on it and return the folder."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / f"{name}.sp").write_text(text)
    say(bench, f"running {name}.sp")
    done, log = simulate(folder, name)

    # Retry a failed operating point or time step with a 1 Tohm shunt on every node,
    # which some mismatch samples need to converge and which moves no current that matters.
    if OP_FAILED in log or "Timestep too small" in log:
        say(bench, f"{name}: the operating point or a step failed, running again with rshunt=1e12")
        (folder / f"{name}.sp").write_text(text.replace("\n.control\n", "\n.option rshunt=1e12\n.control\n", 1))
        done, log = simulate(folder, name)

    # A failed co-simulation load only warns, so it is caught here
    reversals = log.count(REVERSAL)
    searched = without_stops(log.replace(f"Error: {REVERSAL}", REVERSAL))
    for bad in BAD_WORDS:
        if bad in searched:
            raise BenchError(f"{name}: ngspice reported '{bad}', see {name}.log")
    if reversals:
        say(bench, f"{name}: the Icarus shim saw {reversals} time reversals after rejected steps")
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}, see {name}.log")
    return folder
