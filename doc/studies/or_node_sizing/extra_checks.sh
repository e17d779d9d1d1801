#!/bin/bash
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$(dirname "$0")/../../.." && pwd)
subckt=${1:-$root/build/spice/or_node.spice}
if [ ! -f "$subckt" ]; then
  echo "$0: $subckt not found (run make first)" >&2
  exit 1
fi
subckt=$(cd "$(dirname "$subckt")" && pwd)/$(basename "$subckt")
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$work"

echo "### unclamped tie with tighter tolerances corner=ss temp=-40 vdd=1.0"
sed -e "s|CORNER|ss|" -e "s|TEMP|-40|" -e "s|VDD|1.0|g" -e "s|PDK_ROOT|$PDK_ROOT|" \
    -e "s|^\.include SUBCKT|.include $subckt\n.options reltol=1e-5 vntol=1e-9 abstol=1e-14|" \
    "$here/or_node_tb.sp" > "$work/tight.sp"
ngspice -b "$work/tight.sp" 2>&1 | grep -E "^(tie_|held_|case_tie|case_held)|rror" || true

echo "### latch tau against supply corner=ss temp=-40"
for vdd in 1.0 1.2 1.4; do
  echo "## vdd=$vdd"
  sed -e "s|CORNER|ss|" -e "s|TEMP|-40|" -e "s|VDD|$vdd|g" -e "s|PDK_ROOT|$PDK_ROOT|" \
      -e "s|^\.include SUBCKT|.include $subckt|" \
      -e "/^tran 1p/,/^echo \"tau_tran_20m/d" "$here/or_node_tau.sp" > "$work/tau_$vdd.sp"
  ngspice -b "$work/tau_$vdd.sp" 2>&1 | grep -E "^(vm|i_meta|c_diff|gm_cross|tau_ac) =|rror" || true
done
