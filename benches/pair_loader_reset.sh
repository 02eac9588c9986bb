#!/usr/bin/env bash
# fp_pair_loader reset test in Icarus; compiles into $SIGNOFF_DIR or the folder given
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-${1:-}}
if [ -z "$out" ]; then
    echo "usage: $0 OUTPUT_DIR (or set SIGNOFF_DIR)" >&2
    exit 2
fi
mkdir -p "$out"

iverilog -g2012 -Wall -s pair_loader_reset -o "$out/pair_loader_reset.vvp" \
    "$root/rtl/fp_loader.sv" "$root/rtl/fp_pair_loader.sv" "$root/benches/pair_loader_reset.sv"
vvp -n "$out/pair_loader_reset.vvp" | tee "$out/pair_loader_reset.log"

if ! grep -Eq '^unknown_outputs = [0-9]+$' "$out/pair_loader_reset.log"; then
    echo "ERROR: the reset test printed no unknown_outputs" >&2
    exit 1
fi
