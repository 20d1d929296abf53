#!/usr/bin/env bash
# ============================================================================
# icarus_reset.sh  reset test of the logic in Icarus
# ============================================================================
# usage: scripts/icarus_reset.sh [OUT]   (default build/icarus_reset)
# Exits non-zero when the test cannot be built or run, or when any output is unknown after reset.
set -uo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
OUT=${1:-$ROOT/build/icarus_reset}
mkdir -p "$OUT"
cd "$OUT" || exit 2
command -v iverilog >/dev/null || { echo "icarus_reset: iverilog is not on PATH" >&2; exit 2; }
if ! iverilog -g2012 -o tb_reset.vvp -s tb_reset_icarus "$ROOT"/rtl/wardco_*.sv "$ROOT/tb/tb_reset_icarus.sv" > build.log 2>&1; then
  cat build.log >&2
  echo "icarus_reset: the test did not build; see $OUT/build.log" >&2
  exit 1
fi
vvp -n tb_reset.vvp > run.log 2>&1
rc=$?
cat run.log
last=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' run.log | tail -1)
if [ $rc -ne 0 ] || [ -z "$last" ]; then
  echo "icarus_reset: the test did not run to its end (exit $rc); see $OUT/run.log" >&2
  exit 1
fi
case "$last" in
  *" 0 failed") exit 0 ;;
  *) exit 1 ;;
esac
