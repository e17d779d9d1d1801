#!/bin/bash
set -e
if [ $# -lt 3 ]; then
  echo "usage: $0 CORNER TEMP VDD [SUBCKT]   (example: $0 ss -40 1.0)" >&2
  exit 1
fi
corner=$1
temp=$2
vdd=$3
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$(dirname "$0")/../../.." && pwd)
subckt=${4:-$root/build/spice/or_node.spice}
if [ ! -f "$subckt" ]; then
  echo "$0: $subckt not found (run make first)" >&2
  exit 1
fi
subckt=$(cd "$(dirname "$subckt")" && pwd)/$(basename "$subckt")
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$work"

# The paths are substituted last so that no placeholder is matched inside them.
echo "### corner=$corner temp=$temp vdd=$vdd subckt=$(basename "$subckt")"
for deck in or_node_tb.sp or_node_tau.sp or_node_keeper.sp device_char.sp; do
  echo "## $deck"
  sed -e "s|CORNER|$corner|" -e "s|TEMP|$temp|" -e "s|VDD|$vdd|g" \
      -e "s|PDK_ROOT|$PDK_ROOT|" -e "s|^\.include SUBCKT|.include $subckt|" \
      "$here/$deck" > "$work/$deck"
  ngspice -b "$work/$deck" > "$work/$deck.log" 2>&1 || echo "ngspice exit status $?"
  grep -E "^[A-Za-z_0-9]+ *= |rror" "$work/$deck.log" || true
done
