#!/usr/bin/env python3
"""Divider comparison"""

import sys

import numpy as np


def crossings(time, wave, level, rising=True):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


# Read the waveforms
data = np.loadtxt(sys.argv[1])
vdd = float(sys.argv[2])
time = data[:, 0]
clk, flag_new, flag_std, word_new, word_std = (data[:, 2 * k + 1] for k in range(5))
half = vdd / 2
edges = crossings(time, clk, half)

# Name each flag and word-clock rise by the clock edge before it
failures = 0
for name, new, std in (("flag", flag_new, flag_std), ("word_clk", word_new, word_std)):
    rises_new = crossings(time, new, half)
    rises_std = crossings(time, std, half)
    edge_new = [int(np.searchsorted(edges, t)) for t in rises_new]
    edge_std = [int(np.searchsorted(edges, t)) for t in rises_std]
    print(f"{name} rises after clock edges {edge_new} (count_flop) and {edge_std} (standard cell)")
    if edge_new != edge_std:
        print(f"{name} differs between the dividers")
        failures += 1
    delays_new = [(t - edges[k - 1]) * 1e12 for t, k in zip(rises_new, edge_new)]
    delays_std = [(t - edges[k - 1]) * 1e12 for t, k in zip(rises_std, edge_std)]
    print(f"{name}_new_ps = {max(delays_new):.1f}")
    print(f"{name}_std_ps = {max(delays_std):.1f}")

print(f"mismatches = {failures}")
sys.exit(1 if failures else 0)
