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


def first_after(times, start):
    later = times[times > start]
    if not len(later):
        raise SystemExit(f"no edge after {start * 1e9:.3f} ns")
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

# Find the reference edge, the pulse and the counted edge
ref_edge = rises["ref_buf"][0]
pulse = first_after(rises["inj"], ref_edge)
flag = first_after(rises["flag"], ref_edge - 5e-9)
edges = rises["tap4"]
counted = edges[edges < flag][-1]
after = edges[edges > counted]
before = edges[edges <= counted]
print(f"reference edge at {ref_edge * 1e9:.3f} ns, pulse at {pulse * 1e9:.3f} ns, counted edge at {counted * 1e9:.3f} ns")

# Take the zero-error instant from the second edge after the forced one
# The first period after the pulse is still about 14 ps short at typical, so the
# instant is carried back from the second edge.
period = np.mean(np.diff(before[-4:]))
zero_error = after[1] - 2 * period
forced = counted + period - after[0]
print(f"natural_period_ps = {period * 1e12:.1f}")
print(f"forced_by_ps = {forced * 1e12:.1f}")
if forced < 10e-12 or after[1] - after[0] < 0.97 * period:
    raise SystemExit("the pulse did not force the counted edge, so no zero-error instant was found")

# Move each tap to the counted edge that meets it
flag_delay = flag - counted
mux_delay = rises["clk_cmp"][rises["clk_cmp"] > ref_edge][0] - first_after(rises["tap_early"], ref_edge)
def threshold(tap):
    return first_after(rises[tap], ref_edge) + mux_delay - flag_delay - zero_error

print(f"flag_delay_ps = {flag_delay * 1e12:.1f}")
print(f"pulse_after_reference_ps = {(pulse - ref_edge) * 1e12:.1f}")
print(f"zero_error_before_pulse_ps = {(pulse - zero_error) * 1e12:.1f}")
print(f"drop_threshold_ps = {threshold('tap_early') * 1e12:.1f}")
print(f"centre_threshold_ps = {threshold('tap_centre') * 1e12:.1f}")
print(f"late_threshold_ps = {threshold('tap_late') * 1e12:.1f}")
