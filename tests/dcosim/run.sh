#!/usr/bin/env bash
# d_cosim known-answer and tracker sequence tests
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd -P)"
source_dir="$root/tests/dcosim"
work="$root/build/dcosim"
kit="${PDK_ROOT:?PDK_ROOT must point at the kit}/ihp-sg13g2"
mkdir -p "$work"
cd "$work"

# Run one deck and stop on any d_cosim complaint, since ngspice goes on with outputs stuck at zero
run_deck() {
    local deck="$1" waves="$2"
    rm -f "$waves"
    echo "dcosim: running ngspice on $(basename "$deck")"
    if ! SPICE_USERINIT_DIR="$work" ngspice -b "$deck" > "${waves%.txt}.log" 2>&1; then
        echo "dcosim: ngspice failed, see $work/${waves%.txt}.log"
        exit 1
    fi
    if grep -E -i "mismatched|unable to open|error|cannot open|impossible delay|in the past" "${waves%.txt}.log"; then
        echo "dcosim: ngspice reported the problem above, see $work/${waves%.txt}.log"
        exit 1
    fi
    if [[ ! -s "$waves" ]]; then
        echo "dcosim: ngspice wrote no waveform to $waves"
        exit 1
    fi
}

# Set up ngspice as the signoff runs do, with the project root on the source path
cat > .spiceinit <<EOF
set num_threads=1
set ng_nomodcheck
$(for file in "$kit"/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $file"; done)
setcs sourcepath = ( \$sourcepath '$root' )
EOF
cat > tracker_header.spice <<EOF
* Typical corner for the tracker sequence test
.lib $kit/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp 27
.param vdd=1.2
EOF

# Pin the port and bit order with a counter and a shift register
echo "dcosim: compiling known_answer.sv"
iverilog -g2012 -o known_answer.vvp "$source_dir/known_answer.sv"
run_deck "$source_dir/known_answer.spice" known_answer.txt
python3 "$source_dir/check.py" known_answer.txt

# Run the tracker view against a known decision pattern
bash "$root/benches/lib/build_tracker.sh"
run_deck "$source_dir/tracker_sequence.spice" tracker_sequence.txt
python3 "$source_dir/check_tracker.py" tracker_sequence.txt
