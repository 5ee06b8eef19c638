#!/usr/bin/env bash
# Shows that each damage test depends on the check that catches it: every tests/cases/test_*.sh with
# a "# caught-by: a,b" line is run again with GSL_SKIP_CHECKS=a,b (build/gaslice check and lefcheck
# then leave those checks out) and must now FAIL. Run after `make`; not part of `make test`.
# Prints one line per test: "<test> caught-by <checks>: without them FAIL (as it must)" or "... PASS (!)".
set -u
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout
T=build/verify_catchers; rm -rf "$T"; mkdir -p "$T"
bad=0
for t in tests/cases/test_*.sh; do
  c=$(sed -n 's/^# caught-by: *//p' "$t" | head -1)
  [ -n "$c" ] || continue
  n=$(basename "$t" .sh); mkdir -p "$T/$n"
  if GSL_SKIP_CHECKS=$c bash "$t" "$T/$n" > "$T/$n.log" 2>&1; then
    echo "$n caught-by $c: without them PASS (!): the test does not depend on its check"; bad=1
  else
    echo "$n caught-by $c: without them FAIL (as it must)"
  fi
done
exit $bad
