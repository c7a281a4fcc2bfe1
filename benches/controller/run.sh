#!/usr/bin/env bash
# Controller reset test and behavioural bench
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd -P)"
bench="$root/benches/controller"
work="$root/build/controller"
mkdir -p "$work"

# Compile and run one testbench, and keep its figure line
run_bench() {
    local name="$1" figure="$2"
    echo "controller: compiling $name.sv with rtl/freq_tracker.sv"
    if ! iverilog -g2012 -o "$work/$name.vvp" "$root/rtl/freq_tracker.sv" "$bench/$name.sv"; then
        echo "controller: $name did not compile"
        exit 1
    fi
    echo "controller: running $name"
    if ! vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1; then
        cat "$work/$name.log"
        echo "controller: $name stopped with an error"
        exit 1
    fi
    grep -v -E "^$figure = |\\\$finish called" "$work/$name.log" || true
    if ! grep -q -E "^$figure = [0-9]+$" "$work/$name.log"; then
        echo "controller: $name printed no $figure figure"
        exit 1
    fi
}

run_bench reset_tb unknown_outputs
run_bench tracker_tb failures

# Print the figures last
grep -h -E "^(unknown_outputs|failures) = " "$work/reset_tb.log" "$work/tracker_tb.log"
