#!/usr/bin/env bash
# ============================================================================
# test.sh  own tests, the sign-off of every configuration, the pending list
# ============================================================================
# Exit status: non-zero if an own test failed, the layout could not be drawn, or a verdict is FAIL or ERROR.
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
export TMPDIR=/tmp
status=0
echo "== own tests (pytest tests/)"
python3 -m pytest -q tests || status=1

echo "== make layout (the DCO's GDS for signoff/dco.toml)"
make layout || status=1

# The drawn DCO's configuration runs on one core beside the main one, whose last runs leave cores idle.
mkdir -p build
signoff run signoff/dco.toml -j 1 > build/signoff_dco.log 2>&1 &
dco_pid=$!

echo "== signoff run signoff/wardco.toml"
signoff run signoff/wardco.toml 2>&1 | tee build/signoff_wardco.log
verdict=${PIPESTATUS[0]}
[ $verdict -eq 0 ] || status=1

wait $dco_pid
dco_verdict=$?
echo "== signoff run signoff/dco.toml (run beside the one above)"
cat build/signoff_dco.log
[ $dco_verdict -eq 0 ] || status=1

echo "== verdicts"
echo "signoff/dco.toml:    $(tail -n 1 build/signoff_dco.log)"
echo "signoff/wardco.toml: $(tail -n 1 build/signoff_wardco.log)"
echo "== signoff/pending (rows and parts not met yet, with their reasons)"
cat signoff/pending
exit $status
