#!/usr/bin/env bash
# The project's test command (README): own tests first, then the sign-off, then the pending list.
# Exit status: non-zero if an own test failed or signoff's verdict is FAIL or ERROR.
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
export TMPDIR=/tmp
status=0
echo "== own tests (pytest tests/)"
python3 -m pytest -q tests || status=1
echo "== signoff run signoff/wardco.toml"
signoff run signoff/wardco.toml
verdict=$?
[ $verdict -eq 0 ] || status=1
echo "== signoff/pending (rows and parts not met yet, with their reasons)"
cat signoff/pending
exit $status
