#!/usr/bin/env bash
# gaslice tests (the README's test command runs this after `make`). Each test prints PASS/FAIL and its
# time. Tests are independent (each writes only into its own build/tests/<test>/ and its own run
# folders), so they run JOBS (default nproc) at a time; the report is in file order.
# Writes build/tests/times.tsv (test, result, seconds) for .ci/run's time table.
set -u
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout
T=build/tests; rm -rf "$T"; mkdir -p "$T"
JOBS=${JOBS:-$(nproc)}
# one budget of tool processes for every gaslice the tests start (src/core/run.h ToolSlot): the tests run JOBS
# at a time and a check may start a pool of its own (an array's zcode runs every code); without one budget
# they ran over a hundred ngspice at once and the machine ran out of memory (2026-12-17, 24 GiB)
export GSL_SLOTS=$PWD/$T/slots:$JOBS
one() {  # one test: its log, its result line
  local t=$1 n; n=$(basename "$t" .sh)
  mkdir -p "$T/$n/tmp"
  export TMPDIR=$PWD/$T/$n/tmp  # own temp folder: the kit's PCell library writes fixed names there
  local s r=PASS; s=$(date +%s)
  bash "$t" "$T/$n" > "$T/$n.log" 2>&1 || r=FAIL
  printf '%s\t%s\t%d\n' "$n" "$r" $(( $(date +%s) - s )) > "$T/$n.result"
}
export -f one; export T
s0=$(date +%s)
printf '%s\n' tests/cases/test_*.sh | xargs -P "$JOBS" -I{} bash -c 'one {}'
fails=0; n=0
: > "$T/times.tsv"
for t in tests/cases/test_*.sh; do
  nm=$(basename "$t" .sh); n=$((n+1))
  IFS=$'\t' read -r _ r secs < "$T/$nm.result" 2>/dev/null || { r=FAIL; secs=0; }
  printf '%s\t%s\t%s\n' "$nm" "$r" "$secs" >> "$T/times.tsv"
  printf '%-40s %s  %3d s\n' "$nm" "$r" "$secs"
  [ "$r" = FAIL ] && { fails=$((fails+1)); tail -15 "$T/$nm.log" | sed 's/^/    /'; }
done
echo "($JOBS at a time, $(( $(date +%s) - s0 )) s wall)"
echo "$((n-fails)) passed, $fails failed"
[ $fails -eq 0 ]
