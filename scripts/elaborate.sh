#!/usr/bin/env bash
# Elaborates the top cell with every block and the kit's typical models, and fails on any ngspice error.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
folder=$root/build/elaborate
mkdir -p "$folder"
cd "$folder"
printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > .spiceinit
{
  echo "* marfold elaborated with every block"
  echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
  for cell in bias refdiv ota driver pass sense limiter divider thermal ldo_core marfold; do
    echo ".include $root/cells/$cell.spice"
  done
  echo "vsupply vin 0 5"
  echo "venable en 0 5"
  echo "vreference reference 0 1.2"
  echo "rreference reference vref 1k"
  echo "ibias_source 0 ibias 2u"
  echo "xdut vin 0 vout vref ibias en marfold"
  echo "rload vout 0 36"
  echo ".control"
  echo "optran 1 1 1 10u 6m 0"
  echo "op"
  echo "print v(vout)"
  echo ".endc"
  echo ".end"
} > elaborate.sp
ngspice -b elaborate.sp > elaborate.log 2>&1 || { tail -20 elaborate.log; exit 1; }
if grep -Ei 'error|fatal|unknown subckt|could not find|too (few|many) parameters|aborted' elaborate.log; then
  echo "elaboration failed: see build/elaborate/elaborate.log"
  exit 1
fi

# The operating point may come from ngspice's 6 ms start-up fallback, so check that it regulates.
vout=$(sed -n 's/^v(vout) = \([-0-9.e+]*\).*/\1/p' elaborate.log | tail -n 1)
if [ -z "$vout" ] || ! awk -v v="$vout" 'BEGIN { exit !(v > 1.7 && v < 1.9) }'; then
  echo "elaboration failed: VOUT at the operating point is '${vout:-missing}', not near 1.8 V"
  exit 1
fi
echo "elaborated: marfold with every block, VOUT $vout V at the tt operating point"
