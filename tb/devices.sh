#!/usr/bin/env bash
# Runs tb/devices.sp at tt (27 C, 1.2 V) and at ss (-40 C, 1.08 V) into build/devices/.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/devices"
mkdir -p "$out"
models="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
osdi="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi"

printf 'set num_threads=1\n' > "$out/.spiceinit"
for model in psp103 psp103_nqs r3_cmc mosvar; do
  printf 'osdi %s/%s.osdi\n' "$osdi" "$model" >> "$out/.spiceinit"
done

for corner in "tt 27 1.2" "ss -40 1.08"; do
  set -- $corner
  printf '.lib %s/cornerMOSlv.lib mos_%s\n.temp %s\n.param vdd=%s\n' "$models" "$1" "$2" "$3" > "$out/corner.spice"
  (cd "$out" && ngspice -b "$root/tb/devices.sp" > "devices_$1.log" 2>&1)
  grep '^l=' "$out/devices_$1.log" | sed "s/^/$1 /" || { echo "devices: no result at $1" >&2; exit 1; }
done
