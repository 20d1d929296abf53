#!/usr/bin/env bash
# Build the logic's d_cosim shared object: OUT/wardco_cosim.so from rtl/*.sv, top wardco_cosim.
# usage: scripts/cosim_build.sh OUT        (OUT: a build folder, never the source tree)
#
# It runs ngspice's own `ngspice vlnggen` (Verilator, then g++ --shared) in OUT. One fix is
# made, in a copy in OUT and never in the installed tool: ngspice-45's verilator_shim.cpp
# moves bits with `1 << i` on an int, so in a vector wider than 32 bits (din is 54, dout 40)
# bit i >= 32 lands on bit i - 32 (seen here: din[53] also set din[21]). The copy uses
# `1ULL << i`; vlnggen finds it first through `sourcepath`, set in OUT/.spiceinit with `setcs`
# because `set` lowercases the value, and a path with a capital letter then misses the copy and
# compiles the installed shim. The build fails unless the object was compiled from the copy.
# A deck then loads it with
#   .model wardco_logic d_cosim simulation="OUT/wardco_cosim.so"
#   alogic [ref rst_n standby div duty_q state3 .. state0 q31 .. q0 reg_we a3 .. a0 d7 .. d0]
#   + [en run byp div_rst div_en gate_en lock ready lol n3 .. n0 band3 .. band0 fine7 .. fine0
#   +  dith rise4 .. rise0 fall4 .. fall0 st3 .. st0] wardco_logic
set -euo pipefail
[ $# -eq 1 ] || { echo "usage: $0 OUT" >&2; exit 2; }
ROOT=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
OUT=$(cd "$1" && pwd)
case "$OUT/" in
  "$ROOT/build/"*) ;;
  "$ROOT/"*) echo "cosim_build: $OUT is inside the source tree; give a folder under build/ or outside" >&2; exit 2 ;;
esac
export TMPDIR=${TMPDIR:-/tmp}

NGBIN=$(command -v ngspice)
SCRIPTS=$(cd "$(dirname "$NGBIN")/../share/ngspice/scripts" && pwd)
SRC="$SCRIPTS/src"
[ -f "$SRC/verilator_shim.cpp" ] || { echo "cosim_build: no $SRC/verilator_shim.cpp" >&2; exit 1; }

rm -rf "$OUT/shim" "$OUT/_obj_dir" "$OUT/.so" "$OUT/wardco_cosim.so"
mkdir -p "$OUT/shim"
sed 's/(1 << /(1ULL << /g' "$SRC/verilator_shim.cpp" > "$OUT/shim/verilator_shim.cpp"
ln -s "$SRC/verilator_main.cpp" "$OUT/shim/verilator_main.cpp"
ln -s "$SRC/ngspice" "$OUT/shim/ngspice"
grep -q '1ULL << (msb - index)' "$OUT/shim/verilator_shim.cpp" || { echo "cosim_build: shim fix did not apply" >&2; exit 1; }
printf 'setcs sourcepath = ( %s %s )\n' "$OUT/shim" "$SCRIPTS" > "$OUT/.spiceinit"

cd "$OUT"
RTL=("$ROOT"/rtl/wardco_*.sv)
ngspice vlnggen -- --top-module wardco_cosim -Wno-fatal -O3 "${RTL[@]}" > vlnggen.log 2>&1 || true
# vlnggen names the object after a .v source; for .sv sources it writes ".so"
[ -f .so ] && mv .so wardco_cosim.so
if [ ! -f wardco_cosim.so ]; then
  echo "cosim_build: vlnggen made no shared object; see $OUT/vlnggen.log" >&2
  tail -20 vlnggen.log >&2
  exit 1
fi
SHIM_SRC=$( { tr '\\\n' '  ' < _obj_dir/verilator_shim.d | awk '{print $2}'; } 2>/dev/null || true)
[ "$SHIM_SRC" = "$OUT/shim/verilator_shim.cpp" ] || {
  echo "cosim_build: the object was not compiled from the fixed shim in $OUT/shim; see $OUT/vlnggen.log" >&2; exit 1; }
grep -q 'VL_DATA(64,din,53,0)' _obj_dir/inputs.h && grep -q 'VL_DATA(64,dout,39,0)' _obj_dir/outputs.h || {
  echo "cosim_build: unexpected port vectors in _obj_dir/inputs.h, outputs.h" >&2; exit 1; }
echo "cosim_build: $OUT/wardco_cosim.so"
