#!/usr/bin/env bash
# Reset test of a loader in Icarus; compiles into $SIGNOFF_DIR or the folder given
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
design=${1:-}
out=${SIGNOFF_DIR:-${2:-}}
case $design in
    fp_loader) test=loader_reset sources=("$root/rtl/fp_loader.sv") ;;
    fp_pair_loader) test=pair_loader_reset sources=("$root/rtl/fp_loader.sv" "$root/rtl/fp_pair_loader.sv") ;;
    *) out= ;;
esac
if [ -z "$out" ]; then
    echo "usage: $0 fp_loader|fp_pair_loader OUTPUT_DIR (or set SIGNOFF_DIR)" >&2
    exit 2
fi
mkdir -p "$out"

iverilog -g2012 -Wall -s $test -o "$out/$test.vvp" "${sources[@]}" "$root/benches/$test.sv"
vvp -n "$out/$test.vvp" | tee "$out/$test.log"

if ! grep -Eq '^unknown_outputs = [0-9]+$' "$out/$test.log"; then
    echo "ERROR: the reset test printed no unknown_outputs" >&2
    exit 1
fi
