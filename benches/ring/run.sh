#!/bin/bash
# Ring core bench at one corner, supply and bias current
# usage: benches/ring/run.sh CORNER VDD IBIAS OUT [free]
set -e
corner=$1
vdd=$2
ibias=$3
out=$4
inject=1
if [ "$5" = free ]; then
  inject=0
fi
root=$(cd "$(dirname "$0")/../.." && pwd)

case $corner in
  typical) mos=mos_tt; temp=27; rc=typ ;;
  slow) mos=mos_ss; temp=-20; rc=wcs ;;
  fast) mos=mos_ff; temp=85; rc=bcs ;;
  *) echo "unknown corner $corner"; exit 2 ;;
esac

# Write the kit header and the deck
mkdir -p "$out"
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
{
  echo "* ring bench at $corner, $vdd V, $ibias"
  echo ".lib $models/cornerMOSlv.lib $mos"
  echo ".lib $models/cornerRES.lib res_$rc"
  echo ".lib $models/cornerCAP.lib cap_$rc"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  tail -n +2 "$root/benches/ring/ring.sp" | sed "s/^.param ibias=.*/.param ibias=$ibias/; s/^let inject = 1/let inject = $inject/"
} > "$out/run.sp"
osdi=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi
cat > "$out/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi $osdi/psp103.osdi
osdi $osdi/psp103_nqs.osdi
osdi $osdi/r3_cmc.osdi
setcs sourcepath = ( \$sourcepath '$root' )
INIT

# Run it
echo "progress: ring bench $corner $vdd V $ibias"
cd "$out" && OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1
grep -E "^(supply|ibias|freq_mhz|rail_._v|node_|tap_|locked|drift|run_|pulse_|hold_|spread|delay_)[a-z0-9_]* = |progress|rror" run.log || true
