#!/bin/bash
# usage: sweep.sh droop|stages|tau TAG CORNER TEMP VDD [DEVICE=W:L ...]
kind=$1; tag=$2; corner=$3; temp=$4; vdd=$5; shift 5
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$(dirname "$0")/../../../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
variant="$work/or_var_$tag.sp"
python3 "$here/variant.py" "$root/build/spice/or_node.spice" "$variant" "$@"

# The tau deck's transient fit is left out, since only its operating point is swept.
case $kind in
    droop) deck=$here/droop.sp; keep="^(o1_dc|o1_min|o2_max) "; edit=(-e "s|VARIANT|$variant|") ;;
    stages) deck=$here/stages.sp; keep="^d_|^skew"; edit=(-e "s|VARIANT|$variant|") ;;
    tau) deck=$here/../or_node_tau.sp; keep="^(vm|i_meta|c_diff|gm_cross|tau_ac) ="
         edit=(-e "s|^\.include SUBCKT|.include $variant|" -e "/^tran 1p/,/^echo \"tau_tran_20m/d") ;;
    *) echo "sweep.sh: the kind is droop, stages or tau" >&2; exit 2 ;;
esac
sed -e "s|CORNER|$corner|" -e "s|TEMP|$temp|" -e "s|VDD|$vdd|g" -e "s|PDK_ROOT|$PDK_ROOT|" "${edit[@]}" "$deck" > "$work/deck.sp"
output=$(ngspice -b "$work/deck.sp" 2>&1 | grep -E "$keep")
case $kind in
    droop) awk '{printf "%s=%.3f ", $1, $3}' <<< "$output" ;;
    stages) awk '{printf "%s=%.1f ", $1, $3*1e12}' <<< "$output" ;;
    tau) tr '\n' ' ' <<< "$output" ;;
esac
echo " :: $tag $corner $temp $vdd $*"
