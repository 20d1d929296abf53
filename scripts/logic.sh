#!/usr/bin/env bash
# ============================================================================
# logic.sh  build and run the logic's Verilator bench
# ============================================================================
# usage: scripts/logic.sh [OUT [+case=k ...]]   (OUT defaults to build/logic)
# A failing check is a figure, not an exit status: the script fails only when the bench
# could not be built or did not run to its end. failures and checks are the last lines.
set -uo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
export TMPDIR=/tmp
OUT="${1:-$ROOT/build/logic}"
mkdir -p "$OUT"
cd "$OUT" || exit 2
rm -rf obj
if ! verilator --binary --timing -O2 -Wno-fatal -Wno-lint -Wno-style --top-module tb_wardco \
     -I"$ROOT/rtl" "$ROOT"/rtl/wardco_*.sv "$ROOT/tb/tb_wardco.sv" -o tb_wardco --Mdir obj \
     > build.log 2>&1; then
  tail -30 build.log >&2
  echo "logic: the bench did not build; see $OUT/build.log" >&2
  exit 1
fi
./obj/tb_wardco "${@:2}" > run.log 2>&1
rc=$?
FIG='^(lock_us_[a-z0-9_]+|relock_us_[a-z]+|search_cycles_n8|search_cycles_n15|failures|checks) = '
grep -v '^- ' run.log | grep -Ev "$FIG"
if [ $rc -ne 0 ] || ! grep -q '^checks = ' run.log; then
  echo "logic: the bench did not run to its end (exit $rc); see $OUT/run.log" >&2
  exit 1
fi
# figures last: failures, checks
grep -E '^(lock_us_[a-z0-9_]+|relock_us_[a-z]+|search_cycles_n8|search_cycles_n15) = ' run.log
grep -E '^failures = ' run.log | tail -1
grep -E '^checks = ' run.log | tail -1
