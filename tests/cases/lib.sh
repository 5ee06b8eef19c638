# helpers shared by the test scripts
# damage SRC DST MODE [ARG [more klayout -rd options]]: a damaged copy, made now (tests/cases/damage.py)
damage() { klayout -zz -r tests/cases/damage.py -rd src="$1" -rd dst="$2" -rd mode="$3" ${4:+-rd arg="$4"} "${@:5}"; }
# expect_exit CODE cmd... : run, show output, fail unless the exit code matches
expect_exit() { local want=$1; shift; "$@"; local got=$?; echo "exit $got (want $want)"; [ "$got" -eq "$want" ]; }
# expect_caught CELL FILE.gds CHECK_REGEX: the check must exit 1 and name a failing check that matches
expect_caught() {
  local out rc=0
  out=$(build/gaslice check "$1" "$2") || rc=$?
  echo "$out"
  [ $rc -eq 1 ] && echo "$out" | grep -E "^  ($3) +FAIL"
}
