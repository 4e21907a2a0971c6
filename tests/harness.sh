# tests/harness.sh: the common start of the project's shell test scripts (tests/*/run_tests.sh),
# sourced by them: from the project's root, a pass and a fail count with ok CASE and no CASE WHY,
# and a scratch folder T removed at exit. Each script ends with
#   echo "$pass passed, $fail failed"; [ "$fail" = 0 ]
set -u
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$ROOT"
pass=0; fail=0
ok() { echo "case $1: pass"; pass=$((pass + 1)); }
no() { echo "case $1: FAIL ($2)"; fail=$((fail + 1)); }
T=$(mktemp -d)
trap 'rm -rf "$T"' EXIT
