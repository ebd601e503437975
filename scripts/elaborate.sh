#!/usr/bin/env bash
# Elaborates both top cells (marfold and the power-limit variant) with every block and the kit's typical models,
# and fails on any ngspice error.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
folder=$root/build/elaborate
mkdir -p "$folder"
cd "$folder"
printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > .spiceinit
{
  echo "* marfold elaborated with every block"
  echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
  for cell in bias refdiv ota driver pass sense limiter limiter_plim divider thermal ldo_core ldo_core_plim \
    marfold marfold_plim; do
    echo ".include $root/cells/$cell.spice"
  done
  echo "vsupply vin 0 5"
  echo "venable en 0 5"
  for top in marfold marfold_plim; do
    echo "vreference_$top reference_$top 0 1.2"
    echo "rreference_$top reference_$top vref_$top 1k"
    echo "ibias_source_$top 0 ibias_$top 2u"
    echo "xdut_$top vin 0 vout_$top vref_$top ibias_$top en $top"
    echo "rload_$top vout_$top 0 36"
  done
  echo ".control"
  echo "optran 1 1 1 10u 6m 0"
  echo "op"
  echo "print v(vout_marfold) v(vout_marfold_plim)"
  echo ".endc"
  echo ".end"
} > elaborate.sp
ngspice -b elaborate.sp > elaborate.log 2>&1 || { tail -20 elaborate.log; exit 1; }
if grep -Ei 'error|fatal|unknown subckt|could not find|too (few|many) parameters|aborted' elaborate.log; then
  echo "elaboration failed: see build/elaborate/elaborate.log"
  exit 1
fi

# The operating point may come from ngspice's 6 ms start-up fallback, so check that each top regulates.
for top in marfold marfold_plim; do
  vout=$(sed -n "s/^v(vout_$top) = \([-0-9.e+]*\).*/\1/p" elaborate.log | tail -n 1)
  if [ -z "$vout" ] || ! awk -v v="$vout" 'BEGIN { exit !(v > 1.7 && v < 1.9) }'; then
    echo "elaboration failed: $top's VOUT at the operating point is '${vout:-missing}', not near 1.8 V"
    exit 1
  fi
  echo "elaborated: $top with every block, VOUT $vout V at the tt operating point"
done
