#!/bin/bash
# Run one timing deck outside signoff
# Usage: benches/timing/run.sh DECK CORNER VDD OUT_DIR

set -euo pipefail
deck=$1
corner=$2
vdd=$3
out=$4
root=$(cd "$(dirname "$0")/../.." && pwd)
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models

case $corner in
  typical) process=tt; temp=27; extra=typ ;;
  slow) process=ss; temp=-20; extra=wcs ;;
  fast) process=ff; temp=85; extra=bcs ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac

# Write the header and the cells
mkdir -p "$out"
{
  echo "* $(basename "$deck") at $corner, $vdd V, $temp C"
  echo ".lib $models/cornerMOSlv.lib mos_$process"
  echo ".lib $models/cornerRES.lib res_$extra"
  echo ".lib $models/cornerCAP.lib cap_$extra"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
  for cell in "$root"/cells/*.spice; do
    if [ -n "${CELL_DIR:-}" ] && [ -f "$CELL_DIR/$(basename "$cell")" ]; then
      cell=$CELL_DIR/$(basename "$cell")
    fi
    echo ".include $cell"
  done
  tail -n +2 "$root/$deck"
} > "$out/run.sp"

# Load the kit's compact models
{
  echo "set num_threads=1"
  for model in "$PDK_ROOT"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do
    echo "osdi $model"
  done
} > "$out/.spiceinit"

# Run it on one thread
echo "running $deck at $corner, $vdd V"
cd "$out"
OMP_NUM_THREADS=1 /usr/bin/time -f "cpu_s = %U" ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
grep -E "^[a-z_0-9]+ += " run.log || true
if [ -f divider.txt ]; then python3 "$root/benches/timing/divider.py" divider.txt "$vdd"; fi
grep "cpu_s" run.log
