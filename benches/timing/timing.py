#!/usr/bin/env python3
"""Comparator thresholds against the zero-error instant"""

import os
import sys

import numpy as np


def crossings(time, wave, level, rising=True):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def fail(message):
    print(f"FAIL: {message}")
    raise SystemExit(1)


def first_after(times, start, name):
    later = times[times > start]
    if not len(later):
        fail(f"no {name} edge after {start * 1e9:.3f} ns")
    return later[0]


# Read the waveforms
folder = os.environ.get("SIGNOFF_DIR", ".")
vdd = float(os.environ.get("SIGNOFF_VDD", sys.argv[1] if len(sys.argv) > 1 else "1.2"))
data = np.loadtxt(os.path.join(folder, "timing.txt"))
time = data[:, 0]
names = ["ref_buf", "inj", "tap4", "flag", "replica", "tap_early", "tap_centre", "tap_late", "clk_cmp", "early"]
wave = {name: data[:, 2 * k + 1] for k, name in enumerate(names)}
half = vdd / 2
rises = {name: crossings(time, wave[name], half) for name in names if name != "flag"}
rises["flag"] = crossings(time, wave["flag"], 0.0)
falls_inj = crossings(time, wave["inj"], half, rising=False)

# Check the two reference edges
if len(rises["ref_buf"]) != 2:
    fail(f"{len(rises['ref_buf'])} reference edges instead of 2, so the period or the pulse delay was not measured")
search_ref, ref_edge = rises["ref_buf"]
release = first_after(falls_inj, search_ref, "release")
edges = rises["tap4"][rises["tap4"] > release]
if len(edges) < 10:
    fail(f"only {len(edges)} counted edges after the release at {release * 1e9:.3f} ns")

# Measure the free ring from its second edge to the counted one
free = edges[1:8]
period = np.mean(np.diff(free))
print(f"natural_period_ps = {period * 1e12:.1f}")

# Find the measured pulse and the counted edge
pulse = first_after(rises["inj"], ref_edge, "pulse")
flag = first_after(rises["flag"], edges[6], "flag")
counted = edges[edges < flag][-1]
if counted != edges[7]:
    fail(f"the flag followed edge {np.nonzero(edges == counted)[0][0] + 1}, not the eighth")
after = edges[edges > counted]
if len(after) < 2:
    fail("fewer than two edges after the counted one")
print(f"reference edge at {ref_edge * 1e9:.3f} ns, pulse at {pulse * 1e9:.3f} ns, counted edge at {counted * 1e9:.3f} ns")

# Take the zero-error instant from the second edge after the forced one
# The first period after a pulse is still short, so the instant is carried back
# from the second edge.
zero_error = after[1] - 2 * period
forced = counted + period - after[0]
print(f"forced_by_ps = {forced * 1e12:.1f}")
if forced < 10e-12 or forced > 0.5e-9 or after[1] - after[0] < 0.97 * period:
    fail("the pulse did not force the counted edge, so no zero-error instant was found")

# Move each tap to the counted edge that meets it
flag_delay = flag - counted
mux_delay = first_after(rises["clk_cmp"], ref_edge, "comparator clock") - first_after(rises["tap_early"], ref_edge, "early tap")


def threshold(tap, reference=ref_edge, zero=zero_error):
    return first_after(rises[tap], reference, tap) + mux_delay - flag_delay - zero


# Carry the search's eighth edge from the free edges to a reference period of eight
search_eighth = edges[4] + 3 * period
search_centre = threshold("tap_centre", ref_edge, ref_edge - (search_ref + 8 * period) + search_eighth)

print(f"flag_delay_ps = {flag_delay * 1e12:.1f}")
print(f"pulse_after_reference_ps = {(pulse - ref_edge) * 1e12:.1f}")
print(f"zero_error_before_pulse_ps = {(pulse - zero_error) * 1e12:.1f}")
print(f"drop_threshold_ps = {threshold('tap_early') * 1e12:.1f}")
print(f"centre_threshold_ps = {threshold('tap_centre') * 1e12:.1f}")
print(f"late_threshold_ps = {threshold('tap_late') * 1e12:.1f}")
print(f"search_centre_threshold_ps = {search_centre * 1e12:.1f}")
