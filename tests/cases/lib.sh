# helpers shared by the test scripts
# damage SRC DST MODE [ARG [more klayout -rd options]]: a damaged copy, made now (tests/cases/damage.py)
damage() { klayout -zz -r tests/cases/damage.py -rd src="$1" -rd dst="$2" -rd mode="$3" ${4:+-rd arg="$4"} "${@:5}"; }
# expect_exit CODE cmd... : run, show output, fail unless the exit code matches
expect_exit() { local want=$1; shift; "$@"; local got=$?; echo "exit $got (want $want)"; [ "$got" -eq "$want" ]; }
# expect_caught CELL FILE.gds CHECK_REGEX [--only C,...]: the check must exit 1 and name a failing check that
# matches (with --only, only those checks run: an array's other figures are each an ngspice run over the array)
expect_caught() {
  local out rc=0
  out=$(build/gaslice check "$1" "$2" "${@:4}") || rc=$?
  echo "$out"
  [ $rc -eq 1 ] && echo "$out" | grep -E "^  ($3) +FAIL"
}
# scratch_copy DIR: a copy of the project's sources (cells, labs, tech, scripts) with its own
# DIR/build/gaslice (the tool finds its root and build folder from its own path), the tap GDS and the
# reference reports; a test damages a cell's sources there and regenerates it without touching build/
scratch_copy() {
  mkdir -p "$1/build/gds" "$1/build/reports"
  for d in cells labs tech checks klayout driver views; do cp -r "$d" "$1/"; done
  cp build/gaslice "$1/build/"; cp build/gds/gsl_tap.gds "$1/build/gds/"
  cp build/reports/*.json "$1/build/reports/" 2>/dev/null || true
}
