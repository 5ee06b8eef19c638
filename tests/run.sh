#!/usr/bin/env bash
# gaslice tests (the README's test command runs this after `make`). Each test prints PASS/FAIL and its time.
set -u
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
T=build/tests; rm -rf "$T"; mkdir -p "$T"
export KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout
fails=0; n=0
for t in tests/cases/test_*.sh; do
  n=$((n+1)); s=$(date +%s)
  if bash "$t" "$T" > "$T/$(basename "$t" .sh).log" 2>&1; then r=PASS; else r=FAIL; fails=$((fails+1)); fi
  printf '%-40s %s  %3d s\n' "$(basename "$t" .sh)" "$r" $(( $(date +%s) - s ))
  [ $r = FAIL ] && tail -15 "$T/$(basename "$t" .sh).log" | sed 's/^/    /'
done
echo "$((n-fails))/$n tests passed"
[ $fails -eq 0 ]
